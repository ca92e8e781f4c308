#!/usr/bin/env python3
"""INL, DNL and gain of the column from the code record of a slow sweep of the swing."""

import math
import pathlib
import sys

import numpy as np

LSB_V = 0.5e-3
TOP_CODE = 1023
MIN_HITS_PER_CODE = 4


class LinearityError(ValueError):
    pass


def read_record(path):
    """Swings (V) and codes of a record with one conversion a line, "swing code"; # starts a comment."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LinearityError(f"{path}: no record")
    swings, codes = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        try:
            if len(fields) != 2:
                raise ValueError
            swing, code = float(fields[0]), int(fields[1])
        except ValueError:
            raise LinearityError(f"{path} line {number}: expected a swing and a code, got {line!r}") from None
        if not math.isfinite(swing) or not 0 <= code <= TOP_CODE:
            raise LinearityError(f"{path} line {number}: {line!r} is out of range")
        swings.append(swing)
        codes.append(code)
    if not codes:
        raise LinearityError(f"{path}: no conversions")
    return np.array(swings), np.array(codes)


def transitions(swings, codes):
    """Transition levels into codes 1 to 1023, from the histogram of the sweep.

    The transition into code k lies halfway between the n-th and n+1-th smallest swing, where n
    conversions gave a code below k. For a uniform sweep this is the code density method, and noise
    only blurs it.
    """
    ordered = np.sort(swings)
    below = np.searchsorted(np.sort(codes), np.arange(1, TOP_CODE + 1))
    if below[0] == 0:
        raise LinearityError("the sweep does not reach code 0")
    if below[-1] == len(codes):
        raise LinearityError(f"the sweep does not reach code {TOP_CODE}")
    return (ordered[below - 1] + ordered[below]) / 2


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values)
    return float(values[np.argmax(np.abs(values))])


def linearity(swings, codes):
    """Figures of codes 1 to 1022.

    Codes 0 and 1023 are left out because the clamp makes them as wide as the sweep runs past the
    ends. Their transitions into codes 1 and 1023 bound the rest and are kept. DNL and INL take the
    mean width of codes 1 to 1022 as their LSB, and INL is measured from the endpoint line through
    those two transitions. inl_fs_lsb is against the ideal 0.5 mV per LSB with only the offset
    fitted, and the gain error is that of the least-squares line, positive when the column gives
    more codes per volt than ideal.
    """
    swings, codes = np.asarray(swings, float), np.asarray(codes, int)
    inner = np.count_nonzero((codes > 0) & (codes < TOP_CODE))
    if inner < MIN_HITS_PER_CODE * (TOP_CODE - 1):
        raise LinearityError(f"{inner} conversions in codes 1 to {TOP_CODE - 1}, "
                             f"fewer than {MIN_HITS_PER_CODE} a code")

    level = transitions(swings, codes)
    index = np.arange(1, TOP_CODE + 1)
    width = (level[-1] - level[0]) / (TOP_CODE - 1)
    dnl = np.diff(level) / width - 1
    inl = (level - level[0]) / width - (index - 1)

    slope, intercept = np.polyfit(index, level, 1)
    inl_bestfit = (level - intercept - slope * index) / slope
    ideal = level - index * LSB_V
    inl_fs = (ideal - ideal.mean()) / LSB_V

    return {
        "inl_lsb": abs(worst(inl)),
        "dnl_lsb": abs(worst(dnl)),
        "inl_fs_lsb": abs(worst(inl_fs)),
        "gain_error_pct": (LSB_V / slope - 1) * 100,
        "inl_signed_lsb": worst(inl),
        "dnl_signed_lsb": worst(dnl),
        "inl_bestfit_lsb": abs(worst(inl_bestfit)),
        "missing_codes": int(np.count_nonzero(dnl <= -1 + 1e-9)),
    }


def measure(path):
    return linearity(*read_record(path))


def main():
    if len(sys.argv) != 2:
        print("usage: picramp_linearity.py RECORD", file=sys.stderr)
        return 2
    try:
        figures = measure(sys.argv[1])
    except LinearityError as failure:
        print(f"picramp_linearity.py: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
