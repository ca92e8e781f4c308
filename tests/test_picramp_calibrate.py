import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import picramp_calibrate as calibrate  # noqa: E402
import picramp_measure as measure  # noqa: E402

SUPPLY = 1.8


def calibration_wave(done_at, word, settle_at=None, stop=160e-6):
    """Pins as the macro drives them: done rises at done_at, trim holds word from settle_at on."""
    time = np.linspace(0, stop, 16001)
    settle_at = done_at if settle_at is None else settle_at
    wave = {"time": time, "v(done)": np.where(time >= done_at, SUPPLY, 0.0)}
    for bit in range(7):
        final = SUPPLY if word >> bit & 1 else 0.0
        wave[f"v(trim{bit})"] = np.where(time >= settle_at, final, SUPPLY if bit == 6 else 0.0)
    return wave


def test_known_word_and_time():
    word, duration = calibrate.trim_from_wave(calibration_wave(128.44e-6, 66), SUPPLY)
    assert word == 66
    assert duration == pytest.approx(126.44e-6, abs=20e-9)


def test_word_bits_are_not_swapped():
    assert calibrate.trim_from_wave(calibration_wave(100e-6, 0b0000011), SUPPLY)[0] == 3
    assert calibrate.trim_from_wave(calibration_wave(100e-6, 0b1100000), SUPPLY)[0] == 96


def test_done_that_never_rises_fails():
    wave = calibration_wave(200e-6, 66)
    with pytest.raises(calibrate.CalibrationError):
        calibrate.trim_from_wave(wave, SUPPLY)


def test_done_at_the_end_of_the_run_fails():
    wave = calibration_wave(159.95e-6, 66)
    with pytest.raises(calibrate.CalibrationError):
        calibrate.trim_from_wave(wave, SUPPLY)


def test_trim_pin_between_the_rails_fails():
    wave = calibration_wave(100e-6, 66)
    wave["v(trim3)"] = np.full_like(wave["time"], SUPPLY / 2)
    with pytest.raises(measure.MeasureError):
        calibrate.trim_from_wave(wave, SUPPLY)
