import importlib.util
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load_generator():
    spec = importlib.util.spec_from_file_location("picramp_ramp_generator", ROOT / "spice" / "picramp_ramp.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def test_committed_files_match_the_generator():
    generator = load_generator()
    for path, writer in generator.OUTPUTS.items():
        assert path.read_text() == writer(), f"{path.name} differs from spice/picramp_ramp.py; run it again"


def test_ramp_has_127_switched_units_on_their_own_lines():
    generator = load_generator()
    text = generator.ramp_text()
    switches = re.findall(r"^xw(\d+) sum unit_on(\d+) d(\d+) vssa", text, re.MULTILINE)
    size = f"w={generator.UNIT_W:g} l={generator.UNIT_L:g} "
    units = re.findall(r"^xu(\d+) d(\d+) vbn vssa vssa sky130_fd_pr__nfet_01v8 " + re.escape(size), text, re.MULTILINE)
    assert [int(a) for a, b, c in switches] == list(range(1, 128))
    assert all(a == b == c for a, b, c in switches)
    assert [int(a) for a, b in units] == list(range(1, 128))
    assert all(a == b for a, b in units)


def test_no_subcircuit_passes_100_ports():
    generator = load_generator()
    texts = [writer() for writer in generator.OUTPUTS.values()]
    texts += [path.read_text() for path in (ROOT / "spice").glob("*.spice")]
    texts += [path.read_text() for path in (ROOT / "benches" / "lib").glob("*.spice")]
    for text in texts:
        for line in logical_lines(text):
            if line.lower().startswith(".subckt"):
                assert len(line.split()) - 2 <= 100, line[:60]


def test_every_unit_line_is_global():
    generator = load_generator()
    for writer in generator.OUTPUTS.values():
        declared = [line for line in logical_lines(writer()) if line.startswith(".global")]
        assert len(declared) == 1
        assert declared[0].split()[1:] == [f"unit_on{unit}" for unit in range(1, 128)]


def test_bench_lines_follow_the_word():
    text = load_generator().lines_text()
    thresholds = [float(value) for value in re.findall(r"v\(word\) > ([0-9.]+) \?", text)]
    assert thresholds == [unit - 0.5 for unit in range(1, 128)]
