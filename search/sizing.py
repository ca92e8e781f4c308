"""Search variables of the comparator and the ramp sink, and the device sizes they give."""

import math
from dataclasses import dataclass

LVT_MIN_L = 0.35
NFET_MAX_L = 20.0
NFET_MIN_W = 0.42
STAGE2_LOAD_UA = 3


@dataclass(frozen=True)
class Variable:
    name: str
    low: float
    high: float
    log: bool = False
    integer: bool = False

    def value(self, u):
        u = min(max(float(u), 0.0), 1.0)
        if self.log:
            x = math.exp(math.log(self.low) + u * (math.log(self.high) - math.log(self.low)))
        else:
            x = self.low + u * (self.high - self.low)
        return round(x) if self.integer else round(x, 3)

    def unit(self, x):
        if self.log:
            return (math.log(x) - math.log(self.low)) / (math.log(self.high) - math.log(self.low))
        return (x - self.low) / (self.high - self.low)


COMPARATOR = (
    Variable("pair_w", 1.0, 8.0, log=True),
    Variable("pair_l", LVT_MIN_L, 4.0, log=True),
    Variable("pair_vt", -0.49, 1.49, integer=True),
    Variable("mirror_w", 1.0, 20.0, log=True),
    Variable("mirror_l", 0.5, 4.0, log=True),
    Variable("tail_units", 3.5, 10.49, integer=True),
    Variable("gain_l", 0.5, 4.0, log=True),
    Variable("gain_ratio", 0.5, 2.0, log=True),
    Variable("cload_side", 3.0, 12.0),
)

# The unit stays one device: a series string would add 127 devices a stage to the ramp, and the column's
# transients, which set CI's time, follow the ramp's device count.
SINK = (
    Variable("unit_w", NFET_MIN_W, 2.0, log=True),
    Variable("unit_l", 4.0, NFET_MAX_L, log=True),
    Variable("unit_series", 0.5, 1.49, integer=True),
    Variable("cascode_w", 1.0, 10.0, log=True),
    Variable("cascode_l", 0.15, 1.0, log=True),
)

# Hand sizes (spice/picramp_preamp.spice and picramp_stage2.spice)
HAND_COMPARATOR = {"pair_w": 2.0, "pair_l": 1.0, "pair_vt": 0, "mirror_w": 4.0, "mirror_l": 2.0, "tail_units": 6,
                        "gain_l": 2.0, "gain_ratio": 1.0, "cload_side": 6.92}


# Input pair device by pair_vt: the low-Vt device, or the regular one, whose larger Vsg keeps the pair saturated
# when the gates drop by the full swing at a hot corner
PAIR_DEVICES = ("sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8")


def decode(variables, point):
    return {v.name: v.value(u) for v, u in zip(variables, point)}


def encode(variables, values):
    return [v.unit(values[v.name]) for v in variables]


def mosfet(w, l, nf=1):
    """Instance parameters of a device with its junction areas."""
    ad = 0.29 * w
    pd = 2 * (w + 0.29 * nf)
    text = f"w={w:.3f} l={l:.3f} ad={ad:.4f} as={ad:.4f} pd={pd:.3f} ps={pd:.3f}"
    return text + (f" nf={nf}" if nf > 1 else "")


def gain_width(sizes):
    """Second-stage device: gain_ratio times a copy of the mirror scaled to the stage-2 current."""
    side_ua = sizes["tail_units"] / 2
    return sizes["gain_ratio"] * sizes["mirror_w"] / sizes["mirror_l"] * STAGE2_LOAD_UA / side_ua * sizes["gain_l"]


def comparator_fields(sizes):
    tail = "\n".join(f"XPtail{k} tail vbp vdda vdda sky130_fd_pr__pfet_01v8 {mosfet(4, 1)}"
                     for k in range(sizes["tail_units"]))
    return {"tail": tail,
            "pair_device": PAIR_DEVICES[int(sizes["pair_vt"])],
            "pair": mosfet(sizes["pair_w"], sizes["pair_l"]),
            "mirror": mosfet(sizes["mirror_w"], sizes["mirror_l"]),
            "gain": mosfet(max(gain_width(sizes), NFET_MIN_W), sizes["gain_l"]),
            "cload_side": f"{sizes['cload_side']:.3f}"}


@dataclass(frozen=True)
class Sink:
    """The unary sink: a fixed part of w=1 l=4 fingers at the vbn diode's density, 127 equal units of unit_series
    devices in series, and the cascode (the bias's copy of it is four times as wide). fixed_fingers None lets the
    score choose the fixed part that centres the range."""
    unit_w: float
    unit_l: float
    unit_series: int
    cascode_w: float
    cascode_l: float
    fixed_fingers: int = None


def unit_sink(sizes):
    return Sink(unit_w=sizes["unit_w"], unit_l=sizes["unit_l"], unit_series=int(sizes["unit_series"]),
                cascode_w=sizes["cascode_w"], cascode_l=sizes["cascode_l"])


# Hand sizes of the unary sink (spice/picramp_ramp.spice)
HAND_SINK = Sink(unit_w=1.0, unit_l=20.0, unit_series=1, cascode_w=4.0, cascode_l=0.5, fixed_fingers=72)
HAND_SINK_SIZES = {"unit_w": 1.0, "unit_l": 20.0, "unit_series": 1, "cascode_w": 4.0, "cascode_l": 0.5,
                   "fixed_fingers": 72}
