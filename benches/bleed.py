"""Bleed step bench: the pump's bleed current into a held vctrl after each change of code, and its 90% settling.
With the argument review, the design review's sequence at 4 us a code instead."""

import math
import sys

import numpy as np

import detector_edges as edges
import pllbench as pb
from pllbench import BenchError

VCTRL = 0.9
BIT_EDGE = edges.BIT_EDGE
SETTLE_SHARE = 0.1
TAIL_SHARE = 0.2
HALF_SHARE = 0.2
CODE_SPREAD = 0.5
GRID_STEP = 0.1e-9
AVERAGE = 2e-9
EDGE_TOLERANCE = 1e-15

# One-code steps either side of zero, across it both ways, and across the magnitude's carry (7 to 8) both ways
# on each side, after the review's own steps.
CODES = (0, -1, -2, 1, -1, 0, 1, 0, 8, 7, 8, -8, -7, -8, 0)
DWELL = 0.6e-6
REVIEW_CODES = (0, -1, -2, 1, -1)
REVIEW_DWELL = 4e-6


# measurement

def averaged(time, current, at, span=AVERAGE):
    """Mean current over span before each of at, from the running charge. Trapezoidal integration can ring from
    one time point to the next by several nA on this deck, and the ringing cancels in the charge."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise BenchError("a waveform needs matching time and value vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))) or np.any(np.diff(time) <= 0):
        raise BenchError("a waveform has gaps or time that does not advance")
    at = np.atleast_1d(np.asarray(at, float))
    if np.any(at - span < time[0] - EDGE_TOLERANCE) or np.any(at > time[-1] + EDGE_TOLERANCE):
        raise BenchError("an averaging span reaches outside the waveform")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    return (np.interp(at, time, charge) - np.interp(at - span, time, charge)) / span


def window(time, current, start, stop):
    """The averaged current on a uniform grid over start to stop."""
    if not stop > start:
        raise BenchError("a step's window must end after it starts")
    grid = np.arange(start + GRID_STEP, stop + GRID_STEP / 2, GRID_STEP)
    return grid, averaged(time, current, grid)


class NotSettled(BenchError):
    """A step whose current has not settled by the end of its window, with the final current read there."""

    def __init__(self, message, final):
        super().__init__(message)
        self.final = final


def settling(time, current, start, stop, before, share=SETTLE_SHARE, tail=TAIL_SHARE):
    """Final current of the step launched at start, and the time from start after which the current stays within
    share of the step (final less before) of its final value. The final value is the mean over the last tail of
    the window, and a step whose current still leaves the band there, or drifts by more than the band over a
    window, has not settled and fails."""
    if not np.isfinite(before):
        raise BenchError("a step needs the current before it")
    grid, values = window(time, current, start, stop)
    last = grid >= stop - tail * (stop - start)
    final = float(np.mean(values[last]))
    band = share * abs(final - before)
    if not band > 0:
        raise BenchError(f"the step at {start * 1e6:.3f} us does not move the current")
    outside = np.abs(values - final) > band

    # A slow tail can stay inside a band drawn about its own mean, so its drift over a whole window counts too.
    drift = abs(np.polyfit(grid[last] - grid[last][0], values[last], 1)[0]) * (stop - start)
    if np.any(outside[last]) or drift > band:
        raise NotSettled(f"the step at {start * 1e6:.3f} us has not settled within {(stop - start) * 1e9:.0f} ns: "
                         f"{final * 1e9:+.2f} nA, drifting {drift * 1e9:.2f} nA a window", final)
    if not np.any(outside):
        return final, 0.0
    return final, float(grid[np.nonzero(outside)[0][-1]] - start)


def excess_charge(time, current, start, stop, final):
    """Charge put on vctrl from start to stop beyond the step's final current, which an instant step would leave
    at zero; a slow step leaves a charge of the opposite sign to the step."""
    grid, values = window(time, current, start, stop)
    return float(np.sum(values - final) * GRID_STEP)


def steps(time, current, launches, stop, start_current):
    """(final current, settling time) of each step launched at launches, each window ending at the next. A step
    that has not settled by the end of its window reads the whole window, which is less than its settling time, so
    the row still fails on it."""
    bounds = list(launches) + [stop]
    if np.any(np.diff(bounds) <= 0):
        raise BenchError("the steps' launches must rise and end before the run does")
    found, before = [], start_current
    for start, end in zip(bounds[:-1], bounds[1:]):
        try:
            final, settle = settling(time, current, start, end, before)
        except NotSettled as error:
            final, settle = error.final, end - start
        found.append((final, settle))
        before = final
    return found


def unsettled(found, launches, stop):
    """Indices of the steps that read their whole window, which steps gives a step that has not settled."""
    windows = np.diff(list(launches) + [stop])
    if len(windows) != len(found):
        raise BenchError(f"{len(found)} steps measured for {len(windows)} launches")
    return [k for k, ((_, settle), window) in enumerate(zip(found, windows)) if settle >= window]


def worst_one_code(codes, found):
    """The longest settling time of a step of one code, sign changes included, and the step it belongs to."""
    codes = [int(code) for code in codes]
    if len(found) != len(codes) - 1:
        raise BenchError(f"{len(found)} steps measured for {len(codes) - 1} changes of code")
    single = [(settle, (codes[k], codes[k + 1])) for k, (_, settle) in enumerate(found)
              if abs(codes[k + 1] - codes[k]) == 1]
    if not single:
        raise BenchError("the sequence holds no step of one code")
    return max(single)


def units(codes, currents, share=HALF_SHARE, spread=CODE_SPREAD):
    """Current of one code on each side (sourcing, sinking), refused when a code's current lies more than spread of
    its side's unit from code times that unit, or the two sides differ by more than share. A side that has not
    settled within a step can still look settled on a wrong current, which these catch."""
    codes, currents = np.asarray(codes, int), np.asarray(currents, float)
    if codes.shape != currents.shape or codes.ndim != 1 or not np.all(np.isfinite(currents)):
        raise BenchError("each code needs one finite current")
    if not (np.any(codes > 0) and np.any(codes < 0)):
        raise BenchError("the sequence must hold codes of both signs")
    source = float(np.mean(currents[codes > 0] / codes[codes > 0]))
    sink = float(np.mean(currents[codes < 0] / codes[codes < 0]))
    if not (source > 0 and sink > 0) or max(source, sink) > (1 + share) * min(source, sink):
        raise BenchError(f"one code sources {source * 1e9:.2f} nA and sinks {sink * 1e9:.2f} nA")
    unit = np.where(codes < 0, sink, np.where(codes > 0, source, (source + sink) / 2))
    off = np.abs(currents - codes * unit) / unit
    if np.any(off > spread):
        worst = int(np.argmax(off))
        raise BenchError(f"code {codes[worst]:+d} gives {currents[worst] * 1e9:+.2f} nA, {off[worst]:.2f} of a code off its side's line")
    return source, sink


def samples(time, current, start, stop, first=10e-9):
    """The averaged current at first, twice first and so on after start, and at the window's end."""
    points, at = [], first
    while start + at < stop:
        points.append((at, float(averaged(time, current, start + at)[0])))
        at *= 2
    points.append((stop - start, float(averaged(time, current, stop)[0])))
    return points


