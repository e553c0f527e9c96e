"""Timing noise of the DTC's reference edge from its ramp current (estimate)."""

import re
from dataclasses import dataclass, field

import numpy as np

import dtc as dtc_bench
import pllbench as pb
from pllbench import BenchError

REFERENCE_HZ = 100e6
NOISE_START, NOISE_STOP = 1e3, 1e10
SENSITIVITY_CURRENT = 2e-6
SENSITIVITY_PAIRS = 2
MIDDLE_CODE = 512

# generators of the ramp current, by where a bench puts them back as a current: the mirror's own output, or the
# mirror's input at ib (the bias cell and the mirror diode)
GROUPS = (("bias", re.compile(r"\.xbias\.|\.xdtc\.xmref\.")), ("mirror", re.compile(r"\.xdtc\.xmramp\.")))
OTHER = "other"


@dataclass
class RampNoise:
    """One-sided density of the ramp current in A^2/Hz at each frequency, the mirror's gain from ib to the ramp
    current, the ramp and bias currents, and with contributions the density of each group at the ramp current."""
    frequency: np.ndarray
    density: np.ndarray
    gain: np.ndarray
    current: float
    bias_current: float
    groups: dict = field(default_factory=dict)


def ramp_deck(where, name, contributions=False):
    """.noise of the ramp current, dumped to the DTC's own supply while the reference is held high, with an ac current
    into ib as the input, so that the input-referred noise gives the mirror's gain."""
    bias = dtc_bench.bias_lines().replace(" ib_dtc ", " ib_bias ")
    summary = " 1" if contributions else ""
    return pb.deck(where, "DTC ramp current noise", "\n".join([
        ".options sparse",
        "vdd vdd 0 {vdd}",
        "vsup_dtc vdd_dtc 0 {vdd}",
        bias,
        "vib ib_bias ib_dtc 0",
        "iinj 0 ib_dtc dc 0 ac 1",
        "vpad pad 0 {vdd}",
        "xrefbuf vdd 0 pad clk refbuf",
        "xdtc vdd_dtc 0 clk out c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 ib_dtc dtc",
        *[f"rc{bit} c{bit} 0 1k" for bit in range(10)],
        "rsum sum 0 1 noisy=0",
        "fsum 0 sum vsup_dtc 1",
        ".control",
        "set num_threads=1",
        "op",
        "print i(vsup_dtc) i(vib)",
        f"noise v(sum) iinj dec 10 {NOISE_START:g} {NOISE_STOP:g}{summary}",
        "setplot noise1",
        "set filetype=ascii",
        f"write {name}.raw",
        ".endc",
    ]))


def ramp_noise(where, name="dtc_ramp_noise", contributions=False):
    log = pb.run(where, name, ramp_deck(where, name, contributions), minutes=5)
    currents = pb.measures(log, ["i(vsup_dtc)", "i(vib)"])
    vectors = pb.rawfile(where.folder / f"{name}.raw")
    return ramp_figures(vectors, -currents["i(vsup_dtc)"], currents["i(vib)"], contributions)


def ramp_figures(vectors, current, bias_current, contributions=False):
    """RampNoise from the vectors of the noise sweep; each generator's contribution goes to its group."""
    for key in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if key not in vectors:
            raise BenchError(f"the ramp noise sweep has no {key}")
    frequency = np.asarray(vectors["frequency"], float)
    density = np.asarray(vectors["onoise_spectrum"], float) ** 2
    inoise = np.asarray(vectors["inoise_spectrum"], float)
    if not (np.all(np.isfinite(density)) and np.all(np.isfinite(inoise)) and np.all(inoise > 0)):
        raise BenchError("the ramp current's noise is not finite")
    if not (current > 0 and bias_current > 0):
        raise BenchError(f"the ramp mirror carries {current * 1e6:.3g} uA from {bias_current * 1e6:.3g} uA of ib")
    gain = np.sqrt(density) / inoise
    groups = {}
    if contributions:
        names = [key for key in vectors if key.startswith("onoise") and key not in ("onoise_spectrum", "onoise_total")]
        totals = {key for key in names if any(other != key and other.startswith(key) and other[len(key)] in "._"
                                              for other in names)}
        groups = {name: np.zeros(len(frequency)) for name, _ in GROUPS}
        groups[OTHER] = np.zeros(len(frequency))
        for key in names:
            if key in totals:
                continue
            part = np.asarray(vectors[key], float) ** 2
            if not np.all(np.isfinite(part)):
                raise BenchError(f"the ramp noise generator {key} is not finite")
            group = next((name for name, pattern in GROUPS if pattern.search(key)), OTHER)
            groups[group] += part
        if not all(np.any(groups[name] > 0) for name, _ in GROUPS):
            raise BenchError("the ramp noise sweep names no generator of the mirror or of its bias")
        if np.max(np.abs(sum(groups.values()) / density - 1)) > 0.01:
            raise BenchError("the ramp noise generators do not add up to the total")
    return RampNoise(frequency, density, gain, float(current), float(bias_current), groups)


