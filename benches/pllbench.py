"""Shared pieces of the command benches: running ngspice on signoff's header and cells, and reading waveforms."""

import os
import re
import resource
import signal
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


class BenchError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    folder: Path
    header: Path
    netlist: Path


def corner():
    """The conditions that signoff gives a command bench."""
    missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
               if not os.environ.get(key)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return Corner(os.environ["SIGNOFF_CORNER"], os.environ.get("SIGNOFF_PROCESS", ""), float(os.environ["SIGNOFF_VDD"]),
                  float(os.environ["SIGNOFF_TEMP"]), Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                  Path(os.environ["SIGNOFF_NETLIST"]))


def deck(where, title, body, top=False):
    """A whole deck on the corner's models and cells. top adds the wiring of analog/pll_top.spice, or of
    another file that stands in for it when top is a path."""
    lines = [f"* {title}", f'.include "{where.header}"', f'.include "{where.netlist}"']
    if top:
        lines.append(f'.include "{ROOT / "analog" / "pll_top.spice" if top is True else top}"')
    return "\n".join(lines + [body.strip(), ".end", ""])


ERRORS = re.compile(r"(?mi)^\s*(error\b.*|fatal\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*singular matrix.*)$")


def run(where, name, text, minutes=30):
    """Run one deck in the bench's folder and return its log. Any ngspice error stops the bench."""
    path = where.folder / f"{name}.sp"
    path.write_text(text)

    # The limit is on ngspice's own CPU time, so that a loaded machine does not stop a run that would finish.
    def limit():
        seconds = max(1, int(minutes * 60))
        resource.setrlimit(resource.RLIMIT_CPU, (seconds, seconds + 5))

    # The run's own CPU time is read from its exit status (wait4), since the bench runs decks side by side.
    out_path, err_path = where.folder / f"{name}.out", where.folder / f"{name}.err"
    with open(out_path, "w") as out, open(err_path, "w") as err:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=where.folder, stdout=out, stderr=err,
                                   stdin=subprocess.DEVNULL, preexec_fn=limit)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = out_path.read_text(errors="replace") + err_path.read_text(errors="replace")
    out_path.unlink()
    err_path.unlink()
    (where.folder / f"{name}.log").write_text(log + f"ngspice CPU seconds: {usage.ru_utime + usage.ru_stime:.1f}\n")
    if process.returncode in (-signal.SIGXCPU, -signal.SIGKILL):
        raise BenchError(f"{name}: ngspice ran past {minutes} CPU minutes")
    found = [line.strip() for line in ERRORS.findall(log) if "measure" not in line.lower()]
    if process.returncode or found:
        raise BenchError(f"{name}: ngspice failed ({found[0] if found else f'exit {process.returncode}'}); see {name}.log")
    return log


def child_cpu_minutes():
    usage = os.times()
    return (usage.children_user + usage.children_system) / 60


def measures(log, names):
    """Values of named .meas results; a measure that found nothing is an error."""
    values = {}
    for name in names:
        match = re.search(rf"(?mi)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
        if not match:
            raise BenchError(f"measure {name} found nothing")
        values[name] = float(match[1])
    return values


def waveforms(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise BenchError(f"{path.name} holds no usable waveform")
    return {name: data[:, k] for k, name in enumerate(names)}


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level in one direction, interpolated between points."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise BenchError("a waveform needs matching time and value vectors")
    if not np.all(np.isfinite(signal)) or np.any(np.diff(time) <= 0):
        raise BenchError("a waveform has gaps or time that does not advance")
    above = signal > level
    if rising:
        where = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        where = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = signal[where], signal[where + 1]
    return time[where] + (level - before) / (after - before) * (time[where + 1] - time[where])


def figure(name, value):
    """Print one figure as signoff reads it."""
    if not np.isfinite(value):
        raise BenchError(f"{name} has no finite value")
    print(f"{name} = {value:.6g}", flush=True)


def main(body):
    """Run a bench's body, turning a BenchError into a message and a non-zero exit."""
    try:
        body()
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)


def rawfile(path):
    """Vectors of an ASCII rawfile (ngspice `write` after `set filetype=ascii`), by name, one plot only."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        first = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"{path.name} is not an ASCII rawfile: {error}") from None
    numbers = " ".join(lines[first:]).split()
    if len(numbers) != points * (count + 1):
        raise BenchError(f"{path.name} holds {len(numbers)} numbers, not {points} points of {count} vectors")
    table = np.array(numbers, dtype=object).reshape(points, count + 1)[:, 1:]
    try:
        values = table.astype(float)
    except ValueError:
        raise BenchError(f"{path.name} holds values that are not real numbers") from None
    return {name: values[:, k] for k, name in enumerate(names)}
