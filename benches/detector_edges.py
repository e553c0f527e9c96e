"""Detector and pump into a held vctrl, driven by the loop's own edges: the reference through refbuf and the DTC,
the divider edge from the div_cml and div_tspc chain at N = 29 through the buffer at the detector.

For the offset bench (measure), two transients, one with the bleed held at each end of its range, give the
zero-charge point and charge slope at each end, so the bleed's reach, and the early threshold from both; the
bleed-free zero-charge point lies between the two ends in proportion to the bleed's DC current. For the model bench
(zero_and_threshold), one transient with the bleed off gives the zero-charge point and the early threshold alone."""

from dataclasses import dataclass

import numpy as np

import detector
import dtc_noise
import pllbench as pb
import pump as pump_bench
import vco as vco_bench
from pllbench import BenchError

PERIOD = 10e-9
EDGE = 150e-12
DIVIDE = 29
OSCILLATOR_HZ = DIVIDE / PERIOD
DTC_CODE = dtc_noise.MIDDLE_CODE
FIRST_RISE = 11e-9
# The pad starts high, and the DTC gives an edge only for a rise after a fall, so the first rise comes after a fall
# at FIRST_FALL or half a period before it, whichever is later, and at least FIRST_LOW after that fall.
FIRST_FALL = 0.2e-9
FIRST_LOW = 1e-9
EARLIEST_RISE = FIRST_FALL + FIRST_LOW
# Cycles at zero error before the judged ones. A detector pulse of most of a period before the first comparison
# throws the pump's replica node off by up to 0.8 V, which its amplifier slews back at about 0.13 V a cycle, for
# eight cycles at ff_cold. Such a pulse comes from a divider edge with no reference edge near it, since the divider
# starts at any phase, so each run moves its first reference edge onto the divider's first edge as the alignment
# run saw it, as early as the pad allows (start), and ends an earlier divider edge at once with a pad edge at
# EARLIEST_RISE. The operating point (which every stepping method misses, so ngspice finds it by a transient) can
# also leave a detector flip-flop set, with the pump's nodes at rest with UP or DN on; the same deck's alignment run
# shows it, and that run settles for SETTLE_LONG cycles from the start. Holding the detector's reset low through the
# operating point with .ic cleared it at ff_cold, but in a mismatch sample at tt the operating point then took
# longer than the alignment's 5 CPU minutes. A run whose last two settling cycles differ by more than SETTLE_CHARGE
# is run again with SETTLE_LONG of them.
# Every stepping method misses this deck's operating point at ff_cold, and ngspice's own transient start (100 ns
# steps for 10 us) had not ended after 13 CPU minutes at 0.92 V there, while with 1 ns steps for 100 ns the whole
# alignment run took 2.7. The settling cycles and the alignment's checks judge whatever state that start leaves.
OPTRAN_STOP = 100e-9
SETTLE_CYCLES = 4
SETTLE_LONG = 16
SETTLE_CHARGE = 0.15e-15
ALIGN_CYCLES = 3
BLEED_CODES = 15
BIT_EDGE = 50e-12
LEVELS = ("0", "{vdd}")

# Tank stand-in: 200 ohm a side as in the divider bench, at the swing of the oscillator's own run in band 0 at the
# bottom of the control range. The oscillator bench's swing rises with frequency over its whole table (1.335 to
# 1.597 Vppd at tt), so that point is its low end and the divider sees its slowest clock edges.
SOURCE_OHMS = 200
SWING_BAND = 0
SWING_LIMITS = (0.2, 3.6)

# Bias outputs that the deck does not use carry diode loads like their blocks' own.
UNUSED_BIAS = {"vco": 30, "buf": 15}


def tank_swing(where):
    """Differential swing (Vppd) of one settled oscillator run at the stand-in's point."""
    low, _ = vco_bench.control_range(where.vdd)
    return vco_bench.measure(where, SWING_BAND, low).swing_vppd


def amplitude(swing):
    """Peak amplitude of each side of the stand-in for a differential swing."""
    low, high = SWING_LIMITS
    if isinstance(swing, bool) or not isinstance(swing, (int, float)) or not low <= swing <= high:
        raise BenchError(f"the tank swing is {swing!r}, not a number of volts from {low} to {high}")
    return swing / 4


