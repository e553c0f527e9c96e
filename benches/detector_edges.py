"""Detector and pump into a held vctrl, driven by the loop's own edges: the reference through refbuf and the DTC,
the divider edge from the div_cml and div_tspc chain at N = 29."""

from dataclasses import dataclass

import numpy as np

import detector
import dtc_noise
import pllbench as pb
import pump as pump_bench
from pllbench import BenchError

PERIOD = 10e-9
EDGE = 150e-12
DIVIDE = 29
OSCILLATOR_HZ = DIVIDE / PERIOD
DTC_CODE = dtc_noise.MIDDLE_CODE
FIRST_RISE = 11e-9
# The pump and bias settle from the deck's start for four cycles at ss_hot, where a first run judged from the third
# cycle read 1.1 fC off on it.
SETTLE_CYCLES = 5
ALIGN_CYCLES = 3
BLEED_CODES = 15
BIT_EDGE = 50e-12
LEVELS = ("0", "{vdd}")

# Tank stand-in: 200 ohm a side as in the divider bench, at the low end of the oscillator bench's settled swing at
# each corner (doc/datasheet.rst, oscillator figures: 1.33, 1.01 and 1.57 Vppd), so the divider sees its slowest
# clock edges.
SOURCE_OHMS = 200
SWING_VPPD = {"tt": 1.33, "ss_hot": 1.01, "ff_cold": 1.57}

# Bias outputs that the deck does not use carry diode loads like their blocks' own.
UNUSED_BIAS = {"vco": 30, "buf": 15}


def swing(corner_name):
    if corner_name not in SWING_VPPD:
        raise BenchError(f"no oscillator swing is given for corner {corner_name}")
    return SWING_VPPD[corner_name]


def reference_source(shifts):
    """PWL of the reference pad's source: high, then one 100 MHz cycle a shift, each rising edge (and the falling
    edge half a period before it) moved later by its shift. The DTC resets on the falling edge."""
    points = ["0 {vdd}"]
    for k, shift in enumerate(shifts):
        rise = FIRST_RISE + k * PERIOD + shift
        fall = rise - PERIOD / 2
        points += [f"{fall:.6e} {{vdd}}", f"{fall + EDGE:.6e} 0", f"{rise:.6e} 0", f"{rise + EDGE:.6e} {{vdd}}"]
    return " ".join(points)


def bleed_sources(bleeds):
    """The bleed code of each cycle on s0 to s4 as the logic drives them, through 1 kohm with 50 ps edges. A new
    code is launched a quarter period before its cycle's pad edge, and a negative code sets the sign bit s4."""
    bleeds = [int(value) for value in bleeds]
    if not bleeds or any(abs(value) > BLEED_CODES for value in bleeds):
        raise BenchError(f"bleed codes must lie within ±{BLEED_CODES}")
    bits = {f"s{bit}": [(abs(value) >> bit) & 1 for value in bleeds] for bit in range(4)}
    bits["s4"] = [int(value < 0) for value in bleeds]
    lines = []
    for name, levels in bits.items():
        points = [f"0 {LEVELS[levels[0]]}"]
        for k in range(1, len(levels)):
            if levels[k] != levels[k - 1]:
                launch = FIRST_RISE + k * PERIOD - PERIOD / 4
                points += [f"{launch:.6e} {LEVELS[levels[k - 1]]}", f"{launch + BIT_EDGE:.6e} {LEVELS[levels[k]]}"]
        lines += [f"v{name} {name}_drive 0 pwl({' '.join(points)})", f"r{name} {name}_drive {name} 1k"]
    return "\n".join(lines)


def static_controls():
    """Trim code 4, not held, through the logic's 1 kohm."""
    return "\n".join(["rhold 0 hold 1k", "rt0 0 t0 1k", "rt1 0 t1 1k", "rt2 high t2 1k"])


def code_lines(code=DTC_CODE):
    return "\n".join(f"rc{bit} {'high' if (code >> bit) & 1 else '0'} c{bit} 1k" for bit in range(10))


