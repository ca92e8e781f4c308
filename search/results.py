"""Figures read from an ngspice log; anything short of a clean, complete run is a failure."""

import math
import re

DONE = "deck_done"
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
_ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"timestep too small|no such command|unable to open|singular matrix|"
                    r"^undefined parameter|too (few|many) parameters for subcircuit|could not find|no such vector", re.I | re.M)
_FAILED_MEASURE = re.compile(r"^\s*\.?meas(ure)?\b.*\bfailed!|^\s*error: measure|=\s*failed\b", re.I | re.M)


class SimulationFailure(RuntimeError):
    pass


def figures(text, expected):
    """{name: value} for every expected name, each printed once as a finite number."""
    if not isinstance(text, str) or not text.strip():
        raise SimulationFailure("empty log")
    error = _ERROR.search(text)
    if error:
        raise SimulationFailure(f"ngspice reported: {error.group(0).strip()}")
    failed = _FAILED_MEASURE.search(text)
    if failed:
        raise SimulationFailure(f"a measure failed: {failed.group(0).strip()}")
    found = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match:
            found.setdefault(match.group(1).lower(), []).append(match.group(2))
    if found.get(DONE) != ["1"]:
        raise SimulationFailure("the deck stopped before its end")
    values = {}
    for name in expected:
        printed = found.get(name.lower())
        if not printed:
            raise SimulationFailure(f"{name} was not printed")
        if len(printed) > 1:
            raise SimulationFailure(f"{name} was printed {len(printed)} times")
        try:
            value = float(printed[0])
        except ValueError:
            raise SimulationFailure(f"{name} = {printed[0]} is not a number") from None
        if not math.isfinite(value):
            raise SimulationFailure(f"{name} = {printed[0]} is not finite")
        values[name] = value
    return values
