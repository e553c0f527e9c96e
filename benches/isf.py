"""Impulse sensitivity from charge kicks, and its combination with device noise into phase noise (estimates)."""

from dataclasses import dataclass

import numpy as np

import pllbench
from pllbench import BenchError

BOLTZMANN = 1.380649e-23

# kick pulse
EDGE_S = 2e-12
WIDTH_S = 10e-12

# a kick is linear when half its charge gives half its phase shift within this share of the node's largest shift
LINEAR_SHARE = 0.05

# Read the shift this long after a kick, once most of the tank's amplitude disturbance has decayed.
READ_PERIODS = 2.0

HARMONICS = 6
CONDITION = 10


@dataclass
class Kick:
    time: float
    charge: float


@dataclass
class Train:
    """Kicks on one node: phase of each full kick (rad from the rising zero crossing), and its sensitivity in rad/C."""
    node: str
    phase: np.ndarray
    sensitivity: np.ndarray


def pulse(kicks, edge=EDGE_S, width=WIDTH_S):
    """PWL points of a current that delivers each kick's charge, centred on its time."""
    points = [(0.0, 0.0)]
    for kick in sorted(kicks, key=lambda kick: kick.time):
        current = kick.charge / (width + edge)
        start = kick.time - width / 2 - edge
        if start <= points[-1][0]:
            raise BenchError("kicks overlap or start at time zero")
        points += [(start, 0.0), (start + edge, current), (start + edge + width, current), (start + 2 * edge + width, 0.0)]
    return " ".join(f"{time:.12g} {value:.6g}" for time, value in points)


def schedule(start, period, count, spacing, charge, offset=0.0):
    """Kicks spread over one period, one every spacing periods.

    The phases are visited in a scrambled order, so that the running sum of the shifts does not follow the
    oscillator's own slow drift. Returns the kicks in time order and the time at which the train ends."""
    stride = next(step for step in range(count // 3 + 1, count) if np.gcd(step, count) == 1)
    kicks = [Kick(start + (index * spacing + offset + index * stride % count / count) * period, charge)
             for index in range(count)]
    return kicks, start + count * spacing * period


def phase_shifts(reference, kicked, kicks, end, period):
    """Phase shift in rad of each kick, read across the kick from rising crossing times.

    kicked holds the rising zero crossings of the kicked run, and reference those of an unkicked run, or None.
    The delay of the kicked crossings against the reference (or against an ideal clock) builds up a step at each
    kick. Slow restoring paths (bias filters, varactor bias) keep the delay drifting for tens of ns after each
    kick, so each shift is read locally: a line through the settled crossings before the kick is extended to a
    fixed time after it, where the delay is read between crossings. The line also takes up the oscillator's own
    slow drift, which is why the reference can be left out. A positive shift advances the oscillation."""
    kicked = np.asarray(kicked, float)
    if reference is None:
        reference = kicked[0] + period * np.arange(len(kicked)) if kicked.ndim == 1 and len(kicked) else kicked
        axis = kicked
    else:
        reference = np.asarray(reference, float)
        axis = reference
    if reference.ndim != 1 or kicked.ndim != 1 or min(len(reference), len(kicked)) < 4:
        raise BenchError("a phase shift needs four or more crossings in each run")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(kicked))):
        raise BenchError("crossing times are not finite")
    times = np.array([kick.time for kick in kicks])
    if not len(times) or np.any(np.diff(times) <= period):
        raise BenchError("kicks must be in time order and at least a period apart")

    # Crossings pair up by cycle count, and the last few may fall off the end of one run.
    common = min(len(reference), len(kicked))
    axis, delay = axis[:common], kicked[:common] - reference[:common]
    if np.any(np.diff(axis) <= 0) or np.max(np.abs(np.diff(delay))) > period / 4:
        raise BenchError("a kick moved the oscillation by more than a quarter period, so it is not small")

    # The line goes through the crossings at least a period after the kick before, and the delay is read between
    # any crossings up to the next kick.
    settled = np.concatenate([[times[0] - 2.2 * period], times[:-1] + period])
    following = np.concatenate([times[1:], [end]])
    steps = []
    for index, time in enumerate(times):
        before = np.nonzero((axis >= settled[index]) & (axis < time))[0]
        after = np.nonzero((axis > time) & (axis < following[index]))[0]
        if len(before) < 2 or not len(after):
            raise BenchError("a kick has too few settled crossings around it; the spacing is too short")
        read = time + READ_PERIODS * period
        if not (axis[after[0]] <= read <= axis[after[-1]]):
            raise BenchError("a kick has too few settled crossings after it; the spacing is too short")
        slope, intercept = np.polyfit(axis[before] - time, delay[before], 1)
        steps.append(np.interp(read, axis[after], delay[after]) - (intercept + slope * (read - time)))
    return -2 * np.pi * np.array(steps) / period