def equivalent_tau(settle, share=SETTLE_SHARE):
    """Time constant of a first-order step with the same settling time to within share."""
    if not np.isfinite(settle) or settle < 0 or not 0 < share < 1:
        raise BenchError("the time constant needs a settling time and a share within 0 and 1")
    return settle / math.log(1 / share)


# deck

def code_sources(codes, launches, levels=edges.LEVELS):
    """s0 to s4 as the logic drives them, through 1 kohm with 50 ps edges; sign and magnitude, with s4 set for a
    negative code, and each new code launched at its time."""
    codes = [int(code) for code in codes]
    if len(launches) != len(codes) - 1 or any(abs(code) > edges.BLEED_CODES for code in codes):
        raise BenchError(f"codes within ±{edges.BLEED_CODES} and one launch for each change are needed")
    bits = {f"s{bit}": [(abs(code) >> bit) & 1 for code in codes] for bit in range(4)}
    bits["s4"] = [int(code < 0) for code in codes]
    lines = []
    for name, states in bits.items():
        points = [f"0 {levels[states[0]]}"]
        for k, launch in enumerate(launches, start=1):
            if states[k] != states[k - 1]:
                points += [f"{launch:.6e} {levels[states[k - 1]]}", f"{launch + BIT_EDGE:.6e} {levels[states[k]]}"]
        lines += [f"v{name} {name}_drive 0 pwl({' '.join(points)})", f"r{name} {name}_drive {name} 1k"]
    return "\n".join(lines)


def launch_times(count, dwell):
    """The first code is held for one dwell from the operating point, like every other."""
    return [(k + 1) * dwell for k in range(count)]


