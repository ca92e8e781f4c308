import ast
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import picramp_sequence as sequence  # noqa: E402

SEQUENCER = ROOT / "rtl" / "picramp_sequencer.sv"
CAPTURE = ROOT / "rtl" / "picramp_capture.sv"


def rtl_parameter(text, name, source=SEQUENCER):
    """Default of one int parameter of a module, which must be given exactly once as a decimal."""
    matches = re.findall(rf"\bparameter\s+int\s+{name}\s*=\s*([^,)\s]+)", text)
    if len(matches) != 1:
        pytest.fail(f"{name}: {len(matches)} declarations in {source}")
    if not re.fullmatch(r"\d+", matches[0]):
        pytest.fail(f"{name} = {matches[0]!r} in {source} is not a decimal count")
    return int(matches[0])


@pytest.mark.parametrize("name", sorted(sequence.RTL_PARAMETERS))
def test_counts_match_the_sequencer(name):
    assert rtl_parameter(SEQUENCER.read_text(), name) == sequence.RTL_PARAMETERS[name]


@pytest.mark.parametrize("name", sorted(sequence.CAPTURE_PARAMETERS))
def test_counts_match_the_capture(name):
    assert rtl_parameter(CAPTURE.read_text(), name, CAPTURE) == sequence.CAPTURE_PARAMETERS[name]


def test_every_phase_is_compared():
    assert len(sequence.RTL_PARAMETERS) == 8
    assert sum(sequence.RTL_PARAMETERS.values()) == sequence.CONVERSION


@pytest.mark.parametrize("text", ["", "parameter int DROP_COUNTS = 6'd64,", "parameter int DROP_COUNTS = 64,\n"
                                  "parameter int DROP_COUNTS = 64,"])
def test_missing_or_unparsed_parameter_fails(text):
    with pytest.raises(pytest.fail.Exception):
        rtl_parameter(text, "DROP_COUNTS")


# The benches import each other only one way, counting imports inside functions too.
def local_imports(path, local):
    names = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module:
            names.add(node.module)
    return names & local


def test_benches_import_without_a_cycle():
    paths = {path.stem: path for path in (ROOT / "benches").glob("*.py")}
    graph = {name: local_imports(path, set(paths)) for name, path in paths.items()}
    assert graph["picramp_model_params"].isdisjoint({"column", "model"})

    state = {}

    def visit(name, trail):
        if state.get(name) == "open":
            pytest.fail("import cycle: " + " -> ".join(trail + [name]))
        if state.get(name) == "done":
            return
        state[name] = "open"
        for imported in sorted(graph[name]):
            visit(imported, trail + [name])
        state[name] = "done"

    for name in sorted(graph):
        visit(name, [])


def test_phases_follow_the_sequencer_order():
    names = [name for name, _ in sequence.PHASES]
    assert names == ["PRECHARGE0", "DROP", "AUTOZERO", "LEADIN", "PRECHARGE1", "RESET_CONV", "PRECHARGE2",
                     "SIGNAL_CONV"]
    assert sum(counts for _, counts in sequence.PHASES) == sequence.CONVERSION
    text = SEQUENCER.read_text()
    positions = [text.index(f"{name}:") for name in names]
    assert positions == sorted(positions)