def kick_phases(kicks, reference, period):
    """Phase of each kick in rad after the rising zero crossing before it (of either run, as a kick does not move
    the crossings before it)."""
    reference = np.asarray(reference, float)
    phases = []
    for kick in kicks:
        before = reference[reference <= kick.time]
        if not len(before):
            raise BenchError("a kick comes before the first crossing")
        phases.append(2 * np.pi * ((kick.time - before[-1]) / period % 1))
    return np.array(phases)


def train(node, kicks, reference, kicked, end):
    """Sensitivity of one node from its train: the phase of each kick and its shift per charge in rad/C."""
    kicked = np.asarray(kicked, float)
    period = float(np.median(np.diff(kicked if reference is None else reference)))
    shifts = phase_shifts(reference, kicked, kicks, end, period)
    if np.max(np.abs(shifts)) == 0:
        raise BenchError(f"kicks on {node} moved nothing")
    charges = np.array([kick.charge for kick in kicks])
    return Train(node, kick_phases(kicks, kicked if reference is None else reference, period), shifts / charges)


def linearity(full, half):
    """Largest distance of twice the shifts of a half-charge run from those of the full run, as a share of the
    largest full shift, once the mean distance is taken out. The two runs carry the same kicks at the same times,
    so the tails of earlier kicks scale with the charge too and cancel. The mean is left out because it comes
    from a second-order shift common to every phase, which only moves the ISF's mean, and the bench takes that
    from DC runs. A share over LINEAR_SHARE fails."""
    full, half = np.asarray(full, float), np.asarray(half, float)
    if full.shape != half.shape or not len(full) or not (np.all(np.isfinite(full)) and np.all(np.isfinite(half))):
        raise BenchError("a linearity check needs the same number of finite shifts from both runs")
    largest = np.max(np.abs(full))
    if largest == 0:
        raise BenchError("the full kicks moved nothing")
    distance = 2 * half - full
    share = float(np.max(np.abs(distance - np.mean(distance))) / largest)
    if share > LINEAR_SHARE:
        raise BenchError(f"kicks are not linear: twice the half-charge shift is {100 * share:.1f}% of the largest shift "
                         f"away from the full one")
    return share


def fourier(phases, values, harmonics=HARMONICS):
    """Coefficients (a0, a1, b1, ...) of a periodic fit through samples at the given phases."""
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    if phases.shape != values.shape or len(phases) < 2 * harmonics + 1 or not np.all(np.isfinite(values)):
        raise BenchError(f"a fit of {harmonics} harmonics needs {2 * harmonics + 1} or more finite samples")
    # Where the oscillator drifts over a train, its kicks bunch up in phase and leave gaps that the higher
    # harmonics would swing through, so they are dropped until the fit is well conditioned.
    while True:
        columns = [np.ones_like(phases)]
        for order in range(1, harmonics + 1):
            columns += [np.cos(order * phases), np.sin(order * phases)]
        matrix = np.column_stack(columns)
        if harmonics == 1 or np.linalg.cond(matrix) <= CONDITION:
            break
        harmonics -= 1
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return np.concatenate([coefficients, np.zeros(2 * HARMONICS + 1 - len(coefficients))])