def pad_rises(shifts, first=FIRST_RISE, early=False):
    """Rising edges of the reference pad: one 100 MHz cycle a shift from first, each moved later by its shift, and
    with early an edge at EARLIEST_RISE before them."""
    rises = [first + k * PERIOD + shift for k, shift in enumerate(shifts)]
    return [EARLIEST_RISE] * bool(early) + rises


def reference_source(rises):
    """PWL of the reference pad's source: high from the start, then a rising edge at each of rises after a falling
    edge half a period before it, the first one's no earlier than FIRST_FALL. The DTC resets while the pad is low."""
    points = ["0 {vdd}"]
    for k, rise in enumerate(rises):
        if k:
            fall = rise - PERIOD / 2
            if fall <= rises[k - 1] + 2 * EDGE:
                raise BenchError(f"a pad edge at {rise * 1e9:.3f} ns leaves no high time after the one before it")
        else:
            fall = max(FIRST_FALL, rise - PERIOD / 2)
            if rise < EARLIEST_RISE:
                raise BenchError(f"the pad's first edge at {rise * 1e9:.3f} ns comes before {EARLIEST_RISE * 1e9:.1f} ns")
        points += [f"{fall:.6e} {{vdd}}", f"{fall + EDGE:.6e} 0", f"{rise:.6e} 0", f"{rise + EDGE:.6e} {{vdd}}"]
    return " ".join(points)


def bleed_sources(bleeds, first=FIRST_RISE):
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
                launch = first + k * PERIOD - PERIOD / 4
                points += [f"{launch:.6e} {LEVELS[levels[k - 1]]}", f"{launch + BIT_EDGE:.6e} {LEVELS[levels[k]]}"]
        lines += [f"v{name} {name}_drive 0 pwl({' '.join(points)})", f"r{name} {name}_drive {name} 1k"]
    return "\n".join(lines)


def bias_loads():
    return "\n".join(
        f"xload_{cell} ib_{cell} ib_{cell} 0 0 sky130_fd_pr__nfet_01v8 w={width} l=1 nf=1 ad={0.29 * width:.4g} "
        f"as={0.29 * width:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"
        for cell, width in UNUSED_BIAS.items())


def static_controls():
    """Trim code 4, not held, through the logic's 1 kohm."""
    return "\n".join(["rhold 0 hold 1k", "rt0 0 t0 1k", "rt1 0 t1 1k", "rt2 high t2 1k"])


def code_lines(code=DTC_CODE):
    return "\n".join(f"rc{bit} {'high' if (code >> bit) & 1 else '0'} c{bit} 1k" for bit in range(10))


# reltol 1e-3 in place of 1e-4: on the coarse run at tt (commit 3a76a0c) it took 2.9 times less CPU, moved each
# cycle's error by at most 0.31 ps and its charge by at most 0.034 fC, the zero-charge point by 0.02 ps and no
# early bit. The charge tolerances stay tight, since a cycle's net charge is a small difference.
OPTIONS = ".options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-7 chgtol=1e-17"


