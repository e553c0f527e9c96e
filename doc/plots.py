#!/usr/bin/env python3
"""Plots of the datasheet, drawn from the run folders of the vco, loop and phase_noise benches."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pllbench  # noqa: E402

HERE = Path(__file__).resolve().parent


def tuning_table(log):
    """Rows of the vco bench's tuning table: the vctrl grid, and each band's frequencies."""
    lines = Path(log).read_text().split("\n")
    head = next((k for k, line in enumerate(lines) if line.startswith("band ")), None)
    if head is None:
        raise SystemExit(f"{log} holds no tuning table")
    grid = [float(word) for word in lines[head].split()[1:] if re.fullmatch(r"\d+\.\d+", word)]
    bands = {}
    for line in lines[head + 1:head + 5]:
        words = line.split()
        bands[int(words[0])] = [float(word) for word in words[1:1 + len(grid)]]
    if len(bands) != 4:
        raise SystemExit(f"{log} holds {len(bands)} bands, not 4")
    return np.array(grid), bands


def plot_tuning(runs, out):
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    styles = {"tt": "-", "ss_hot": "--", "ff_cold": ":"}
    for corner, folder in runs:
        grid, bands = tuning_table(Path(folder) / "command.log")
        for band, frequencies in bands.items():
            axes.plot(grid, frequencies, styles.get(corner, "-"), color=f"C{band}",
                      label=f"band {band}" if corner == runs[0][0] else None)
    axes.axhspan(2.90, 3.02, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    named = {"tt": "solid tt", "ss_hot": "dashed ss_hot", "ff_cold": "dotted ff_cold"}
    axes.set_title("Oscillator tuning, schematic (" + ", ".join(named.get(corner, corner) for corner, _ in runs) + ")", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def plot_lock(folder, out):
    folder = Path(folder)
    errors = np.loadtxt(folder / "errors.txt")
    wave = pllbench.waveforms(folder / "loop.txt")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.0, 4.2), dpi=100, sharex=True)
    cycles = np.arange(len(errors)) * 0.01
    top.plot(cycles, errors, ".-", markersize=3)
    top.axhspan(-25, 25, color="0.9", zorder=0)
    top.set_ylabel("detector error (ps)")
    top.set_title("Closed loop on transistors, tt, 100 ps reference step", fontsize=9)
    top.grid(alpha=0.3)
    bottom.plot(wave["time"] * 1e6, wave["v(xpll.vctrl)"], linewidth=0.6)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("vctrl (V)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def plot_phase_noise(folder, out, label="low"):
    """L by noise source from the phase_noise bench's table (estimate): thermal and flicker of each group."""
    path = Path(folder) / f"pn_{label}_groups.txt"
    if not path.exists():
        raise SystemExit(f"{path} was not written by the phase_noise bench")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    names = lines[0].split()[1:]
    offsets = {"100k": 1e5, "1m": 1e6, "10m": 1e7}
    kinds = [name.split("_") for name in names]
    if len(lines) < 2 or any(len(kind) != 2 or kind[1] not in offsets for kind in kinds):
        raise SystemExit(f"{path} has no usable table")
    rows = {}
    for line in lines[1:]:
        words = line.split()
        if len(words) != len(names) + 1:
            raise SystemExit(f"{path} has a garbled row: {line}")
        rows[words[0].replace("_", " ")] = np.array(words[1:], float)
    if "total" not in rows:
        raise SystemExit(f"{path} has no total")
    grid = [offsets[offset] for kind, offset in kinds if kind == "thermal"]
    total = 10 * np.log10(rows["total"][0::2] + rows["total"][1::2])
    floor = total.min() - 50

    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    axes.semilogx(grid, total, "k-", linewidth=2, label="total")
    for row, (group, values) in enumerate(item for item in rows.items() if item[0] != "total"):
        for column, style in ((0, "-"), (1, ":")):
            level = 10 * np.log10(np.maximum(values[column::2], 1e-300))
            if level.max() > floor:
                axes.semilogx(grid, level, style, color=f"C{row}", label=group if column == 0 else None)
    axes.set_ylim(floor, total.max() + 5)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title(f"Oscillator phase noise by source, estimate, schematic, {Path(folder).name}, {label} end\n"
                   "solid thermal, dotted flicker", fontsize=8)
    axes.legend(fontsize=6, loc="lower left")
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vco", nargs="+", default=[], metavar="CORNER=FOLDER", help="vco bench run folders")
    parser.add_argument("--loop", help="loop bench run folder")
    parser.add_argument("--phase-noise", help="phase_noise bench run folder at tt")
    args = parser.parse_args()
    if args.vco:
        plot_tuning([tuple(item.split("=", 1)) for item in args.vco], HERE / "tuning.png")
    if args.loop:
        plot_lock(args.loop, HERE / "lock.png")
    if args.phase_noise:
        plot_phase_noise(args.phase_noise, HERE / "phase_noise.png")


if __name__ == "__main__":
    main()
