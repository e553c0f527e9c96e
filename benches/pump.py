"""Detector, pump and filter held in lock on the 3.0 GHz channel: reference spur and static phase offset.
With the argument matching, UP/DN matching across the control range instead."""

import os
import sys
from pathlib import Path

import numpy as np

import detector
import pllbench as pb
import vco as vco_bench

FREF = 100e6
PERIOD = 1 / FREF
TARGET_GHZ = 3.0
CONTROL_LOW = 0.35
CONTROL_HEADROOM = 0.40
GAIN_STEP = 0.05
PROBE_OFFSET = 50e-12
LONG_OFFSET = 1e-9
SETTLE_CYCLES = 4
SEGMENT_CYCLES = 3
RIPPLE_CYCLES = 5
HARMONICS = 5
LOCK_RUNS = 4
LOCK_TOLERANCE = 0.2e-12
MATCH_POINTS = 3
PLATEAU_STEP = 1e-12
PLATEAU_MIN = 200e-12
FIRST_EDGE = 2e-9
EDGE = 150e-12


# measurement

def _waveform(time, signal):
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise pb.BenchError("a waveform needs matching time and value vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))) or np.any(np.diff(time) <= 0):
        raise pb.BenchError("a waveform has gaps or time that does not advance")
    return time, signal


def charges(time, current, bounds):
    """Charge delivered between each pair of consecutive bounds, by the trapezoid rule."""
    time, current = _waveform(time, current)
    bounds = np.asarray(bounds, float)
    if bounds.ndim != 1 or len(bounds) < 2 or np.any(np.diff(bounds) <= 0):
        raise pb.BenchError("charge windows need at least two increasing bounds")
    if bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise pb.BenchError("a charge window reaches outside the waveform")
    inside = (time > bounds[0]) & (time < bounds[-1])
    grid = np.union1d(time[inside], bounds)
    values = np.interp(grid, time, current)
    running = np.concatenate([[0.0], np.cumsum(np.diff(grid) * (values[1:] + values[:-1]) / 2)])
    return np.diff(running[np.searchsorted(grid, bounds)])


def plateau_current(time, current, start, stop):
    """Mean current over the middle half of the pulse between start and stop, leaving out its edges.

    A side that carries no plateau of at least PLATEAU_MIN reads zero, as a dead side would.
    """
    time, current = _waveform(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise pb.BenchError("the pulse window reaches outside the waveform")

    # A uniform grid keeps the simulator's dense points at the edges from outweighing the plateau.
    grid = np.arange(start, stop, PLATEAU_STEP)
    values = np.interp(grid, time, current)

    # Half of what the top tenth of the window reaches lies well inside the plateau, and the longest
    # stretch above it is the pulse, so that switching spikes neither set the level nor widen the pulse.
    level = 0.5 * np.percentile(np.abs(values), 90)
    if not level > 0:
        return 0.0
    high = np.concatenate([[0], (np.abs(values) > level).astype(int), [0]])
    rises, falls = np.nonzero(np.diff(high) == 1)[0], np.nonzero(np.diff(high) == -1)[0]
    longest = int(np.argmax(falls - rises))
    first, last = grid[rises[longest]], grid[falls[longest] - 1]
    if last - first < PLATEAU_MIN:
        return 0.0
    core = (grid >= first + (last - first) / 4) & (grid <= last - (last - first) / 4)
    return float(np.mean(values[core]))


def harmonics(time, signal, start, period, cycles, count):
    """Amplitudes of harmonics 1 to count over whole cycles from start, fitted together with a straight line."""
    time, signal = _waveform(time, signal)
    if period <= 0 or cycles < 1 or count < 1:
        raise pb.BenchError("harmonics need a positive period, cycles and count")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1]:
        raise pb.BenchError("the ripple window reaches outside the waveform")

    # A line removed on its own would take part of each sine with it, so both are fitted at once.
    points = 256 * cycles
    phase = np.arange(points) / points * cycles
    grid = start + phase * period
    columns = [np.ones(points), phase]
    for n in range(1, count + 1):
        columns += [np.cos(2 * np.pi * n * phase), np.sin(2 * np.pi * n * phase)]
    fit = np.linalg.lstsq(np.column_stack(columns), np.interp(grid, time, signal), rcond=None)[0]
    return np.hypot(fit[2::2], fit[3::2])


def spur_dbc(kvco_hz_per_v, amplitude_v, harmonic, fref):
    """One sideband of narrow-band FM from a ripple of this amplitude at the harmonic of fref."""
    if not kvco_hz_per_v > 0 or harmonic < 1 or not fref > 0:
        raise pb.BenchError("a spur needs a positive gain, harmonic and reference")
    if not amplitude_v > 0:
        raise pb.BenchError("a spur needs a ripple amplitude above zero")
    return 20 * np.log10(kvco_hz_per_v * amplitude_v / (2 * harmonic * fref))


def worst_spur(kvco_hz_per_v, amplitudes, fref):
    """The largest spur over the ripple's harmonics, and its harmonic."""
    amplitudes = np.asarray(amplitudes, float)
    if amplitudes.ndim != 1 or len(amplitudes) == 0 or not np.all(np.isfinite(amplitudes)):
        raise pb.BenchError("no ripple amplitudes to judge")
    levels = [spur_dbc(kvco_hz_per_v, value, n, fref) for n, value in enumerate(amplitudes, start=1)]
    worst = int(np.argmax(levels))
    return levels[worst], worst + 1


def zero_charge_offset(offsets, charge):
    """Offset at which the net charge per cycle is zero, and the pump current, from a straight-line fit.

    Offsets are positive when the divider edge comes first, which gives more DN charge, so the
    charge must fall as the offset rises; a rising slope means a swapped pump or detector.
    """
    offsets, charge = np.asarray(offsets, float), np.asarray(charge, float)
    if offsets.ndim != 1 or offsets.shape != charge.shape or len(offsets) < 2:
        raise pb.BenchError("the offset fit needs matching offsets and charges")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charge))):
        raise pb.BenchError("the offset fit holds a value that is not finite")
    if np.ptp(offsets) <= 0:
        raise pb.BenchError("the offset fit needs at least two different offsets")
    slope, intercept = np.polyfit(offsets, charge, 1)
    if not slope < 0:
        raise pb.BenchError("net charge does not fall as the divider edge moves earlier: pump or detector polarity is swapped")
    return -intercept / slope, -slope


