"""Writes the datasheet's plots (doc/*.png) from the oscillator, loop and model benches' run folders."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from onadcclock import jitter, spice  # noqa: E402


def tuning(table, out):
    data = np.genfromtxt(table, delimiter=",", names=True)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for band, low, high in zip(data["band"], data["f_code0_ghz"], data["f_full_ghz"]):
        axes.plot([band, band], [low, high], color="tab:blue", linewidth=3)
    axes.axhspan(4.0, 7.5, color="tab:green", alpha=0.12, label="4.0 to 7.5 GHz")
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("ring tuning in the chosen coarse-trim setting, DAC code 0 to 1488, tt (schematic)", fontsize=9)
    axes.legend(loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def lock(folder, out):
    phase = np.loadtxt(Path(folder) / "phase_error.txt", ndmin=2)
    summary = json.loads((Path(folder) / "loop_summary.json").read_text())
    wave = spice.read_table(Path(folder) / summary["settling_name"] / "settling_wave.txt",
                            ["ref", "fb", "mid", "ctrl", "code", "early", "phase", "coarse"])
    settled = summary["settling"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.8), dpi=100, sharex=True)
    at = phase[:, 0] * 1e9
    for index, (first, last) in enumerate(settled["windows"]):
        top.axvspan(at[first], at[last], color="tab:green", alpha=0.12, label="acquiring windows" if index == 0 else None)
    if settled.get("lock_window"):
        first, last = settled["lock_window"]
        top.axvspan(at[first], at[last], color="tab:orange", alpha=0.15, label="lock gear, stage 2 on")
    if settled.get("entry") is not None and settled["entry"] < at.size:
        top.axvline(at[settled["entry"]], color="black", linewidth=0.8, linestyle="--", label="entry to the lock gear")
    top.plot(at, phase[:, 1] * 1e12, ".", markersize=2)
    top.legend(fontsize=7, loc="lower right")
    top.set_ylabel("phase error (ps)")
    top.set_title(f"settling run at {summary['corner']}, N = 30 (schematic and fitted ring)")
    top.grid(alpha=0.3)
    # the code lines follow the integrator from its first output, 10 to 110 ps after time 0
    shown = wave["time"] >= 0.2e-9
    bottom.plot(wave["time"][shown] * 1e9, wave["code"][shown], linewidth=0.8)
    bottom.set_ylabel("DAC code")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def agreement(folder, out, count=8, cycles=80):
    """The settling run's and the model's phase-error responses to the phase and the frequency step, each
    averaged over `count` reference cycles."""
    bench = np.loadtxt(Path(folder) / "phase_error.txt", ndmin=2)
    fitted = np.loadtxt(Path(folder) / "model_phase_error.txt", ndmin=2)
    summary = json.loads((Path(folder) / "loop_summary.json").read_text())
    found = summary["agreement"]
    kernel = np.ones(count) / count
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for data, label, style in ((bench, "settling run (schematic, fitted ring)", "-"), (fitted, "loop model", "--")):
        shown = data[:cycles]
        axes.plot(shown[count - 1:, 0] * 1e9, np.convolve(shown[:, 1], kernel, mode="valid") * 1e12, style, label=label)
    step = summary["edges_ref"][40] * 1e9
    axes.axvline(step, color="black", linewidth=0.8, linestyle=":", label="500 ppm reference step")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel(f"phase error, {count}-cycle mean (ps)")
    axes.set_title(f"{summary['corner']}, N = 30: phase step {found['phase_step_error_pct']:.1f}%, "
                   f"frequency step {found['frequency_step_error_pct']:.1f}% apart", fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def phase_noise(folder, corner, out):
    """Each source's single-sideband phase noise at the output, from the model bench's jitter spectra."""
    path = Path(folder) / "jitter_spectra.txt"
    names = path.read_text().split("\n", 1)[0].lstrip("# ").split()
    data = np.loadtxt(path, ndmin=2)
    figure, axes = plt.subplots(figsize=(6, 3.8), dpi=100)
    total = data[:, 1:].sum(axis=1)
    for column, name in enumerate(names[1:], start=1):
        axes.semilogx(data[:, 0], 10 * np.log10(np.maximum(data[:, column], 1e-30) / 2), label=jitter.LABELS.get(name, name))
    axes.semilogx(data[:, 0], 10 * np.log10(total / 2), color="black", linewidth=2, label="sum")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(max(-170, 10 * np.log10(total.min() / 2) - 60), 10 * np.log10(total.max() / 2) + 10)
    axes.set_title(f"phase noise by source at the output, {corner}, N = 30 (model estimate)", fontsize=9)
    axes.legend(fontsize=6, loc="lower left", ncol=2)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default=str(ROOT / "build" / "runs" / "tt"), help="run folder of the osc bench at tt")
    parser.add_argument("--loop", help="run folder of the loop bench at tt, for the lock and agreement plots")
    parser.add_argument("--model", help="run folder of the model bench at the worst corner, for the phase noise plot")
    parser.add_argument("--model-corner", default="tt", help="that folder's corner")
    parser.add_argument("--skip-tuning", action="store_true", help="leave the tuning plot as it is")
    arguments = parser.parse_args()
    if not arguments.skip_tuning:
        tuning(Path(arguments.runs) / "osc_table.csv", ROOT / "doc" / "tuning.png")
    if arguments.loop:
        lock(Path(arguments.loop), ROOT / "doc" / "lock.png")
        agreement(Path(arguments.loop), ROOT / "doc" / "agreement.png")
    if arguments.model:
        phase_noise(Path(arguments.model), arguments.model_corner, ROOT / "doc" / "phase_noise.png")


if __name__ == "__main__":
    main()