def deck(where, name, vctrl, swing, shifts, bleeds=None, tail=0.0, first=FIRST_RISE, early=False):
    """The run ends half a period after the last pad edge, moved by the largest shift, and tail after that. first
    and early place the pad's edges as pad_rises does. swing is the tank stand-in's, in Vppd."""
    stop = first + (len(shifts) - 0.5) * PERIOD + max(0.0, max(shifts)) + tail
    peak = amplitude(swing)
    return pb.deck(where, "detector and pump into a held vctrl, on the loop's own edges", f"""
{OPTIONS}
vdd vdd 0 {{vdd}}
vhigh high 0 {{vdd}}
rpd pd 0 1k
xbias vdd 0 pd ib_vco ib_cp ib_div ib_dtc ib_buf vhold bias
{bias_loads()}

* reference pad through 50 ohm with 150 ps edges, as in the loop bench
vref ref_source 0 pwl({reference_source(pad_rises(shifts, first, early))})
rref ref_source ref_in 50
xrefbuf vdd 0 ref_in refclk refbuf
xdtc vdd 0 refclk dref c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 ib_dtc dtc
{code_lines()}

* tank stand-in at {OSCILLATOR_HZ / 1e9:.1f} GHz, divider chain at N = {DIVIDE} with its moduli held
vsp sp 0 sin({{vdd}} {peak:.4f} {OSCILLATOR_HZ:.6g} 0.2n)
vsn sn 0 sin({{vdd}} {-peak:.4f} {OSCILLATOR_HZ:.6g} 0.2n)
rsp sp outp {SOURCE_OHMS}
rsn sn outn {SOURCE_OHMS}
xdiv0 vdd 0 outp outn p0 mod1 clk1 mod0 ib_div div_cml
xdiv1 vdd 0 clk1 p1 fdiv clk2 mod1 div_tspc
xdiv2 vdd 0 clk2 vdd mod3 clk3 fdiv div_tspc
xdiv3 vdd 0 clk3 vdd vdd clk4 mod3 div_tspc
rp0 high p0 1k
rp1 0 p1 1k

* divider buffer at the detector, as in pll_top
xnfdiv_b fdiv_b fdiv 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfdiv_b fdiv_b fdiv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnfdiv_pfd fdiv_pfd fdiv_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfdiv_pfd fdiv_pfd fdiv_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* detector and pump, output held
xpfd vdd 0 dref fdiv_pfd up upb dn dnb early outside pfd
cearly early 0 2f
coutside outside 0 2f
xcp vdd 0 up upb dn dnb pump_out ib_cp vhold hold t0 t1 t2 s0 s1 s2 s3 s4 cp
vprobe pump_out vctrl 0
vset vctrl 0 dc {vctrl:.6f}
{static_controls()}
{bleed_sources(bleeds or [0] * len(shifts), first)}

* wire loads of pll_top
cw_outp outp 0 12f
cw_outn outn 0 12f
cw_fdiv fdiv 0 10f
cw_refclk refclk 0 10f
cw_dref dref 0 5f
cw_fdiv_b fdiv_b 0 1f
cw_fdiv_pfd fdiv_pfd 0 7f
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
optran 1 1 1 1n {OPTRAN_STOP:.0e} 0
save v(ref_in) v(refclk) v(dref) v(fdiv) v(fdiv_pfd) v(early) v(up) v(dn) i(vprobe)
tran 5p {stop:.6e} 0 10p
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(ref_in) v(refclk) v(dref) v(fdiv) v(fdiv_pfd) v(early) v(up) v(dn) i(vprobe)
.endc
""")


def cycles(time, dref, fdiv, level, count, skip=0):
    """Detector error of each reference edge at dref against the divider edge at the detector's own input (fdiv_pfd),
    and the bounds halfway between dref edges, leaving out the first skip edges (an early pad edge that is no cycle of
    the plan)."""
    rising = pb.crossings(time, dref, level, rising=True)
    if len(rising) != count + skip:
        raise BenchError(f"{len(rising)} reference edges at the detector for {count} cycles and {skip} early edges")
    rising = rising[skip:]
    errors = detector.errors_ps(rising, pb.crossings(time, fdiv, level, rising=True), PERIOD) * 1e-12
    return errors, rising + PERIOD / 2


@dataclass
class Aligned:
    """What an alignment run read: the error of the unshifted pad at the detector, the divider's first edge and
    the delay from a pad edge to dref, each at vdd/2, and whether the operating point left UP or DN on."""
    error: float
    fdiv_first: float
    delay: float
    detector_set: bool = False


def start(aligned, shift, planned):
    """First pad edge's time at zero shift, and whether an early pad edge is needed, for a run whose first cycle
    has shift and planned error. The run's edges are moved whole periods earlier for as long as the first stays
    at or after EARLIEST_RISE and its divider edge at or after the divider's first. A divider edge still left
    before that one is ended by the early edge, whose detector pulse is then at most about its delay long."""
    values = np.array([aligned.error, aligned.fdiv_first, aligned.delay, shift, planned], float)
    if not np.all(np.isfinite(values)) or not 0 < aligned.delay < PERIOD:
        raise BenchError("the start needs a finite alignment, with a delay under a period, shift and planned error")
    first = FIRST_RISE

    def divider_edge(first):
        return first + shift + aligned.delay - planned

    while (first - PERIOD + shift >= EARLIEST_RISE
           and divider_edge(first - PERIOD) >= aligned.fdiv_first - PERIOD / 2):
        first -= PERIOD
    if first + shift < EARLIEST_RISE:
        raise BenchError(f"the first pad edge at {(first + shift) * 1e9:.3f} ns comes before {EARLIEST_RISE * 1e9:.1f} ns")
    early = aligned.fdiv_first < divider_edge(first) - PERIOD / 2
    return first, early