# sensitivity of the delay to the ramp current

def injection_source(cycles, currents):
    """PWL of a current that takes each cycle's value dtc.LAUNCH after that cycle's falling reference edge."""
    points = [(0.0, currents[0])]
    for number in range(1, len(cycles)):
        if currents[number] != currents[number - 1]:
            launch = dtc_bench.FIRST_FALL + number * dtc_bench.PERIOD + dtc_bench.LAUNCH
            points += [(launch, currents[number - 1]), (launch + dtc_bench.BIT_EDGE, currents[number])]
    return " ".join(f"{moment:.6e} {value:.6e}" for moment, value in points)


def sensitivity_deck(where, name, code):
    """The DTC at one code, with a current into its ramp mirror's output that steps between +SENSITIVITY_CURRENT
    and -SENSITIVITY_CURRENT from cycle to cycle after the warm-up."""
    cycles = [code] * (dtc_bench.WARMUP + 2 * SENSITIVITY_PAIRS)
    signs = [0] * dtc_bench.WARMUP + [1, -1] * SENSITIVITY_PAIRS
    options, step, largest = dtc_bench.SWEEP
    start, edge, period = dtc_bench.FIRST_FALL, dtc_bench.REF_EDGE, dtc_bench.PERIOD
    stop = start + len(cycles) * period
    body = f"""
vsup vdd 0 {{vdd}}
vsup_refbuf vdd_refbuf 0 {{vdd}}
vsup_dtc vdd_dtc 0 {{vdd}}
vref source 0 pulse({{vdd}} 0 {start:.6e} {edge:.6e} {edge:.6e} {period / 2 - edge:.6e} {period:.6e})
rref source pad 50
{dtc_bench.bias_lines()}
xrefbuf vdd_refbuf 0 pad clk refbuf
xdtc vdd_dtc 0 clk out c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 ib_dtc dtc
{dtc_bench.load_lines(False)}
{dtc_bench.code_sources(cycles)}

* current into the ramp mirror's output, a bench stimulus
isense 0 xdtc.tail pwl({injection_source(cycles, [sign * SENSITIVITY_CURRENT for sign in signs])})

.options method=trap {options}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pad) v(out)
tran {step} {stop:.6e} 0 {largest}
wrdata {name}.txt v(pad) v(out)
.endc
"""
    return pb.deck(where, f"DTC delay against its ramp current, code {code}", body), signs


def sensitivity(where, code=MIDDLE_CODE, name=None):
    """Delay per ampere into the ramp mirror's output at one code, positive when the added current slows the ramp."""
    name = name or f"dtc_ramp_sensitivity{code}"
    text, signs = sensitivity_deck(where, name, code)
    pb.run(where, name, text, minutes=5)
    wave = pb.waveforms(where.folder / f"{name}.txt")
    delays = dtc_bench.edge_delays(wave["time"], wave["v(pad)"], wave["v(out)"], where.vdd / 2, dtc_bench.PERIOD)
    return delay_slope(delays, signs, SENSITIVITY_CURRENT)


def delay_slope(delays, signs, current):
    """Delay per ampere from cycles run at +current (sign 1) and -current (sign -1); sign 0 cycles are left out."""
    delays, signs = np.asarray(delays, float), np.asarray(signs)
    if delays.shape != signs.shape or not np.all(np.isfinite(delays)) or not current > 0:
        raise BenchError("the sensitivity run's delays do not match its cycles")
    raised, lowered = delays[signs == 1], delays[signs == -1]
    if len(raised) == 0 or len(lowered) == 0:
        raise BenchError("the sensitivity run needs cycles in both directions")
    slope = (raised.mean() - lowered.mean()) / (2 * current)
    if not slope > 0:
        raise BenchError("the DTC's delay does not grow when current is taken from its ramp")
    return float(slope)


