"""Parameters of the real-number model from the column's block benches at one corner."""

import os
import pathlib
import re
import subprocess

import numpy as np

import picramp_fixture as fixture
import picramp_measure as measure
import picramp_sequence as sequence
import picramp_trim as trim_bench

UNITS = 127
NOMINAL_WORD = 64
REFERENCE_DROP_V = 0.25
LEVEL_DROPS_V = (0.0, 0.15, 0.3, 0.45, 0.6)
SLOPE_TARGET_V_PER_S = 0.5 / 10e-6

# Conversions of the comparator bench: (reset level, swing, suffix). The full-scale one comes first, as in the
# column bench, so the later ones start from a full precharge 0 recovery.
CONVERSIONS = [
    (0.5, 0.5, "500mv"),
    (0.5, 0.05, "50mv"),
    (0.5, 0.25, "250mv"),
]
CONVERSION_VECTORS = ["v(run)", "v(az)", "v(comp)", "v(ramp)", "v(xcomparator.gate_a)", "v(xcomparator.gate_b)",
                      "v(xcomparator.bottom)"]
NOISE_FIGURES = ["cds_uv", "ramp_start_uv", "ramp_sink_uv", "ramp_sink_fs_uv"]

# Held levels of benches/hold.sp, which auto-zeroes each one with vpix at 1.0 V
HOLD_AZ_LEVEL_V = 1.0
HOLD_SUFFIXES = ("950mv", "750mv", "500mv")

PARAMETERS = (["vcal_v", "ramp_start_v", "precharge_tau_s", "ramp_cap_f", "sink_zero_a", "sink_unit_a"]
              + ["sink_reference_v"]
              + [f"sink_level{index}_v" for index in range(len(LEVEL_DROPS_V))]
              + [f"sink_scale{index}" for index in range(len(LEVEL_DROPS_V))]
              + [f"ratio_swing{index}_v" for index in range(3)] + [f"ratio{index}" for index in range(3)]
              + [f"delay_swing{index}_v" for index in range(3)] + [f"delay{index}_s" for index in range(3)]
              + ["offset_v"]
              + [f"leak_level{index}_v" for index in range(3)] + [f"leak{index}_v_per_s" for index in range(3)]
              + ["noise_comparator_v", "noise_start_v", "noise_sink_50mv_v", "noise_sink_fs_v"])


class ParameterError(RuntimeError):
    pass


# measurements

def ramp_capacitance(fall_time, levels, currents, upper, lower):
    """Capacitance that a sink of current(level) discharges from upper to lower in fall_time."""
    levels = np.asarray(levels, dtype=float)
    currents = np.asarray(currents, dtype=float)
    order = np.argsort(levels)
    levels, currents = levels[order], currents[order]
    if not levels[0] <= lower < upper <= levels[-1]:
        raise measure.MeasureError("the fall lies outside the sink's sweep")
    if fall_time <= 0 or np.any(currents <= 0):
        raise measure.MeasureError("fall time and sink currents must be positive")
    grid = np.linspace(lower, upper, 501)
    inverse = 1.0 / np.interp(grid, levels, currents)
    seconds_per_farad = float(np.sum((inverse[1:] + inverse[:-1]) / 2 * np.diff(grid)))
    return fall_time / seconds_per_farad


def conversion_ratio(reset_crossing_ramp, signal_crossing_ramp, swing):
    """Ramp volts per pixel volt, from the ramp's levels where the gates cross in both conversions.

    The held gates' drift between the two crossings is part of what is measured, so the ratio carries it at
    this swing and this sequence's timing."""
    if swing <= 0:
        raise measure.MeasureError("swing must be positive")
    travel = reset_crossing_ramp - signal_crossing_ramp
    if travel <= 0:
        raise measure.MeasureError("the signal crossing is not below the reset crossing")
    return travel / swing


