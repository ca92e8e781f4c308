"""Sources around the macro and the column: supplies, reference, pixel line, calibration level and clock."""

import math
import pathlib

from picramp_sequence import PERIOD, PIXEL_TRANSFER, START_LATENCY

# Conversions of the column decks, one every SPACING from FIRST_START
RESET_RELEASE_S = 1e-6
FIRST_START = 3e-6
SPACING = 19.0e-6

CODE_BITS = [f"v(code{bit})" for bit in range(10)]

# The clock's rising edges cross half of vccd at CLOCK_EDGE plus whole periods. An output of the control
# starts its 200 ps edge OUTPUT_DELAY after that: half the clock edge to the bridge's threshold, the bridge's
# 10 ps and the d_cosim model's 300 ps.
CLOCK_EDGE = 5.1e-9
OUTPUT_DELAY = 0.31e-9
EDGE = 200e-12


def first_edge(start):
    """Rising clock edge on which precharge 0 begins for a start pulse that rises at start."""
    periods = math.floor((start - CLOCK_EDGE) / PERIOD) + 1
    return CLOCK_EDGE + (periods + START_LATENCY - 1) * PERIOD


def analog_sources(pixel):
    """Supplies, reference, pixel column and calibration level; pixel is the value of the pixel source, or None
    where the deck drives its own pixel lines."""
    pixel_lines = "" if pixel is None else f"Vpixel pixel 0 {pixel}\nRpixel pixel vpix 5k\nCpixel vpix 0 2p\n"
    return f"""* supplies
Vdda vdda 0 {{vdd}}
Vccd vccd 0 {{vccd}}
Vssa vssa 0 0
Vssd vssd 0 0

* reference current with its source impedance
Iref 0 iref 5u
Rref iref 0 10meg
Cref iref 0 1p

* pixel column and calibration level
{pixel_lines}Vcal cal_drive 0 0.5
Rcal cal_drive vcal 5k
Ccal vcal 0 2p
"""


def sources(pixel, reset_release_s, start):
    """The analog sources, then the clock, reset and start; start holds the lines that drive the start pin."""
    edge = reset_release_s + 200e-12
    return analog_sources(pixel) + f"""
* clock, reset and start
Vclock clock_drive 0 pulse(0 {{vccd}} 5n 200p 200p 4.8n 10n)
Rclock clock_drive clk 1k
Vreset reset_drive 0 pwl(0 {{vccd}} {reset_release_s:.9g} {{vccd}} {edge:.9g} 0)
Rreset reset_drive reset 1k
{start}
"""


def transient(stop_s, data_path, vectors):
    """Gear transient to stop_s, writing only the named vectors to data_path."""
    names = " ".join(vectors)
    return f""".options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {names}
tran 2n {stop_s:.9g}
wrdata {data_path} {names}
quit
.endc
.end
"""


def pwl(points):
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


def pixel_wave(conversions):
    points = [(0.0, conversions[0][0])]
    for index, (reset, swing, _) in enumerate(conversions):
        start = FIRST_START + index * SPACING
        transfer = start + PIXEL_TRANSFER * PERIOD
        points += [(start - 0.5e-6, reset), (transfer, reset), (transfer + 100e-9, reset - swing),
                   (start + SPACING - 0.5e-6 - 200e-9, reset - swing)]
    return pwl(points)


def start_wave(edge, count):
    points = [(0.0, 0.0)]
    for index in range(count):
        start = FIRST_START + index * SPACING
        points += [(start - edge / 2, 0.0), (start + edge / 2, "{vccd}"), (start + 200e-9, "{vccd}"),
                   (start + 200e-9 + edge, 0.0)]
    return " ".join(f"{time:.9g} {value}" for time, value in points)


def write_deck(root, workdir, header, netlist, trim, conversions, name, vectors):
    """Column with picramp_conv in d_cosim and the unit lines at a fixed trim word; conversions are
    (reset level, swing, suffix), one for each start."""
    stop = FIRST_START + len(conversions) * SPACING
    if not (isinstance(trim, int) and 0 <= trim <= 127):
        raise ValueError(f"trim word {trim!r} is out of range")
    start_lines = f"Vstart start_drive 0 pwl({start_wave(200e-12, len(conversions))})\nRstart start_drive start 1k"
    deck = f"""picramp column conversions
.include {header}
.include {netlist}
.include {root}/spice/picramp_column.spice
.include {root}/benches/lib/picramp_conv_dig.spice
.include {root}/benches/lib/picramp_unit_lines.spice
.model picramp_conv_cosim d_cosim simulation="{root}/build/cosim/picramp_conv_cosim.so" delay=300p

{sources(f'pwl({pixel_wave(conversions)})', RESET_RELEASE_S, start_lines)}
* unit lines from the trim word
Vword word 0 {trim}
Xlines word vccd picramp_unit_lines

Xcolumn iref vpix vcal pre run az track sel_pix sel_cal sel_gnd comp vdda vssa vccd vssd picramp_column
Xcontrol clk reset start comp az pre run track sel_pix sel_cal sel_gnd
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done vccd vssd picramp_conv_dig

{transient(stop, f'{workdir}/{name}.dat', vectors + CODE_BITS)}"""
    path = pathlib.Path(workdir) / f"{name}.sp"
    path.write_text(deck)
    return path
