"""Evaluation decks of the search, written from the templates beside this file."""

import os
from dataclasses import dataclass
from pathlib import Path

from search import sizing
from search.analysis import REFERENCE_DROP_V

TEMPLATES = Path(__file__).resolve().parent / "templates"
OVERDRIVE_V = 0.002
MISMATCH_SEED = 11
MISMATCH_COPIES = 6


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


EXTREMES = tuple(Corner(f"{process}_{'cold' if vdd < 1.8 else 'hot'}", process, vdd, temp)
                 for process in ("tt", "ff", "ss", "fs", "sf") for vdd, temp in ((1.62, -20), (1.98, 85)))
TYPICAL = Corner("tt_typical", "tt", 1.8, 27)


def library():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def models(corner, mismatch=False):
    section = corner.process + ("_mm" if mismatch else "")
    return (f".lib {library()} {section}\n"
            f".option seed={MISMATCH_SEED}\n"
            f".temp {corner.temp}")


def fill(text, values):
    for key, value in values.items():
        text = text.replace("${" + key + "}", str(value))
    if "${" in text:
        raise ValueError(f"template field left open: {text[text.index('${'):][:40]}")
    return text


def comparator_netlist(sizes):
    return fill((TEMPLATES / "comparator.spice").read_text(), sizing.comparator_fields(sizes))


def _inline(deck, cells):
    """Put the cells in place of the deck's .include lines, so a deck is one file."""
    lines = []
    for line in deck.split("\n"):
        if line.startswith(".include ") and line.split()[1] in cells:
            lines.append(cells[line.split()[1]])
        else:
            lines.append(line)
    return "\n".join(lines)


def comparator_deck(template, sizes, corner):
    deck = fill((TEMPLATES / template).read_text(),
                {"models": models(corner), "vdd": corner.vdd, "overdrive": OVERDRIVE_V})
    return _inline(deck, {"comparator.spice": comparator_netlist(sizes),
                          "bias.spice": bias_text(sizing.HAND_SINK)})


def corner_deck(sizes, corner):
    return comparator_deck("corner.sp", sizes, corner)


def typical_deck(sizes):
    return comparator_deck("typical.sp", sizes, TYPICAL)


# sink copies

UNITS = 127
FIXED_SIMULATED = 72
PIN_DROP_V = REFERENCE_DROP_V


def _string(prefix, drain, gate, sink):
    """A trim unit: unit_series devices in series from the switch to ground."""
    lines = []
    for k in range(sink.unit_series):
        source = "vssa" if k == sink.unit_series - 1 else f"{prefix}s{k}"
        lines.append(f"x{prefix}d{k} {drain} {gate} {source} vssa sky130_fd_pr__nfet_01v8 "
                     f"{sizing.mosfet(sink.unit_w, sink.unit_l)}")
        drain = source
    return lines


def sink_copy(sink, index, offset_node=None):
    """One sample: its own bias from its own 5 uA, the run switch, the cascode, the fixed part and the 127 units
    with their switches, each branch through a zero-volt source; the ramp pin sits offset_node under vtop."""
    c = f"c{index}_"
    fixed = sink.fixed_fingers or FIXED_SIMULATED
    offset = offset_node or f"{c}offset"
    lines = [f"* sample {index}",
             f"I{c}ref 0 {c}iref 5u",
             f"R{c}ref {c}iref 0 10meg",
             f"X{c}bias {c}iref track {c}vbn {c}vbnc {c}vbp {c}vbpc {c}vtop vdda vssa vccd vssd picramp_bias",
             f"E{c}pin {c}ramp {offset} {c}vtop 0 1"]
    if offset_node is None:
        lines.append(f"V{c}offset {offset} 0 -{PIN_DROP_V}")
    lines += [f"v{c}pin {c}ramp {c}drain 0",
              f"x{c}run {c}drain vccd {c}sw vssa sky130_fd_pr__nfet_01v8 {sizing.mosfet(0.42, 0.15)}",
              f"x{c}cascode {c}sw {c}vbnc {c}sum vssa sky130_fd_pr__nfet_01v8 "
              f"{sizing.mosfet(sink.cascode_w, sink.cascode_l)}",
              f"v{c}fixed {c}sum {c}fixed 0",
              f"x{c}fixed {c}fixed {c}vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 "
              f"m={fixed} mult={fixed}"]
    for k in range(1, UNITS + 1):
        lines += [f"v{c}u{k} {c}sum {c}a{k} 0",
                  f"x{c}w{k} {c}a{k} select {c}d{k} vssa sky130_fd_pr__nfet_01v8 {sizing.mosfet(0.42, 0.5)}"]
        lines += _string(f"{c}u{k}", f"{c}d{k}", f"{c}vbn", sink)
    return "\n".join(lines)


def bias_text(sink):
    cascode = sizing.mosfet(4 * sink.cascode_w, sink.cascode_l, nf=4)
    return fill((TEMPLATES / "bias.spice").read_text(), {"diode_cascode": cascode})


def without_mismatch(netlist):
    """The kit's FET models use mult only to scale their mismatch term, so a huge mult removes it."""
    lines = []
    for line in netlist.split("\n"):
        if line.lower().startswith("x") and "fet_" in line:
            line = " ".join(word for word in line.split(" $ ")[0].split() if not word.startswith("mult="))
            line += " mult=1e12"
        lines.append(line)
    return "\n".join(lines)


def sink_vectors(copies):
    names = []
    for n in range(copies):
        names.append(f"i(vc{n}_fixed)")
        names += [f"i(vc{n}_u{k})" for k in range(1, UNITS + 1)]
    return names


def sink_decks(sink, corner, files, copies=MISMATCH_COPIES):
    """The sink over a fixed-seed mismatch set with every switch on and then off, and one sample without
    mismatch that starts from a supply ramp and whose compliance is swept. files names the headroom deck and
    the three data files."""
    # KLU here: the sparse solver takes minutes on thousands of devices tied to one supply and one pin.
    main = fill((TEMPLATES / "sink.sp").read_text(), {
        "models": models(corner, mismatch=True) + "\n.option klu", "vdd": corner.vdd, "bias": bias_text(sink),
        "body": "\n\n".join(sink_copy(sink, n) for n in range(copies)),
        "vectors": " ".join(sink_vectors(copies)), "on_file": files["on"], "off_file": files["off"]})
    headroom = fill((TEMPLATES / "headroom.sp").read_text(), {
        "models": models(corner) + "\n.option klu", "vdd": corner.vdd,
        "bias": without_mismatch(bias_text(sink)),
        "body": without_mismatch(sink_copy(sink, 0, offset_node="force")), "sweep_file": files["sweep"]})
    return main, headroom