def deck(where, name, vctrl, shifts, bleeds=None):
    stop = FIRST_RISE + (len(shifts) - 0.5) * PERIOD
    amplitude = swing(where.name) / 4
    loads = "\n".join(
        f"xload_{cell} ib_{cell} ib_{cell} 0 0 sky130_fd_pr__nfet_01v8 w={width} l=1 nf=1 ad={0.29 * width:.4g} "
        f"as={0.29 * width:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"
        for cell, width in UNUSED_BIAS.items())
    return pb.deck(where, "detector and pump into a held vctrl, on the loop's own edges", f"""
.options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-7 chgtol=1e-17
vdd vdd 0 {{vdd}}
vhigh high 0 {{vdd}}
rpd pd 0 1k
xbias vdd 0 pd ib_vco ib_cp ib_div ib_dtc ib_buf vhold bias
{loads}

* reference pad through 50 ohm with 150 ps edges, as in the loop bench
vref ref_source 0 pwl({reference_source(shifts)})
rref ref_source ref_in 50
xrefbuf vdd 0 ref_in refclk refbuf
xdtc vdd 0 refclk dref c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 ib_dtc dtc
{code_lines()}

* tank stand-in at {OSCILLATOR_HZ / 1e9:.1f} GHz, divider chain at N = {DIVIDE} with its moduli held
vsp sp 0 sin({{vdd}} {amplitude:.4f} {OSCILLATOR_HZ:.6g} 0.2n)
vsn sn 0 sin({{vdd}} {-amplitude:.4f} {OSCILLATOR_HZ:.6g} 0.2n)
rsp sp outp {SOURCE_OHMS}
rsn sn outn {SOURCE_OHMS}
xdiv0 vdd 0 outp outn p0 mod1 clk1 mod0 ib_div div_cml
xdiv1 vdd 0 clk1 p1 fdiv clk2 mod1 div_tspc
xdiv2 vdd 0 clk2 vdd mod3 clk3 fdiv div_tspc
xdiv3 vdd 0 clk3 vdd vdd clk4 mod3 div_tspc
rp0 high p0 1k
rp1 0 p1 1k

* detector and pump, output held
xpfd vdd 0 dref fdiv up upb dn dnb early outside pfd
cearly early 0 2f
coutside outside 0 2f
xcp vdd 0 up upb dn dnb pump_out ib_cp vhold hold t0 t1 t2 s0 s1 s2 s3 s4 cp
vprobe pump_out vctrl 0
vset vctrl 0 dc {vctrl:.6f}
{static_controls()}
{bleed_sources(bleeds or [0] * len(shifts))}

* wire loads of pll_top
cw_outp outp 0 12f
cw_outn outn 0 12f
cw_fdiv fdiv 0 10f
cw_refclk refclk 0 10f
cw_dref dref 0 5f
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f
cw_clk4 clk4 0 2f
cw_ib_cp ib_cp 0 20f
cw_ib_div ib_div 0 20f
cw_ib_dtc ib_dtc 0 20f
cw_vhold vhold 0 20f

.ic v(xcp.replica)={vctrl:.6f}
.control
set num_threads=1
save v(ref_in) v(refclk) v(dref) v(fdiv) v(early) v(up) v(dn) i(vprobe)
tran 5p {stop:.6e} 0 10p
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(ref_in) v(refclk) v(dref) v(fdiv) v(early) v(up) v(dn) i(vprobe)
.endc
""")


def cycles(time, dref, fdiv, level, count):
    """Detector error of each reference edge at dref against fdiv, and the bounds halfway between dref edges."""
    rising = pb.crossings(time, dref, level, rising=True)
    if len(rising) != count:
        raise BenchError(f"{len(rising)} reference edges at the detector for {count} cycles")
    errors = detector.errors_ps(rising, pb.crossings(time, fdiv, level, rising=True), PERIOD) * 1e-12
    return errors, rising + PERIOD / 2


