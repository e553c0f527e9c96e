"""Writes the README's table of CPU minutes a bench run, from the folder that a whole `signoff run` left.

    build/venv/bin/python doc/cpu.py build/signoff/pll "RUN" WALL_MINUTES

RUN names the run and WALL_MINUTES is its wall time. Each bench prints its CPU minutes in its command.log, as
the figure cpu_minutes. The table goes into README.md between the lines <!-- cpu --> and <!-- /cpu -->, and
says there that this script made it.
"""

import re
import sys
from pathlib import Path

from results import replace_block

BEGIN, END = "<!-- cpu -->", "<!-- /cpu -->"
CORNERS = ("tt", "ss_hot", "ff_cold")
FIGURE = re.compile(r"^cpu_minutes\s*=\s*(\S+)\s*$", re.M)


def minutes_of(log):
    """CPU minutes that one bench run printed, or None where it printed none (a run that failed early, or a bench
    that prints its CPU in words)."""
    found = FIGURE.findall(log)
    if len(found) > 1:
        raise SystemExit(f"CPU minutes printed {len(found)} times")
    if not found:
        return None
    try:
        value = float(found[0])
    except ValueError:
        raise SystemExit(f"CPU minutes read {found[0]!r}") from None
    if not value >= 0:
        raise SystemExit(f"CPU minutes read {value}")
    return value


def runs(folder):
    """CPU minutes by bench and by run folder (corner or sample) under FOLDER/spec."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"{spec} is not a folder that signoff wrote")
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            log = run / "command.log"
            if not log.exists():
                raise SystemExit(f"{log} was not written")
            table.setdefault(bench.name, {})[run.name] = minutes_of(log.read_text())
    if not table:
        raise SystemExit(f"{spec} holds no bench run")
    return table


def two_core_minutes(durations, cores=2):
    """Wall minutes of the runs on a number of cores, longest first onto the least loaded core."""
    loads = [0.0] * cores
    for duration in sorted(durations, reverse=True):
        loads[loads.index(min(loads))] += duration
    return max(loads)


def cell(value):
    return "none printed" if value is None else f"{value:.1f}"


def table(run, wall, found):
    lines = [f"CPU minutes of each bench run in {run}, as each run printed them. "
             "Made by doc/cpu.py; do not edit by hand.",
             "",
             "| Bench | tt | ss_hot | ff_cold | Samples at tt | Bench total |",
             "|---|---|---|---|---|---|"]
    every = []
    for bench, by_run in found.items():
        samples = [value for name, value in by_run.items() if name not in CORNERS]
        known = [value for value in by_run.values() if value is not None]
        every += known
        sample_text = "–" if not samples else (f"{len(samples)} runs, "
                                               + ", ".join(cell(value) for value in samples))
        lines.append(f"| {bench} | " + " | ".join(cell(by_run[c]) if c in by_run else "–" for c in CORNERS)
                     + f" | {sample_text} | {sum(known):.1f} |")
    total = sum(every)
    lines += ["",
              f"The benches took {total:.0f} CPU minutes in all and the run {wall:.0f} minutes of wall time on 8 cores. "
              f"On 2 cores the same runs, longest first, would take about {two_core_minutes(every):.0f} minutes "
              "(an estimate from these figures, without the unit tests and setup; no 2-core run was timed)."]
    return "\n".join(lines)


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    folder, run = Path(sys.argv[1]), sys.argv[2]
    try:
        wall = float(sys.argv[3])
    except ValueError:
        raise SystemExit(f"wall time {sys.argv[3]!r} is not a number of minutes") from None
    replace_block(BEGIN, END, table(run, wall, runs(folder)))


if __name__ == "__main__":
    main()
