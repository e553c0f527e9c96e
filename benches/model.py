"""Model bench: the corner's block measurements fill one Parameters, and the phase-domain model gives the loop rows.

Every figure of the loop rows comes from the model (model/noise.py, model/discrete.py) fed with this run's own
schematic simulations. What is simulated and what is built from it:

- tuning: settled transients of the oscillator bench at POINTS control voltages for every band that holds a
  channel, and at the two lowest, around vhold, for the others;
- pump: DC currents into a held vctrl over the control range, off, bleed and hold, and DN at every trim code;
- bleed settling: the bleed bench's run of code steps (benches/bleed.py), whose worst one-code step gives the
  bleed a first-order time constant with the same 90% settling;
- detector: one transient of the detector and pump into a held vctrl at the middle channel, both inputs driven
  through a kit inverter, with the divider edge stepped around the reference edge, which gives the reset pulse,
  and 1 ns UP and DN pulses there and at both ends of the channels' control range, which give Icp;
- the loop's own edges (benches/detector_edges.py): the detector driven through refbuf and the DTC and from the
  divider chain at the middle channel's vctrl, in one transient with the bleed off after a short one that aligns
  the reference pad, which gives the early threshold and the zero-charge point (the static offset); the offset
  trim's reach against them is the offset bench's;
- lock window: a second transient of the detector at the middle channel, with the divider stepped over both edges
  of the window, read on the outside output;
- filter: an .ac of the lpf cell, fitted to R, C1 and C2, and an .ac of the oscillator's vctrl input at its DC
  operating point (not averaged over the swing);
- DTC: the 34 codes of dtc_codes in one transient, from which the 1024-code curve is rebuilt (see rebuild_curve);
- noise (estimates): .noise of the pump with both switches on, of the DTC's ramp current with the delay's
  sensitivity to that current (benches/dtc_noise.py), and of the reference buffer at its trip point, and the
  oscillator's L at 100 kHz, 1 MHz and 10 MHz by the phase_noise bench's method at one operating point.

Bandwidth, peaking and jitter are taken at the band that the model's own band search picks (model.discrete.Logic,
run until its search is done) and at the vctrl where that band meets the channel.
"""

import json
import sys
import tomllib
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

# The model package goes in first, since this file's own name would hide it once the bench folder leads the path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.parameters import CODES, REFERENCE_HZ, WORD_BITS, Parameters  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dtc as dtc_bench  # noqa: E402
import detector  # noqa: E402
import detector_edges as edges  # noqa: E402
from detector_edges import threshold  # noqa: E402
import bleed as bleed_bench  # noqa: E402
import dtc_noise  # noqa: E402
import phase_noise  # noqa: E402
import pllbench as pb  # noqa: E402
import pump as pump_bench  # noqa: E402
import vco as vco_bench  # noqa: E402
from pllbench import BenchError  # noqa: E402

PARALLEL = 2
BANDS = 4
POINTS = 7

# channels and words
N_LOW, N_HIGH = 29.0, 30.2
CHANNELS = 25
SPREAD_WORDS = (4096, 13107, 21845, 24248, 40000, 49152, 58982)

# pump DC sweeps
SWEEP_STEP = 0.05
TRIM_NOMINAL = 4
TRIM_CODES = 8
BLEED_CODES = 15
HOLD_SPAN = 0.05

# detector transient
PERIOD = 1 / REFERENCE_HZ
SETTLE_CYCLES = 3
# 0.5 ps steps near coincidence, where design runs put the threshold, and coarser ones out to 14 ps
THRESHOLD_GRID = tuple(np.array([-14, -8, -4, -2, -1, 0, 1, 2, 4, 8, 14]) * 1e-12)
THRESHOLD_STEPS = len(THRESHOLD_GRID)
LONG_OFFSET = 1e-9

# residue record for the jitter, cycles
RESIDUE_CYCLES = 8192

# seeds of the model's reference jitter on which every word's spur is read
SPUR_SEEDS = (1, 2, 3)

# filter fit
AC_START, AC_STOP = 1e3, 1e9
FIT_LIMIT = 0.01

# noise
EDGE_HZ = 0.35 / (0.8 * dtc_bench.REF_EDGE)
PUMP_NOISE_HZ = 1e6
TRIP_POINTS = 401


class Timer:
    """CPU minutes of the bench's ngspice runs, part by part, printed to the log as each part ends."""

    def __init__(self):
        self.mark = pb.child_cpu_minutes()
        self.parts = {}

    def done(self, part):
        now = pb.child_cpu_minutes()
        self.parts[part] = now - self.mark
        self.mark = now
        print(f"cpu: {part} {self.parts[part]:.2f} min", flush=True)


# words and channels

def channels(count=CHANNELS):
    return list(np.linspace(N_LOW, N_HIGH, count))


def words():
    """(Nint, F) of every word that the spur and jitter sweeps include: the fixed list, both ends of the channel
    range and a spread of others."""
    fixed = [0, 1, 100, 150, 300, 1000, 32768, 65535]
    listed = [(29, frac) for frac in fixed + list(SPREAD_WORDS)] + [(30, frac) for frac in SPREAD_WORDS[:2]]
    top = int(round((N_HIGH - 30) * 2 ** WORD_BITS))
    return sorted(set(listed + [(29, 0), (30, top)]))


# tuning

def tuning_curve(vctrls, frequencies_ghz):
    """One band's tuning as SI arrays, refused unless the frequency rises with vctrl at every step."""
    vctrls, frequencies = np.asarray(vctrls, float), np.asarray(frequencies_ghz, float) * 1e9
    if vctrls.ndim != 1 or vctrls.shape != frequencies.shape or len(vctrls) < 2:
        raise BenchError("a tuning curve needs matching control and frequency lists of two or more points")
    if not np.all(np.isfinite(frequencies)) or np.any(np.diff(vctrls) <= 0):
        raise BenchError("a tuning curve needs finite frequencies at rising control voltages")
    if np.any(np.diff(frequencies) <= 0):
        raise BenchError("the oscillator frequency does not rise with vctrl at every step")
    return vctrls, frequencies


# pump

def switched_current(on, off, sign):
    """Current that one switch adds to the off state: sign +1 for UP (into vctrl), -1 for DN (out of vctrl)."""
    on, off = np.asarray(on, float), np.asarray(off, float)
    if on.shape != off.shape or on.size == 0 or not np.all(np.isfinite(on - off)):
        raise BenchError("pump sweeps do not match")
    current = sign * (on - off)
    if not np.all(current > 0):
        raise BenchError("a pump switch does not move charge its own way: UP and DN swapped or dead")
    return current


def bleed_step(plus, minus, codes=BLEED_CODES):
    """Bleed current of one code, from the largest code each way; positive codes source into vctrl."""
    plus, minus = np.asarray(plus, float), np.asarray(minus, float)
    if plus.shape != minus.shape or plus.size == 0 or not np.all(np.isfinite(plus - minus)):
        raise BenchError("bleed sweeps do not match")
    step = (plus - minus) / (2 * codes)
    if not np.all(step > 0):
        raise BenchError("the bleed DAC does not source for a positive code")
    return step


def bleed_settling(where):
    """Worst 90% settling time of a one-code bleed step and its codes, from the bleed bench's run."""
    time, current, launches, stop, start = bleed_bench.run(where, "model_bleed", bleed_bench.CODES, bleed_bench.DWELL)
    found = bleed_bench.steps(time, current, launches, stop, start)
    # The model's bleed needs each step's own time constant, and an unsettled step gives only a bound.
    if bleed_bench.unsettled(found, launches, stop):
        raise BenchError("a bleed step has not settled within its window, so the model has no time constant for it")
    bleed_bench.units(bleed_bench.CODES, [start] + [final for final, _ in found])
    return bleed_bench.worst_one_code(bleed_bench.CODES, found)