@dataclass
class Plan:
    """Planned detector error and bleed code of every cycle, and which cycles are judged. The settling cycles, the
    cycle after each change of bleed code and the last cycle, whose window the run cuts short, are not."""
    errors: list
    bleeds: list
    judged: list

    @classmethod
    def segments(cls, *parts, settle=SETTLE_CYCLES):
        """A plan from (grid, bleed, seed) segments after settle cycles at zero error, each grid in a fixed shuffled
        order so that no trend in the run reads as a threshold."""
        if settle < 2:
            raise BenchError("a plan needs two settling cycles or more")
        errors, bleeds, judged = [0.0] * settle, [parts[0][1]] * settle, [False] * settle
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


# The divider chain starts from the deck's operating point at whatever count that point holds, and a deck with
# another bleed code can start it some oscillator periods away (three at ff_cold with the bleed at -15). The
# settling cycles are planned at zero error, so a run whose last two read more than this far from it is run
# again with the alignment moved by what they read: the same deck starts the divider the same way.
PHASE_TOLERANCE = 20e-12


def phase_slip(errors, settle=SETTLE_CYCLES, tolerance=PHASE_TOLERANCE):
    """Mean of the last two settling cycles' errors (planned zero) when past tolerance, else 0."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or len(errors) < settle or not np.all(np.isfinite(errors[:settle])):
        raise BenchError(f"a run needs {settle} finite settling errors")
    read = float(np.mean(errors[settle - 2:settle]))
    return read if abs(read) > tolerance else 0.0


def settle_drift(charge, settle=SETTLE_CYCLES):
    """Difference of the net charges of the last two settling cycles; charge[k - 1] is cycle k's, as run keeps it."""
    charge = np.asarray(charge, float)
    if charge.ndim != 1 or len(charge) < settle - 1 or not np.all(np.isfinite(charge[settle - 3:settle - 1])):
        raise BenchError(f"a run needs the charges of its last two settling cycles, {settle - 2} and {settle - 1}")
    return float(abs(charge[settle - 2] - charge[settle - 3]))


def run(where, name, vctrl, swing, parts, aligned):
    """Measured error, early bit, net charge and bleed code of each judged cycle of the plan of parts (see
    Plan.segments), and the waveform. Each run goes on for half a period past its last pad edge, so that every
    reference edge has a divider edge on either side whatever phase the divider starts at. A run is made again at
    most once for a slipped divider and once for a slow settling; a third fault fails."""
    settle = SETTLE_LONG if aligned.detector_set else SETTLE_CYCLES
    slipped, extended = False, settle == SETTLE_LONG
    if aligned.detector_set:
        print(f"{name}: the operating point leaves UP or DN on; {SETTLE_LONG} settling cycles")
    while True:
        plan = Plan.segments(*parts, settle=settle)
        count = len(plan.errors)
        moved = shifts(plan.errors, aligned.error)
        first, early = start(aligned, moved[0], plan.errors[0])
        text = deck(where, name, vctrl, swing, moved, plan.bleeds, tail=PERIOD / 2, first=first, early=early)
        pb.run(where, name, text, minutes=20)
        wave = pb.waveforms(where.folder / f"{name}.txt")
        time, level = wave["time"], where.vdd / 2
        errors, bounds = cycles(time, wave["v(dref)"], wave["v(fdiv_pfd)"], level, count, skip=int(early))
        # bound k - 1 to bound k holds cycle k
        charge = pump_bench.charges(time, wave["i(vprobe)"], bounds[:count - 1])
        slip = phase_slip(errors, settle)
        drift = settle_drift(charge, settle)
        if slip:
            if slipped:
                raise BenchError(f"{name}: the settling cycles still read {slip * 1e12:.1f} ps after a second alignment")
            print(f"{name}: the divider started {slip * 1e12:.1f} ps away from the alignment run; run again")
            # a larger error is a divider edge that came earlier
            slipped = True
            aligned = Aligned(aligned.error + slip, aligned.fdiv_first - slip, aligned.delay, aligned.detector_set)
        elif drift > SETTLE_CHARGE:
            if extended:
                raise BenchError(f"{name}: the last two of {settle} settling cycles still differ by {drift * 1e15:.2f} fC")
            print(f"{name}: the last two of {settle} settling cycles differ by {drift * 1e15:.2f} fC; run again with "
                  f"{SETTLE_LONG}")
            extended, settle = True, SETTLE_LONG
        else:
            break

    kept = [k for k in range(1, count) if plan.judged[k]]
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


