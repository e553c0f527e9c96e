"""The loop bench at tt on six channels, and doc/channels.rst from their logs.

    build/venv/bin/python doc/channels.py run [N:F ...]   every channel or those named, at most three at once
    build/venv/bin/python doc/channels.py write    doc/channels.rst from build/channels
"""

import os
import re
import shutil
import subprocess
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "channels"
SIGNOFF = ROOT / "build" / "signoff" / "pll.sim.loop"
TT = SIGNOFF / "spec" / "loop" / "tt"
PARALLEL = 3
POLL_SECONDS = 20

# both ends, a near-integer word, a word near one half, the bench's own channel and one more
CHANNELS = ("29:0", "29:100", "29:24248", "29:32868", "29:52429", "30:13107")
FIGURES = ("band", "preset_vctrl", "drift_khz_us", "locked", "lock_worst_ps", "static_offset_ps", "zero_charge_ps", "cpu_minutes")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
FAILURE = re.compile(r"^bench failed: (.*)$", re.M)


def folder_of(channel):
    return FOLDER / channel.replace(":", "_")


def figures_of(log):
    """The figures a bench run printed, by name, and its failure message or None."""
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        if match[1] in values:
            raise ValueError(f"{match[1]} printed twice")
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            raise ValueError(f"{match[1]} reads {match[2]!r}") from None
    failure = FAILURE.search(log)
    if failure is None and not set(FIGURES) <= set(values):
        raise ValueError(f"a run that did not fail printed no {', '.join(sorted(set(FIGURES) - set(values)))}")
    return values, failure[1].strip() if failure else None


def environment(channel, header, netlist):
    folder = folder_of(channel)
    return os.environ | {"PLL_CHANNEL": channel, "PLL_LOOP": "direct", "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8",
                         "SIGNOFF_TEMP": "27", "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header),
                         "SIGNOFF_NETLIST": str(netlist), "SPICE_USERINIT_DIR": str(SIGNOFF / "spice")}


def start(channel, header, netlist, stamp):
    folder = folder_of(channel)
    folder.mkdir(parents=True)
    (folder / "run.txt").write_text(stamp)
    log = open(folder / "command.log", "w")
    return subprocess.Popen([sys.executable, str(ROOT / "benches" / "loop.py")], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                            env=environment(channel, header, netlist))


def run(chosen=CHANNELS):
    """The first channel through signoff, whose header and cells then serve the others, run the way signoff runs the bench."""
    unknown = set(chosen) - set(CHANNELS)
    if unknown or not chosen:
        raise SystemExit(f"the channels are {' '.join(CHANNELS)}, not {' '.join(sorted(unknown))}")
    FOLDER.mkdir(parents=True, exist_ok=True)
    for channel in chosen:
        if folder_of(channel).exists():
            shutil.rmtree(folder_of(channel))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    stamp = f"{commit}\n{datetime.now(timezone.utc):%Y-%m-%d}\n"

    first, *rest = chosen
    signoff = subprocess.Popen(["signoff", "sim", "signoff/pll.toml", "loop", "--corner", "tt", "--samples", "0"], cwd=ROOT,
                               env=os.environ | {"PLL_CHANNEL": first, "PLL_LOOP": "direct"}, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    while not ((TT / "header.spice").exists() and (TT / "cells.spice").exists()):
        if signoff.poll() is not None:
            raise SystemExit("signoff stopped before it wrote the header and the cells")
        time.sleep(POLL_SECONDS)
    header, netlist = FOLDER / "header.spice", FOLDER / "cells.spice"
    shutil.copy(TT / "header.spice", header)
    shutil.copy(TT / "cells.spice", netlist)

    running = [signoff]
    while rest or any(process.poll() is None for process in running):
        running = [process for process in running if process.poll() is None]
        if rest and len(running) < PARALLEL:
            running.append(start(rest.pop(0), header, netlist, stamp))
            continue
        time.sleep(POLL_SECONDS)
    shutil.copytree(TT, folder_of(first))
    (folder_of(first) / "run.txt").write_text(stamp)


def write():
    """doc/channels.rst from the logs under build/channels."""
    rows, missing = [], []
    for channel in CHANNELS:
        log = folder_of(channel) / "command.log"
        if not log.exists():
            missing.append(channel)
            continue
        stamp_file = folder_of(channel) / "run.txt"
        stamp = stamp_file.read_text().strip().split("\n") if stamp_file.exists() else None
        if not stamp or len(stamp) != 2 or not all(line.strip() for line in stamp):
            raise SystemExit(f"{stamp_file} does not name the run's commit and date on two lines")
        try:
            values, failure = figures_of(log.read_text())
        except ValueError as error:
            raise SystemExit(f"{log}: {error}") from None
        whole, fraction = (int(part) for part in channel.split(":"))
        rows.append((f"{whole + fraction / 65536:.5f}", f"{fraction}", values, failure, f"{stamp[0]}, {stamp[1]}"))

    def cell(values, name, digits):
        return f"{values[name]:.{digits}f}" if name in values else "–"

    table = ["   * - N", "     - F", "     - Band", "     - Preset vctrl (V)", "     - Drift (kHz/µs)", "     - Locked",
             "     - Worst error (ps)", "     - Static offset (ps)", "     - Zero-charge point (ps)", "     - CPU minutes", "     - Commit, date"]
    failures = []
    for n, fraction, values, failure, run in rows:
        locked = "failed" if failure else ("yes" if values["locked"] == 1 else "no")
        table += [f"   * - {n}", f"     - {fraction}", f"     - {cell(values, 'band', 0)}", f"     - {cell(values, 'preset_vctrl', 4)}",
                  f"     - {cell(values, 'drift_khz_us', 1)}", f"     - {locked}", f"     - {cell(values, 'lock_worst_ps', 1)}",
                  f"     - {cell(values, 'static_offset_ps', 1)}", f"     - {cell(values, 'zero_charge_ps', 2)}",
                  f"     - {cell(values, 'cpu_minutes', 1)}", f"     - {run}"]
        if failure:
            failures.append(f"- N = {n}: {failure}")
    text = ["Loop on six channels", "====================", "",
            "The loop bench's direct run (benches/loop.py with PLL_LOOP=direct) was made on the schematic at tt on each channel "
            "below, each in its own folder, at the commit and on the date in its row. Each row comes from that run's own log. The band is the band search's and "
            "vctrl the preset's. The drift is the quiet loop's at a fixed vctrl over the 200 ns before the phase step, and the "
            "zero-charge point is the detector error at which the pump's net charge a cycle is zero at the preset vctrl. "
            "Locked is judged on the last 20 of about 120 reference cycles. Made by doc/channels.py; do not edit by hand.", "",
            ".. list-table::", "   :header-rows: 1", ""] + table
    if failures:
        text += ["", "Runs that failed", "----------------", ""] + failures
    if missing:
        text += ["", "Not run", "-------", "", "No run was made on " + ", ".join(missing) + "."]
    (ROOT / "doc" / "channels.rst").write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    if sys.argv[1:2] == ["run"]:
        run(tuple(sys.argv[2:]) or CHANNELS)
    elif sys.argv[1:] == ["write"]:
        write()
    else:
        raise SystemExit(__doc__)