def drift_corrected_ratio(ratio, swing, reset_rate, signal_rate, reset_crossing, transfer, signal_crossing):
    """Conversion ratio with the held gates' drift between the two crossings taken out.

    The gates drift at reset_rate until the pixel moves at transfer, and at signal_rate after it, both in ramp
    volts a second. A positive drift lifts the threshold and with it the signal crossing, so the measured
    travel comes out short by the drift and

        ratio_model = ratio + (reset_rate * (transfer - reset_crossing)
                               + signal_rate * (signal_crossing - transfer)) / swing

    The model adds the same drift back from its leakage table, so its signal crossing lands on the measured
    one."""
    if not np.all(np.isfinite([ratio, swing, reset_rate, signal_rate, reset_crossing, transfer, signal_crossing])):
        raise ParameterError("drift correction: a figure is not finite")
    if swing <= 0:
        raise ParameterError("drift correction: swing must be positive")
    if not reset_crossing < transfer < signal_crossing:
        raise ParameterError("drift correction: the pixel must move between the two crossings")
    drift = reset_rate * (transfer - reset_crossing) + signal_rate * (signal_crossing - transfer)
    return ratio + drift / swing


def format_parameters(values, sources, corner):
    """Parameter file text; every name of PARAMETERS must have a finite value and a source."""
    missing = [name for name in PARAMETERS if name not in values]
    unknown = [name for name in values if name not in PARAMETERS]
    if missing or unknown:
        raise ParameterError(f"missing {missing}, unknown {unknown}")
    lines = [f"# picramp model parameters at {corner}, written by benches/picramp_model_params.py"]
    for name in PARAMETERS:
        value = values[name]
        if not np.isfinite(value):
            raise ParameterError(f"{name} is not finite")
        if name not in sources:
            raise ParameterError(f"{name} has no source")
        lines.append(f"{name} = {value:.9g}  # {sources[name]}")
    return "\n".join(lines) + "\n"


# sink currents

def sink_deck(header, netlist, reference_level, data_file):
    body = trim_bench.bias_and_ramp(None, [(0, 0)], [(0, 1)], ramp_pin="ramp_forced")
    body += f"vforce ramp_forced 0 {reference_level:.4f}\n"
    control = ("op\nlet sink = -i(vforce)\necho \"sink_zero = $&sink\"\n"
               f"alter vword dc = {UNITS}\nop\nlet sink = -i(vforce)\necho \"sink_full = $&sink\"\n"
               f"alter vword dc = {NOMINAL_WORD}\n"
               "dc vforce 1.4 0.3 -0.01\n"
               f"wrdata {data_file} i(vforce) v(vtop)\n"
               "echo simulation_done = 1\n")
    return trim_bench._deck("sink currents at words 0 and 127 and against the ramp level", header, netlist, body,
                            control)


def sink_currents(header, netlist, workdir, reference_level):
    """Sink at word 0 and the mean unit current, both at the reference level, and the sweep at the nominal word."""
    data_file = os.path.join(workdir, "model_sink.txt")
    log = trim_bench.run_ngspice(sink_deck(header, netlist, reference_level, data_file), workdir, "model_sink")
    figures = measure.read_figures(open(log).read(), ["sink_zero", "sink_full"])
    zero = figures["sink_zero"]
    unit = (figures["sink_full"] - zero) / UNITS
    if unit <= 0:
        raise ParameterError(f"the units add no current ({unit:.3g} A each)")
    levels, (current, _) = trim_bench.read_columns(data_file, 2)
    return zero, unit, np.asarray(levels), -np.asarray(current)


# comparator and conversion ratio

def control_wave(high_phases, idle_high):
    """PWL points of one sequencer output over the deck's conversions, with its edges where the column deck's
    d_cosim model puts them."""
    points = [(0.0, idle_high)]
    level = idle_high
    for index in range(len(CONVERSIONS)):
        edge = fixture.first_edge(fixture.FIRST_START + index * fixture.SPACING)
        for phase, counts in sequence.PHASES + [("IDLE", 0)]:
            target = phase in high_phases
            if target != level:
                begin = edge + fixture.OUTPUT_DELAY
                points += [(begin, level), (begin + fixture.EDGE, target)]
                level = target
            edge += counts * sequence.PERIOD
    return " ".join(f"{time:.12g} {{vccd}}" if high else f"{time:.12g} 0" for time, high in points)