def deck(where, name, codes, launches, stop):
    return pb.deck(where, "bleed steps into a held vctrl", f"""
.options method=trap reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-18
vdd vdd 0 {{vdd}}
vhigh high 0 {{vdd}}
rpd pd 0 1k
xbias vdd 0 pd ib_vco ib_cp ib_div ib_dtc ib_buf vhold bias
{edges.bias_loads()}

* pump with UP and DN off, into the filter held at vctrl through vprobe
rup 0 up 1k
rupb high upb 1k
rdn 0 dn 1k
rdnb high dnb 1k
xcp vdd 0 up upb dn dnb pump_out ib_cp vhold hold t0 t1 t2 s0 s1 s2 s3 s4 cp
vprobe pump_out vctrl 0
vset vctrl 0 dc {VCTRL}
xlpf vctrl 0 lpf
{edges.static_controls()}
{code_sources(codes, launches)}

* wire loads of pll_top
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f
cw_ib_cp ib_cp 0 20f

.control
set num_threads=1
save i(vprobe)
tran 0.1n {stop:.6e} 0 2n
set wr_singlescale
set wr_vecnames
wrdata {name}.txt i(vprobe)
.endc
""")


def run(where, name, codes, dwell, minutes=10):
    """Final current and settling time of every step of codes, dwell apart, and the current before the first."""
    launches = launch_times(len(codes) - 1, dwell)
    stop = launches[-1] + dwell
    pb.run(where, name, deck(where, name, codes, launches, stop + 1e-9), minutes=minutes)
    wave = pb.waveforms(where.folder / f"{name}.txt")
    time, current = wave["time"], wave["i(vprobe)"]
    _, held = window(time, current, (1 - TAIL_SHARE) * dwell, dwell)
    start = float(np.mean(held))
    return time, current, launches, stop, start


def report(time, current, codes, launches, stop, start):
    """Print every step's current over time, then measure them; a step that does not settle fails after the print."""
    print(f"code {codes[0]:+d}: {start * 1e9:+.2f} nA before the first step")
    bounds = list(launches) + [stop]
    for k, (begin, end) in enumerate(zip(bounds[:-1], bounds[1:])):
        points = ", ".join(f"{value * 1e9:+.2f} at {at * 1e9:.0f}" for at, value in samples(time, current, begin, end))
        print(f"code {codes[k]:+d} to {codes[k + 1]:+d}: nA at ns after the launch: {points}", flush=True)
    before = start
    for k, (begin, end) in enumerate(zip(bounds[:-1], bounds[1:])):
        try:
            final, settle = settling(time, current, begin, end, before)
            extra = excess_charge(time, current, begin, end, final)
            print(f"code {codes[k]:+d} to {codes[k + 1]:+d}: {final * 1e9:+.2f} nA, 90% settling {settle * 1e9:.1f} ns, "
                  f"{extra * 1e15:+.3f} fC beyond an instant step")
        except NotSettled as error:
            final = error.final
            print(f"code {codes[k]:+d} to {codes[k + 1]:+d}: {error}; its settling reads as the whole window")
        before = final
    return steps(time, current, launches, stop, start)


def body(review=False):
    where = pb.corner()
    codes, dwell = (REVIEW_CODES, REVIEW_DWELL) if review else (CODES, DWELL)
    time, current, launches, stop, start = run(where, "bleed_steps", codes, dwell)
    found = report(time, current, codes, launches, stop, start)
    settle, worst = worst_one_code(codes, found)
    print(f"worst one-code step: {worst[0]:+d} to {worst[1]:+d}")
    pb.figure("settle_ns", settle * 1e9)
    pb.figure("settle_any_ns", max(value for _, value in found) * 1e9)
    pb.figure("tau_ns", equivalent_tau(settle) * 1e9)

    # A side whose steps have not settled reads nothing like its unit, and the settling row already fails on it.
    try:
        source, sink = units(codes, [start] + [final for final, _ in found])
    except BenchError as error:
        if not unsettled(found, launches, stop):
            raise
        print(f"unit currents not read, since a step has not settled: {error}")
    else:
        print(f"one code: {source * 1e9:.2f} nA sourced, {sink * 1e9:.2f} nA sunk")
        pb.figure("source_na", source * 1e9)
        pb.figure("sink_na", sink * 1e9)
    pb.figure("cpu_minutes", pb.child_cpu_minutes())


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["review"]):
        sys.exit(f"usage: {sys.argv[0]} [review]")
    pb.main(lambda: body(sys.argv[1:] == ["review"]))
