"""The loop bench's two-run fallback at tt on six channels, and doc/channels.rst from their logs.

    build/venv/bin/python doc/channels.py run [N:F ...]   every channel or those named, at most two at once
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
PARALLEL = 2
POLL_SECONDS = 20

# both ends, a near-integer word, a word near one half, the bench's own channel and one more
CHANNELS = ("29:0", "29:100", "29:24248", "29:32868", "29:52429", "30:13107")

# what benches/fallback.py prints; a run that did not fail must print every one
FIGURES = ("band", "fit_cpu_minutes", "fallback_locked", "fallback_worst_ps", "fallback_slope_ps", "fallback_static_offset_ps",
           "fallback_cpu_minutes", "count_ok", "sign_ok", "check_cpu_minutes", "locked", "power_mw", "cpu_minutes")
FLAGS = ("fallback_locked", "count_ok", "sign_ok", "locked")
MODE = "fallback"

FIGURE = re.compile(r"^(\w+) = (\S+)$")
FAILURE = re.compile(r"^bench failed: (.*)$", re.M)
TRACEBACK = "Traceback (most recent call last):"


def folder_of(channel):
    return FOLDER / channel.replace(":", "_")


def failure_of(log):
    """The run's failure message: the bench's own, else the last line of a Python traceback, else None."""
    failure = FAILURE.search(log)
    if failure:
        return failure[1].strip()
    if TRACEBACK in log:
        lines = [line.strip() for line in log.split(TRACEBACK)[-1].splitlines() if line.strip()]
        return f"crashed: {lines[-1]}" if lines else "crashed with an empty traceback"
    return None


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
    for name in FLAGS:
        if name in values and values[name] not in (0, 1):
            raise ValueError(f"{name} reads {values[name]:g}, not 0 or 1")
    failure = failure_of(log)
    if failure is None and not set(FIGURES) <= set(values):
        raise ValueError(f"a run that did not fail printed no {', '.join(name for name in FIGURES if name not in values)}")
    return values, failure


def environment(channel, header, netlist):
    folder = folder_of(channel)
    return os.environ | {"PLL_CHANNEL": channel, "PLL_LOOP": MODE, "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8",
                         "SIGNOFF_TEMP": "27", "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header),
                         "SIGNOFF_NETLIST": str(netlist), "SPICE_USERINIT_DIR": str(SIGNOFF / "spice")}


def start(channel, header, netlist, stamp):
    folder = folder_of(channel)
    folder.mkdir(parents=True)
    (folder / "run.txt").write_text(stamp)
    log = open(folder / "command.log", "w")
    return subprocess.Popen([sys.executable, str(ROOT / "benches" / "loop.py")], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                            env=environment(channel, header, netlist))


def revision():
    """The commit that the runs measure, marked when tracked files differ from it."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    if not commit:
        raise SystemExit("git names no commit for the runs")
    return commit + (" with changes" if git("status", "--porcelain", "--untracked-files=no") else "")


