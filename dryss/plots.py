"""Plots for the README: python3 -m dryss.plots TUNING_FOLDER LOOP_FOLDER LABEL, from the folders that the tuning
and loop benches write (build/tuning/tt and build/loop/tt from make, or signoff's own), and python3 -m dryss.plots
phase-noise JITTER_FOLDER LABEL from the jitter bench's folder."""

import sys
import textwrap
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import measure
from .sources import JITTER, MODEL, SCHEMATIC

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc/plots"


def tuning(folder, corner):
    table = np.genfromtxt(Path(folder) / "tuning.csv", delimiter=",", names=True)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for band, low, high in zip(table["band"], table["f_low_ghz"], table["f_high_ghz"]):
        axes.plot([0.28, 0.72], [low, high], color="tab:blue" if int(band) % 2 else "tab:orange", lw=1.2)
    axes.axhspan(0.6, 1.2, color="0.9", zorder=0)
    axes.set(xlabel="VCTRL / VDD", ylabel="frequency (GHz)",
             title=f"vco bands at the window's edges, {corner}\n{SCHEMATIC}")
    axes.title.set_fontsize(9)
    figure.tight_layout()
    figure.savefig(OUT / f"tuning_{corner}.png")


def lock(folder, corner):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4), dpi=100, sharex=True)
    # The loop bench keeps N = 12 in a folder of its own inside N = 24's.
    runs = [(24, Path(folder))] + [(12, Path(folder) / "n12")] * (Path(folder) / "n12" / "phase_error_ps.txt").exists()
    for n_value, run in runs:
        errors = np.loadtxt(run / "phase_error_ps.txt")
        model = np.loadtxt(run / "model_phase_error_ps.txt")
        table = measure.read_wrdata(run / "closed.txt", ["time", "v(xdut.vctrl)"])
        cycles = np.arange(len(errors))
        # Both runs are drawn against the mean of their last ten cycles, as the model agreement is judged.
        top.plot(cycles, errors - np.mean(errors[-10:]), ".-", ms=3, lw=0.8, label=f"N = {n_value}, {SCHEMATIC}")
        top.plot(cycles, model - np.mean(model[-10:]), lw=0.8, label=f"N = {n_value}, {MODEL}")
        vctrl = table["v(xdut.vctrl)"]
        bottom.plot(table["time"] * 50e6 - 0.75, (vctrl - np.mean(vctrl[-len(vctrl) // 10:])) * 1e3, lw=0.6,
                    label=f"N = {n_value}")
    top.legend(fontsize=6)
    top.set(ylabel="phase error (ps)", title=f"20 ps reference step, {corner}")
    bottom.legend(fontsize=6)
    bottom.set(xlabel="reference cycle", ylabel="VCTRL, from its end (mV)")
    figure.tight_layout()
    figure.savefig(OUT / f"lock_{corner}.png")


def phase_noise(folder, corner):
    table = np.genfromtxt(Path(folder) / "phase_noise.csv", delimiter=",", names=True)
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    names = [name for name in table.dtype.names if name != "frequency_hz"]
    for name in names:
        axes.semilogx(table["frequency_hz"], table[name], lw=1, label=name.removesuffix("_dbc_hz"))
    total = 10 * np.log10(np.sum([10 ** (table[name] / 10) for name in names], axis=0))
    axes.semilogx(table["frequency_hz"], total, "k--", lw=1, label="total")
    axes.set(xlabel="offset (Hz)", ylabel="L(f) (dBc/Hz)", ylim=(max(total.min() - 60, -200), total.max() + 10),
             title=textwrap.fill(f"phase noise in lock by source, {corner}, {JITTER}", 64))
    axes.legend(fontsize=6, ncol=2)
    axes.title.set_fontsize(9)
    figure.tight_layout()
    figure.savefig(OUT / f"phase_noise_{corner}.png")


def main(arguments):
    if len(arguments) == 3 and arguments[0] == "phase-noise":
        OUT.mkdir(parents=True, exist_ok=True)
        phase_noise(arguments[1], arguments[2])
        return 0
    if len(arguments) != 3:
        print("usage: python3 -m dryss.plots TUNING_FOLDER LOOP_FOLDER CORNER, or phase-noise JITTER_FOLDER CORNER", file=sys.stderr)
        return 2
    tuning_folder, loop_folder, corner = arguments
    OUT.mkdir(parents=True, exist_ok=True)
    tuning(tuning_folder, corner)
    lock(loop_folder, corner)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
