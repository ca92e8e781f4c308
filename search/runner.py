"""ngspice runs of the search, one worker folder each, counted."""

import queue
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from search import analysis, decks, results
from search.results import SimulationFailure

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
# A crash guard only: a corner deck takes seconds and a sink deck under a minute.
TIMEOUT_S = 900

CORNER_FIGURES = ("tail_vsd_az_v", "pair_vsd_fs_v", "delay_reset_ns", "lead_reset_ns", "delay_signal_ns",
                  "lead_signal_ns", "delay_full_ns", "lead_full_ns")
TYPICAL_FIGURES = ("cds_uv", "comparator_uv", "supply_uw")
SINK_POWER_UW = 0.5 * 1.8


class Runner:
    def __init__(self, root, jobs):
        self.folders = queue.Queue()
        for k in range(jobs):
            folder = Path(root) / f"worker{k}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / ".spiceinit").write_text(SPICEINIT)
            self.folders.put(folder)
        self.jobs = jobs
        self.count = 0
        self.failures = []
        self._lock = threading.Lock()

    def ngspice(self, folder, name, text, extra=None):
        with self._lock:
            self.count += 1
        for file_name, file_text in (extra or {}).items():
            (folder / file_name).write_text(file_text)
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                  timeout=TIMEOUT_S, check=False)
        except subprocess.TimeoutExpired:
            raise SimulationFailure(f"{name} timed out after {TIMEOUT_S} s") from None
        log = done.stdout + done.stderr
        (folder / f"{name}.log").write_text(log)
        if done.returncode != 0:
            raise SimulationFailure(f"{name}: ngspice exited with {done.returncode}")
        return log

    def _task(self, task):
        kind, name, payload, corner = task
        folder = self.folders.get()
        try:
            if kind == "corner":
                log = self.ngspice(folder, name, decks.corner_deck(payload, corner))
                return results.figures(log, CORNER_FIGURES)
            if kind == "typical":
                log = self.ngspice(folder, name, decks.typical_deck(payload))
                found = results.figures(log, TYPICAL_FIGURES)
                return {"noise_uv": found["cds_uv"], "comparator_uv": found["comparator_uv"],
                        "power_uw": found["supply_uw"] + SINK_POWER_UW}
            files = {"headroom": f"{name}_headroom.sp", "on": f"{name}_on.txt", "off": f"{name}_off.txt",
                     "sweep": f"{name}_sweep.txt"}
            main, headroom = decks.sink_decks(payload, corner, files)
            results.figures(self.ngspice(folder, name, main), ())
            log = self.ngspice(folder, f"{name}_headroom", headroom)
            found = results.figures(log, ("vtop_v", "settle_us", "settle_drift_pct"))
            raw = analysis.sink_raw(folder / files["on"], folder / files["off"], folder / files["sweep"],
                                    found["vtop_v"], found["settle_us"], found["settle_drift_pct"],
                                    decks.MISMATCH_COPIES)
            for key in ("on", "off", "sweep"):
                (folder / files[key]).unlink()
            return raw
        except (SimulationFailure, ValueError, OSError) as failure:
            with self._lock:
                self.failures.append(f"{name}: {failure}")
            return None
        finally:
            self.folders.put(folder)

    def run(self, tasks):
        """Figures of each (kind, name, sizes or sink, corner) task, None where the run failed."""
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            return list(pool.map(self._task, tasks))
