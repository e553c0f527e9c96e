#!/usr/bin/env python3
"""Checks the modulus bits and DTC codes printed by the accumulator's co-simulation smoke deck."""

import re
import sys
from fractions import Fraction
from math import floor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import smoke_settings  # noqa: E402

NODES = ("p1", "p0", "c9", "c8", "c7", "c6", "c5", "c4", "c3", "c2", "c1", "c0")
SAMPLE = re.compile(r"(?m)^sample\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
ERRORS = re.compile(r"(?mi)^\s*(error\b.*|fatal\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*)$")
SETTINGS = ("FRAC", "NINT", "GAIN", "CONTENT", "LEAD", "SAMPLES", "VDD")


class CheckError(Exception):
    pass


def expected_sequence(frac, nint, gain, start, updates, lead=0):
    """(p, code) out of reset and then after each update, with N = 28 + p.

    Out of reset the outputs carry the pair of the start content, as in a run that has
    reached it, so its carry is set when the start is below frac.
    """
    if not (0 <= frac < 65536 and 0 <= start < 65536 and 0 <= gain < 2048 and nint in (29, 30) and lead in (0, 1)):
        raise CheckError(f"no such setting: frac {frac}, nint {nint}, gain {gain}, content {start}, lead {lead}")
    contents, carries = [start], [int(start < frac)]
    for _ in range(updates + 1):
        carry, content = divmod(contents[-1] + frac, 65536)
        contents.append(content)
        carries.append(carry)
    sequence = []
    for index in range(updates + 1):
        code = floor(Fraction(gain * (65536 - contents[index]), 65536) + Fraction(1, 2))
        sequence.append((nint + carries[index + lead] - 28, min(code, 1023)))
    return sequence


def read_samples(log, vdd):
    """(p, code) of every sample in the log; a missing, repeated or mid-rail bit is an error."""
    levels = {}
    for index, node, value in SAMPLE.findall(log):
        try:
            index, value = int(index), float(value)
        except ValueError:
            raise CheckError(f"garbled sample line: sample {index} {node} {value}") from None
        if index < 0 or node not in NODES:
            raise CheckError(f"garbled sample line: sample {index} {node} {value}")
        if (index, node) in levels:
            raise CheckError(f"sample {index} gives {node} twice")
        levels[index, node] = value
    if not levels:
        raise CheckError("the log holds no samples")

    samples = []
    for index in range(max(index for index, _ in levels) + 1):
        word = 0
        for node in NODES:
            if (index, node) not in levels:
                raise CheckError(f"sample {index} has no {node}")
            value = levels[index, node]
            if -0.1 * vdd <= value <= 0.2 * vdd:
                bit = 0
            elif 0.8 * vdd <= value <= 1.1 * vdd:
                bit = 1
            else:
                raise CheckError(f"sample {index}: {node} at {value:g} V is neither low nor high")
            word = 2 * word + bit
        samples.append((word >> 10, word & 1023))
    return samples


def compare(samples, expected):
    """One line for each sample that differs from the expected (p, code)."""
    if len(samples) != len(expected):
        raise CheckError(f"{len(samples)} samples against {len(expected)} expected")
    return [f"sample {index}: N = {28 + got[0]}, code {got[1]}; expected N = {28 + want[0]}, code {want[1]}"
            for index, (got, want) in enumerate(zip(samples, expected)) if got != want]


def settings(arguments):
    """The KEY=VALUE arguments, every one of SETTINGS given exactly once."""
    return smoke_settings.parse(arguments, SETTINGS, CheckError)


def check(log, values):
    """Mismatch lines of one smoke log against its settings."""
    found = ERRORS.findall(log)
    if found:
        raise CheckError(f"ngspice reported: {found[0].strip()}")
    samples = read_samples(log, values["VDD"])
    if len(samples) != values["SAMPLES"]:
        raise CheckError(f"{len(samples)} samples in the log, {values['SAMPLES']} expected")
    expected = expected_sequence(values["FRAC"], values["NINT"], values["GAIN"], values["CONTENT"],
                                 values["SAMPLES"] - 1, values["LEAD"])
    for index, (p, code) in enumerate(samples):
        print(f"sample {index:2d}  N = {28 + p}  code {code:4d}")
    return compare(samples, expected)


def main(arguments):
    try:
        if not arguments:
            raise CheckError("usage: cosim_check.py LOG FRAC= NINT= GAIN= CONTENT= LEAD= SAMPLES= VDD=")
        path = Path(arguments[0])
        if not path.is_file():
            raise CheckError(f"{path} was not written")
        mismatches = check(path.read_text(errors="replace"), settings(arguments[1:]))
    except CheckError as error:
        print(f"cosim check failed: {error}", file=sys.stderr)
        return 1
    for line in mismatches:
        print(line)
    print(f"failures = {len(mismatches)}")
    return 1 if mismatches else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