def extra_current(charge, offset, rest_charge, rest_offset):
    """Pump current from one long pulse: the extra charge over the extra time, against a cycle near lock."""
    values = np.array([charge, offset, rest_charge, rest_offset], float)
    if not np.all(np.isfinite(values)):
        raise pb.BenchError("the pulse current needs finite charges and offsets")
    if offset == rest_offset:
        raise pb.BenchError("the pulse current needs two different offsets")
    return (charge - rest_charge) / (rest_offset - offset)


def pulse_current(charge, offset, rest_charge, rest_offset):
    """extra_current, refused unless it has the sign of its pulse."""
    current = extra_current(charge, offset, rest_charge, rest_offset)
    if not current > 0:
        raise pb.BenchError("a longer pulse did not add charge of its own sign: pump or detector polarity is swapped")
    return current


def matching(vctrls, up, down):
    """Largest |Iup - Idn| over their mean in percent, and the vctrl where it is found.

    One side dead or reversed reads 200% or more, which is a measurement of a broken pump. Only a mean
    at or below zero is refused, since it means the pump or detector polarity is swapped.
    """
    vctrls, up, down = (np.asarray(values, float) for values in (vctrls, up, down))
    if vctrls.ndim != 1 or len(vctrls) == 0 or up.shape != vctrls.shape or down.shape != vctrls.shape:
        raise pb.BenchError("matching needs one UP and one DN current at each control voltage")
    if not (np.all(np.isfinite(vctrls)) and np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise pb.BenchError("a matching point holds a value that is not finite")
    if not np.all(up + down > 0):
        raise pb.BenchError("UP and DN together do not add charge of their own sign: pump or detector polarity is swapped")
    share = 200 * np.abs(up - down) / (up + down)
    worst = int(np.argmax(share))
    return float(share[worst]), float(vctrls[worst])


def local_gain(vctrls, frequencies):
    """Slope of a tuning curve in Hz/V between its two end points, given in V and GHz."""
    vctrls, frequencies = np.asarray(vctrls, float), np.asarray(frequencies, float)
    if vctrls.shape != (2,) or frequencies.shape != (2,) or not np.all(np.isfinite(frequencies)):
        raise pb.BenchError("the gain needs two tuning points")
    if vctrls[1] <= vctrls[0]:
        raise pb.BenchError("the gain needs two increasing control voltages")
    gain = (frequencies[1] - frequencies[0]) * 1e9 / (vctrls[1] - vctrls[0])
    if not gain > 0:
        raise pb.BenchError("the oscillator frequency does not rise with vctrl")
    return gain


# oscillator

def lock_point(where):
    """Band and vctrl for the target, and the oscillator gain there."""
    high = where.vdd - CONTROL_HEADROOM
    grid = [CONTROL_LOW, (CONTROL_LOW + high) / 2, high]
    best = None
    for band in range(4):
        curve = np.asarray(vco_bench.tuning(where, band, grid), float)
        if not curve[0] < TARGET_GHZ < curve[-1]:
            continue
        vctrl = float(np.interp(TARGET_GHZ, curve, grid))
        distance = abs(vctrl - grid[1])
        if best is None or distance < best[2]:
            best = (band, vctrl, distance)
    if best is None:
        raise pb.BenchError(f"no band reaches {TARGET_GHZ} GHz inside the control range")
    band, vctrl, _ = best
    low, high = max(vctrl - GAIN_STEP, CONTROL_LOW), min(vctrl + GAIN_STEP, high)
    pair = [vco_bench.frequency_ghz(where, band, low), vco_bench.frequency_ghz(where, band, high)]
    gain = local_gain([low, high], pair)
    vctrl = low + (TARGET_GHZ - pair[0]) * 1e9 / gain
    return band, vctrl, gain


# pump deck

def kit_cells(where, names):
    """Kit cells that the listed cells do not already bring in."""
    present = where.netlist.read_text().lower()
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    found = []
    for name in names:
        if f".subckt {name} " in present:
            continue
        start = text.find(f".subckt {name} ")
        if start < 0:
            raise pb.BenchError(f"{name} is not in the kit library")
        found.append(text[start:text.index(".ends", start) + len(".ends")])
    return "\n".join(found)


def divider_source(offsets):
    """PWL of the divider's source: one falling edge a cycle, offset earlier by each entry."""
    points = ["0 {vdd}"]
    for k, offset in enumerate(offsets):
        fall = FIRST_EDGE + k * PERIOD - offset
        rise = fall + PERIOD / 2
        points += [f"{fall:.6e} {{vdd}}", f"{fall + EDGE:.6e} 0", f"{rise:.6e} 0", f"{rise + EDGE:.6e} {{vdd}}"]
    return " ".join(points)


def pump_deck(where, vctrl, offsets, record):
    stop = FIRST_EDGE + (len(offsets) - 0.5) * PERIOD + 1e-9
    return pb.deck(where, "pump in lock", f"""
.options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-7 chgtol=1e-17
{kit_cells(where, ["sky130_fd_sc_hd__inv_1"])}
vdd vdd 0 {{vdd}}
vhigh high 0 {{vdd}}

* bias cell, its other outputs loaded as their blocks load them
xbias vdd 0 pd ib_vco ib_cp ib_div ib_dtc ib_buf vhold bias
rpd 0 pd 1k
xlvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
xldiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xldtc ib_dtc ib_dtc 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* reference and divider, each a 150 ps source through 50 ohm and a kit inverter
vref ref_source 0 pulse({{vdd}} 0 {FIRST_EDGE:.6e} {EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})
rref ref_source ref_drive 50
xref ref_drive 0 0 vdd vdd ref sky130_fd_sc_hd__inv_1
vdiv div_source 0 pwl({divider_source(offsets)})
rdiv div_source div_drive 50
xdiv div_drive 0 0 vdd vdd div sky130_fd_sc_hd__inv_1

* detector, pump and filter; vprobe is a 0 V ammeter on the pump output
xpfd vdd 0 ref div up upb dn dnb early outside pfd
cearly early 0 2f
coutside outside 0 2f
xcp vdd 0 up upb dn dnb pump_out ib_cp vhold hold t0 t1 t2 s0 s1 s2 s3 s4 cp
vprobe pump_out vctrl 0
xlpf vctrl 0 lpf

* static control through the logic's 1 kohm: trim code 4, no bleed, not held
rhold 0 hold 1k
rt0 0 t0 1k
rt1 0 t1 1k
rt2 high t2 1k
rs0 0 s0 1k
rs1 0 s1 1k
rs2 0 s2 1k
rs3 0 s3 1k
rs4 0 s4 1k

.ic v(vctrl)={vctrl:.6f} v(xlpf.zero)={vctrl:.6f} v(xcp.replica)={vctrl:.6f}
.control
set num_threads=1
save v(ref) v(div) v(vctrl) i(vprobe)
tran 5p {stop:.6e} 0 19p
set wr_singlescale
set wr_vecnames
wrdata {record} v(ref) v(div) v(vctrl) i(vprobe)
.endc
""")


def simulate(where, name, vctrl, offsets):
    """One run; returns the waveform, the mid-cycle bounds and each cycle's charge and offset."""
    pb.run(where, name, pump_deck(where, vctrl, offsets, f"{name}.txt"))
    wave = pb.waveforms(where.folder / f"{name}.txt")
    time, level = wave["time"], where.vdd / 2
    rising = pb.crossings(time, wave["v(ref)"], level, rising=True)
    bounds = pb.crossings(time, wave["v(ref)"], level, rising=False)
    divider = pb.crossings(time, wave["v(div)"], level, rising=True)
    if len(rising) != len(offsets) or len(bounds) < len(offsets) - 1:
        raise pb.BenchError(f"{name}: expected {len(offsets)} reference edges, found {len(rising)}")
    errors = detector.errors_ps(rising, divider, PERIOD) * 1e-12
    bounds = bounds[: len(offsets) - 1]
    cycle_charge = charges(time, wave["i(vprobe)"], bounds)
    return wave, bounds, cycle_charge, errors[1:len(bounds)]


def segment_mean(values, start, length, used):
    return float(np.mean(values[start + length - used - 1:start + length - 1]))


def long_pulses(charge, offsets, start, current=pulse_current):
    """UP and DN currents from the long pulses that follow a segment at zero offset starting at start."""
    used = SEGMENT_CYCLES - 1
    up_cycle, down_cycle = start + SEGMENT_CYCLES - 1, start + 2 * SEGMENT_CYCLES
    if len(charge) != len(offsets) or start < 0 or len(charge) <= down_cycle:
        raise pb.BenchError("the run holds too few cycles for its long pulses")
    rest = (segment_mean(offsets, start, SEGMENT_CYCLES, used), segment_mean(charge, start, SEGMENT_CYCLES, used))
    up = current(charge[up_cycle], offsets[up_cycle], rest[1], rest[0])
    down = current(charge[down_cycle], offsets[down_cycle], rest[1], rest[0])
    return up, down, rest


def pulse_plan(lead):
    """Zero offset for lead cycles, one long UP pulse, a segment at zero, one long DN pulse and one cycle to close it."""
    return [0.0] * lead + [-LONG_OFFSET] + [0.0] * SEGMENT_CYCLES + [LONG_OFFSET] + [0.0]


def main():
    where = pb.corner()

    band, vctrl, gain = lock_point(where)
    print(f"oscillator: band {band}, vctrl {vctrl:.4f} V for {TARGET_GHZ} GHz", flush=True)

    # net charge against offset: settle at zero, probe either side of it, then one long pulse each way
    plan = [0.0] * SETTLE_CYCLES + [-PROBE_OFFSET] * SEGMENT_CYCLES + [PROBE_OFFSET] * SEGMENT_CYCLES + pulse_plan(SEGMENT_CYCLES)
    _, _, charge, offsets = simulate(where, "probe", vctrl, plan)
    used = SEGMENT_CYCLES - 1
    starts = [SETTLE_CYCLES + k * SEGMENT_CYCLES for k in range(2)]
    points = [(segment_mean(offsets, start, SEGMENT_CYCLES, used), segment_mean(charge, start, SEGMENT_CYCLES, used))
              for start in starts]
    up_current, down_current, rest = long_pulses(charge, offsets, SETTLE_CYCLES + 2 * SEGMENT_CYCLES)
    estimate, gain_current = zero_charge_offset([p[0] for p in points + [rest]], [p[1] for p in points + [rest]])
    print(f"pump current in 1 ns pulses: UP {up_current * 1e6:.2f} uA, DN {down_current * 1e6:.2f} uA; "
          f"charge slope at lock {gain_current * 1e6:.2f} uA", flush=True)

    # lock: move the divider edge until the net charge per cycle vanishes, a bounded count of runs
    history = []
    for attempt in range(LOCK_RUNS):
        plan = [estimate] * (SETTLE_CYCLES + RIPPLE_CYCLES + 1)
        wave, bounds, charge, offsets = simulate(where, f"lock{attempt}", vctrl, plan)
        residual = float(np.mean(charge[-RIPPLE_CYCLES:]))
        measured = float(np.mean(offsets[-RIPPLE_CYCLES:]))
        history.append((measured, residual))
        print(f"lock run {attempt}: offset {measured * 1e12:.3f} ps, net charge {residual * 1e18:.1f} aC a cycle", flush=True)
        if abs(residual) < gain_current * LOCK_TOLERANCE:
            break
        estimate += residual / gain_current
    else:
        raise pb.BenchError(f"no lock within {LOCK_RUNS} runs: {residual * 1e18:.1f} aC a cycle left")
    static_offset = measured + history[-1][1] / gain_current

    amplitudes = harmonics(wave["time"], wave["v(vctrl)"], bounds[-RIPPLE_CYCLES - 1], PERIOD, RIPPLE_CYCLES, HARMONICS)
    spur, harmonic = worst_spur(gain, amplitudes, FREF)
    print(f"ripple at 100 MHz: {amplitudes[0] * 1e6:.1f} uV; worst spur at harmonic {harmonic}", flush=True)

    pb.figure("ref_spur_dbc", spur)
    pb.figure("static_offset_ps", static_offset * 1e12)
    pb.figure("kvco_mhz_v", gain / 1e6)
    pb.figure("icp_ua", (up_current + down_current) / 2 * 1e6)
    pb.figure("icp_up_ua", up_current * 1e6)
    pb.figure("icp_dn_ua", down_current * 1e6)
    pb.figure("updn_mismatch_pct", 200 * (up_current - down_current) / (up_current + down_current))
    pb.figure("pump_gain_ua", gain_current * 1e6)
    pb.figure("ripple_uv", amplitudes[0] * 1e6)
    pb.figure("vctrl_v", vctrl)
    pb.figure("cpu_minutes", pb.child_cpu_minutes())


def matching_main():
    where = pb.corner()

    # UP and DN at evenly spaced points from one end of the control range to the other
    # At the top of the range the first cycle's charge is still 0.5 fC off, so the rest segment starts a cycle later.
    vctrls = list(np.linspace(CONTROL_LOW, where.vdd - CONTROL_HEADROOM, MATCH_POINTS))
    up_cycle, down_cycle = SETTLE_CYCLES, SETTLE_CYCLES + SEGMENT_CYCLES + 1
    ups, downs, up_plateaus, down_plateaus = [], [], [], []
    for vctrl in vctrls:
        wave, _, charge, offsets = simulate(where, f"match{round(vctrl * 1000):04d}mv", vctrl, pulse_plan(SETTLE_CYCLES))
        up, down, _ = long_pulses(charge, offsets, SETTLE_CYCLES - SEGMENT_CYCLES, current=extra_current)
        ups.append(up)
        downs.append(down)

        # the same pulses, judged by the current within them
        edges = pb.crossings(wave["time"], wave["v(ref)"], where.vdd / 2, rising=True)
        up_plateaus.append(plateau_current(wave["time"], wave["i(vprobe)"], edges[up_cycle], edges[up_cycle] + LONG_OFFSET + PERIOD / 4))
        down_plateaus.append(-plateau_current(wave["time"], wave["i(vprobe)"], edges[down_cycle] - LONG_OFFSET - PERIOD / 4,
                                              edges[down_cycle] + PERIOD / 4))
        print(f"vctrl {vctrl:.3f} V: 1 ns pulses UP {up * 1e6:.2f} uA, DN {down * 1e6:.2f} uA; "
              f"within them UP {up_plateaus[-1] * 1e6:.2f} uA, DN {down_plateaus[-1] * 1e6:.2f} uA", flush=True)
    share, worst = matching(vctrls, ups, downs)
    plateau_share, plateau_worst = matching(vctrls, up_plateaus, down_plateaus)

    pb.figure("matching_pct", share)
    pb.figure("matching_vctrl_v", worst)
    pb.figure("plateau_matching_pct", plateau_share)
    pb.figure("plateau_matching_vctrl_v", plateau_worst)
    pb.figure("icp_low_ua", (ups[0] + downs[0]) / 2 * 1e6)
    pb.figure("icp_high_ua", (ups[-1] + downs[-1]) / 2 * 1e6)
    pb.figure("cpu_minutes", pb.child_cpu_minutes())


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["matching"]):
        sys.exit(f"usage: {sys.argv[0]} [matching]")
    pb.main(matching_main if sys.argv[1:] == ["matching"] else main)
