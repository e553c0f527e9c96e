#!/usr/bin/env python3
"""Checks the whole logic's co-simulation smoke deck against the model's Logic started in lock."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import smoke_settings  # noqa: E402
from model import registers  # noqa: E402
from model.discrete import Detector, Logic, ModelError  # noqa: E402

INPUTS = ("early", "outside")
OUTPUTS = ("p1", "p0", "c9", "c8", "c7", "c6", "c5", "c4", "c3", "c2", "c1", "c0", "b1", "b0", "hold",
           "t2", "t1", "t0", "s4", "s3", "s2", "s1", "s0", "lock")
FIELDS = {"p": (0, 2), "code": (2, 10), "band": (12, 2), "hold": (14, 1), "icp": (15, 3), "bleed": (18, 5), "lock": (23, 1)}
SETTINGS = ("FRAC", "NINT", "BAND", "GAIN", "CONTENT", "BLEED", "HELD", "VDD")

# The logic runs on the falling edge, 5 ns after each rising one, so every word is read 0.5 ns before it
PERIOD = 10e-9
SAMPLE = 4.5e-9
SAMPLE_TOLERANCE = 1e-12
LEAST_SAMPLES = 100


class CheckError(Exception):
    pass


def bit(value, vdd, name):
    if -0.1 * vdd <= value <= 0.2 * vdd:
        return 0
    if 0.8 * vdd <= value <= 1.1 * vdd:
        return 1
    raise CheckError(f"{name} at {value:g} V is neither low nor high")


def read_samples(text, vdd):
    """The detector bits and the output fields at each sample time, from the deck's wrdata table."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    names = [f"v({name})" for name in INPUTS + OUTPUTS]
    if not lines or lines[0] != ["time"] + names:
        raise CheckError("the table does not start with the expected column names")
    try:
        table = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError:
        raise CheckError("the table holds a value that is not a number") from None
    if table.ndim != 2 or table.shape[1] != len(names) + 1 or len(table) < 2:
        raise CheckError("the table's rows are short or missing")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise CheckError("the table's times are not finite and increasing")

    samples = []
    for index in range(int((table[-1, 0] - SAMPLE) // PERIOD) + 1):
        when = SAMPLE + index * PERIOD
        row = np.argmin(np.abs(table[:, 0] - when))
        if abs(table[row, 0] - when) > SAMPLE_TOLERANCE:
            raise CheckError(f"no row at {when * 1e9:.1f} ns")
        levels = [bit(value, vdd, f"{name} at {when * 1e9:.1f} ns") for name, value in zip(INPUTS + OUTPUTS, table[row, 1:])]
        word = levels[len(INPUTS):]
        fields = {field: int("".join(map(str, word[low:low + width])), 2) for field, (low, width) in FIELDS.items()}
        samples.append((dict(zip(INPUTS, levels[:len(INPUTS)])), fields))
    return samples


def expected(settings, inputs):
    """The output fields of the model's Logic started in lock, out of reset and after each update on
    the given detector bits."""
    try:
        logic = Logic(settings["NINT"], settings["FRAC"], gain=settings["GAIN"], band=settings["BAND"],
                      bleed=settings["BLEED"], content=settings["CONTENT"], start="lock", trim_held=bool(settings["HELD"]))
    except ModelError as error:
        raise CheckError(f"the model refused the start: {error}") from None
    words = []
    for detector in inputs:
        drive = logic.drive()
        words.append({"p": drive.modulus - 28, "code": drive.code, "band": drive.band, "hold": int(drive.hold),
                      "icp": logic.icp, "bleed": registers.bleed_code(drive.bleed), "lock": int(logic.lock)})
        logic.update(Detector(0.0, bool(detector["early"]), bool(detector["outside"]), 0))
    return words


def compare(samples, words):
    """One line for each sample whose fields differ from the model's."""
    if len(samples) != len(words):
        raise CheckError(f"{len(samples)} samples against {len(words)} expected")
    lines = []
    for index, ((_, got), want) in enumerate(zip(samples, words)):
        wrong = [f"{field} {got[field]} (model {want[field]})" for field in FIELDS if got[field] != want[field]]
        if wrong:
            lines.append(f"sample {index}: " + ", ".join(wrong))
    return lines


def settings(arguments):
    """The KEY=VALUE arguments, every one of SETTINGS given exactly once."""
    return smoke_settings.parse(arguments, SETTINGS, CheckError)


def check(text, values):
    """Mismatch lines of one sample table against its settings, and the count of lock changes seen."""
    samples = read_samples(text, values["VDD"])
    if len(samples) < LEAST_SAMPLES:
        raise CheckError(f"{len(samples)} samples, fewer than {LEAST_SAMPLES}")
    words = expected(values, [detector for detector, _ in samples])
    for index, (detector, fields) in enumerate(samples):
        print(f"sample {index:3d}  early {detector['early']} outside {detector['outside']}  "
              + "  ".join(f"{field} {fields[field]}" for field in FIELDS))
    changes = sum(words[k]["lock"] != words[k + 1]["lock"] for k in range(len(words) - 1))
    return compare(samples, words), changes


def main(arguments):
    try:
        if not arguments:
            raise CheckError("usage: logic_cosim_check.py TABLE " + " ".join(f"{name}=" for name in SETTINGS))
        path = Path(arguments[0])
        if not path.is_file():
            raise CheckError(f"{path} was not written")
        mismatches, changes = check(path.read_text(errors="replace"), settings(arguments[1:]))
    except CheckError as error:
        print(f"logic cosim check failed: {error}", file=sys.stderr)
        return 1
    for line in mismatches:
        print(line)
    print(f"lock_changes = {changes}")
    print(f"failures = {len(mismatches)}")
    return 1 if mismatches else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
