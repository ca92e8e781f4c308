"""Ramp measurements on the bias and ramp transistors."""

import math
import os
import subprocess

import numpy as np

FULL_SCALE_S = 10e-6
UPPER_DROP_V = 0.032
LOWER_DROP_V = 0.532
TRIM_BITS = 7
PRECHARGE_S = 1e-6
COUNT_S = 10e-9
RAMP_WIRE_F = 50e-15
UNIT_LINES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib", "picramp_unit_lines.spice")

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


class SimulationError(RuntimeError):
    pass


# measurements

def _check_waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise ValueError("time and values must be 1-D arrays of equal length")
    if time.size < 2:
        raise ValueError("waveform has fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("waveform holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time, values


def falling_crossing(time, values, level, after=None):
    """Time at which the waveform first falls through level, linearly interpolated."""
    time, values = _check_waveform(time, values)
    if not math.isfinite(level):
        raise ValueError("level is not finite")
    first = 0 if after is None else int(np.searchsorted(time, after))
    above = values[first:] > level
    for k in range(1, above.size):
        if above[k - 1] and not above[k]:
            i = first + k
            v0, v1 = values[i - 1], values[i]
            t0, t1 = time[i - 1], time[i]
            return t0 + (v0 - level) / (v0 - v1) * (t1 - t0)
    raise ValueError(f"waveform never falls through {level:.4f} V")


def value_at(time, values, instant):
    time, values = _check_waveform(time, values)
    if not time[0] <= instant <= time[-1]:
        raise ValueError("instant lies outside the waveform")
    return float(np.interp(instant, time, values))


def fall_time(time, values, start_level, after=None):
    """Time for the ramp to go from 32 mV to 532 mV below its start level."""
    upper = falling_crossing(time, values, start_level - UPPER_DROP_V, after)
    lower = falling_crossing(time, values, start_level - LOWER_DROP_V, upper)
    return lower - upper


def slope_error_pct(t_fall):
    """Positive when the ramp is fast."""
    if not (math.isfinite(t_fall) and t_fall > 0):
        raise ValueError(f"fall time {t_fall!r} is not a positive number")
    return (FULL_SCALE_S / t_fall - 1.0) * 100.0


def compliance_level(levels, currents, reference_level, drop=0.01):
    """Highest ramp level below reference_level at which the sink current is down by drop."""
    levels = np.asarray(levels, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if levels.ndim != 1 or levels.shape != currents.shape or levels.size < 2:
        raise ValueError("levels and currents must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(currents))):
        raise ValueError("sweep holds NaN or infinity")
    order = np.argsort(levels)[::-1]
    levels, currents = levels[order], currents[order]
    if not levels[-1] < reference_level < levels[0]:
        raise ValueError("reference level lies outside the sweep")
    reference = float(np.interp(reference_level, levels[::-1], currents[::-1]))
    if reference <= 0:
        raise ValueError("sink current at the reference level is not positive")
    limit = (1.0 - drop) * reference
    below = levels <= reference_level
    for k in np.nonzero(below)[0]:
        if k > 0 and currents[k] < limit <= currents[k - 1]:
            v0, v1 = levels[k - 1], levels[k]
            i0, i1 = currents[k - 1], currents[k]
            return v0 + (i0 - limit) / (i0 - i1) * (v1 - v0)
        if currents[k] < limit:
            return float(levels[k])
    raise ValueError("sink current never drops by the given fraction in the sweep")


# decks

def _checked_word(trim):
    if not (isinstance(trim, int) and 0 <= trim < 2 ** TRIM_BITS):
        raise ValueError(f"trim word {trim!r} is out of range")
    return trim


def _logic_source(name, events, high):
    """PWL logic level through 1 kohm; events are (time, level) pairs from time 0, edges 200 ps."""
    if not events or events[0][0] != 0:
        raise ValueError("logic events must start at time 0")

    def level(bit):
        return high if bit else "0"

    state = events[0][1]
    points = ["0", level(state)]
    for instant, bit in events[1:]:
        if bit != state:
            points += [f"{instant:.4e}", level(state), f"{instant + 200e-12:.4e}", level(bit)]
            state = bit
    return (f"v{name}_drive {name}_drive 0 pwl({' '.join(points)})\n"
            f"r{name} {name}_drive {name} 1k\n")


def column_load():
    return ("* one column on the ramp, Cramp and its gate node, and the ramp wire\n"
            "xcramp ramp column_gate sky130_fd_pr__cap_mim_m3_1 w=9.72 l=9.72\n"
            "ccolumn_gate column_gate 0 30f\n"
            "rcolumn_gate column_gate 0 1g\n"
            f"cramp_wire ramp 0 {RAMP_WIRE_F:.3e}\n")


def bias_and_ramp(trim, pre_events, run_events, ramp_pin="ramp"):
    lines = ["vdda vdda 0 {vdd}", "vccd vccd 0 {vccd}", "vssa vssa 0 0", "vssd vssd 0 0",
             "iref 0 iref 5u", "rref iref 0 10meg", "cref iref 0 1p", "rtrack vccd track 1k",
             "xbias iref track vbn vbnc vbp vbpc vtop vdda vssa vccd vssd picramp_bias",
             "cw_vbn vbn 0 10f", "cw_vbnc vbnc 0 10f", "cw_vtop vtop 0 15f", "cw_vbp vbp 0 20f"]
    text = "\n".join(lines) + "\n"
    text += "* comparator stand-in on vbp\n"
    text += "edrain comparator_drain 0 vdda 0 0.5\n"
    for k in range(9):
        text += (f"xload{k} comparator_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 "
                 "w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58\n")
    text += _logic_source("pre", pre_events, "{vccd}")
    text += _logic_source("run", run_events, "{vccd}")
    # unit lines from the word on vword, which a control block may alter
    text += f"vword word 0 {0 if trim is None else _checked_word(trim)}\n"
    text += "xlines word vccd picramp_unit_lines\n"
    text += f"xramp vbn vbnc vtop pre run {ramp_pin} vdda vssa vccd vssd picramp_ramp\n"
    return text


def _deck(title, header, netlist, body, control):
    return (f"* {title}\n.include {header}\n.include {netlist}\n.include {UNIT_LINES}\n\n{body}\n"
            ".option method=gear\n\n.control\nset num_threads=1\n"
            f"{control}\n.endc\n.end\n")


def fall_deck(header, netlist, trim, data_file, run_length_s=17e-6):
    """Precharge for 1 us, then run; the ramp is written to data_file."""
    run_start = PRECHARGE_S + COUNT_S
    stop = run_start + run_length_s
    body = bias_and_ramp(trim, [(0, 1), (PRECHARGE_S, 0)], [(0, 0), (run_start, 1)])
    body += column_load()
    control = (f"tran 10n {stop:.4e} 0 20n\n"
               f"wrdata {data_file} v(ramp) v(vtop)\n"
               "echo simulation_done = 1\n")
    return _deck(f"ramp fall at trim {trim}", header, netlist, body, control), run_start


def residual_deck(header, netlist, trim, run_s, data_file):
    """Settled precharge, a run of run_s, then 100 counts of precharge."""
    run_start = PRECHARGE_S + COUNT_S
    run_stop = run_start + run_s
    precharge = run_stop + COUNT_S
    stop = precharge + PRECHARGE_S + 2 * COUNT_S
    pre = [(0, 1), (PRECHARGE_S, 0), (precharge, 1)]
    run = [(0, 0), (run_start, 1), (run_stop, 0)]
    body = bias_and_ramp(trim, pre, run) + column_load()
    control = (f"tran 5n {stop:.4e} 0 10n\n"
               f"wrdata {data_file} v(ramp) v(vtop)\n"
               "echo simulation_done = 1\n")
    timing = {"run_start": run_start, "run_stop": run_stop, "precharge": precharge,
              "precharge_end": precharge + PRECHARGE_S}
    return _deck(f"precharge residual at trim {trim}", header, netlist, body, control), timing


def headroom_deck(header, netlist, trim, data_file):
    """Sink current against a forced ramp level, run high."""
    body = bias_and_ramp(trim, [(0, 0)], [(0, 1)], ramp_pin="ramp_forced")
    body += "vforce ramp_forced 0 1.2\n"
    control = ("dc vforce 1.4 0.0 -0.005\n"
               f"wrdata {data_file} i(vforce) v(vtop)\n"
               "echo simulation_done = 1\n")
    return _deck(f"sink headroom at trim {trim}", header, netlist, body, control)


# running

def run_ngspice(deck_text, workdir, name):
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    deck = os.path.join(workdir, f"{name}.sp")
    log = os.path.join(workdir, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=workdir, stdout=handle,
                                stderr=subprocess.STDOUT, check=False)
    text = open(log).read()
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}, see {log}")
    for marker in ("Error", "error:", "aborted", "Timestep too small", "singular matrix"):
        if marker in text:
            raise SimulationError(f"ngspice reported '{marker}', see {log}")
    if "simulation_done = 1" not in text:
        raise SimulationError(f"ngspice stopped before the end, see {log}")
    return log


def read_columns(path, count):
    """wrdata file with count vectors, each written as a (scale, value) pair."""
    if not os.path.exists(path):
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise SimulationError(f"{path} does not hold {count} vectors")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def simulate_fall(header, netlist, workdir, trim):
    name = f"fall_trim{trim:03d}"
    data_file = os.path.join(workdir, f"{name}.txt")
    text, run_start = fall_deck(header, netlist, trim, data_file)
    run_ngspice(text, workdir, name)
    time, (ramp, vtop) = read_columns(data_file, 2)
    start = value_at(time, ramp, run_start)
    return fall_time(time, ramp, start, after=run_start), start


def precharge_residual(header, netlist, workdir, trim, slope_v_per_s):
    name = f"residual_trim{trim:03d}"
    data_file = os.path.join(workdir, f"{name}.txt")
    run_s = 0.064 / slope_v_per_s
    text, timing = residual_deck(header, netlist, trim, run_s, data_file)
    run_ngspice(text, workdir, name)
    time, (ramp, vtop) = read_columns(data_file, 2)
    settled = value_at(time, ramp, PRECHARGE_S - 1e-9)
    lowest = value_at(time, ramp, timing["precharge"])
    end = value_at(time, ramp, timing["precharge_end"] - 1e-9)
    if settled - lowest < 0.05:
        raise SimulationError("the run before the residual precharge did not reach 64 mV")
    tau = settling_constant(time, ramp, settled, timing["precharge"])
    return settled - end, settled, tau


def settling_constant(time, values, final, start):
    """Time after start for the distance to final to first shrink by a factor e."""
    time, values = _check_waveform(time, values)
    first = int(np.searchsorted(time, start))
    error = np.abs(final - values[first:])
    if error.size < 2 or error[0] <= 0:
        raise ValueError("no settling step after the given start")
    target = error[0] / math.e
    for k in range(1, error.size):
        if error[k] <= target:
            e0, e1 = error[k - 1], error[k]
            t0, t1 = time[first + k - 1], time[first + k]
            return t0 + (e0 - target) / (e0 - e1) * (t1 - t0) - time[first]
    raise ValueError("the waveform never settles to 1/e of its first error")


def sink_headroom(header, netlist, workdir, trim, bottom_level, reference_level):
    name = f"headroom_trim{trim:03d}"
    data_file = os.path.join(workdir, f"{name}.txt")
    run_ngspice(headroom_deck(header, netlist, trim, data_file), workdir, name)
    levels, (current, vtop) = read_columns(data_file, 2)
    sink = -current
    knee = compliance_level(levels, sink, reference_level)
    return bottom_level - knee, knee
