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


def model_bench():
    import importlib.util

    # The bench's own file name would hide the model package, which must be imported first.
    sys.path.insert(0, str(HERE.parent))
    import model.parameters  # noqa: F401

    spec = importlib.util.spec_from_file_location("model_bench", HERE.parent / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def load_parameters(folder):
    """The model bench's parameter set from its run folder, named by that folder's run."""
    return model_bench().load(Path(folder) / "parameters.json")


def plot_lock_corners(loop_root, model_root, run, out):
    """The fallback's settling run at each corner against the model's step response from that corner's model bench."""
    sys.path.insert(0, str(HERE.parent))
    from model import discrete

    figure, axes = plt.subplots(3, 1, figsize=(5.0, 6.0), dpi=100, sharex=True)
    for axis, corner in zip(axes, ("tt", "ss_hot", "ff_cold")):
        errors = np.loadtxt(Path(loop_root) / corner / "settle_errors.txt")
        cycles = np.arange(len(errors))
        axis.plot(cycles * 0.01, errors, ".-", markersize=2, linewidth=0.6, label="settling run")
        parameters = load_parameters(Path(model_root) / corner)
        model = discrete.step_response(parameters, 29, 24248, step=100e-12, cycles=len(errors)) * 1e12
        axis.plot(cycles * 0.01, model, "-", linewidth=0.9, label="model")
        axis.axhspan(-25, 25, color="0.9", zorder=0)
        axis.set_ylabel(f"{corner}\nerror (ps)", fontsize=8)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    axes[0].set_title("100 ps reference step, N = 29.37: settling run (behavioural oscillator and divider,\n"
                      f"the rest on transistors) and the model on the model bench's parameters\n{run}", fontsize=7)
    axes[-1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(out)


def plot_pll_noise(folder, out, run):
    """Output phase noise by source at tt (model, estimate), at the band that the model's band search picks."""
    sys.path.insert(0, str(HERE.parent))
    from model import noise

    parameters = load_parameters(folder)
    parameters.source = run
    n = 29 + 24248 / 65536
    noise.plot(parameters, n, out, point=model_bench().searched_point(parameters, n))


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
    parser.add_argument("--lock-corners", nargs=2, metavar=("LOOP", "MODEL"),
                        help="folders holding the loop and model bench runs by corner")
    parser.add_argument("--pll-noise", help="model bench run folder at tt")
    parser.add_argument("--run", default="", help="the run that made the folders, for the titles")
    args = parser.parse_args()
    if args.vco:
        plot_tuning([tuple(item.split("=", 1)) for item in args.vco], HERE / "tuning.png")
    if args.loop:
        plot_lock(args.loop, HERE / "lock.png")
    if args.phase_noise:
        plot_phase_noise(args.phase_noise, HERE / "phase_noise.png")
    if args.lock_corners:
        plot_lock_corners(*args.lock_corners, args.run, HERE / "lock.png")
    if args.pll_noise:
        plot_pll_noise(args.pll_noise, HERE / "pll_noise.png", args.run)


if __name__ == "__main__":
    main()
