# Generates the datasheet's plots in doc/ from the output of `signoff run signoff/picramp.toml` (build/signoff/picramp,
# or the project folder given as the argument)
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import picramp_linearity as linearity  # noqa: E402
import picramp_measure as measure  # noqa: E402

RUN = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else ROOT) / "build" / "signoff" / "picramp" / "spec"
CORNERS = ["tt", "ss_cold", "ff_hot"]
NOISE_TERMS = [("cds_uv", "comparator and kT/C"), ("ramp_start_uv", "ramp start level"),
               ("ramp_sink_uv", "sink, 50 mV"), ("ramp_sink_fs_uv", "sink, full scale"),
               ("total_uv", "total, 50 mV"), ("total_fs_uv", "total, full scale")]


def only(pattern, folder):
    found = sorted(folder.glob(pattern))
    if len(found) != 1:
        sys.exit(f"{folder}: {len(found)} files match {pattern}")
    return found[0]


def read_parameters(path):
    values = {}
    for line in path.read_text().splitlines():
        text = line.split("#", 1)[0].strip()
        if text:
            name, value = text.split("=")
            values[name.strip()] = float(value)
    return values


def linearity_plot():
    figure, (transfer, inl, dnl) = plt.subplots(3, 1, figsize=(6.4, 7.2), sharex=False)
    for corner in CORNERS:
        swings, codes = linearity.read_record(only("linearity_*.txt", RUN / "model" / corner))
        level = linearity.transitions(swings, codes)
        index = np.arange(1, level.size + 1)
        width = (level[-1] - level[0]) / (level.size - 1)
        if corner == "tt":
            transfer.plot(swings * 1e3, codes, lw=0.8)
        inl.plot(index, (level - level[0]) / width - (index - 1), lw=0.6, label=corner)
        dnl.plot(index[:-1], np.diff(level) / width - 1, lw=0.4, label=corner)
    transfer.set(xlabel="pixel swing (mV)", ylabel="code", title="Transfer at tt (model, noise on)")
    inl.set(xlabel="code", ylabel="INL (LSB)", title="INL, endpoint line")
    dnl.set(xlabel="code", ylabel="DNL (LSB)", title="DNL")
    for axes in (inl, dnl):
        axes.legend(fontsize=7, loc="upper right")
        axes.grid(alpha=0.3)
    transfer.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "picramp_model_linearity.png", dpi=90)


def trim_plot():
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    words = np.arange(128)
    for corner in CORNERS:
        values = read_parameters(RUN / "ramp" / corner / "model.params")
        currents = values["sink_zero_a"] + words * values["sink_unit_a"]
        slope = currents / values["ramp_cap_f"]
        axes.plot(words, 100 * (slope / 0.05e6 - 1), lw=0.9, label=corner)
    axes.axhline(0, color="k", lw=0.6)
    axes.set(xlabel="trim word", ylabel="slope against 50 mV/us (%)",
             title="Ramp slope against trim word (ramp bench's sink currents)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "picramp_trim_slope.png", dpi=90)


def noise_plot():
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    width = 0.25
    for offset, corner in enumerate(CORNERS):
        figures = measure.read_figures((RUN / "noise" / corner / "run.log").read_text(),
                                       [name for name, _ in NOISE_TERMS])
        positions = np.arange(len(NOISE_TERMS)) + (offset - 1) * width
        axes.bar(positions, [figures[name] for name, _ in NOISE_TERMS], width, label=corner)
    axes.axhline(350, color="k", lw=0.6, ls="--")
    axes.set_xticks(np.arange(len(NOISE_TERMS)), [label for _, label in NOISE_TERMS], rotation=20, fontsize=7)
    axes.set(ylabel="uV rms, referred to vpix", title="Noise of the CDS result by term (.noise estimate)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "picramp_noise_terms.png", dpi=90)


if __name__ == "__main__":
    if not RUN.is_dir():
        sys.exit(f"{RUN} is missing: run signoff run signoff/picramp.toml first")
    linearity_plot()
    trim_plot()
    noise_plot()