def comparator_deck(root, workdir, header, netlist, sink_current, name):
    """Comparator core and bias against a bench ramp: the ramp block's capacitor, its precharge gate and the
    gate's drivers, discharged by a bench current source that run switches. The control lines follow
    picramp_conv's pixel-mode sequence as the column deck's d_cosim model drives them."""
    if not (np.isfinite(sink_current) and sink_current > 0):
        raise ParameterError(f"bench sink current {sink_current!r} is not positive")
    stop = fixture.FIRST_START + len(CONVERSIONS) * fixture.SPACING
    lines = []
    for line, high_phases, idle_high in (("pre", ("IDLE", "PRECHARGE0", "PRECHARGE1", "PRECHARGE2"), True),
                                         ("run", ("DROP", "LEADIN", "RESET_CONV", "SIGNAL_CONV"), False),
                                         ("az", ("AUTOZERO",), False),
                                         ("track", ("IDLE", "PRECHARGE0"), True)):
        lines.append(f"V{line} {line}_drive 0 pwl({control_wave(high_phases, idle_high)})\n"
                     f"R{line} {line}_drive {line} 1k")
    capacitors = "\n".join(f"xc{unit} ramp vssa sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85" for unit in range(1, 9))
    deck = f"""picramp comparator conversions against a bench ramp
.include {header}
.include {netlist}

{fixture.analog_sources(f"pwl({fixture.pixel_wave(CONVERSIONS)})")}
* sequencer outputs, each behind a small buffer's drive
{chr(10).join(lines)}
Vsel_pix sel_pix_drive 0 {{vccd}}
Rsel_pix sel_pix_drive sel_pix 1k
Rsel_cal sel_cal vssd 1k
Rsel_gnd sel_gnd vssd 1k

Xbias iref track vbn vbnc vbp vbpc vtop vdda vssa vccd vssd picramp_bias
Xcomparator vpix vcal ramp sel_pix sel_cal sel_gnd az vbp comp vdda vssa vccd vssd picramp_comparator
Xwires ramp vtop vbn vbnc vbp vbpc comp pre run az track sel_pix sel_cal sel_gnd vssa picramp_column_wires
Ccomp_pin comp vssd 2f

* bench ramp
{capacitors}
xpp ramp preb vtop vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpn ramp preon vtop vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xipren preb pre vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xiprep preb pre vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbpren preon preb vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbprep preon preb vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Bsink ramp vssa i={sink_current:.6g} * v(run) / {{vccd}}

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {" ".join(CONVERSION_VECTORS)}
tran 2n {stop:.9g} 0 2n
wrdata {workdir}/{name}.dat {" ".join(CONVERSION_VECTORS)}
quit
.endc
.end
"""
    path = pathlib.Path(workdir) / f"{name}.sp"
    path.write_text(deck)
    return path


def comparator_conversions(workdir, header, netlist, sink_current, vccd):
    deck = comparator_deck(pathlib.Path.cwd(), workdir, header, netlist, sink_current, "model_comparator")
    log = pathlib.Path(workdir) / "model_comparator.log"
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=workdir,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ParameterError(f"ngspice exited {result.returncode}; see {log}")
    return analyse_conversions(measure.read_wrdata(pathlib.Path(workdir) / "model_comparator.dat"), vccd)


