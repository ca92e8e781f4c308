import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

GOOD = ROOT / "tests" / "cases" / "model_tt.params"


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    return model.build(ROOT, tmp_path_factory.mktemp("model"))


def calibrate(command, params):
    return subprocess.run(command + ["+mode=calibration", f"+model_params={params}", "+model_noise=0"],
                          capture_output=True, text=True)


def edited(tmp_path, change):
    lines = GOOD.read_text().splitlines()
    path = tmp_path / "edited.params"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_good_file_calibrates(testbench):
    result = calibrate(testbench, GOOD)
    assert result.returncode == 0
    words = [int(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("trim_word =")]
    assert len(words) == 1 and 0 < words[0] < 127


def test_missing_parameter_stops_the_model(testbench, tmp_path):
    path = edited(tmp_path, lambda lines: [line for line in lines if not line.startswith("ramp_cap_f")])
    assert calibrate(testbench, path).returncode != 0


def test_unknown_parameter_stops_the_model(testbench, tmp_path):
    path = edited(tmp_path, lambda lines: lines + ["ramp_capacitance = 1e-11"])
    assert calibrate(testbench, path).returncode != 0


def test_garbled_value_stops_the_model(testbench, tmp_path):
    path = edited(tmp_path, lambda lines: [line.replace("= 0.5", "= 0.5.1") if line.startswith("vcal_v")
                                           else line for line in lines])
    assert calibrate(testbench, path).returncode != 0


def test_missing_file_stops_the_model(testbench, tmp_path):
    assert calibrate(testbench, tmp_path / "none.params").returncode != 0


def landed_word(result):
    assert result.returncode == 0, result.stdout + result.stderr
    return next(int(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("trim_word ="))


def value(lines, name):
    return float(next(line for line in lines if line.startswith(name + " ")).split("=")[1].split("#")[0])


def test_binary_trim_parameters_stop_the_model(testbench, tmp_path):
    def binary(lines):
        kept = [line for line in lines if not line.startswith("sink_unit_a")]
        return kept + [f"sink_bit{bit}_a = {1.56e-9 * 2 ** bit}" for bit in range(7)]
    assert calibrate(testbench, edited(tmp_path, binary)).returncode != 0


def test_each_unit_adds_the_unit_current(testbench, tmp_path):
    lines = GOOD.read_text().splitlines()
    zero, unit = value(lines, "sink_zero_a"), value(lines, "sink_unit_a")
    base = landed_word(calibrate(testbench, GOOD))
    shifted = edited(tmp_path, lambda lines: [f"sink_zero_a = {zero + 10 * unit}" if line.startswith("sink_zero_a")
                                              else line for line in lines])
    assert abs(landed_word(calibrate(testbench, shifted)) - (base - 10)) <= 1