def evaluate(coefficients, phases):
    phases = np.asarray(phases, float)
    total = np.full_like(phases, coefficients[0])
    for order in range(1, (len(coefficients) - 1) // 2 + 1):
        total += coefficients[2 * order - 1] * np.cos(order * phases) + coefficients[2 * order] * np.sin(order * phases)
    return total


def isf_rms(coefficients):
    """rms over a period of the fitted function."""
    return float(np.sqrt(coefficients[0] ** 2 + np.sum(np.asarray(coefficients[1:]) ** 2) / 2))


# phase noise

def phase_noise(sensitivity, thermal, flicker_at_offset, flicker_at_carrier, offsets):
    """Single-sideband phase noise L(offset) in 1/Hz of one noise current, with its thermal and flicker parts.

    sensitivity is the effective sensitivity (rad/C) at each of the bias points, spread evenly over a period.
    thermal and flicker_at_carrier are one-sided current densities (A^2/Hz) at each bias point, and
    flicker_at_offset holds one row a bias point and one column an offset. The white part goes through the
    rms of sensitivity times noise (Hajimiri and Lee's cyclostationary form); flicker near the carrier does the
    same, and flicker at the offset goes through the mean of the sensitivity times its amplitude."""
    sensitivity = np.asarray(sensitivity, float)
    thermal, flicker_at_carrier = np.asarray(thermal, float), np.asarray(flicker_at_carrier, float)
    flicker_at_offset, offsets = np.asarray(flicker_at_offset, float), np.asarray(offsets, float)
    points = len(sensitivity)
    if points < 2 or thermal.shape != (points,) or flicker_at_carrier.shape != (points,) \
            or flicker_at_offset.shape != (points, len(offsets)):
        raise BenchError("sensitivity and noise must be given at the same bias points")
    for values in (sensitivity, thermal, flicker_at_offset, flicker_at_carrier, offsets):
        if not np.all(np.isfinite(values)):
            raise BenchError("sensitivity or noise is not finite")
    if np.any(thermal < 0) or np.any(flicker_at_offset < 0) or np.any(flicker_at_carrier < 0) or np.any(offsets <= 0):
        raise BenchError("noise densities must not be negative and offsets must be positive")

    squared = np.mean(sensitivity ** 2 * thermal)
    upconverted = np.mean(sensitivity[:, None] * np.sqrt(flicker_at_offset), axis=0) ** 2
    folded = np.mean(sensitivity ** 2 * flicker_at_carrier)
    scale = 2 * (2 * np.pi * offsets) ** 2
    return squared / scale, (upconverted + folded) / scale


def dbc(value):
    value = np.asarray(value, float)
    if np.any(value <= 0) or not np.all(np.isfinite(value)):
        raise BenchError("phase noise must be positive and finite")
    return 10 * np.log10(value)


def figure_of_merit(l_1m_dbc, frequency_hz, power_w):
    """FOM in dB from L at 1 MHz, the carrier and the power."""
    if not (np.isfinite(l_1m_dbc) and frequency_hz > 0 and power_w > 0):
        raise BenchError("a figure of merit needs finite L, and positive frequency and power")
    return float(l_1m_dbc - 20 * np.log10(frequency_hz / 1e6) + 10 * np.log10(power_w / 1e-3))


def leeson(offset_hz, frequency_hz, series_ohm, inductance_h, amplitude_v, kelvin, sides=2):
    """Leeson's L(offset) in 1/Hz with a noise factor of 1, for a tank of a coil with series loss.

    amplitude_v is the peak of one tank node. A differential tank of two equal halves has twice the energy
    and twice the noise of one half, so its L is half that of one half."""
    for value in (offset_hz, frequency_hz, series_ohm, inductance_h, amplitude_v, kelvin):
        if not (np.isfinite(value) and value > 0):
            raise BenchError("Leeson's formula needs positive, finite values")
    omega = 2 * np.pi * frequency_hz
    quality = omega * inductance_h / series_ohm
    parallel = series_ohm * (1 + quality ** 2)
    capacitance = 1 / (omega ** 2 * inductance_h)
    single = BOLTZMANN * kelvin / (parallel * capacitance ** 2 * amplitude_v ** 2 * (2 * np.pi * offset_hz) ** 2)
    return single / sides


def worst(values, labels):
    """Label and value of the largest (worst) of several figures of merit."""
    values = [float(value) for value in values]
    if not values or len(values) != len(labels) or not np.all(np.isfinite(values)):
        raise BenchError("a worst case needs one or more finite values, each with its label")
    index = int(np.argmax(values))
    return labels[index], values[index]


def crossings(time, signal):
    return pllbench.crossings(time, signal, 0.0, rising=True)