def analyse_conversions(wave, vccd):
    time = wave["time"]
    ramp = wave["v(ramp)"]
    gate_a = wave["v(xcomparator.gate_a)"]
    gate_b = wave["v(xcomparator.gate_b)"]
    bottom = wave["v(xcomparator.bottom)"]
    results = {}
    for index, (_, _, suffix) in enumerate(CONVERSIONS):
        start = fixture.FIRST_START + index * fixture.SPACING
        end = start + (sequence.START_LATENCY + sequence.CONVERSION + 20) * sequence.PERIOD
        runs = measure.crossings(time, wave["v(run)"], vccd / 2, 1)
        runs = runs[(runs > start) & (runs < end)]
        if runs.size != 4:
            raise measure.MeasureError(f"conversion {suffix}: {runs.size} run pulses, not 4")
        reset_start, signal_start = runs[2], runs[3]
        az_end = measure.first_crossing(time, wave["v(az)"], vccd / 2, -1, start, reset_start)
        difference = gate_b - gate_a
        crossing = {}
        for side, begin, length in (("reset", reset_start, sequence.RESET_WINDOW),
                                    ("signal", signal_start, sequence.SIGNAL_WINDOW)):
            gates = measure.first_crossing(time, difference, 0.0, -1, begin, begin + length * sequence.PERIOD)
            flip = measure.first_crossing(time, wave["v(comp)"], vccd / 2, 1, gates, begin + length * sequence.PERIOD)
            crossing[side] = {"time": gates, "ramp": measure.value_at(time, ramp, gates), "delay": flip - gates}
        swing = (measure.value_at(time, bottom, reset_start - 20 * sequence.PERIOD)
                 - measure.value_at(time, bottom, signal_start - 5 * sequence.PERIOD))

        # Gate B's share of the ramp's fall, clear of the run's start and of the crossing
        early = signal_start + 20 * sequence.PERIOD
        late = crossing["signal"]["time"] - 20 * sequence.PERIOD
        if late <= early:
            raise measure.MeasureError(f"conversion {suffix}: signal crossing too early for the gate gain")
        gate_gain = ((measure.value_at(time, gate_b, late) - measure.value_at(time, gate_b, early))
                     / (measure.value_at(time, ramp, late) - measure.value_at(time, ramp, early)))

        results[suffix] = {
            "az_end": az_end,
            "ramp_at_az": measure.value_at(time, ramp, az_end),
            "crossing": crossing,
            "swing": swing,
            "transfer": start + sequence.PIXEL_TRANSFER * sequence.PERIOD,
            "gate_gain": gate_gain,
        }
    return results


def comparator_parameters(results, hold_swings, hold_rates):
    """Offset, delays, conversion ratios and the held gates' leakage in the model's terms.

    results come from analyse_conversions, and hold_swings and hold_rates (gate A less gate B, V/s) from
    hold_figures. The hold bench reads the gates, so its rates are divided by gate B's gain from the ramp
    (about the attenuation of Cramp) to put them in ramp volts, as the rest of the threshold is. The
    leakage table is keyed on the swing, because the drift follows gate A's distance from its auto-zero
    level.

    The crossings of a real conversion already hold that drift. The offset loses the drift from auto-zero to
    the reset crossing, and each ratio the drift between its two crossings (drift_corrected_ratio), both at
    the table's own rates, so the model counts the drift once. At ff_hot the hold bench reads +2.5, +10.3
    and +18.0 V/s at swings of 50, 250 and 500 mV, which moves the full-scale ratio by +0.043%."""
    full, small, middle = results["500mv"], results["50mv"], results["250mv"]
    gain = full["gate_gain"]
    if not (np.isfinite(gain) and 0.5 < gain <= 1.0):
        raise ParameterError(f"gate B's gain from the ramp is {gain:.4g}, not between 0.5 and 1")
    swings = np.asarray(hold_swings, dtype=float)
    rates = np.asarray(hold_rates, dtype=float) / gain

    # The model clamps its tables at both ends, as np.interp does.
    def leak_rate(swing):
        return float(np.interp(swing, swings, rates))

    reset = full["crossing"]["reset"]
    values = {"offset_v": reset["ramp"] - full["ramp_at_az"] - leak_rate(0.0) * (reset["time"] - full["az_end"])}
    values.update({"delay_swing0_v": 0.0, "delay0_s": reset["delay"],
                   "delay_swing1_v": small["swing"], "delay1_s": small["crossing"]["signal"]["delay"],
                   "delay_swing2_v": full["swing"], "delay2_s": full["crossing"]["signal"]["delay"]})
    for index, (swing, rate) in enumerate(zip(swings, rates)):
        values[f"leak_level{index}_v"] = float(swing)
        values[f"leak{index}_v_per_s"] = float(rate)
    for index, result in enumerate((small, middle, full)):
        reset_crossing, signal_crossing = result["crossing"]["reset"], result["crossing"]["signal"]
        measured = conversion_ratio(reset_crossing["ramp"], signal_crossing["ramp"], result["swing"])
        values[f"ratio_swing{index}_v"] = result["swing"]
        values[f"ratio{index}"] = drift_corrected_ratio(measured, result["swing"], leak_rate(0.0),
                                                        leak_rate(result["swing"]), reset_crossing["time"],
                                                        result["transfer"], signal_crossing["time"])
    return values


