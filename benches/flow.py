#!/usr/bin/env python3
"""Flow bench: picramp_ctrl through the stock OpenROAD flow on sky130hd, then timed at the slow and fast corners."""

import os
import pathlib
import shutil
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import flow_report  # noqa: E402

DESIGN = "picramp_ctrl"
PLATFORM = "sky130hd"
VARIANT = "base"
THREADS = 2
FLOW_TIMEOUT_S = 60 * 60
STA_TIMEOUT_S = 10 * 60

CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "rules.openrcx.sky130A.max.calibre"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "rules.openrcx.sky130A.min.calibre"),
}


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def env_path(name):
    value = os.environ.get(name)
    if not value:
        fail(f"${name} is not set")
    path = pathlib.Path(value)
    if not path.is_dir():
        fail(f"${name} = {value} is not a folder")
    return path


def tail(path, lines=30):
    try:
        return "\n".join(pathlib.Path(path).read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return "(no log)"


def run_flow(root, flow_home, work, log):
    """The stock flow up to its final report; returns the wall time in seconds."""
    command = [
        "make", "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={root / 'flow' / 'config.mk'}",
        f"WORK_HOME={work}",
        f"FLOW_VARIANT={VARIANT}",
        f"NUM_CORES={THREADS}",
        "finish",
    ]
    env = dict(os.environ, FLOW_HOME=str(flow_home))
    start = time.monotonic()
    with open(log, "w") as out:
        out.write(" ".join(command) + "\n")
        out.flush()
        try:
            result = subprocess.run(command, cwd=work, env=env, stdout=out, stderr=subprocess.STDOUT,
                                    timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            fail(f"the flow ran past {FLOW_TIMEOUT_S / 60:.0f} minutes; log {log}")
    elapsed = time.monotonic() - start
    if result.returncode != 0:
        print(tail(log), file=sys.stderr)
        fail(f"the flow failed (make exit {result.returncode}); log {log}")
    return elapsed


def run_sta(root, pdk_root, odb, corner, out_dir):
    liberty, rcx = CORNERS[corner]
    env = dict(
        os.environ,
        FLOW_ODB=str(odb),
        FLOW_LIB=str(pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / liberty),
        FLOW_RCX=str(pdk_root / "sky130A" / "libs.tech" / "openlane" / rcx),
        FLOW_SDC=str(root / "flow" / "constraint.sdc"),
        FLOW_SPEF=str(out_dir / f"sta_{corner}.spef"),
        FLOW_REPORT=str(out_dir / f"sta_{corner}.rpt"),
    )
    log = out_dir / f"sta_{corner}.log"
    command = ["openroad", "-threads", str(THREADS), "-no_init", "-no_splash", "-exit",
               str(root / "benches" / "flow_sta.tcl")]
    try:
        result = subprocess.run(command, cwd=out_dir, env=env, capture_output=True, text=True,
                                timeout=STA_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        fail(f"STA at the {corner} corner ran past {STA_TIMEOUT_S / 60:.0f} minutes")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(tail(log), file=sys.stderr)
        fail(f"STA at the {corner} corner failed (exit {result.returncode}); log {log}")
    try:
        return flow_report.sta_slacks(result.stdout), flow_report.capture_slacks(result.stdout)
    except flow_report.FlowReportError as error:
        fail(f"STA at the {corner} corner: {error}; log {log}")


def main():
    root = pathlib.Path.cwd()
    if not (root / "flow" / "config.mk").is_file() or not (root / "rtl").is_dir():
        fail(f"run from the project's root (no flow/config.mk or rtl/ in {root})")
    signoff_dir = env_path("SIGNOFF_DIR").resolve()
    flow_home = env_path("FLOW_HOME").resolve()
    pdk_root = env_path("PDK_ROOT").resolve()
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on the PATH")

    # A fresh flow each time, so the figures follow the RTL and settings as they are now
    work = signoff_dir / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    elapsed = run_flow(root, flow_home, work, signoff_dir / "flow.log")
    print(f"flow: ORFS synth to final report took {elapsed:.0f} s wall time", file=sys.stderr)

    results = work / "results" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    odb = results / "6_final.odb"
    if not odb.is_file():
        fail(f"the flow left no {odb}")

    try:
        violations = flow_report.route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")
    except flow_report.FlowReportError as error:
        fail(str(error))

    timing = {corner: run_sta(root, pdk_root, odb, corner, signoff_dir) for corner in CORNERS}

    (signoff_dir / "flow_time.txt").write_text(f"{elapsed:.1f} s from synthesis to the final report\n")
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        slacks, capture = timing[corner]
        print(f"setup_slack_{corner}_ns = {slacks['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks['hold']:.4f}")
        print(f"capture_setup_slack_{corner}_ns = {capture['setup']:.4f}")
        print(f"capture_hold_slack_{corner}_ns = {capture['hold']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
