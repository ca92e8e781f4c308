import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import picramp_linearity as linearity  # noqa: E402

LSB = linearity.LSB_V
STEP = LSB / 8
CODES = np.arange(1, 1024)


def sweep(levels, start=-1e-3, stop=0.516):
    """Codes of a converter with the given transition levels, sampled between steps of LSB / 8.

    The samples sit half a step off the grid, so transitions on the grid are recovered exactly.
    """
    swings = start + (np.arange(round((stop - start) / STEP)) + 0.5) * STEP
    return swings, np.searchsorted(levels, swings, side="right")


def ideal(width=LSB):
    return (CODES - 0.5) * width


def bump(levels, code, steps):
    """Moves the transition into code by steps and the next by half as many, so that code - 1 alone has
    the largest DNL, steps / 8 LSB."""
    levels = levels.copy()
    levels[code - 1] += steps * STEP
    levels[code] += steps / 2 * STEP
    return levels


def write(tmp_path, swings, codes):
    path = tmp_path / "record.txt"
    path.write_text("# swing_v code\n" + "".join(f"{s:.9f} {c}\n" for s, c in zip(swings, codes)))
    return path


def test_ideal_converter(tmp_path):
    figures = linearity.measure(write(tmp_path, *sweep(ideal())))
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["inl_fs_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["missing_codes"] == 0


@pytest.mark.parametrize("shift", [2, -2])
def test_one_code_wider_or_narrower(shift):
    figures = linearity.linearity(*sweep(bump(ideal(), 500, shift)))
    assert figures["dnl_lsb"] == pytest.approx(0.25, abs=1e-6)
    assert figures["inl_lsb"] == pytest.approx(0.25, abs=1e-6)
    assert figures["inl_signed_lsb"] == pytest.approx(np.sign(shift) * 0.25, abs=1e-6)
    assert figures["dnl_signed_lsb"] == pytest.approx(np.sign(shift) * 0.25, abs=1e-6)


@pytest.mark.parametrize("bow", [0.75, -0.75])
def test_bow(bow):
    levels = ideal() + bow * LSB * np.sin(np.pi * (CODES - 1) / 1022)
    figures = linearity.linearity(*sweep(levels))
    assert figures["inl_signed_lsb"] == pytest.approx(bow, abs=0.07)
    assert figures["dnl_lsb"] < 0.15


@pytest.mark.parametrize("width, error", [(1.02 * LSB, -1.9608), (0.98 * LSB, 2.0408)])
def test_gain(width, error):
    figures = linearity.linearity(*sweep(ideal(width), stop=0.53))
    assert figures["gain_error_pct"] == pytest.approx(error, abs=0.01)
    assert figures["inl_fs_lsb"] == pytest.approx(abs(width / LSB - 1) * 511, abs=0.07)
    assert figures["inl_lsb"] < 0.13


def test_worst_in_both_orders():
    assert linearity.worst([0.3, -0.6]) == -0.6
    assert linearity.worst([-0.6, 0.3]) == -0.6
    assert linearity.worst([0.6, -0.3]) == 0.6
    assert linearity.worst([-0.3, 0.6]) == 0.6
    for first, second in [(300, 700), (700, 300)]:
        levels = bump(bump(ideal(), first, 4), second, -6)
        figures = linearity.linearity(*sweep(levels))
        assert figures["inl_signed_lsb"] == pytest.approx(-0.75, abs=1e-6)
        assert figures["dnl_signed_lsb"] == pytest.approx(-0.75, abs=1e-6)


def test_missing_code():
    levels = ideal()
    levels[599] += LSB / 2
    levels[600] -= LSB / 2
    figures = linearity.linearity(*sweep(levels))
    assert figures["missing_codes"] == 1
    assert figures["dnl_signed_lsb"] == pytest.approx(-1, abs=1e-6)


@pytest.mark.parametrize("line", ["0.001 abc", "0.001", "0.001 5 7", "0.001 1024", "0.001 -1", "nan 5",
                                  "0.001 5.5"])
def test_garbled_record_fails(tmp_path, line):
    swings, codes = sweep(ideal())
    path = write(tmp_path, swings, codes)
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(linearity.LinearityError):
        linearity.measure(path)


def test_missing_or_empty_record_fails(tmp_path):
    with pytest.raises(linearity.LinearityError):
        linearity.measure(tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("# swing_v code\n")
    with pytest.raises(linearity.LinearityError):
        linearity.measure(tmp_path / "empty.txt")


def test_short_or_sparse_sweep_fails():
    with pytest.raises(linearity.LinearityError, match="1023"):
        linearity.linearity(*sweep(ideal(), stop=0.5))
    with pytest.raises(linearity.LinearityError, match="code 0"):
        linearity.linearity(*sweep(ideal(), start=0.001))
    swings, codes = sweep(ideal())
    with pytest.raises(linearity.LinearityError, match="a code"):
        linearity.linearity(swings[::4], codes[::4])