# held gates

def hold_figures(text):
    """Swings and gate A less gate B drift rates of the hold bench's three levels, from its log."""
    names = [f"{kind}_{suffix}" for suffix in HOLD_SUFFIXES for kind in ("vpix_v", "drift_v_per_s")]
    try:
        figures = measure.read_figures(text, names)
    except (measure.MeasureError, ValueError) as failure:
        raise ParameterError(f"hold run: {failure}") from None
    if not all(np.isfinite(value) for value in figures.values()):
        raise ParameterError("hold run: a figure is not finite")
    swings = [HOLD_AZ_LEVEL_V - figures[f"vpix_v_{suffix}"] for suffix in HOLD_SUFFIXES]
    rates = [figures[f"drift_v_per_s_{suffix}"] for suffix in HOLD_SUFFIXES]
    if not 0.0 < swings[0] < swings[1] < swings[2]:
        raise ParameterError(f"hold run: swings {swings} are not positive and ascending")
    return swings, rates


# block decks and noise

def block_run(root, workdir, header, netlist, bench):
    """Runs benches/BENCH.sp as signoff would, with the corner's header and netlist, and returns its log."""
    lines = (root / "benches" / f"{bench}.sp").read_text().splitlines()
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"
    text = text.replace("$ROOT", str(root))
    # The extracted core is flat, so a net of its stages is named with underscores (xstage2_stage), as
    # signoff names it when it runs the deck itself.
    if "xstage2_stage" in pathlib.Path(netlist).read_text():
        text = re.sub(r"xcomparator\.([A-Za-z0-9_.]+)",
                      lambda match: "xcomparator." + match.group(1).replace(".", "_"), text)
    # Its own folder, because the ramp decks' .spiceinit sets HSPICE compatibility, under which these decks'
    # vector expressions fail.
    folder = pathlib.Path(workdir) / f"model_{bench}"
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / f"model_{bench}.sp"
    deck.write_text(text)
    log = folder / f"model_{bench}.log"
    log.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ParameterError(f"ngspice exited {result.returncode}; see {log}")
    if not log.is_file():
        raise ParameterError(f"ngspice wrote no {log}")
    return log.read_text()


def noise_figures(root, workdir, header, netlist):
    return measure.read_figures(block_run(root, workdir, header, netlist, "noise"), NOISE_FIGURES)


# all of it

def extract(root, workdir, header, netlist, vccd, corner):
    """Runs the block benches in workdir and writes model.params there; returns its path."""
    return run_extraction(root, workdir, header, netlist, vccd, corner)