@dataclass
class Plan:
    """Planned detector error and bleed code of every cycle, and which cycles are judged. The first SETTLE_CYCLES,
    the cycle after each change of bleed code and the last cycle, whose window the run cuts short, are not."""
    errors: list
    bleeds: list
    judged: list

    @classmethod
    def segments(cls, *parts):
        """A plan from (grid, bleed, seed) segments, each grid in a fixed shuffled order so that no trend in the run
        reads as a threshold."""
        errors, bleeds, judged = [0.0] * SETTLE_CYCLES, [parts[0][1]] * SETTLE_CYCLES, [False] * SETTLE_CYCLES
        for grid, bleed, seed in parts:
            grid = np.sort(np.asarray(grid, float))
            if grid.size == 0 or not np.all(np.isfinite(grid)):
                raise BenchError("a plan segment needs a finite grid")
            if bleed != bleeds[-1]:
                errors, bleeds, judged = errors + [float(grid[0])], bleeds + [bleed], judged + [False]
            order = np.random.default_rng(seed).permutation(len(grid))
            errors += list(grid[order])
            bleeds += [bleed] * len(grid)
            judged += [True] * len(grid)
        return cls(errors + [errors[-1]], bleeds + [bleeds[-1]], judged + [False])


def run(where, name, vctrl, plan, aligned):
    """Measured error, early bit, net charge and bleed code of each judged cycle, and the waveform."""
    count = len(plan.errors)
    pb.run(where, name, deck(where, name, vctrl, shifts(plan.errors, aligned), plan.bleeds), minutes=20)
    wave = pb.waveforms(where.folder / f"{name}.txt")
    time, level = wave["time"], where.vdd / 2
    errors, bounds = cycles(time, wave["v(dref)"], wave["v(fdiv)"], level, count)

    # bound k - 1 to bound k holds cycle k
    kept = [k for k in range(1, count) if plan.judged[k]]
    charge = pump_bench.charges(time, wave["i(vprobe)"], bounds[:count - 1])
    early = np.array([int(np.interp(bounds[k], time, wave["v(early)"]) > level) for k in kept])
    return Sweep(errors[kept], early, charge[np.array(kept) - 1], np.array(plan.bleeds)[kept]), wave


@dataclass
class Sweep:
    errors: np.ndarray
    early: np.ndarray
    charge: np.ndarray
    bleeds: np.ndarray

    def at(self, bleed):
        chosen = self.bleeds == bleed
        if not np.any(chosen):
            raise BenchError(f"the sweep holds no cycle at bleed {bleed}")
        return Sweep(self.errors[chosen], self.early[chosen], self.charge[chosen], self.bleeds[chosen])

    def __add__(self, other):
        return Sweep(*(np.concatenate([mine, theirs]) for mine, theirs in
                       zip((self.errors, self.early, self.charge, self.bleeds),
                           (other.errors, other.early, other.charge, other.bleeds))))


def alignment(where, vctrl, name):
    """Error of the unshifted pad at the detector, from the last cycles of a short run, refused unless they agree."""
    pb.run(where, name, deck(where, name, vctrl, [0.0] * ALIGN_CYCLES), minutes=5)
    wave = pb.waveforms(where.folder / f"{name}.txt")
    errors, _ = cycles(wave["time"], wave["v(dref)"], wave["v(fdiv)"], where.vdd / 2, ALIGN_CYCLES)
    return settled_error(errors)