def alignment(where, vctrl, swing, name, bleed=0):
    """Error of the unshifted pad at the detector, from the last cycles of a short run, refused unless they agree.

    The divider starts at any phase, so the run goes on for half a period more, which gives the last reference
    edge a divider edge on either side whatever the phase, and the shifts may move the pad by up to half a period.
    The bleed is held at the code of the run that comes next, whose deck then starts the divider the same way. The
    run also gives the divider's first edge and the delay from the pad to dref, which place the next run's start."""
    pb.run(where, name, deck(where, name, vctrl, swing, [0.0] * ALIGN_CYCLES, [bleed] * ALIGN_CYCLES, tail=PERIOD / 2),
           minutes=5)
    wave = pb.waveforms(where.folder / f"{name}.txt")
    time, level = wave["time"], where.vdd / 2
    errors, bounds = cycles(time, wave["v(dref)"], wave["v(fdiv_pfd)"], level, ALIGN_CYCLES)
    return Aligned(settled_error(errors), *first_edge_and_delay(time, wave["v(dref)"], wave["v(fdiv_pfd)"], level,
                                                                pad_rises([0.0] * ALIGN_CYCLES)),
                   detector_set(wave["v(up)"], wave["v(dn)"], level))


def detector_set(up, down, level):
    """Whether UP or DN is on at the operating point, the run's first point."""
    if len(up) == 0 or len(down) == 0 or not (np.isfinite(up[0]) and np.isfinite(down[0])):
        raise BenchError("the run holds no operating point for UP and DN")
    return bool(up[0] > level or down[0] > level)


def first_edge_and_delay(time, dref, fdiv, level, rises):
    """The divider's first rising edge, and the mean delay from the pad's rises (at the middle of their ramps) to
    dref's, refused unless they agree within a picosecond, since the DTC has then not settled."""
    divider = pb.crossings(time, fdiv, level, rising=True)
    reference = pb.crossings(time, dref, level, rising=True)
    if len(divider) == 0 or len(reference) != len(rises):
        raise BenchError(f"{len(divider)} divider edges, and {len(reference)} reference edges for {len(rises)} pad edges")
    delays = reference - (np.asarray(rises, float) + EDGE / 2)
    if not np.all((delays > 0) & (delays < PERIOD)):
        raise BenchError("a reference edge at the detector does not follow its pad edge within a period")
    tail = delays[-2:]
    if np.ptp(tail) > 1e-12:
        raise BenchError(f"the delay from the pad to dref still moves by {np.ptp(tail) * 1e12:.2f} ps")
    return float(divider[0]), float(np.mean(tail))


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


def zero_charge(sweep, span=None):
    """Zero-charge point and charge slope of a sweep, refused when the point lies outside its errors, since a line
    carried past its points would hide a bend. With span, the line is fitted again over the errors within span of
    the first fit's point, so that a wide coarse grid does not bend it."""
    zero, slope = pump_bench.zero_charge_offset(sweep.errors, sweep.charge)
    if span is not None:
        near = np.abs(sweep.errors - zero) <= span
        if np.count_nonzero(near) < 3:
            raise BenchError(f"fewer than three errors lie within {span * 1e12:.0f} ps of the zero-charge point")
        zero, slope = pump_bench.zero_charge_offset(sweep.errors[near], sweep.charge[near])
    if not np.min(sweep.errors) <= zero <= np.max(sweep.errors):
        raise BenchError(f"the zero-charge point {zero * 1e12:.1f} ps lies outside the errors run, "
                         f"{np.min(sweep.errors) * 1e12:.1f} to {np.max(sweep.errors) * 1e12:.1f} ps")
    return zero, slope


def bleed_free_zero(plus, minus, currents):
    """Zero-charge point with the bleed off, between those at its two ends, in proportion to the DC current."""
    values = np.array([plus, minus] + [currents.get(end, np.nan) for end in ("off", "plus", "minus")], float)
    if not np.all(np.isfinite(values)):
        raise BenchError("the bleed-free point needs two finite zero-charge points and three bleed currents")
    if not currents["plus"] > currents["off"] > currents["minus"]:
        raise BenchError("the bleed's DC currents do not lie in the order of its codes")
    share = (currents["off"] - currents["minus"]) / (currents["plus"] - currents["minus"])
    return minus + share * (plus - minus)