# estimate

def log_density(frequency, density, at):
    """A density read on log scales, held at the ends of its table."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(density)))


def checked_spectrum(frequency, density):
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise BenchError("a spectrum needs matching frequencies and densities")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise BenchError("a spectrum holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise BenchError("a spectrum needs positive densities at rising frequencies")
    return frequency, density


def weighted_density(frequency, density, grid, weight):
    """Mean of a density over a frequency grid, weighted by |H|^2 of the loop at each grid point."""
    frequency, density = checked_spectrum(frequency, density)
    grid, weight = np.asarray(grid, float), np.asarray(weight, float)
    if grid.ndim != 1 or grid.shape != weight.shape or len(grid) < 2 or np.any(np.diff(grid) <= 0):
        raise BenchError("the weight needs a rising grid with one value a point")
    if not np.all(np.isfinite(weight)) or np.any(weight < 0) or not np.any(weight > 0):
        raise BenchError("the weight must be finite, non-negative and not all zero")
    if grid[0] < frequency[0] or grid[-1] > frequency[-1]:
        raise BenchError("the weight's grid lies outside the spectrum")
    return float(np.trapezoid(log_density(frequency, density, grid) * weight, grid) / np.trapezoid(weight, grid))


def folded_density(frequency, density, ramp_time, fref=REFERENCE_HZ, points_per_ramp=20):
    """White density in A^2/Hz over 0 to fref/2 of the ramp current's noise above fref/2, as each ramp sees it:
    integrated over ramp_time, that is weighted by sinc^2(f ramp_time), and folded by the sampling at fref.
    Past the table the density is held and the sinc^2 taken at its mean, so that tail is closed in form."""
    frequency, density = checked_spectrum(frequency, density)
    if not (ramp_time > 0 and np.isfinite(ramp_time) and fref > 0):
        raise BenchError("the fold needs a positive ramp time and reference frequency")
    low, high = fref / 2, frequency[-1]
    if not frequency[0] <= low < high:
        raise BenchError(f"the spectrum does not reach from {low:.3g} Hz up")
    grid = np.linspace(low, high, int(np.ceil((high - low) * ramp_time * points_per_ramp)) + 2)
    power = np.trapezoid(log_density(frequency, density, grid) * np.sinc(grid * ramp_time) ** 2, grid)
    power += density[-1] / (2 * np.pi ** 2 * ramp_time ** 2 * high)
    return float(2 * power / fref)


def reference_density(in_band, folded, sensitivity):
    """White density in s^2/Hz of the reference edge's timing: the ramp current's density in the loop's band and its
    folded part above fref/2, each moved to time by the delay's sensitivity in s/A."""
    values = np.array([in_band, folded, sensitivity], float)
    if not np.all(np.isfinite(values)) or in_band <= 0 or folded < 0 or sensitivity <= 0:
        raise BenchError("the reference density needs positive densities and sensitivity")
    return float(sensitivity ** 2 * (in_band + folded))


def edge_sigma(density, fref=REFERENCE_HZ):
    """rms timing error an edge of a white density in s^2/Hz spread over 0 to fref/2."""
    if not (density >= 0 and np.isfinite(density)):
        raise BenchError("an edge's timing error needs a finite, non-negative density")
    return float(np.sqrt(density * fref / 2))


# shaped noise for a transient

def shaped_noise(frequency, density, step, count, seed):
    """count samples, step apart, of a Gaussian current whose one-sided density follows the table (held at its
    ends) above the record's lowest bin, with no mean. The seed fixes the draw."""
    frequency, density = checked_spectrum(frequency, density)
    if not (step > 0 and count >= 16):
        raise BenchError("shaped noise needs a positive step and at least 16 samples")
    bins = np.fft.rfftfreq(count, step)
    scale = np.zeros(len(bins))
    scale[1:] = np.sqrt(log_density(frequency, density, bins[1:]) / (2 * step))
    white = np.random.default_rng(seed).standard_normal(count)
    return np.fft.irfft(np.fft.rfft(white) * scale, count)
