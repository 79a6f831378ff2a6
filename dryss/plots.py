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


def bands(axes, folder):
    table = np.genfromtxt(Path(folder) / "tuning.csv", delimiter=",", names=True)
    for band, low, high in zip(table["band"], table["f_low_ghz"], table["f_high_ghz"]):
        axes.plot([0.28, 0.72], [low, high], color="tab:blue" if int(band) % 2 else "tab:orange", lw=1.2)
    axes.axhspan(0.6, 1.2, color="0.9", zorder=0)


def tuning(folder, corner):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    bands(axes, folder)
    axes.set(xlabel="VCTRL / VDD", ylabel="frequency (GHz)",
             title=f"vco bands at the window's edges, {corner}\n{SCHEMATIC}")
    axes.title.set_fontsize(9)
    figure.tight_layout()
    figure.savefig(OUT / f"tuning_{corner}.png")


def tuning_corners(folders, path):
    """Every band at the window's edges, one panel a corner, from {corner: tuning bench folder}."""
    figure, panels = plt.subplots(1, len(folders), figsize=(8, 5), dpi=100, sharey=True)
    for axes, (corner, folder) in zip(np.atleast_1d(panels), folders.items()):
        bands(axes, folder)
        axes.set(xlabel="VCTRL / VDD", title=corner)
    np.atleast_1d(panels)[0].set_ylabel("frequency (GHz)")
    figure.suptitle(f"vco bands at the window's edges, {SCHEMATIC}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def range_sweep(table_path, path):
    """Every band at the window's bottom, middle and top, one panel a corner or crossing, from the range sweep's
    table. A stalled point reads 0 GHz, so it is drawn as a cross and left out of its band's line."""
    table = np.genfromtxt(table_path, delimiter=",", names=True, dtype=None, encoding="utf-8")
    corners = list(dict.fromkeys(table["corner"]))
    figure, panels = plt.subplots(1, len(corners), figsize=(8, 5), dpi=100, sharey=True, squeeze=False)
    for axes, corner in zip(panels[0], corners):
        rows = table[table["corner"] == corner]
        for band in sorted(set(rows["band"])):
            points = np.sort(rows[rows["band"] == band], order="vctrl")
            running = points[points["frequency_ghz"] > 0]
            axes.plot(running["vctrl"], running["frequency_ghz"], color="tab:blue" if int(band) % 2 else "tab:orange",
                      lw=1)
            stalled = points[points["frequency_ghz"] == 0]
            axes.plot(stalled["vctrl"], stalled["frequency_ghz"], "rx", ms=6)
        axes.axhspan(0.6, 1.2, color="0.9", zorder=0)
        axes.set_xlabel("VCTRL (V)", fontsize=8)
        axes.set_title(corner, fontsize=8)
        axes.tick_params(labelsize=7)
    panels[0][0].set_ylabel("frequency (GHz)")
    figure.suptitle(f"range sweep, every band at the window's bottom, middle and top, {SCHEMATIC}\n"
                    "a cross at 0 GHz is a stalled point", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def lock(folder, corner, path=None, size=(5, 4)):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=size, dpi=100, sharex=True)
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
    figure.savefig(path or OUT / f"lock_{corner}.png")
    plt.close(figure)


def phase_noise(folder, corner, path=None, size=(5, 3.4)):
    table = np.genfromtxt(Path(folder) / "phase_noise.csv", delimiter=",", names=True)
    figure, axes = plt.subplots(figsize=size, dpi=100)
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
    figure.savefig(path or OUT / f"phase_noise_{corner}.png")
    plt.close(figure)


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