def hold_point(vctrls, currents):
    """Voltage at which the held pump delivers no current, and its resistance there, from a straight-line fit.

    The pump sources into vctrl below vhold and sinks above it, so the current must fall as vctrl rises."""
    vctrls, currents = np.asarray(vctrls, float), np.asarray(currents, float)
    if vctrls.ndim != 1 or vctrls.shape != currents.shape or len(vctrls) < 2:
        raise BenchError("the hold fit needs matching control voltages and currents")
    if not np.all(np.isfinite(currents)) or np.ptp(vctrls) <= 0:
        raise BenchError("the hold fit needs finite currents at different control voltages")
    slope, intercept = np.polyfit(vctrls, currents, 1)
    if not slope < 0:
        raise BenchError("the held pump does not pull vctrl back to vhold")
    return -intercept / slope, -1 / slope


def held_pump(control, held):
    """vhold and the hold resistance from the held pump's DC sweep, fitted within HOLD_SPAN of its zero current."""
    control, held = np.asarray(control, float), np.asarray(held, float)
    zero = float(np.interp(0.0, -held, control))
    near = np.abs(control - zero) <= HOLD_SPAN
    return hold_point(control[near], held[near])


def trim_currents(currents):
    """Pump current of every trim code, refused unless each code adds current."""
    currents = np.asarray(currents, float)
    if currents.shape != (TRIM_CODES,) or not np.all(np.isfinite(currents)):
        raise BenchError(f"the trim needs {TRIM_CODES} finite currents")
    if np.any(np.diff(currents) <= 0):
        raise BenchError("the pump current does not rise with the trim code")
    return currents


# detector

def high_pulses(time, signal, level):
    """Start and length of each whole high pulse of a signal, from its rising to its falling crossing of level."""
    rises = pb.crossings(time, signal, level, rising=True)
    falls = pb.crossings(time, signal, level, rising=False)
    pulses = []
    for rise in rises:
        after = falls[falls > rise]
        if len(after):
            pulses.append((rise, after[0] - rise))
    return np.array(pulses).reshape(-1, 2)


def cycle_widths(pulses, bounds):
    """Width of the one pulse that starts between each pair of consecutive bounds."""
    pulses, bounds = np.asarray(pulses, float).reshape(-1, 2), np.asarray(bounds, float)
    widths = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        inside = pulses[(pulses[:, 0] > start) & (pulses[:, 0] < stop)]
        if len(inside) != 1:
            raise BenchError(f"{len(inside)} pulses between {start * 1e9:.2f} and {stop * 1e9:.2f} ns, not one")
        widths.append(inside[0, 1])
    return np.array(widths)


def reset_pulse(up_widths, down_widths):
    """Overlap of UP and DN in a cycle near lock, the shorter of the two pulses."""
    up, down = np.asarray(up_widths, float), np.asarray(down_widths, float)
    if up.shape != down.shape or up.size == 0 or not np.all(np.isfinite(up)) or not np.all(np.isfinite(down)):
        raise BenchError("reset pulses need one UP and one DN width a cycle")
    if np.any(up <= 0) or np.any(down <= 0):
        raise BenchError("a pump pulse has no width")
    return float(np.median(np.minimum(up, down)))


# filter

def filter_impedance(frequency, r, c1, c2):
    """Impedance of R in series with C1, C2 across them."""
    s = 2j * np.pi * np.asarray(frequency, float)
    return 1 / (s * c2 + s * c1 / (1 + s * r * c1))