def run(chosen=CHANNELS):
    """The first channel through signoff, whose header and cells then serve the others, run the way signoff runs the bench."""
    unknown = set(chosen) - set(CHANNELS)
    if unknown or not chosen:
        raise SystemExit(f"the channels are {' '.join(CHANNELS)}, not {' '.join(sorted(unknown))}")
    FOLDER.mkdir(parents=True, exist_ok=True)
    for channel in chosen:
        if folder_of(channel).exists():
            shutil.rmtree(folder_of(channel))
    stamp = f"{revision()}\n{datetime.now(timezone.utc):%Y-%m-%d}\n"

    # A header and cells left by an earlier run would pass for this one's.
    shutil.rmtree(SIGNOFF, ignore_errors=True)
    first, *rest = chosen
    signoff = subprocess.Popen(["signoff", "sim", "signoff/pll.toml", "loop", "--corner", "tt", "--samples", "0"], cwd=ROOT,
                               env=os.environ | {"PLL_CHANNEL": first, "PLL_LOOP": MODE}, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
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


def record(channel):
    """One channel's row from its folder: N, F, figures, failure or None, and the run's commit and date."""
    log = folder_of(channel) / "command.log"
    stamp_file = folder_of(channel) / "run.txt"
    stamp = stamp_file.read_text().strip().split("\n") if stamp_file.exists() else None
    if not stamp or len(stamp) != 2 or not all(line.strip() for line in stamp):
        raise SystemExit(f"{stamp_file} does not name the run's commit and date on two lines")
    try:
        values, failure = figures_of(log.read_text())
    except ValueError as error:
        raise SystemExit(f"{log}: {error}") from None
    whole, fraction = (int(part) for part in channel.split(":"))
    return f"{whole + fraction / 65536:.5f}", f"{fraction}", values, failure, f"{stamp[0]}, {stamp[1]}"


def page(rows, missing):
    """The text of doc/channels.rst."""
    def cell(values, name, digits):
        return f"{values[name]:.{digits}f}" if name in values else "–"

    def flag(values, name):
        return {1: "yes", 0: "no"}.get(values.get(name), "–")

    columns = ("N", "F", "Band", "Settled", "Worst error (ps)", "Slope (ps a cycle)", "Static offset (ps)", "Count", "Sign",
               "Locked", "Power (mW)", "CPU minutes (fit, settling, check)", "CPU minutes", "Other figures", "Commit, date")
    table = [f"   * - {columns[0]}"] + [f"     - {name}" for name in columns[1:]]
    failures = []
    for n, fraction, values, failure, run in rows:
        parts = ", ".join(cell(values, name, 1) for name in ("fit_cpu_minutes", "fallback_cpu_minutes", "check_cpu_minutes"))
        others = ", ".join(f"{name} = {value:g}" for name, value in values.items() if name not in FIGURES) or "–"
        cells = [n, fraction, cell(values, "band", 0), flag(values, "fallback_locked"), cell(values, "fallback_worst_ps", 1),
                 cell(values, "fallback_slope_ps", 3), cell(values, "fallback_static_offset_ps", 1), flag(values, "count_ok"),
                 flag(values, "sign_ok"), "failed" if failure else flag(values, "locked"), cell(values, "power_mw", 2), parts,
                 cell(values, "cpu_minutes", 1), others, run]
        table += [f"   * - {cells[0]}"] + [f"     - {value}" for value in cells[1:]]
        if failure:
            failures.append(f"- N = {n}: {failure}")

    text = ["Loop on six channels", "====================", "",
            "Each row is the loop bench's own run, the two-run fallback (benches/loop.py with PLL_LOOP unset, which runs "
            "benches/fallback.py), made on the schematic at tt on that channel in its own folder, at the commit and on the date in "
            "its row, and read from that run's log. The fit takes the band by the band search's rule at the measured vhold. The "
            "settling run advances the reference by 100 ps with the behavioural oscillator and divider fitted to this run's own "
            "transistor benches and every other block on transistors. It has settled when its last 20 detector errors lie within "
            "±25 ps with a slope under 0.2 ps a cycle, and the worst error, slope and static offset (their mean) are of those 20 "
            "cycles. The check runs ten reference cycles on transistors alone from the quiet loop's preset. Count means that every "
            "divider interval held the accumulator's count, and sign that the pump's charge and the vctrl step had the right "
            "sign for errors of both signs. Locked is yes only when settled, count and sign all hold, and the power is that of the "
            "check's cycles. Figures that the bench prints beyond these are listed under other figures. A commit marked with "
            "changes had tracked files that differed from it when the run started. "
            "Made by doc/channels.py; do not edit by hand.", "",
            ".. list-table::", "   :header-rows: 1", ""] + table
    if failures:
        text += ["", "Runs that failed", "----------------", ""] + failures
    if missing:
        text += ["", "Not run", "-------", "", "No run was made on " + ", ".join(missing) + "."]
    return "\n".join(text) + "\n"


def write():
    """doc/channels.rst from the logs under build/channels."""
    rows, missing = [], []
    for channel in CHANNELS:
        if (folder_of(channel) / "command.log").exists():
            rows.append(record(channel))
        else:
            missing.append(channel)
    (ROOT / "doc" / "channels.rst").write_text(page(rows, missing))


if __name__ == "__main__":
    if sys.argv[1:2] == ["run"]:
        run(tuple(sys.argv[2:]) or CHANNELS)
    elif sys.argv[1:] == ["write"]:
        write()
    else:
        raise SystemExit(__doc__)