# Two runs, one with the bleed held at each end, since it settles far too slowly for a change of code within a
# run. With the bleed at +15 codes, coarse errors over every corner's threshold and that end's zero-charge point
# (about 27 ps above the bleed-free one), with room for mismatch. With fdiv's buffer in place the threshold reads
# -6.1 ps and the bleed-free point -2.2 ps at tt; before it, five samples at tt spread them over 35 ps and 28 ps,
# from 16 ps below the corner's own points up. With the bleed at -15, three errors 4 ps apart about that end's
# zero-charge point as the DC currents put it, and errors 2 ps apart about the coarse threshold. The bleed does not
# reach the detector, so the early bits of both runs read one threshold, within 1 ps with the coarse points either
# side.
COARSE_GRID = tuple(np.arange(-30, 60.1, 10) * 1e-12)
FINE_GRID = tuple(np.arange(-4, 4.1, 2) * 1e-12)
REACH_GRID = tuple(np.arange(-4, 4.1, 4) * 1e-12)


def bleed_deck(where, name, vctrl):
    """DC current into the held vctrl with the bleed at 0 and at either end, UP and DN off."""
    drives = "\n".join(f"vs{bit} s{bit}_drive 0 dc 0\nrs{bit} s{bit}_drive s{bit} 1k" for bit in range(5))
    ends = {"plus": {f"s{bit}": 1 for bit in range(4)} | {"s4": 0}, "minus": {f"s{bit}": 1 for bit in range(5)}}
    control = ["op", "let bleed_off = i(vprobe)", "print bleed_off"]
    for end, levels in ends.items():
        control += [f"alter vs{pin[1]} dc = {where.vdd * level:.6g}" for pin, level in levels.items()]
        control += ["op", f"let bleed_{end} = i(vprobe)", f"print bleed_{end}"]
    return pb.deck(where, "bleed currents into a held vctrl", f"""
vdd vdd 0 {{vdd}}
vhigh high 0 {{vdd}}
rpd pd 0 1k
xbias vdd 0 pd ib_vco ib_cp ib_div ib_dtc ib_buf vhold bias
{bias_loads()}
rup 0 up 1k
rupb high upb 1k
rdn 0 dn 1k
rdnb high dnb 1k
xcp vdd 0 up upb dn dnb pump_out ib_cp vhold hold t0 t1 t2 s0 s1 s2 s3 s4 cp
vprobe pump_out vctrl 0
vset vctrl 0 dc {vctrl:.6f}
{static_controls()}
{drives}
.control
set num_threads=1
{chr(10).join(control)}
.endc
""")


def bleed_currents(where, vctrl, name):
    """Current into vctrl (A, as i(vprobe) in the transients) with the bleed off and at +15 and -15 codes."""
    log = pb.run(where, name, bleed_deck(where, name, vctrl), minutes=2)
    found = pb.measures(log, [f"bleed_{end}" for end in ("off", "plus", "minus")])
    return {end: found[f"bleed_{end}"] for end in ("off", "plus", "minus")}


def minus_guess(plus, slope, currents, period=PERIOD):
    """Zero-charge point with the bleed at its negative end, from the one at its positive end: the charge that the
    bleed's DC current moves between the two ends in a cycle, over the charge slope. The net charge falls with
    the error at the slope, so sinking current moves the point earlier."""
    values = np.array([plus, slope, period] + [currents.get(end, np.nan) for end in ("plus", "minus")], float)
    if not np.all(np.isfinite(values)):
        raise BenchError("the guess needs a finite zero-charge point, slope, period and two bleed currents")
    if not slope > 0:
        raise BenchError("the charge does not fall as the divider edge comes earlier: slope not positive")
    return plus - (currents["plus"] - currents["minus"]) * period / slope