def run_extraction(root, workdir, header, netlist, vccd, corner):
    """Run the block benches and write model.params in workdir; returns its path."""
    root = pathlib.Path(root)
    workdir = str(workdir)
    values, sources = {}, {}

    def record(name, value, source):
        values[name] = float(value)
        sources[name] = f"{source}, {corner}"

    record("vcal_v", 0.5, "vcal source of the column bench")

    t_fall, start = trim_bench.simulate_fall(header, netlist, workdir, NOMINAL_WORD)
    slope = (trim_bench.LOWER_DROP_V - trim_bench.UPPER_DROP_V) / t_fall
    _, settled, tau = trim_bench.precharge_residual(header, netlist, workdir, NOMINAL_WORD, slope)
    record("ramp_start_v", settled, "model_residual: ramp settled at the end of precharge")
    record("precharge_tau_s", tau, "model_residual: first time constant of the precharge")

    reference = settled - REFERENCE_DROP_V
    zero, unit, levels, currents = sink_currents(header, netlist, workdir, reference)
    record("sink_reference_v", reference, "ramp start less 0.25 V")
    record("sink_zero_a", zero, "model_sink: op at word 0")
    record("sink_unit_a", unit, f"model_sink: op at word {UNITS} less word 0, over {UNITS} units")
    order = np.argsort(levels)
    nominal_at_reference = float(np.interp(reference, levels[order], currents[order]))
    for index, drop in enumerate(LEVEL_DROPS_V):
        level = settled - drop
        record(f"sink_level{index}_v", level, "ramp start less a fixed drop")
        record(f"sink_scale{index}", np.interp(level, levels[order], currents[order]) / nominal_at_reference,
               f"model_sink: dc sweep at word {NOMINAL_WORD}")

    capacitance = ramp_capacitance(t_fall, levels, currents, start - trim_bench.UPPER_DROP_V,
                                   start - trim_bench.LOWER_DROP_V)
    record("ramp_cap_f", capacitance, f"fall_trim{NOMINAL_WORD:03d}: 0.5 V fall time against the model_sink sweep")

    sink_current = SLOPE_TARGET_V_PER_S * capacitance
    conversions = comparator_conversions(workdir, header, netlist, sink_current, vccd)
    hold_swings, hold_rates = hold_figures(block_run(root, workdir, header, netlist, "hold"))
    comparator = comparator_parameters(conversions, hold_swings, hold_rates)
    for name, value in comparator.items():
        if name.startswith("leak_level"):
            source = f"model_hold: {HOLD_AZ_LEVEL_V:g} V at auto-zero less the held vpix"
        elif name.startswith("leak"):
            source = "model_hold: gate_a less gate_b drift over gate B's gain from the ramp"
        elif re.fullmatch(r"ratio\d", name) or name == "offset_v":
            source = "model_comparator: three conversions against the bench ramp, held drift taken out"
        else:
            source = "model_comparator: three conversions against the bench ramp"
        record(name, value, source)

    noise = noise_figures(root, workdir, header, netlist)
    record("noise_comparator_v", noise["cds_uv"] * 1e-6 / np.sqrt(2), "model_noise: cds_uv over sqrt(2)")
    record("noise_start_v", noise["ramp_start_uv"] * 1e-6, "model_noise: ramp_start_uv")
    record("noise_sink_50mv_v", noise["ramp_sink_uv"] * 1e-6, "model_noise: ramp_sink_uv")
    record("noise_sink_fs_v", noise["ramp_sink_fs_uv"] * 1e-6, "model_noise: ramp_sink_fs_uv")

    path = pathlib.Path(workdir) / "model.params"
    path.write_text(format_parameters(values, sources, corner))
    return path


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
        corner = os.environ["SIGNOFF_CORNER"]
        vccd = float(os.environ["SIGNOFF_VCCD"])
    except KeyError as missing:
        raise SystemExit(f"picramp_model_params.py: {missing} is not set")
    try:
        path = extract(pathlib.Path.cwd(), workdir, header, netlist, vccd, corner)
    except (ParameterError, measure.MeasureError, trim_bench.SimulationError, ValueError) as failure:
        raise SystemExit(f"picramp_model_params.py: {failure}")
    print(path.read_text(), end="")


if __name__ == "__main__":
    main()
