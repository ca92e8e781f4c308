"""Start-up calibration of the whole macro on transistors, with picramp_ctrl in d_cosim."""

import pathlib
import subprocess

import picramp_fixture
import picramp_measure as measure

RESET_RELEASE_S = 2e-6
CALIBRATION_LIMIT_S = 150e-6
TRIM_BITS = [f"v(trim{bit})" for bit in range(7)]


class CalibrationError(RuntimeError):
    pass


def write_deck(root, workdir, header, netlist):
    stop = RESET_RELEASE_S + CALIBRATION_LIMIT_S
    deck = f"""picramp start-up calibration
.include {header}
.include {netlist}
.include {root}/spice/picramp_column.spice
.include {root}/spice/picramp.spice
.include {root}/benches/lib/picramp_ctrl_dig.spice
.model picramp_ctrl_cosim d_cosim simulation="{root}/build/cosim/picramp_ctrl_cosim.so" delay=300p

{picramp_fixture.sources('0.5', RESET_RELEASE_S, 'Rstart start 0 1k')}
Xmacro clk reset start vpix vcal iref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdda vssa vccd vssd picramp

* output loads: one standard cell input each
Cload_done done 0 5f
Cload_trim0 trim0 0 5f
Cload_trim1 trim1 0 5f
Cload_trim2 trim2 0 5f
Cload_trim3 trim3 0 5f
Cload_trim4 trim4 0 5f
Cload_trim5 trim5 0 5f
Cload_trim6 trim6 0 5f

{picramp_fixture.transient(stop, f'{workdir}/calibration.dat', ['v(done)'] + TRIM_BITS)}"""
    path = pathlib.Path(workdir) / "calibration.sp"
    path.write_text(deck)
    return path


def trim_from_wave(wave, vccd):
    """Trim word on the pins once done has risen, and the calibration time from reset release."""
    time = wave["time"]
    try:
        done = measure.first_crossing(time, wave["v(done)"], vccd / 2, 1, RESET_RELEASE_S + 100e-9)
    except measure.MeasureError as failure:
        raise CalibrationError(f"done did not rise within {CALIBRATION_LIMIT_S * 1e6:.0f} us") from failure
    sample = done + 100e-9
    if sample > time[-1]:
        raise CalibrationError("done rose too close to the end of the run to read the trim pins")
    levels = [measure.value_at(time, wave[name], sample) for name in TRIM_BITS]
    return measure.code_from_levels(levels, vccd), done - RESET_RELEASE_S


def calibrate(root, workdir, header, netlist, vccd):
    deck = write_deck(root, workdir, header, netlist)
    result = subprocess.run(["ngspice", "-b", "-o", str(pathlib.Path(workdir) / "calibration.log"), str(deck)],
                            cwd=workdir, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise CalibrationError(f"ngspice exited {result.returncode}; see {workdir}/calibration.log")
    wave = measure.read_wrdata(pathlib.Path(workdir) / "calibration.dat")
    return trim_from_wave(wave, vccd)