def trim_reach(zero, plus, minus):
    """Offsets that the bleed can null each way: the zero-charge point less its value at each end of the bleed.

    A positive bleed sources into vctrl, so its zero-charge point lies at a larger error than the bleed-free one,
    and the trim nulls a negative offset with it."""
    values = np.array([zero, plus, minus], float)
    if not np.all(np.isfinite(values)):
        raise BenchError("the reach needs three finite zero-charge points")
    if not plus > zero > minus:
        raise BenchError("the bleed does not move the zero-charge point its own way: bleed sign swapped or dead")
    return zero - minus, zero - plus


def trim_margin(offset, reach_plus, reach_minus):
    """Smaller distance from the offset to either end of the reach, negative when the offset lies outside it."""
    values = np.array([offset, reach_plus, reach_minus], float)
    if not np.all(np.isfinite(values)):
        raise BenchError("the margin needs a finite offset and reach")
    if not reach_plus > 0 > reach_minus:
        raise BenchError("the reach does not span zero offset")
    return float(min(reach_plus - offset, offset - reach_minus))


# Each end's zero-charge point is fitted again within this span of a first fit over all of its run's points.
FIT_SPAN = 20e-12


def measure(where, vctrl, swing, prefix):
    """Early threshold, the zero-charge point and charge slope at either end of the bleed, each read at dref and
    fdiv, the bleed-free zero-charge point between them, and the offset that the trim must null with its reach
    and margin. The run at +15 codes places the fine threshold points and, with the bleed's DC currents, the
    points about the zero-charge point at -15. The bleed is held from the start of each run, because its 15 nA
    units take far longer than a few cycles to settle after a change of code, and each run has an alignment run
    of its own at its bleed code, whose deck starts the divider alike."""
    aligned = {sign: alignment(where, vctrl, swing, f"{prefix}_align_{name}", sign * BLEED_CODES)
               for sign, name in ((1, "plus"), (-1, "minus"))}
    found = {"aligned": aligned[1].error, "currents": bleed_currents(where, vctrl, f"{prefix}_bleed")}
    plus, wave = run(where, f"{prefix}_plus", vctrl, swing, [(COARSE_GRID, BLEED_CODES, 7)], aligned[1])
    found["wave"] = wave
    found["plus"], found["slope_plus"] = zero_charge(plus, FIT_SPAN)
    found["rough_threshold"] = threshold(plus.errors, plus.early)
    found["minus_guess"] = minus_guess(found["plus"], found["slope_plus"], found["currents"])
    grid = np.concatenate([np.array(REACH_GRID) + found["minus_guess"], np.array(FINE_GRID) + found["rough_threshold"]])
    minus, _ = run(where, f"{prefix}_minus", vctrl, swing, [(grid, -BLEED_CODES, 17)], aligned[-1])
    found["minus"], found["slope_minus"] = zero_charge(minus.at(-BLEED_CODES), FIT_SPAN)
    every = plus + minus
    found["threshold"] = threshold(every.errors, every.early)
    found["zero"] = bleed_free_zero(found["plus"], found["minus"], found["currents"])
    found["offset"] = found["zero"] - found["threshold"]
    found["reach_plus"], found["reach_minus"] = trim_reach(found["zero"], found["plus"], found["minus"])
    found["margin"] = trim_margin(found["offset"], found["reach_plus"], found["reach_minus"])
    return found


# The model bench's run: the bleed off, and errors 2.5 ps apart over the early threshold and zero-charge point
# (-6.1 and -2.2 ps at tt with fdiv's buffer in place; the corners moved both by under 10 ps before it), with 10 to
# 20 ps of room below and above. A point outside the grid fails the run (threshold, zero_charge) rather than being
# carried out of it.
MODEL_GRID = tuple(np.arange(-26, 14.1, 2.5) * 1e-12)


def zero_and_threshold(where, vctrl, swing, prefix, grid=MODEL_GRID):
    """Early threshold, zero-charge point and charge slope with the bleed off, and the offset that the trim must
    null, from one alignment run and one run over grid: what the model takes from the loop's own edges. The
    trim's reach needs the two runs of measure, which the offset bench makes."""
    aligned = alignment(where, vctrl, swing, f"{prefix}_align", 0)
    sweep, wave = run(where, prefix, vctrl, swing, [(grid, 0, 23)], aligned)
    zero, slope = zero_charge(sweep, FIT_SPAN)
    level = threshold(sweep.errors, sweep.early)
    return {"aligned": aligned.error, "zero": zero, "slope": slope, "threshold": level, "offset": zero - level,
            "wave": wave}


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
