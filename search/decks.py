"""Evaluation decks of the search, written from the templates beside this file."""

import os
from dataclasses import dataclass
from pathlib import Path

from search import sizing
from search.analysis import REFERENCE_DROP_V

TEMPLATES = Path(__file__).resolve().parent / "templates"
OVERDRIVE_V = 0.002
MISMATCH_SEED = 11
MISMATCH_COPIES = 16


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
                          "bias.spice": (TEMPLATES / "bias.spice").read_text()})


def corner_deck(sizes, corner):
    return comparator_deck("corner.sp", sizes, corner)


def typical_deck(sizes):
    return comparator_deck("typical.sp", sizes, TYPICAL)


# sink copies

def _stack(prefix, drain, gate, stack):
    lines = []
    for k, (w, l, nf) in enumerate(stack):
        source = "vssa" if k == len(stack) - 1 else f"{prefix}s{k}"
        lines.append(f"x{prefix}d{k} {drain} {gate} {source} vssa sky130_fd_pr__nfet_01v8 {sizing.mosfet(w, l, nf)}")
        drain = source
    return lines


def without_mismatch(netlist):
    """The kit's FET models use mult only to scale their mismatch term, so a huge mult removes it."""
    lines = []
    for line in netlist.split("\n"):
        if line.lower().startswith("x") and "fet_" in line:
            line = line.split(" $ ")[0] + " mult=1e12"
        lines.append(line)
    return "\n".join(lines)


def sink_copy(sink, index):
    """One sample: the bias's 0.5 uA feeds (no mismatch), its diode and cascode copy of the sink's units, the
    vbnc diode, and the sink at word 127."""
    c = f"c{index}_"
    vbn, vbnc, sum_node = f"{c}vbn", f"{c}vbnc", f"{c}sum"
    feed = [f"x{c}p2a {c}pp2a vbp vdda vdda sky130_fd_pr__pfet_01v8 {sizing.mosfet(4, 1)}",
            f"x{c}p2b {c}pp2 vbp {c}pp2a vdda sky130_fd_pr__pfet_01v8 {sizing.mosfet(4, 1)}",
            f"x{c}p2c {vbn} vbpc {c}pp2 vdda sky130_fd_pr__pfet_01v8 {sizing.mosfet(4, 0.5)}",
            f"x{c}p3a {c}pp3a vbp vdda vdda sky130_fd_pr__pfet_01v8 {sizing.mosfet(4, 1)}",
            f"x{c}p3b {c}pp3 vbp {c}pp3a vdda sky130_fd_pr__pfet_01v8 {sizing.mosfet(4, 1)}",
            f"x{c}p3c {vbnc} vbpc {c}pp3 vdda sky130_fd_pr__pfet_01v8 {sizing.mosfet(4, 0.5)}",
            f"x{c}vbnc_diode {vbnc} {vbnc} vssa vssa sky130_fd_pr__nfet_01v8 {sizing.mosfet(0.5, 4)}"]
    lines = [f"* sample {index}", without_mismatch("\n".join(feed)),
             f"x{c}diode_cascode {vbn} {vbnc} {c}nr vssa sky130_fd_pr__nfet_01v8 {sizing.mosfet(*sink.cascode)}"]
    for k, stack in enumerate(sink.diode):
        lines += _stack(f"{c}n{k}", f"{c}nr", vbn, stack)
    lines += [f"v{c}pin pin {c}ramp 0",
              f"x{c}run {c}ramp vccd {c}sw vssa sky130_fd_pr__nfet_01v8 {sizing.mosfet(0.42, 0.15)}",
              f"x{c}cascode {c}sw {vbnc} {sum_node} vssa sky130_fd_pr__nfet_01v8 {sizing.mosfet(*sink.cascode)}",
              f"v{c}fixed {sum_node} {c}fixed 0"]
    for k, stack in enumerate(sink.fixed):
        lines += _stack(f"{c}f{k}", f"{c}fixed", vbn, stack)
    for g, group in enumerate(sink.groups):
        lines += [f"v{c}g{g} {sum_node} {c}gs{g} 0",
                  f"x{c}gw{g} {c}gs{g} vccd {c}gd{g} vssa sky130_fd_pr__nfet_01v8 {sizing.mosfet(0.42, 0.5)}"]
        for k, stack in enumerate(group):
            lines += _stack(f"{c}g{g}u{k}", f"{c}gd{g}", vbn, stack)
    return "\n".join(lines)


def sink_decks(sink, corner, files, copies=MISMATCH_COPIES):
    """The sink over a fixed-seed mismatch set, with its trim group currents at mid-swing, and one sample
    without mismatch whose compliance is swept. files names the headroom deck and the two data files."""
    groups = len(sink.groups)
    reference = [f"i(vc{n}_fixed)" for n in range(copies)]
    reference += [f"i(vc{n}_g{g})" for n in range(copies) for g in range(groups)]
    bias = without_mismatch((TEMPLATES / "bias.spice").read_text())
    # KLU here: the sparse solver takes minutes on thousands of devices tied to one supply and one pin.
    main = fill((TEMPLATES / "sink.sp").read_text(), {
        "models": models(corner, mismatch=True) + "\n.option klu", "vdd": corner.vdd, "bias": bias,
        "body": "\n\n".join(sink_copy(sink, n) for n in range(copies)), "reference_drop": REFERENCE_DROP_V,
        "reference_vectors": " ".join(reference), "reference_file": files["reference"],
        "sweep_file": files["sweep"], "headroom_deck": files["headroom"]})
    headroom = fill((TEMPLATES / "headroom.sp").read_text(), {
        "models": models(corner) + "\n.option klu", "vdd": corner.vdd, "bias": bias, "body": sink_copy(sink, 0)})
    return main, headroom
