"""Search variables of the comparator and the ramp sink, and the device sizes they give."""

import math
from dataclasses import dataclass

LVT_MIN_L = 0.35
NFET_MAX_L = 20.0
NFET_MIN_W = 0.42
STAGE2_LOAD_UA = 3
FIXED_UNITS = 32
DIODE_UNITS = 40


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
    Variable("pair_l", LVT_MIN_L, 2.0, log=True),
    Variable("mirror_w", 1.0, 10.0, log=True),
    Variable("mirror_l", 0.5, 4.0, log=True),
    Variable("tail_units", 3.5, 10.49, integer=True),
    Variable("gain_l", 0.5, 4.0, log=True),
    Variable("gain_ratio", 0.5, 2.0, log=True),
    Variable("cload_side", 3.0, 12.0),
)

SINK = (
    Variable("trim_w", NFET_MIN_W, 4.0, log=True),
    Variable("trim_l", 4.0, NFET_MAX_L, log=True),
    Variable("fixed_l", 0.5, 6.0, log=True),
    Variable("unit_ratio", 1.2, 3.5, log=True),
    Variable("cascode_w", 1.0, 10.0, log=True),
    Variable("cascode_l", 0.15, 1.0, log=True),
)

# Hand sizes of the first cut (spice/picramp_preamp.spice and picramp_stage2.spice)
FIRST_CUT_COMPARATOR = {"pair_w": 2.0, "pair_l": 1.0, "mirror_w": 4.0, "mirror_l": 2.0, "tail_units": 6,
                        "gain_l": 2.0, "gain_ratio": 1.0, "cload_side": 6.92}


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
            "pair": mosfet(sizes["pair_w"], sizes["pair_l"]),
            "mirror": mosfet(sizes["mirror_w"], sizes["mirror_l"]),
            "gain": mosfet(max(gain_width(sizes), NFET_MIN_W), sizes["gain_l"]),
            "cload_side": f"{sizes['cload_side']:.3f}"}


def fixed_width(sizes):
    """Fixed unit at unit_ratio times eight trim units' W/L, within the kit's widths."""
    width = sizes["unit_ratio"] * 8 * sizes["fixed_l"] * sizes["trim_w"] / sizes["trim_l"]
    return round(min(max(width, NFET_MIN_W), 100.0), 3)


@dataclass
class Sink:
    """A trimmed sink. Every part is a list of stacks, and a stack is a tuple of (w, l, nf) devices from drain
    to source; the diode is the bias's copy of the fixed part."""
    fixed: list
    groups: list
    diode: list
    cascode: tuple
    segmented: bool

    def groups_on(self, word):
        if not self.segmented:
            return [k for k in range(7) if word >> k & 1]
        return [k for k in range(4) if word >> k & 1] + [4 + k for k in range(word >> 4)]


def unit_sink(sizes):
    """Bits 0 to 3 binary from unit cells, bits 4 to 6 thermometer-decoded into seven 16-unit segments."""
    fixed_unit = ((fixed_width(sizes), sizes["fixed_l"], 1),)
    trim_unit = ((sizes["trim_w"], sizes["trim_l"], 1),)
    groups = [[trim_unit] * (1 << k) for k in range(4)] + [[trim_unit] * 16 for _ in range(7)]
    return Sink(fixed=[fixed_unit] * FIXED_UNITS, groups=groups, diode=[fixed_unit] * DIODE_UNITS,
                cascode=(sizes["cascode_w"], sizes["cascode_l"]), segmented=True)


# The first cut's sink (spice/picramp_ramp.spice) has no unit cells, so it is scored with its own
# sub-binary bits, each a list of stacks as above.
FIRST_CUT_BITS = (
    [((1, 20, 1), (1, 20, 1))],
    [((1, 20, 1),)],
    [((1, 16, 1),), ((1, 16, 1), (1, 16, 1))],
    [((2, 8, 2), (2, 8, 2)), ((1, 6, 1), (1, 6, 1), (1, 6, 1))],
    [((2, 8, 2),), ((1, 8, 1),)],
    [((2, 6, 2),), ((2, 6, 2),), ((1, 8, 1),)],
    [((3, 6, 3),), ((3, 6, 3),), ((3, 6, 3),), ((1, 20, 1),)],
)


def first_cut_sink():
    return Sink(fixed=[((32, 4, 32),)], groups=[list(bit) for bit in FIRST_CUT_BITS], diode=[((40, 4, 40),)],
                cascode=(4, 0.5), segmented=False)