def fit_filter(frequency, impedance):
    """R, C1 and C2 fitted to a simulated impedance, refused if the fit leaves more than FIT_LIMIT of it."""
    frequency, impedance = np.asarray(frequency, float), np.asarray(impedance, complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or len(frequency) < 6:
        raise BenchError("the filter fit needs six or more frequencies with an impedance each")
    if not np.all(np.isfinite(impedance)) or np.any(np.diff(frequency) <= 0) or np.any(impedance == 0):
        raise BenchError("the filter fit needs finite impedances at rising frequencies")
    omega = 2 * np.pi * frequency
    admittance = 1 / impedance
    total = admittance[0].imag / omega[0]
    shunt = admittance[-1].imag / omega[-1]
    if not (total > shunt > 0):
        raise BenchError("the impedance is not a series RC with a smaller shunt capacitor")
    middle = np.argmax(admittance.real)
    guess = np.log([1 / (omega[middle] * (total - shunt)), total - shunt, shunt])

    def residual(logs):
        with np.errstate(all="ignore"):
            error = np.log(filter_impedance(frequency, *np.exp(np.clip(logs, -60, 30))) / impedance)
        return np.nan_to_num(np.concatenate([error.real, error.imag]), nan=1e3, posinf=1e3, neginf=-1e3)

    found = least_squares(residual, guess, method="lm")
    worst = np.max(np.abs(residual(found.x)))
    if worst > FIT_LIMIT:
        raise BenchError(f"the filter is {100 * worst:.1f}% off a series RC with a shunt C")
    return tuple(float(value) for value in np.exp(found.x))


# DTC

def dtc_codes():
    """The simulated codes: each coarse step, each step's full fine word, and every lower bit alone over the
    first and the last coarse step, and four codes that check the rebuild where it interpolates the bits' weights
    (coarse steps 1 to 6).

    They run in rising order, as the dtc bench's sweep does, so that each code follows a near neighbour. A code
    that follows a jump of several hundred codes moves by up to 0.06 ps at ss_hot."""
    steps = [128 * k for k in range(8)]
    codes = steps + [step + 127 for step in steps]
    codes += [1 << bit for bit in range(7)] + [896 + (1 << bit) for bit in range(7)]
    return sorted(codes + list(DTC_CHECKS))


# The check codes sit where a straight line through the end points misses the curve by 0.08 to 0.26 ps at ss_hot
# or ff_cold, and the rebuild must meet each within REBUILD_LIMIT.
DTC_CHECKS = (190, 300, 554, 853)
REBUILD_LIMIT = 0.1e-12

# The sweep's settings leave up to 0.1 ps of time-step noise on a code, more than the whole curve's INL at tt
# (0.04 ps), so the model's codes run at a tenth of the tolerance and a 10 ps step.
DTC_SETTINGS = ("reltol=1e-5 chgtol=1e-17 klu", "10p", "10p")


def rebuild_curve(delays):
    """The 1024-code delay curve from the codes of dtc_codes.

    The coarse steps (c9 to c6) are taken as simulated. Within coarse step k, code 128k + j adds the sum of the
    lower bits' own weights, each bit's weight interpolated linearly in k between its value over step 0 and over
    step 7, and the sum is scaled so that j = 127 lands on the simulated code 128k + 127. So the bit weights, the
    major carries and the bow within and across steps all come from the simulation, and no linear gain is assumed."""
    needed = set(dtc_codes()) - set(DTC_CHECKS)
    missing = sorted(needed - set(delays))
    if missing:
        raise BenchError(f"the DTC rebuild lacks codes {missing[:5]}")
    values = {code: float(delay) for code, delay in delays.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise BenchError("the DTC rebuild has missing delays")
    first = np.array([values[1 << bit] - values[0] for bit in range(7)])
    last = np.array([values[896 + (1 << bit)] - values[896] for bit in range(7)])
    bits = (np.arange(128)[:, None] >> np.arange(7)) & 1
    curve = np.empty(CODES)
    for step in range(8):
        weights = first + (last - first) * step / 7
        partial = bits @ weights
        if not partial[127] > 0:
            raise BenchError("the DTC's fine word adds no delay")
        span = values[128 * step + 127] - values[128 * step]
        curve[128 * step:128 * step + 128] = values[128 * step] + span * partial / partial[127]
    return curve


def rebuild_check(measured, curve, checks=DTC_CHECKS, limit=REBUILD_LIMIT):
    """Largest difference between the rebuilt curve and the simulated check codes, refused above the limit."""
    missing = [code for code in checks if code not in measured]
    if missing:
        raise BenchError(f"the DTC run lacks check codes {missing}")
    errors = [abs(measured[code] - curve[code]) for code in checks]
    if not all(np.isfinite(errors)):
        raise BenchError("a DTC check code has no delay")
    worst = max(errors)
    if worst > limit:
        code = checks[int(np.argmax(errors))]
        raise BenchError(f"the rebuilt DTC curve is {worst * 1e12:.3f} ps off the simulated code {code}, "
                         f"more than {limit * 1e12:.3f} ps")
    return float(worst)


# noise

def edge_jitter(noise_rms, slew):
    """rms timing error of an edge with this voltage noise at its crossing and this slope there."""
    if not (noise_rms > 0 and np.isfinite(noise_rms) and slew > 0 and np.isfinite(slew)):
        raise BenchError("edge jitter needs a positive noise and slew")
    return float(noise_rms / slew)


def edge_density(sigmas, fref=REFERENCE_HZ):
    """One-sided density in s^2/Hz of independent timing errors, one an edge, over 0 to fref/2."""
    sigmas = np.asarray(sigmas, float)
    if sigmas.size == 0 or not np.all(np.isfinite(sigmas)) or np.any(sigmas < 0):
        raise BenchError("an edge density needs finite, non-negative timing errors")
    return float(np.sum(sigmas ** 2) * 2 / fref)


def pump_density(on_density, pulse, fref=REFERENCE_HZ):
    """Pump noise averaged over a reference period: the on-state density times the share of time both are on."""
    if not (on_density > 0 and 0 < pulse < 1 / fref):
        raise BenchError("pump noise needs a positive density and a pulse shorter than the period")
    return float(on_density * pulse * fref)


def interpolate(vctrls, values, at):
    vctrls, values = np.asarray(vctrls, float), np.asarray(values, float)
    if np.min(at) < vctrls[0] or np.max(at) > vctrls[-1]:
        raise BenchError("an operating point lies outside the pump sweep")
    return np.interp(at, vctrls, values)


# decks

LOADS = {"vco": 30, "cp": 3, "div": 15, "dtc": 4, "buf": 15}


def bias_lines(used):
    """The bias cell, with diode loads like the blocks' own on the outputs that the deck does not use."""
    lines = ["rpd pd 0 1k", "xbias vdd 0 pd ib_vco ib_cp ib_div ib_dtc ib_buf vhold bias"]
    for name, width in LOADS.items():
        if name in used:
            continue
        area, perimeter = 0.29 * width, 2 * (width + 0.29)
        lines.append(f"xload_{name} ib_{name} ib_{name} 0 0 sky130_fd_pr__nfet_01v8 w={width} l=1 nf=1 "
                     f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    return "\n".join(lines)


CONTROLS = ("up", "upb", "dn", "dnb", "hold", "t0", "t1", "t2", "s0", "s1", "s2", "s3", "s4")


def pump_state(up=False, down=False, hold=False, trim=TRIM_NOMINAL, bleed=0):
    """Levels (0 or 1) of the pump's control inputs; a negative bleed sets the sign bit s4."""
    levels = {"up": int(up), "upb": int(not up), "dn": int(down), "dnb": int(not down), "hold": int(hold)}
    levels.update({f"t{bit}": (trim >> bit) & 1 for bit in range(3)})
    levels.update({f"s{bit}": (abs(bleed) >> bit) & 1 for bit in range(4)})
    levels["s4"] = int(bleed < 0)
    return levels


def pump_lines(vdd, levels, vctrl=0.9):
    """The pump with its controls as DC levels through the logic's 1 kohm, its output held by vset through vprobe."""
    lines = []
    for name in CONTROLS:
        lines += [f"v{name} {name}_drive 0 dc {vdd * levels[name]:.6g}", f"r{name} {name}_drive {name} 1k"]
    lines += ["xcp vdd 0 up upb dn dnb pump_out ib_cp vhold hold t0 t1 t2 s0 s1 s2 s3 s4 cp",
              "vprobe pump_out vctrl 0", f"vset vctrl 0 dc {vctrl:.6f}"]
    return "\n".join(lines)


def pump_sweeps(where, low, high):
    """DC current into vctrl over low to high with the switches off, with the bleed at either end and held, and
    the DN current of every trim code at the middle of the range.

    UP is not swept, because a static UP starves the replica and the matching loop then raises the source far
    above the current that a pulse delivers; UP and DN pulses are measured by the detector run."""
    states = {"off": pump_state(), "bleed_plus": pump_state(bleed=BLEED_CODES),
              "bleed_minus": pump_state(bleed=-BLEED_CODES), "hold": pump_state(hold=True)}
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for name, levels in states.items():
        control += [f"alter v{pin} dc = {where.vdd * level:.6g}" for pin, level in levels.items()]
        control += [f"dc vset {low:.4f} {high:.4f} {SWEEP_STEP}", f"wrdata pump_{name}.txt i(vprobe)"]
    control += [f"alter vset dc = {(low + high) / 2:.6f}"]
    for trim in range(TRIM_CODES):
        levels = pump_state(down=True, trim=trim)
        control += [f"alter v{pin} dc = {where.vdd * level:.6g}" for pin, level in levels.items()]
        control += ["op", f"let trim{trim} = i(vprobe)", f"print trim{trim}"]
    body = "\n".join(["vdd vdd 0 {vdd}", bias_lines({"cp"}), pump_lines(where.vdd, pump_state()), *control, ".endc"])
    log = pb.run(where, "model_pump", pb.deck(where, "pump currents into a held vctrl", body), minutes=5)
    result = {}
    for name in states:
        columns = list(pb.waveforms(where.folder / f"pump_{name}.txt").values())
        result[name] = (columns[0], columns[1])
    trims = pb.measures(log, [f"trim{trim}" for trim in range(TRIM_CODES)])
    return result, -np.array([trims[f"trim{trim}"] for trim in range(TRIM_CODES)])


def detector_deck(where, name, vctrl, offsets):
    stop = pump_bench.FIRST_EDGE + (len(offsets) - 0.5) * PERIOD + 1e-9
    edge = pump_bench.EDGE
    return pb.deck(where, "detector and pump into a held vctrl", f"""
.options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-7 chgtol=1e-17
{pump_bench.kit_cells(where, ["sky130_fd_sc_hd__inv_1"])}
vdd vdd 0 {{vdd}}
vhigh high 0 {{vdd}}
{bias_lines({"cp"})}

* reference and divider, each a 150 ps source through 50 ohm and a kit inverter
vref ref_source 0 pulse({{vdd}} 0 {pump_bench.FIRST_EDGE:.6e} {edge:.3e} {edge:.3e} {PERIOD / 2 - edge:.6e} {PERIOD:.6e})
rref ref_source ref_drive 50
xref ref_drive 0 0 vdd vdd ref sky130_fd_sc_hd__inv_1
vdiv div_source 0 pwl({pump_bench.divider_source(offsets)})
rdiv div_source div_drive 50
xdiv div_drive 0 0 vdd vdd div sky130_fd_sc_hd__inv_1

* detector into the pump, whose output is held
xpfd vdd 0 ref div up upb dn dnb early outside pfd
cearly early 0 2f
coutside outside 0 2f
xcp vdd 0 up upb dn dnb pump_out ib_cp vhold hold t0 t1 t2 s0 s1 s2 s3 s4 cp
vprobe pump_out vctrl 0
vset vctrl 0 dc {vctrl:.6f}

* trim code 4, no bleed, not held, through the logic's 1 kohm
rhold 0 hold 1k
rt0 0 t0 1k
rt1 0 t1 1k
rt2 high t2 1k
rs0 0 s0 1k
rs1 0 s1 1k
rs2 0 s2 1k
rs3 0 s3 1k
rs4 0 s4 1k

.ic v(xcp.replica)={vctrl:.6f}
.control
set num_threads=1
save v(ref) v(div) v(up) v(dn) v(early) v(outside) i(vprobe)
tran 5p {stop:.6e} 0 19p
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(ref) v(div) v(up) v(dn) v(early) v(outside) i(vprobe)
.endc
""")


LONG_PULSES = [0.0] * 2 + [-LONG_OFFSET, 0.0, 0.0, LONG_OFFSET, 0.0, 0.0]


def threshold_plan():
    """The divider stepped around the reference edge in a fixed shuffled order, so that no trend in the run reads
    as a threshold, then one long UP and one long DN pulse."""
    grid = np.sort(THRESHOLD_GRID)
    order = np.random.default_rng(7).permutation(THRESHOLD_STEPS)
    return [0.0] * SETTLE_CYCLES + list(grid[order]) + LONG_PULSES


def detector_run(where, name, vctrl, plan, settle=SETTLE_CYCLES):
    """Offset, early bit, net charge and UP and DN widths of each cycle after the settling cycles but the last."""
    pb.run(where, name, detector_deck(where, name, vctrl, plan), minutes=10)
    wave = pb.waveforms(where.folder / f"{name}.txt")
    time, level = wave["time"], where.vdd / 2
    rising = pb.crossings(time, wave["v(ref)"], level, rising=True)
    falling = pb.crossings(time, wave["v(ref)"], level, rising=False)
    if len(rising) != len(plan) or len(falling) < len(plan):
        raise BenchError(f"{name}: {len(rising)} reference edges for {len(plan)} cycles")
    offsets = detector.errors_ps(rising, pb.crossings(time, wave["v(div)"], level, rising=True), PERIOD) * 1e-12
    cycles = range(settle, len(plan) - 1)
    bounds = falling[settle - 1:len(plan) - 1]
    charge = pump_bench.charges(time, wave["i(vprobe)"], bounds)
    early = np.array([int(np.interp(falling[k], time, wave["v(early)"]) > level) for k in cycles])
    up, down = [cycle_widths(high_pulses(time, wave[name], level), bounds) for name in ("v(up)", "v(dn)")]
    return np.array([offsets[k] for k in cycles]), early, charge, up, down


def lock_window(offsets, outside):
    """Half-width of the detector's lock window: on each side, halfway between the largest offset read inside and
    the smallest read outside. Returns the narrower side, then the side where the divider is early, then the other.

    Outside must turn on exactly once on each side as the edges move apart."""
    offsets, outside = np.asarray(offsets, float), np.asarray(outside)
    if offsets.ndim != 1 or offsets.shape != outside.shape or not np.all(np.isfinite(offsets)):
        raise BenchError("the lock window needs matching offsets and outside bits")
    if not np.all((outside == 0) | (outside == 1)):
        raise BenchError("an outside bit is neither 0 nor 1")
    sides = []
    for sign, name in ((1, "divider early"), (-1, "divider late")):
        apart = sign * offsets[sign * offsets > 0]
        order = np.argsort(apart)
        bits = outside[sign * offsets > 0][order].astype(int)
        if len(bits) < 2 or np.count_nonzero(np.diff(bits)) != 1 or bits[0] != 0:
            raise BenchError(f"outside does not turn on once as the edges move apart, {name} (bits {''.join(map(str, bits))})")
        turn = int(np.argmax(bits))
        sides.append((apart[order][turn - 1] + apart[order][turn]) / 2)
    return min(sides), sides[0], sides[1]


# divider offsets either side, over the window of ±80 to ±130 ps that the corners give, with 20 ps below and 40 ps above
WINDOW_GRID = tuple(np.arange(60, 171, 10) * 1e-12)


def window_plan():
    """The divider stepped over both edges of the lock window in a fixed shuffled order, and a rest cycle to close."""
    grid = np.concatenate([-np.array(WINDOW_GRID), WINDOW_GRID])
    order = np.random.default_rng(11).permutation(len(grid))
    return [0.0] * SETTLE_CYCLES + list(grid[order]) + [0.0]


def window_run(where, vctrl):
    """The detector's lock window from its outside output, read at the falling reference edge of each cycle."""
    name, plan = "model_window", window_plan()
    pb.run(where, name, detector_deck(where, name, vctrl, plan), minutes=10)
    wave = pb.waveforms(where.folder / f"{name}.txt")
    time, level = wave["time"], where.vdd / 2
    rising = pb.crossings(time, wave["v(ref)"], level, rising=True)
    falling = pb.crossings(time, wave["v(ref)"], level, rising=False)
    if len(rising) != len(plan) or len(falling) < len(plan):
        raise BenchError(f"{name}: {len(rising)} reference edges for {len(plan)} cycles")
    offsets = detector.errors_ps(rising, pb.crossings(time, wave["v(div)"], level, rising=True), PERIOD) * 1e-12
    cycles = range(SETTLE_CYCLES, len(plan) - 1)
    outside = [int(np.interp(falling[k], time, wave["v(outside)"]) > level) for k in cycles]
    return lock_window([offsets[k] for k in cycles], outside)


def filter_fit(where):
    body = f"""
* an ac current into vctrl; 1 Tohm gives the filter's floating node a DC path
iin 0 vctrl dc 0 ac 1
rdc vctrl 0 1e12
xlpf vctrl 0 lpf
.control
set num_threads=1
ac dec 10 {AC_START:g} {AC_STOP:g}
let zr = real(v(vctrl))
let zi = imag(v(vctrl))
let fr = real(frequency)
set wr_singlescale
set wr_vecnames
wrdata model_lpf.txt fr zr zi
.endc
"""
    pb.run(where, "model_lpf", pb.deck(where, "filter impedance", body), minutes=2)
    columns = pb.waveforms(where.folder / "model_lpf.txt")
    return fit_filter(columns["fr"], columns["zr"] + 1j * columns["zi"])


def vctrl_load(where, band, vctrl):
    """Capacitance of the oscillator's vctrl input at 1 MHz, at its DC operating point."""
    bits = [where.vdd if band & 1 << bit else 0.0 for bit in (0, 1)]
    body = f"""
vdd vdd 0 {{vdd}}
{bias_lines({"vco"})}
xvco vdd 0 outp outn vctrl b0 b1 ib_vco vco
xcoilp vdd outp coil
xcoiln vdd outn coil
vband0 band0 0 {bits[0]:.6g}
rband0 band0 b0 1k
vband1 band1 0 {bits[1]:.6g}
rband1 band1 b1 1k
vtune vctrl 0 dc {vctrl:.6f} ac 1
.control
set num_threads=1
ac lin 1 1e6 1e6
let load = -imag(i(vtune)) / (2 * pi * 1e6)
print load
.endc
"""
    log = pb.run(where, "model_vctrl", pb.deck(where, "oscillator load on vctrl", body), minutes=2)
    value = pb.measures(log, ["load"])["load"]
    if not 0 <= value < 100e-12:
        raise BenchError(f"the oscillator's vctrl load reads {value * 1e12:.3g} pF")
    return value


# noise decks

SUMMING = ["vin in 0 dc 0 ac 1", "rin in 0 1 noisy=0", "rsum sum 0 1 noisy=0"]


def noise_spectrum(where, name, title, lines, ammeter, start=1e3, stop=1e10):
    """One-sided density in A^2/Hz of the current through an ammeter, by .noise on the default solver, and the
    ammeter's DC current."""
    body = "\n".join([".options sparse", *SUMMING, f"fsum 0 sum {ammeter} 1", *lines, ".control",
                      "set num_threads=1", "op", f"print i({ammeter})", f"noise v(sum) vin dec 10 {start:g} {stop:g}",
                      "setplot noise1", "set filetype=ascii", f"write {name}.raw", ".endc"])
    log = pb.run(where, name, pb.deck(where, title, body), minutes=3)
    current = pb.measures(log, [f"i({ammeter})"])[f"i({ammeter})"]
    vectors = pb.rawfile(where.folder / f"{name}.raw")
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise BenchError(f"{name}.raw holds no noise sweep")
    density = vectors["onoise_spectrum"] ** 2
    if not np.all(np.isfinite(density)):
        raise BenchError(f"{name}: the noise is not finite")
    return vectors["frequency"], density, current


def density_at(frequency, density, at):
    """A density read at one frequency, interpolated on log scales."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.shape != density.shape or not frequency[0] <= at <= frequency[-1] or np.any(density <= 0):
        raise BenchError(f"no positive density at {at:g} Hz")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


def pump_noise(where, vctrl):
    """Density of the pump's output current with both switches on, at 1 MHz and at 100 kHz (estimate).

    Held on, both switches would leave the replica without current and the matching loop would run the source to
    its limit, so the replica is tied to vctrl. The source gate then sits where it sits between pulses, and the
    matching amplifier's noise reaches it unfiltered by the loop, which a 250 ps pulse never closes."""
    lines = ["vdd vdd 0 {vdd}", bias_lines({"cp"}), pump_lines(where.vdd, pump_state(up=True, down=True), vctrl),
             "vreplica xcp.replica vctrl 0"]
    frequency, density, _ = noise_spectrum(where, "model_pump_noise", "pump noise, both switches on", lines, "vprobe")
    return density_at(frequency, density, PUMP_NOISE_HZ), density_at(frequency, density, PUMP_NOISE_HZ / 10)


def refbuf_trip(where):
    """Input voltage at which the reference buffer's output crosses vdd/2, from a coarse and a fine DC sweep."""
    half = where.vdd / 2
    body = f"""
vdd vdd 0 {{vdd}}
vpad drive 0 dc {half:.6g}
rpad drive pad 50
xrefbuf vdd 0 pad clk refbuf
xload clk vdd vdd 0 0 vdd vdd load_q sky130_fd_sc_hd__dfrtp_1
.control
set num_threads=1
dc vpad 0 {where.vdd:.6g} {where.vdd / (TRIP_POINTS - 1):.6g}
meas dc coarse when v(clk)={half:.6g} cross=1
let low = coarse - 0.01
let high = coarse + 0.01
dc vpad $&low $&high 2e-5
meas dc trip when v(clk)={half:.6g} cross=1
.endc
"""
    log = pb.run(where, "model_refbuf_trip", pb.deck(where, "reference buffer trip point", body), minutes=2)
    return pb.measures(log, ["trip"])["trip"]


def refbuf_noise(where, trip, edge_hz):
    """Input-referred rms noise of the reference buffer held at its trip point, from 1 kHz to edge_hz, the
    bandwidth of the reference's own edge. Above it the buffer's gain falls and the input-referred density rises
    without reaching the output."""
    half = where.vdd / 2
    body = f"""
.options sparse
vdd vdd 0 {{vdd}}
vpad drive 0 dc {trip:.9g} ac 1
rpad drive pad 50
xrefbuf vdd 0 pad clk refbuf
xload clk vdd vdd 0 0 vdd vdd load_q sky130_fd_sc_hd__dfrtp_1
.control
set num_threads=1
op
print v(clk)
noise v(clk) vpad dec 20 1e3 {edge_hz:.6g}
setplot noise1
set filetype=ascii
write model_refbuf_noise.raw
.endc
"""
    log = pb.run(where, "model_refbuf_noise", pb.deck(where, "reference buffer noise at its trip point", body),
                 minutes=2)
    output = pb.measures(log, ["v(clk)"])["v(clk)"]
    if abs(output - half) > 0.1 * where.vdd:
        raise BenchError(f"the reference buffer sits at {output:.3f} V, not at its trip point")
    vectors = pb.rawfile(where.folder / "model_refbuf_noise.raw")
    if "frequency" not in vectors or "inoise_spectrum" not in vectors:
        raise BenchError("model_refbuf_noise.raw holds no noise sweep")
    return integrated_rms(vectors["frequency"], vectors["inoise_spectrum"] ** 2)


def integrated_rms(frequency, density):
    """rms of a one-sided density over its frequencies, by the trapezoid rule."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise BenchError("an integral needs matching frequencies and densities")
    if not np.all(np.isfinite(density)) or np.any(density < 0) or np.any(np.diff(frequency) <= 0):
        raise BenchError("an integral needs finite, non-negative densities at rising frequencies")
    return float(np.sqrt(np.sum(np.diff(frequency) * (density[1:] + density[:-1]) / 2)))


def rising_slew(time, signal, level):
    """Median slope of a signal at its rising crossings of level."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    edges = pb.crossings(time, signal, level, rising=True)
    if len(edges) == 0:
        raise BenchError("no rising edge to take a slope at")
    slope = np.gradient(signal, time)
    return float(np.median(np.interp(edges, time, slope)))


def detector_figures(offsets, early, charge, up, down):
    """Early threshold, static offset, charge slope, reset pulse and the UP and DN pulse currents of a detector
    run, whose cycles are the shuffled grid and then rest, rest, long UP, rest, rest, long DN, rest."""
    grid = slice(0, THRESHOLD_STEPS)
    if len(offsets) != THRESHOLD_STEPS + len(LONG_PULSES) - 1:
        raise BenchError(f"the detector run has {len(offsets)} cycles, not {THRESHOLD_STEPS + len(LONG_PULSES) - 1}")
    found = {"early_threshold": threshold(offsets[grid], early[grid])}
    found["static_offset"], found["charge_slope"] = pump_bench.zero_charge_offset(offsets[grid], charge[grid])
    found["reset_pulse"] = reset_pulse(up[grid], down[grid])
    found["icp_up"], found["icp_dn"] = pulse_currents(offsets[THRESHOLD_STEPS:], charge[THRESHOLD_STEPS:])
    return found


def pulse_currents(offsets, charge):
    """UP and DN currents from the long pulses of LONG_PULSES, each against the rest cycle before it."""
    if len(offsets) != len(LONG_PULSES) - 1 or len(charge) != len(offsets):
        raise BenchError("the pulse cycles do not follow LONG_PULSES")
    up = pump_bench.pulse_current(charge[2], offsets[2], charge[1], offsets[1])
    down = pump_bench.pulse_current(charge[5], offsets[5], charge[4], offsets[4])
    return up, down


# oscillator

def tuning_table(where, vctrls, vhold, targets):
    """Tuning of the bands on the grid, two runs at a time, and the settled swing (Vppd) of each run by (band,
    vctrl).

    Every band is run at the two lowest points, which hold vhold, so the band search's rule sees each band's
    frequency there. Only the bands that the rule picks for some target are run over the rest of the grid; the
    others keep their two points, since the loop never closes on them."""
    if not vctrls[0] <= vhold <= vctrls[1]:
        raise BenchError(f"vhold {vhold:.3f} V lies outside the grid's two lowest points")
    swings = {}

    def run(keys):
        with ThreadPoolExecutor(PARALLEL) as pool:
            jobs = {key: pool.submit(vco_bench.measure, where, *key) for key in keys}
            points = {key: job.result() for key, job in jobs.items()}
        swings.update({key: point.swing_vppd for key, point in points.items()})
        return {key: point.frequency_ghz for key, point in points.items()}

    found = run([(band, vctrl) for band in range(BANDS) for vctrl in vctrls[:2]])
    at_hold = [np.interp(vhold, vctrls[:2], [found[band, vctrl] for vctrl in vctrls[:2]]) for band in range(BANDS)]
    used = sorted({max([band for band in range(BANDS) if at_hold[band] <= target / 1e9], default=0) for target in targets})
    found.update(run([(band, vctrl) for band in used for vctrl in vctrls[2:]]))
    return {band: tuning_curve(vctrls if band in used else vctrls[:2],
                               [found[band, vctrl] for vctrl in (vctrls if band in used else vctrls[:2])])
            for band in range(BANDS)}, used, swings


def tuning_grid(where, vctrls, tuning, bands):
    """The bands' tuning over the whole grid, running only the points that tuning does not hold yet."""
    known = {band: dict(zip(tuning[band][0], tuning[band][1] / 1e9)) for band in bands}
    with ThreadPoolExecutor(PARALLEL) as pool:
        jobs = {(band, vctrl): pool.submit(vco_bench.frequency_ghz, where, band, vctrl)
                for band in bands for vctrl in vctrls if vctrl not in known[band]}
        for (band, vctrl), job in jobs.items():
            known[band][vctrl] = job.result()
    return {band: tuning_curve(vctrls, [known[band][vctrl] for vctrl in vctrls]) for band in bands}


def searched_band(parameters, n):
    """The band that the model's band search picks for N, run from reset release until the search is done."""
    from model import discrete

    sequencer = discrete.CONSTANTS["sequencer"]
    limit = 2 * (sequencer["bias_cycles"] + sequencer["hold_cycles"]
                 + 2 * (sequencer["trial_settle_cycles"] + sequencer["trial_cycles"]))
    nint, frac = discrete.split_word(n)
    try:
        logic, analog = discrete.Logic(nint, frac), discrete.Analog(parameters)
        for _ in range(limit):
            logic.update(analog.step(logic.drive()))
            if logic.search_done:
                return logic.band
    except discrete.ModelError as error:
        raise BenchError(f"the band search at N {n:.4f}: {error}") from None
    raise BenchError(f"the band search at N {n:.4f} was not done after {limit} cycles")


def searched_point(parameters, n):
    """The band search's band for N and the vctrl at which that band's tuning meets N times fref."""
    band = searched_band(parameters, n)
    control, hertz = (np.asarray(values, float) for values in parameters.tuning[band])
    target = n * REFERENCE_HZ
    if not hertz[0] <= target <= hertz[-1]:
        raise BenchError(f"band {band}, which the search picks at N {n:.4f}, spans {hertz[0] / 1e9:.4f} to "
                         f"{hertz[-1] / 1e9:.4f} GHz in its tuning table")
    vctrl = float(np.interp(target, hertz, control))
    if not parameters.control_low <= vctrl <= parameters.control_high:
        raise BenchError(f"band {band} meets N {n:.4f} at {vctrl:.3f} V, outside the control range")
    return band, vctrl


def loop_weight(parameters, n, point):
    """The jitter band's grid and |H|^2 of the loop there, which weighs the reference's density."""
    from model import noise

    grid = noise.jitter_grid(noise.JITTER_BAND, None)
    return grid, np.abs(noise.Loop(parameters, n, point).closed_loop(grid)) ** 2


def oscillator_noise(where, band, vctrl):
    """L at the phase_noise bench's offsets (100 kHz, 1 MHz, 10 MHz) as a table of (offset, power ratio), by that
    bench's method at one operating point (estimate), with its FOM and frequency.

    The lighter setting: the band and vctrl come from this bench's tuning grid instead of a search, so one settled
    run stands in for the phase_noise bench's band and regula falsi runs; kicks, DC runs and bias points are its own."""
    text, _ = vco_bench.netlist_cells(where)
    osc = phase_noise.oscillator(text)
    frequency, swing, columns = phase_noise.settled(where, band, vctrl, osc.saves, name="pn_model_point")
    operating = phase_noise.Operating("model", frequency, band, vctrl, frequency, swing,
                                      settled_ns=float(columns["time"][-1] * 1e9), columns=columns)
    operating.power_mw = phase_noise.power_mw(where, columns, frequency)
    result, linear = phase_noise.sensitivities(where, osc, operating)
    per_device = phase_noise.estimate(where, osc, operating, result)
    levels, fom, _ = phase_noise.report(where, osc, operating, per_device, result, linear)
    return noise_table(phase_noise.OFFSETS_HZ, levels), fom, frequency * 1e9


def noise_table(offsets, levels_dbc):
    """(offset, L as a power ratio) pairs from levels in dBc/Hz, refused unless the offsets rise and the levels fall."""
    offsets, levels = np.asarray(offsets, float), np.asarray(levels_dbc, float)
    if offsets.ndim != 1 or offsets.shape != levels.shape or len(offsets) < 2:
        raise BenchError("the oscillator's noise needs two or more offsets with a level each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(levels))) or np.any(offsets <= 0):
        raise BenchError("the oscillator's noise holds an offset or level that is not a finite number")
    if np.any(np.diff(offsets) <= 0) or np.any(np.diff(levels) >= 0):
        raise BenchError("the oscillator's noise does not fall as the offset rises")
    return tuple((float(offset), float(10 ** (level / 10))) for offset, level in zip(offsets, levels))


# parameters

def save(parameters, path):
    """The parameter set as JSON, arrays as lists and band numbers as keys."""
    data = asdict(parameters)
    data["tuning"] = {str(band): [list(map(float, control)), list(map(float, hertz))]
                      for band, (control, hertz) in parameters.tuning.items()}
    data["dtc_delay"] = [float(value) for value in parameters.dtc_delay]
    data["oscillator_noise"] = np.asarray(parameters.oscillator_noise, float).tolist()
    Path(path).write_text(json.dumps(data, indent=1, default=float) + "\n")


def load(path):
    """A parameter set written by save."""
    try:
        data = json.loads(Path(path).read_text())
        data["tuning"] = {int(band): (np.array(control, float), np.array(hertz, float))
                          for band, (control, hertz) in data["tuning"].items()}
        data["dtc_delay"] = np.array(data["dtc_delay"], float)
        data["oscillator_noise"] = tuple(tuple(item) if isinstance(item, list) else item
                                         for item in data["oscillator_noise"])
        return Parameters(**data)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{Path(path).name} is not a saved parameter set: {error}") from None


def measure(where, timer):
    """Every block measurement at the corner, as one Parameters and the figures that describe it."""
    figures = {}
    low, high = vco_bench.control_range(where.vdd)
    vctrls = list(np.linspace(low, high, POINTS))

    # pump DC: off-state leakage, bleed, hold and the trim
    sweeps, trims = pump_sweeps(where, low, high)
    trim_currents(trims)
    control, held = sweeps["hold"]
    vhold, hold_resistance = held_pump(control, held)
    timer.done("pump DC")

    # bleed settling after a change of code
    bleed_settle, bleed_worst = bleed_settling(where)
    print(f"bleed: worst one-code step {bleed_worst[0]:+d} to {bleed_worst[1]:+d}, 90% settling {bleed_settle * 1e9:.1f} ns")
    timer.done("bleed steps")

    # tuning and the channels' operating points
    tuning, used, swings = tuning_table(where, vctrls, vhold, [n * REFERENCE_HZ for n in channels()])
    swing = swings[edges.SWING_BAND, low]
    print(f"bands over the whole grid: {' '.join(map(str, used))}; tank swing {swing:.3f} Vppd in band "
          f"{edges.SWING_BAND} at {low:.3f} V")
    timer.done("tuning")
    parameters = Parameters(tuning=tuning, vhold=vhold, hold_resistance=hold_resistance, control_low=low,
                            control_high=high, corner=where.name, temperature=where.temp + 273.15)
    points = [parameters.operating_point(n) for n in channels()]
    gains = [parameters.kvco(band, vctrl) for band, vctrl in points]
    operating = sorted(vctrl for _, vctrl in points)
    middle = points[len(points) // 2]
    print("operating points: " + ", ".join(f"N {n:.2f} band {band} {vctrl:.3f} V {gain / 1e6:.0f} MHz/V"
                                          for n, (band, vctrl), gain in zip(channels(), points, gains)))

    # detector and pump transients, and the DTC, filter and noise runs beside them
    pulse_plan = [0.0] + LONG_PULSES
    with ThreadPoolExecutor(PARALLEL) as pool:
        detector_job = pool.submit(detector_run, where, "model_detector", middle[1], threshold_plan())
        edges_job = pool.submit(edges.zero_and_threshold, where, middle[1], swing, "model_edges")
        codes = dtc_codes()
        dtc_job = pool.submit(dtc_bench.run_codes, where, "model_dtc", codes, DTC_SETTINGS)
        ends = [pool.submit(detector_run, where, f"model_pulses{k}", vctrl, pulse_plan, 1)
                for k, vctrl in enumerate((operating[0], operating[-1]))]
        lpf_job = pool.submit(filter_fit, where)
        load_job = pool.submit(vctrl_load, where, *middle)
        pump_noise_job = pool.submit(pump_noise, where, middle[1])
        ramp_job = pool.submit(dtc_noise.ramp_noise, where, "model_ramp_noise")
        slope_job = pool.submit(dtc_noise.sensitivity, where, dtc_noise.MIDDLE_CODE, "model_ramp_sensitivity")
        trip_job = pool.submit(refbuf_trip, where)
        window_job = pool.submit(window_run, where, middle[1])

        found = detector_figures(*detector_job.result())
        own = edges_job.result()
        currents = [pulse_currents(end.result()[0], end.result()[2]) for end in ends]
        delays, _, _, _ = dtc_job.result()
        r, c1, c2 = lpf_job.result()
        c_vctrl = load_job.result()
        pump_on, pump_low = pump_noise_job.result()
        ramp = ramp_job.result()
        slope = slope_job.result()
        trip = trip_job.result()
        window, window_early, window_late = window_job.result()
    timer.done("detector, pump, DTC, filter and noise runs")

    ups = [found["icp_up"]] + [up for up, _ in currents]
    downs = [found["icp_dn"]] + [down for _, down in currents]
    print(f"pump pulses at vctrl {middle[1]:.3f}, {operating[0]:.3f} and {operating[-1]:.3f} V: "
          f"UP {', '.join(f'{value * 1e6:.2f}' for value in ups)} uA, DN {', '.join(f'{value * 1e6:.2f}' for value in downs)} uA")
    step = bleed_step(sweeps["bleed_plus"][1], sweeps["bleed_minus"][1])
    parameters.icp_up, parameters.icp_dn = float(np.mean(ups)), float(np.mean(downs))
    parameters.bleed_step = float(np.mean(interpolate(control, step, operating)))
    parameters.bleed_codes = BLEED_CODES
    parameters.bleed_tau = bleed_bench.equivalent_tau(bleed_settle)
    leakage = interpolate(control, sweeps["off"][1], operating)
    parameters.reset_pulse = found["reset_pulse"]
    # The loop's own edges set the threshold and the zero-charge point; the inverter-driven deck's are printed
    # beside them, since both move with the skew of the detector's inputs.
    parameters.early_threshold = own["threshold"]
    parameters.static_offset = own["zero"]
    print(f"loop's own edges at vctrl {middle[1]:.3f} V, bleed off: zero charge {own['zero'] * 1e12:+.2f} ps, early "
          f"threshold {own['threshold'] * 1e12:+.2f} ps, charge slope {own['slope'] * 1e6:.2f} uA; inverter-driven "
          f"deck: zero charge {found['static_offset'] * 1e12:+.2f} ps, threshold {found['early_threshold'] * 1e12:+.2f} ps")
    parameters.lock_window = window
    parameters.r, parameters.c1, parameters.c2, parameters.c_vctrl = r, c1, c2, c_vctrl

    measured = dict(zip(codes, delays))
    curve = rebuild_curve(measured)
    rebuild_error = rebuild_check(measured, curve)
    summary = dtc_bench.curve_summary(curve)
    parameters.dtc_delay = curve
    np.savetxt(where.folder / "model_dtc_curve.txt", curve * 1e12, fmt="%.4f",
               header="delay in ps from refbuf input, codes 0 to 1023, rebuilt from the simulated codes of benches/model.py")

    # reference edge noise (estimate): the buffer at its trip point, and the DTC's ramp current moved to time by
    # the delay's sensitivity to it, in the loop's band at the middle channel and folded from above fref/2
    wave = pb.waveforms(where.folder / "model_dtc.txt")
    refbuf_sigma = edge_jitter(refbuf_noise(where, trip, EDGE_HZ), rising_slew(wave["time"], wave["v(pad)"], trip))
    ramp_time = slope * ramp.current
    weight = loop_weight(parameters, channels()[CHANNELS // 2], middle)
    in_band = dtc_noise.weighted_density(ramp.frequency, ramp.density, *weight)
    folded = dtc_noise.folded_density(ramp.frequency, ramp.density, ramp_time)
    ramp_density = dtc_noise.reference_density(in_band, folded, slope)
    ramp_sigma = dtc_noise.edge_sigma(ramp_density)
    parameters.reference_jitter = ramp_density + edge_density([refbuf_sigma])
    parameters.pump_noise = pump_density(pump_on, parameters.reset_pulse)
    print(f"DTC ramp {ramp.current * 1e6:.1f} uA, {slope * 1e6:.2f} ps a uA at code {dtc_noise.MIDDLE_CODE}, so "
          f"{ramp_time * 1e12:.0f} ps of ramp; current noise {np.sqrt(in_band) * 1e12:.1f} pA/rtHz in the loop's band "
          f"and {np.sqrt(folded) * 1e12:.1f} folded from above fref/2 (estimate)")
    timer.done("reference noise")

    # the band search's own points, with the whole grid run on every band that it picks for a channel or word
    every = channels() + [nint + frac / 2 ** WORD_BITS for nint, frac in words()]
    extra = sorted({searched_band(parameters, n) for n in every} - set(used))
    if extra:
        print(f"bands that the search adds to the whole grid: {' '.join(map(str, extra))}")
        parameters.tuning.update(tuning_grid(where, vctrls, parameters.tuning, extra))
    points = [searched_point(parameters, n) for n in channels()]
    gains = [parameters.kvco(band, vctrl) for band, vctrl in points]
    print("searched points: " + ", ".join(f"N {n:.2f} band {band} {vctrl:.3f} V {gain / 1e6:.0f} MHz/V"
                                         for n, (band, vctrl), gain in zip(channels(), points, gains)))
    timer.done("band search")

    # oscillator noise at the top channel, where the phase_noise bench finds it worst
    ratios, fom, frequency = oscillator_noise(where, *points[-1])
    parameters.oscillator_noise = ratios
    timer.done("oscillator noise")

    figures.update({
        "icp_up_ua": parameters.icp_up * 1e6, "icp_dn_ua": parameters.icp_dn * 1e6,
        "icp_spread_pct": 100 * (max(ups + downs) - min(ups + downs)) / parameters.icp,
        "bleed_step_na": parameters.bleed_step * 1e9, "bleed_tau_ns": parameters.bleed_tau * 1e9,
        "leakage_na": float(np.max(np.abs(leakage))) * 1e9,
        "reset_pulse_ps": parameters.reset_pulse * 1e12,
        "static_offset_ps": parameters.static_offset * 1e12, "early_threshold_ps": parameters.early_threshold * 1e12,
        "offset_ps": own["offset"] * 1e12, "charge_slope_ua": own["slope"] * 1e6,
        "inverter_offset_ps": found["static_offset"] * 1e12, "inverter_threshold_ps": found["early_threshold"] * 1e12,
        "lock_window_ps": window * 1e12, "window_early_ps": window_early * 1e12, "window_late_ps": window_late * 1e12,
        "vhold_v": vhold, "hold_kohm": hold_resistance / 1e3, "tank_swing_vppd": swing,
        "kvco_min_mhz_v": min(gains) / 1e6, "kvco_max_mhz_v": max(gains) / 1e6,
        "r_kohm": r / 1e3, "c1_pf": c1 * 1e12, "c2_pf": c2 * 1e12, "c_vctrl_pf": c_vctrl * 1e12,
        "dtc_lsb_ps": summary["lsb"] * 1e12, "dtc_inl_ps": summary["inl"] * 1e12,
        "dtc_max_step_ps": summary["max_step"] * 1e12, "dtc_rebuild_ps": rebuild_error * 1e12,
        "refbuf_jitter_fs": refbuf_sigma * 1e15, "ramp_jitter_fs": ramp_sigma * 1e15,
        "ramp_sensitivity_ps_ua": slope * 1e6, "ramp_time_ps": ramp_time * 1e12,
        "reference_jitter_fs": dtc_noise.edge_sigma(parameters.reference_jitter) * 1e15,
        "pump_noise_pa": np.sqrt(parameters.pump_noise) * 1e12, "pump_on_100k_pa": np.sqrt(pump_low) * 1e12,
        **{f"l_{name}_dbc": 10 * np.log10(level) for name, (_, level) in zip(phase_noise.OFFSET_NAMES, ratios)},
        "oscillator_fom_db": fom, "oscillator_ghz": frequency / 1e9,
    })
    return parameters, figures, trims / trims[TRIM_NOMINAL]


# model rows

def residue(parameters, n, frac, gain, cycles=RESIDUE_CYCLES):
    """The open-loop cancellation error at the detector a reference cycle (s), mean removed: the divider edge's
    lead a*Tvco plus the DTC's delay at the code that rtl/accumulator.sv launches for the learned G."""
    delay = np.asarray(parameters.dtc_delay, float)
    if delay.shape != (CODES,) or not np.all(np.isfinite(delay)):
        raise BenchError(f"the DTC curve needs {CODES} finite delays")
    if not 0 <= frac < 2 ** WORD_BITS or not 0 < gain < 2048 or not n > 0 or cycles < 2:
        raise BenchError(f"no residue for F = {frac}, G = {gain}, N = {n}")
    content = (np.arange(cycles, dtype=np.int64) * frac) % 2 ** WORD_BITS
    codes = np.minimum((gain * (2 ** WORD_BITS - content) + 2 ** (WORD_BITS - 1)) >> WORD_BITS, CODES - 1)
    error = content / 2 ** WORD_BITS / (n * REFERENCE_HZ) + delay[codes]
    return error - error.mean()


def bandwidth_rows(parameters, trim_ratios):
    """Bandwidth and peaking over the channels at the band search's points, with the Icp trim that the bandwidth
    needs, and the parameters at that trim."""
    from model import noise

    every = channels()
    points = [searched_point(parameters, n) for n in every]
    worst = noise.worst_response(parameters, every, points)
    trim = TRIM_NOMINAL
    low, high = bandwidth_limits()
    if not low <= worst.bandwidth.bandwidth_hz <= high:
        trim, parameters, worst = trimmed(parameters, trim_ratios, every, low, high, points)
    print(f"bandwidth {worst.lowest.bandwidth_hz / 1e6:.3f} to {worst.highest.bandwidth_hz / 1e6:.3f} MHz "
          f"(N {worst.lowest.n:.2f} band {worst.lowest.band} and {worst.highest.n:.2f} band {worst.highest.band}), "
          f"peaking {worst.peaking.peaking_db:.2f} dB at N {worst.peaking.n:.2f} band {worst.peaking.band}, "
          f"Icp trim {trim}, each at the band search's band", flush=True)
    rows = {"bandwidth_mhz": worst.bandwidth.bandwidth_hz / 1e6, "bandwidth_low_mhz": worst.lowest.bandwidth_hz / 1e6,
            "bandwidth_high_mhz": worst.highest.bandwidth_hz / 1e6, "peaking_db": worst.peaking.peaking_db,
            "icp_trim": trim}
    return rows, parameters


def word_jitter(parameters, n, frac, gains):
    """Jitter of one word (estimate) with the residue at each learned G, the worst kept, as (total, sources, G)."""
    from model import noise

    if not gains:
        raise BenchError(f"no learned G for the jitter of N {n:.4f}")
    point = searched_point(parameters, n)
    found = []
    for gain in gains:
        spectrum = noise.residue_spectrum(residue(parameters, n, frac, gain))
        found.append((*noise.jitter(parameters, n, spectrum, point=point), gain))
    return max(found, key=lambda item: item[0])


def channel_lock_times(parameters, every, seeds=SPUR_SEEDS):
    """Lock time from reset release on every channel and seed of the reference jitter, as (seconds, label), and
    the model's refusals."""
    from model import discrete

    locks, refusals = [], []
    for n in every:
        for seed in seeds:
            try:
                locks.append((discrete.lock_time(parameters, n, seed=seed), f"N {n:.2f} seed {seed}"))
            except discrete.ModelError as error:
                refusals.append(f"lock time at N {n:.2f}, seed {seed}: {error}")
    return locks, refusals


def model_rows(parameters, trim_ratios):
    """The loop rows from the model on this corner's parameters, with the Icp trim that the bandwidth needs, and
    the model's refusals. A row whose model run fails is left out, so that it reads as not measured."""
    from model import discrete

    rows, parameters = bandwidth_rows(parameters, trim_ratios)

    # each word from reset to lock, then its spur and its jitter on every seed of the reference jitter, the jitter
    # with the residue at that seed's learned G
    refusals, spurs, jitters, locks = [], [], [], []
    for nint, frac in words():
        n = nint + frac / 2 ** WORD_BITS
        try:
            runs = [discrete.frac_spur(parameters, nint, frac, seed=seed) for seed in SPUR_SEEDS]
        except discrete.ModelError as error:
            refusals.append(f"word {nint} + {frac}: {error}")
            continue
        worst_run = max(runs, key=lambda run: run.dbc)
        total, sources, gain = word_jitter(parameters, n, frac, [run.gain for run in runs])
        spurs.append((worst_run.dbc, (nint, frac), [run.dbc for run in runs]))
        jitters.append((total, (nint, frac), sources))
        locks += [(run.lock_time, f"word {nint} + {frac}") for run in runs]
        print(f"word {nint} + {frac}: spur {', '.join(f'{run.dbc:.1f}' for run in runs)} dBc on seeds "
              f"{', '.join(map(str, SPUR_SEEDS))}, the worst at {worst_run.offset_hz / 1e3:.1f} kHz, G "
              f"{', '.join(str(run.gain) for run in runs)}, bleed {', '.join(str(run.bleed) for run in runs)}, band "
              f"{runs[0].band}, locked after {max(run.lock_time for run in runs) * 1e6:.1f} us, jitter {total * 1e12:.3f} ps "
              f"at G {gain} (estimate)", flush=True)
    if not refusals:
        level, word, _ = max(spurs, key=lambda item: item[0])
        by_seed = [max(levels[k] for _, _, levels in spurs) for k in range(len(SPUR_SEEDS))]
        total, noisiest, sources = max(jitters, key=lambda item: item[0])
        print(f"worst spur {level:.1f} dBc on word {word[0]} + {word[1]}; the worst word on each seed reads "
              f"{', '.join(f'{value:.1f}' for value in by_seed)} dBc, a spread of {max(by_seed) - min(by_seed):.1f} dB; "
              f"worst jitter on word {noisiest[0]} + {noisiest[1]}, by source (estimate): "
              + ", ".join(f"{name} {value * 1e12:.3f} ps" for name, value in sources.items()))
        rows.update({"frac_spur_dbc": level, "frac_spur_seed_spread_db": max(by_seed) - min(by_seed),
                     "jitter_ps": total * 1e12})

    # lock time from reset release on every channel and every word, each on every seed, the longest kept
    channel_locks, channel_refusals = channel_lock_times(parameters, channels())
    locks += channel_locks
    refusals += channel_refusals
    if not refusals:
        longest, where = max(locks)
        print(f"lock time {min(locks)[0] * 1e6:.1f} to {longest * 1e6:.1f} us over the channels and words, longest on {where}")
        rows["lock_time_us"] = longest * 1e6
    return rows, refusals


def bandwidth_limits(path=pb.ROOT / "signoff" / "pll.limits.toml"):
    """The bandwidth row's limits in Hz, read from the specification."""
    try:
        rows = tomllib.loads(Path(path).read_text())["spec"]
        row = next(row for row in rows if row["name"] == "bandwidth")
        return row["min"] * 1e6, row["max"] * 1e6
    except (OSError, KeyError, StopIteration, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"no bandwidth row in {Path(path).name}: {error}") from None


def trimmed(parameters, trim_ratios, every, low, high, points=None):
    """The trim code whose worst channels sit furthest inside the bandwidth limits, with its parameters and
    response, each channel at its operating point in points (the rule's if None). The pump currents scale by the
    measured DN ratio of each code."""
    from dataclasses import replace

    from model import noise

    best = None
    for code, ratio in enumerate(trim_ratios):
        candidate = replace(parameters, icp_up=parameters.icp_up * ratio, icp_dn=parameters.icp_dn * ratio)
        worst = noise.worst_response(candidate, every, points)
        room = min(worst.lowest.bandwidth_hz - low, high - worst.highest.bandwidth_hz)
        if best is None or room > best[0]:
            best = (room, code, candidate, worst)
    return best[1:]


def revision():
    """The commit that the run measured, marked when the tree differs from it."""
    import subprocess

    def git(*words):
        return subprocess.run(["git", *words], cwd=pb.ROOT, capture_output=True, text=True).stdout.strip()

    commit = git("rev-parse", "--short", "HEAD") or "no commit"
    return commit + (" with changes" if git("status", "--porcelain", "--untracked-files=no") else "")


def body():
    where = pb.corner()
    timer = Timer()
    parameters, figures, trim_ratios = measure(where, timer)
    parameters.source = f"model bench at {where.name} on the schematic, {revision()}"
    save(parameters, where.folder / "parameters.json")
    print("Icp of each trim code over code 4 (DN, DC): " + " ".join(f"{ratio:.3f}" for ratio in trim_ratios))
    for name, value in figures.items():
        pb.figure(name, value)

    rows, refusals = model_rows(parameters, trim_ratios)
    for name, value in rows.items():
        pb.figure(name, value)
    for refusal in refusals:
        print(f"model refused: {refusal}", file=sys.stderr, flush=True)
    print(f"cpu: this process, the model included, {clock.process_time() / 60:.2f} min")
    pb.figure("cpu_minutes", pb.child_cpu_minutes() + clock.process_time() / 60)


if __name__ == "__main__":
    pb.main(body)
