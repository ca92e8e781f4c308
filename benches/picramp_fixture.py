"""Sources around the macro and the column: supplies, reference, pixel line, calibration level and clock."""


def sources(pixel, reset_release_s, start):
    """pixel is the value of the pixel source, start the lines that drive the start pin."""
    edge = reset_release_s + 200e-12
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
Vpixel pixel 0 {pixel}
Rpixel pixel vpix 5k
Cpixel vpix 0 2p
Vcal cal_drive 0 0.5
Rcal cal_drive vcal 5k
Ccal vcal 0 2p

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