def settled_error(errors, last=2, tolerance=1e-12):
    """Mean of the last errors of an unshifted run, refused if they differ, since the divider has then not settled."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or len(errors) < last or not np.all(np.isfinite(errors)):
        raise BenchError(f"alignment needs {last} finite errors")
    tail = errors[-last:]
    if np.ptp(tail) > tolerance:
        raise BenchError(f"the unshifted errors still move by {np.ptp(tail) * 1e12:.2f} ps")
    return float(np.mean(tail))


def shifts(plan, aligned):
    """Pad shifts that put the detector error at each planned value, from the unshifted error. A later pad edge
    gives a larger error, since the error is the reference edge less the divider edge."""
    plan = np.asarray(plan, float)
    if not np.isfinite(aligned) or plan.ndim != 1 or not np.all(np.isfinite(plan)):
        raise BenchError("shifts need a finite plan and alignment")
    return list(plan - aligned)


def threshold(offsets, early):
    """Divider offset at which the early bit turns on, halfway between the neighbouring offsets.

    Offsets are positive when the divider edge comes first, and early must be high exactly above one offset."""
    offsets, early = np.asarray(offsets, float), np.asarray(early)
    if offsets.ndim != 1 or offsets.shape != early.shape or len(offsets) < 2 or not np.all(np.isfinite(offsets)):
        raise BenchError("the threshold needs matching offsets and early bits")
    if not np.all((early == 0) | (early == 1)):
        raise BenchError("an early bit is neither 0 nor 1")
    order = np.argsort(offsets)
    bits = early[order].astype(int)
    changes = np.count_nonzero(np.diff(bits))
    if changes != 1 or bits[0] != 0:
        raise BenchError(f"early does not turn on once as the divider edge moves earlier (bits {''.join(map(str, bits))})")
    turn = int(np.argmax(bits))
    return (offsets[order][turn - 1] + offsets[order][turn]) / 2


def zero_charge(sweep):
    """Zero-charge point and charge slope of a sweep, refused when the point lies outside its errors, since a line
    carried past its points would hide a bend."""
    zero, slope = pump_bench.zero_charge_offset(sweep.errors, sweep.charge)
    if not np.min(sweep.errors) <= zero <= np.max(sweep.errors):
        raise BenchError(f"the zero-charge point {zero * 1e12:.1f} ps lies outside the errors run, "
                         f"{np.min(sweep.errors) * 1e12:.1f} to {np.max(sweep.errors) * 1e12:.1f} ps")
    return zero, slope


# Coarse errors over every corner's zero-charge point and threshold, then 0.5 ps steps around the coarse threshold,
# and a band around each end of the bleed's reach, centred 26 ps away, between the pump bench's 24 (ss_hot) and 28 ps (tt).
COARSE_GRID = tuple(np.arange(-10, 40.1, 5) * 1e-12)
FINE_GRID = tuple(np.arange(-2.5, 2.51, 0.5) * 1e-12)
REACH_GRID = tuple(np.arange(-10, 10.1, 5) * 1e-12)
REACH_GUESS = 26e-12


def measure(where, vctrl, prefix, reach=True):
    """Zero-charge point, early threshold and charge slope at bleed 0, and the zero-charge points at both ends of the
    bleed when reach is set, each read at dref and fdiv. The coarse run places the fine one."""
    aligned = alignment(where, vctrl, f"{prefix}_align")
    coarse, wave = run(where, f"{prefix}_coarse", vctrl, Plan.segments((COARSE_GRID, 0, 7)), aligned)
    rough = threshold(coarse.errors, coarse.early)
    zero, _ = zero_charge(coarse)
    fine, _ = run(where, f"{prefix}_fine", vctrl, Plan.segments((np.array(FINE_GRID) + rough, 0, 11)), aligned)
    free = coarse + fine
    found = {"aligned": aligned, "rough_threshold": rough, "threshold": threshold(free.errors, free.early), "wave": wave}
    found["zero"], found["slope"] = zero_charge(free)

    # The bleed is held from the start of each of its runs, because its 15 nA units take far longer than a few
    # cycles to settle after a change of code.
    if reach:
        for key, sign, seed in (("plus", 1, 13), ("minus", -1, 17)):
            grid = np.array(REACH_GRID) + zero + sign * REACH_GUESS
            sweep, _ = run(where, f"{prefix}_{key}", vctrl, Plan.segments((grid, sign * BLEED_CODES, seed)), aligned)
            found[key], _ = zero_charge(sweep)
    return found


def edge_figures(time, signal, level, rising=True):
    """Median 20 to 80% transition time and the settled high and low levels of a logic signal."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    low, high = np.percentile(signal, 2), np.percentile(signal, 98)
    if not high - low > 0.5 * level:
        raise BenchError("a signal does not swing")
    first, second = (low + 0.2 * (high - low), low + 0.8 * (high - low))
    if not rising:
        first, second = second, first
    starts = pb.crossings(time, signal, first, rising=rising)
    ends = pb.crossings(time, signal, second, rising=rising)
    spans = []
    for start in starts:
        later = ends[ends > start]
        if len(later) and later[0] - start < PERIOD / 4:
            spans.append(later[0] - start)
    if not spans:
        raise BenchError("no whole transition to time")
    return float(np.median(spans)), float(low), float(high)
