"""Measurements of the logic bench, kept apart from the cases so that unit tests can reach them."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.discrete import CONSTANTS  # noqa: E402

CODE_MAX = 1023
WRAP = 1 << 16
REFERENCE_HZ = 100e6

# G's largest move in one cycle (the fast gear's step) and a code of rounding
MOVE_LIMIT = (1 << (CONSTANTS["lms"]["fast_step_log2"] - CONSTANTS["lms"]["gain_fraction_bits"])) + 1

SPUR_BOUND_DBC = -40.0

# -40 dBc needs the periodic residue at the detector under about 1 ps
GAIN_TOLERANCE = 1e-12

OUTPUTS = ("code", "modulus", "band", "hold", "pump", "bleed", "icp")
PORT_FLAGS = ("lock", "loss", "cal_fail", "search_done")
STATUS_FLAGS = ("word_clamped", "band_clamped")
FIELDS = OUTPUTS + PORT_FLAGS + STATUS_FLAGS


class CheckError(ValueError):
    pass


# code wraps

def carries(moduli, nints):
    """The accumulator's carry behind each launched modulus, None where the modulus fits no carry of its Nint."""
    if len(moduli) != len(nints):
        raise CheckError(f"{len(moduli)} moduli against {len(nints)} Nint values")
    return [modulus - nint if modulus - nint in (0, 1) else None for modulus, nint in zip(moduli, nints)]


def code_wraps(codes, moduli, nints, cal_fail):
    """Cycles at which the DTC code wraps, and the indices of those cycles.

    The content falls at a carry and rises otherwise, so the code rises only after a carry and falls only without
    one, apart from G's own moves. A cycle counts when its code has moved against the direction that the previous
    carry sets by more than MOVE_LIMIT, which takes in every jump between the two ends of the range that a wrap
    makes, or when it sits at the clip value CODE_MAX while cal_fail is low."""
    codes = [int(code) for code in codes]
    if not (len(codes) == len(moduli) == len(nints) == len(cal_fail)):
        raise CheckError("codes, moduli, Nint values and cal_fail flags differ in length")
    if any(not 0 <= code <= CODE_MAX for code in codes):
        raise CheckError(f"a launched code lies outside 0 to {CODE_MAX}")
    carry = carries(moduli, nints)

    wraps = []
    for k, code in enumerate(codes):
        wrapped = code == CODE_MAX and not cal_fail[k]
        if k:
            move = code - codes[k - 1]
            if carry[k - 1] is None:
                wrapped |= abs(move) > MOVE_LIMIT
            elif carry[k - 1]:
                wrapped |= move < -MOVE_LIMIT
            else:
                wrapped |= move > MOVE_LIMIT
        if wrapped:
            wraps.append(k)
    return len(wraps), wraps


# lockstep

def row(drive, icp, flags, status):
    """One cycle's outputs and flags as a comparable tuple: the drive and icp, the four flags on the ports, and the
    clamp flags from the fields of a STATUS read."""
    flags = tuple(bool(flag) for flag in flags)
    if len(flags) != len(PORT_FLAGS):
        raise CheckError(f"expected {len(PORT_FLAGS)} flags, got {len(flags)}")
    try:
        clamps = tuple(bool(status[name]) for name in STATUS_FLAGS)
    except (KeyError, TypeError):
        raise CheckError(f"a STATUS read without {' and '.join(STATUS_FLAGS)}: {status!r}") from None
    return (int(drive.code), int(drive.modulus), int(drive.band), bool(drive.hold), bool(drive.pump),
            int(drive.bleed), int(icp)) + flags + clamps


def mismatches(rows, reference_rows):
    """Cycles in which any output or flag of the logic under test differs from the model's, and the first of them."""
    if len(rows) != len(reference_rows):
        raise CheckError(f"{len(rows)} cycles against the model's {len(reference_rows)}")
    differing = [k for k, (left, right) in enumerate(zip(rows, reference_rows)) if tuple(left) != tuple(right)]
    return len(differing), (differing[0] if differing else None)


def differences(left, right):
    """Names of the fields in which two rows differ."""
    return [name for name, a, b in zip(FIELDS, left, right) if a != b]


# learned gain, as the launched codes show it

def learned_gain(codes, moduli, nints, word):
    """G as the launched codes show it, from a fit of code = G·(1 − a/65536) + constant over the window.

    The content a is rebuilt from the word and the carries (a moves by word − 65536·carry each cycle), so only its
    start is unknown, and that goes into the constant. The window must run on one word; F = 0 leaves a fixed."""
    codes = np.asarray(codes, float)
    carry = carries(moduli, nints)
    if len(codes) != len(carry):
        raise CheckError("codes and moduli differ in length")
    if len(codes) < 16:
        raise CheckError(f"a gain fit needs at least 16 cycles, got {len(codes)}")
    if None in carry:
        raise CheckError("a modulus in the gain window fits no carry of its Nint")
    if not 0 < word < WRAP:
        raise CheckError(f"a gain fit needs a word with 0 < F < {WRAP}, got {word}")
    steps = word - WRAP * np.asarray(carry[:-1], float)
    content = np.concatenate(([0.0], np.cumsum(steps))) / WRAP
    slope = np.polyfit(content, codes, 1)[0]
    return float(-slope)


def gain_target(delay, n):
    """The G at which the DTC's delay above code 0 spans exactly one oscillator period, and the codes either side
    of it that keep the residue at the span's end within GAIN_TOLERANCE."""
    delay = np.asarray(delay, float)
    if delay.ndim != 1 or len(delay) != CODE_MAX + 1 or not np.all(np.isfinite(delay)):
        raise CheckError(f"the DTC curve needs {CODE_MAX + 1} finite delays")
    period = 1 / (n * REFERENCE_HZ)
    span = delay - delay[0]
    beyond = np.nonzero(span >= period)[0]
    if not len(beyond):
        raise CheckError(f"the DTC spans {span[-1] * 1e12:.1f} ps, short of one period ({period * 1e12:.1f} ps)")
    upper = int(beyond[0])
    lower = upper - 1
    step = span[upper] - span[lower]
    if step <= 0:
        raise CheckError(f"the DTC curve does not rise at code {upper}")
    target = lower + (period - span[lower]) / step
    return float(target), float(GAIN_TOLERANCE / step)


# spur

def residue_phase(phases, n):
    """Output phase in radians less its ideal advance of N oscillator cycles a reference cycle, from the oscillator
    phase in cycles at each reference edge."""
    phases = np.asarray(phases, float)
    if phases.ndim != 1 or len(phases) < 16 or not np.all(np.isfinite(phases)):
        raise CheckError("a spur record needs at least 16 finite phase samples")
    return 2 * math.pi * (phases - phases[0] - n * np.arange(len(phases)))


def within_bound(level_dbc, bound=SPUR_BOUND_DBC):
    if not math.isfinite(level_dbc):
        raise CheckError(f"the spur level {level_dbc!r} is not a finite number")
    return level_dbc <= bound


# figures printed by other tools

def count_figure(text, name):
    """The one count printed as `name = N` in text. A missing, repeated, negative or garbled line fails."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\b", line)]
    if not lines:
        raise CheckError(f"no {name} line")
    if len(lines) > 1:
        raise CheckError(f"{len(lines)} lines of {name}, expected one")
    match = re.fullmatch(rf"{re.escape(name)}\s*=\s*(\d+)", lines[0])
    if not match:
        raise CheckError(f"garbled {name} line: {lines[0]!r}")
    return int(match[1])
