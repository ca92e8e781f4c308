import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import logic  # noqa: E402

RUN = """cases planned 3
case tt/calibration: pass (trim 70 in 126.4 us)
case tt/code_500: FAIL (expected code 495 to 505 for 250.00 mV, got 480)
case tt/outputs_known: pass (0 samples with x or z)
failures = 1
"""


def test_known_cases():
    cases, failures = logic.parse_cases(RUN)
    assert failures == 1
    assert [name for name, _, _ in cases] == ["tt/calibration", "tt/code_500", "tt/outputs_known"]
    assert [passed for _, passed, _ in cases] == [True, False, True]
    assert cases[1][2].endswith("got 480")


def test_known_unknown_outputs():
    assert logic.parse_unknown("after edge 1, start 0 comp 1: 2 unknown bits\nunknown_outputs = 12\n") == 12


@pytest.mark.parametrize("text", [
    RUN.replace("failures = 1", "failures = 0"),
    RUN.replace("failures = 1\n", ""),
    RUN + "failures = 1\n",
    RUN.replace("cases planned 3", "cases planned 4"),
    RUN.replace("cases planned 3\n", ""),
    RUN.replace("tt/code_500: FAIL", "tt/code_500: fail"),
    RUN.replace("tt/outputs_known", "tt/calibration"),
    RUN.replace("failures = 1", "failures = x"),
    "cases planned 0\nfailures = 0\n",
    "",
])
def test_garbled_or_missing_cases_fail(text):
    with pytest.raises(logic.BenchError):
        logic.parse_cases(text)


@pytest.mark.parametrize("text", ["", "unknown_outputs = \n", "unknown_outputs = 0\nunknown_outputs = 0\n",
                                  "unknown_outputs = -1\n"])
def test_garbled_or_missing_unknown_outputs_fail(text):
    with pytest.raises(logic.BenchError):
        logic.parse_unknown(text)


def test_missing_signoff_dir_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(logic.BenchError):
        logic.main()


def test_runs_add_up(tmp_path, monkeypatch, capsys):
    params = tmp_path / "model.params"
    params.write_text("vcal_v = 0.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "RUNS", [("tt", str(params), []), ("sequence", str(params), [])])
    monkeypatch.setattr(logic, "compile_bench", lambda source, top, workdir: workdir / f"{top}.vvp")
    outputs = {"tt": RUN, "sequence": RUN.replace("tt/", "sequence/")}

    def fake_run(command, log):
        if "picramp_reset_tb.vvp" in command[2]:
            return "unknown_outputs = 3\n"
        return outputs[command[4].split("=")[1]]

    monkeypatch.setattr(logic, "run", fake_run)
    logic.main()
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 2" in lines
    assert "unknown_outputs = 3" in lines
    assert "case sequence/code_500: FAIL (expected code 495 to 505 for 250.00 mV, got 480)" in lines
