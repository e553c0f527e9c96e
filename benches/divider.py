"""Design bench of the divider chain."""

import re

import numpy as np

import pllbench
from pllbench import BenchError, corner, crossings, deck, figure, run, waveforms

# Oscillator stand-in at the low end of the tank swing (1.0 Vppd about vdd) through the tank's impedance
AMPLITUDE = 0.25
SOURCE_OHMS = 200
MAX_STEP = 5e-12

# Modulus bits (P1, P0) for each count
BITS = {29: (0, 1), 30: (1, 0), 31: (1, 1)}

COUNT_FREQUENCIES = (2.9e9, 3.1e9, 3.3e9)
SWEEP_FREQUENCY = 3.0e9

# Change times against fdiv edge k. The logic launches the modulus at -5 ns.
SWEEP_OFFSETS = tuple(value * 1e-9 for value in (-5, -1, 0, 0.5, 0.8, 1, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8, 1.9,
                                                  2, 2.1, 2.2, 2.4, 2.7, 3, 3.5))
SWEPT = ((29, 30), (30, 29))
LAUNCH = -5e-9
STEPPED = ((29, 31), (31, 29), (30, 31), (31, 30))
EDGE_K = 2

# Diode loads on the bias outputs that this bench does not use
LOAD_WIDTHS = {"vco": 30, "cp": 3, "dtc": 6, "buf": 15}


def interval_counts(vco_edges, divider_edges, end=None):
    """Oscillator edges in each interval (t_k, t_k+1] between divider edges.

    end is the time at which the oscillator record stops, if later than its last edge."""
    vco, divider = np.asarray(vco_edges, float), np.asarray(divider_edges, float)
    if vco.ndim != 1 or divider.ndim != 1 or len(vco) < 2 or len(divider) < 2:
        raise BenchError("counting needs at least two oscillator and two divider edges")
    if np.any(np.diff(vco) <= 0) or np.any(np.diff(divider) <= 0):
        raise BenchError("edge times must increase")
    if vco[0] > divider[0] or max(vco[-1], vco[-1] if end is None else end) < divider[-1]:
        raise BenchError("the oscillator record does not span the divider edges")
    counts = np.searchsorted(vco, divider[1:], side="right") - np.searchsorted(vco, divider[:-1], side="right")
    return counts.astype(int)


def pulse_widths(rises, falls):
    """Width of each pulse, from a rising edge to the next falling edge. A last rise cut off by the run is dropped."""
    rises, falls = np.asarray(rises, float), np.asarray(falls, float)
    widths = []
    for k, rise in enumerate(rises):
        later = falls[falls > rise]
        if not len(later):
            if k == len(rises) - 1:
                break
            raise BenchError("a pulse never falls")
        if k + 1 < len(rises) and later[0] > rises[k + 1]:
            raise BenchError("two rising edges without a falling edge between them")
        widths.append(later[0] - rise)
    if not widths:
        raise BenchError("no complete pulse")
    return np.array(widths)


def traced_delays(final_edges, stages):
    """Delay from each final edge back through the stages to the edge that started it.

    stages lists (edges, longest) from the nearest stage back to the source. Each step goes to the latest edge of the
    stage before the current one, and a step longer than longest means the cause was missed. Final edges that come
    before any source edge are skipped."""
    totals = []
    for final in np.asarray(final_edges, float):
        time, complete = final, True
        for edges, longest in stages:
            earlier = np.asarray(edges, float)
            earlier = earlier[earlier < time]
            if not len(earlier):
                complete = False
                break
            if time - earlier[-1] > longest:
                raise BenchError(f"an edge at {time * 1e9:.3f} ns has no cause within {longest * 1e12:.0f} ps")
            time = earlier[-1]
        if complete:
            totals.append(final - time)
    if not totals:
        raise BenchError("no edge could be traced back to its source")
    return np.array(totals)


def first_new_interval(divider_edges, counts, change, old, new):
    """Index of the first interval that divides by the new modulus after a change of P at time change.

    None means a wrong count: an interval that divides by neither modulus, or the old one coming back."""
    divider, counts = np.asarray(divider_edges, float), np.asarray(counts, int)
    if len(counts) != len(divider) - 1:
        raise BenchError("one count is needed for each interval between divider edges")
    if not divider[0] < change < divider[-1]:
        raise BenchError("the change of P is outside the divider edges")
    current = int(np.searchsorted(divider, change, side="right")) - 1
    if np.any(counts[:current] != old):
        raise BenchError(f"the count was {counts[:current].tolist()} before P changed, not {old}")
    after = counts[current:]
    if not np.all(np.isin(after, (old, new))):
        return None
    newer = np.nonzero(after == new)[0]
    if not len(newer) or np.any(after[newer[0]:] != new):
        return None
    if newer[0] == len(after) - 1:
        raise BenchError("the run ends before the new count is confirmed")
    return current + int(newer[0])


def change_window(offsets, reached):
    """From a sweep of change times against divider edge k, the latest change that still sets the interval from k
    and the earliest from which every later change cleanly sets the interval from k + 1.

    reached holds, for each offset, the first new interval counted from edge k (0 or 1), or None for a wrong count."""
    offsets = np.asarray(offsets, float)
    if len(offsets) != len(reached) or len(offsets) < 2 or np.any(np.diff(offsets) <= 0):
        raise BenchError("the sweep needs increasing offsets, one result each")
    if any(value not in (0, 1, None) for value in reached):
        raise BenchError(f"a change reached an interval other than k or k + 1: {list(reached)}")
    if reached[0] != 0 or reached[-1] != 1:
        raise BenchError("the sweep does not bracket the window")
    early = next(k for k, value in enumerate(reached) if value != 0) - 1
    late = max(k for k, value in enumerate(reached) if value != 1) + 1
    return offsets[early], offsets[late]


def diode_loads(skip=()):
    lines = []
    for name, width in LOAD_WIDTHS.items():
        if name in skip:
            continue
        area, perimeter = 0.29 * width, 2 * (width + 0.29)
        lines.append(f"xload_{name} ib_{name} ib_{name} 0 0 sky130_fd_pr__nfet_01v8 w={width} l=1 nf=1 "
                     f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    return "\n".join(lines)


def oscillator(frequency):
    return f"""vsp sp 0 sin({{vdd}} {AMPLITUDE} {frequency:.6g} 0.2n)
vsn sn 0 sin({{vdd}} {-AMPLITUDE} {frequency:.6g} 0.2n)
rsp sp inp {SOURCE_OHMS}
rsn sn inn {SOURCE_OHMS}"""


def support(oscillator=False):
    """Bias cell, its unused outputs, and separate supplies so that each cell's current can be read.
    With the transistor oscillator present, ib_vco feeds it alone."""
    return f"""vdd vdd 0 {{vdd}}
vcml vdd_cml 0 {{vdd}}
vtspc1 vdd_t1 0 {{vdd}}
vtspc2 vdd_t2 0 {{vdd}}
vtspc3 vdd_t3 0 {{vdd}}
xbias vdd 0 0 ib_vco ib_cp ib_div ib_dtc ib_buf vhold bias
{diode_loads(("vco",) if oscillator else ())}"""


def chain():
    """The chain as the top level wires it, with the detector as the load of fdiv."""
    return """x0 vdd_cml 0 inp inn p0 mod1 c1 mod0 ib_div div_cml
x1 vdd_t1 0 c1 p1 fdiv c2 mod1 div_tspc
x2 vdd_t2 0 c2 vdd_t2 mod3 c3 fdiv div_tspc
x3 vdd_t3 0 c3 vdd_t3 vdd_t3 c4 mod3 div_tspc
xpfd vdd 0 0 fdiv up upb dn dnb early outside pfd
* wire to the detector and the logic
cfdiv fdiv 0 10f
cc4 c4 0 5f"""


def modulus_sources(p0, p1):
    """Logic-driven modulus bits: PWL points (time, level) through 1 kohm with 50 ps edges."""
    lines = []
    for name, points in (("p0", p0), ("p1", p1)):
        values = " ".join(f"{time:.6g} {level}" for time, level in points)
        lines.append(f"v{name} {name}_drive 0 pwl({values})")
        lines.append(f"r{name} {name}_drive {name} 1k")
    return "\n".join(lines)


def steps(levels, times, vdd):
    """PWL points for a bit that takes levels[k] from times[k], with 50 ps edges."""
    points = [(0.0, levels[0] * vdd)]
    for level, previous, time in zip(levels[1:], levels[:-1], times[1:]):
        points += [(time, previous * vdd), (time + 50e-12, level * vdd)]
    return points


SAVED = "v(inp) v(inn) v(x0.t_p) v(x0.t_n) v(c1) v(c2) v(fdiv) v(mod1) i(vcml) i(vtspc1) i(vtspc2) i(vtspc3)"


def transient(stop, name, saved=SAVED):
    return f"""set wr_singlescale
set wr_vecnames
tran 2p {stop:.6g} 0 {MAX_STEP:.6g}
wrdata {name} {saved}
destroy all"""


def edges(wave, vdd):
    """Edges of one run: oscillator, T of the first cell falling, clk_out of the first two cells, modin of the first
    cell and fdiv."""
    time = wave["time"]
    t_diff = wave["v(x0.t_p)"] - wave["v(x0.t_n)"]
    return {
        "vco": crossings(time, wave["v(inp)"] - wave["v(inn)"], 0.0, True),
        "t_fall": crossings(time, t_diff, 0.0, False),
        "c1": crossings(time, wave["v(c1)"], vdd / 2, True),
        "c2": crossings(time, wave["v(c2)"], vdd / 2, True),
        "mod1": crossings(time, wave["v(mod1)"], vdd / 2, True),
        # the first interval starts in the power-up state of the chain
        "fdiv": crossings(time, wave["v(fdiv)"], vdd / 2, True)[1:],
        "fdiv_fall": crossings(time, wave["v(fdiv)"], vdd / 2, False),
        "end": time[-1],
    }


def mean_current(wave, source, start, stop):
    time = wave["time"]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise BenchError(f"too few points to average {source}")
    return -np.trapezoid(wave[f"i({source})"][inside], time[inside]) / (time[inside][-1] - time[inside][0])


def cml_alone(where):
    """First cell on its own at 3.3 GHz with modin high: divides by 2 with p low and by 3 with p high."""
    frequency = 3.3e9
    switch = 8e-9
    body = f"""{support()}
{oscillator(frequency)}
{modulus_sources([(0, 0), (switch, 0), (switch + 50e-12, where.vdd)], [(0, 0)])}
x0 vdd_cml 0 inp inn p0 vdd_cml c1 mod0 ib_div div_cml
* the next cell as the load of clk_out
x1 vdd_t1 0 c1 vdd_t1 vdd_t1 c2 mod1 div_tspc
.control
{transient(16e-9, "cml.txt", "v(inp) v(inn) v(c1) i(vcml)")}
.endc"""
    run(where, "cml", deck(where, "first divider cell alone at 3.3 GHz", body))
    wave = waveforms(where.folder / "cml.txt")
    time = wave["time"]
    vco = crossings(time, wave["v(inp)"] - wave["v(inn)"], 0.0, True)
    clock = crossings(time, wave["v(c1)"], where.vdd / 2, True)
    counts = interval_counts(vco, clock, time[-1])
    starts = clock[:-1]
    low = counts[(starts > 2e-9) & (starts < switch - 1e-9)]
    high = counts[starts > switch + 1.5e-9]
    if len(low) < 3 or len(high) < 3:
        raise BenchError("the first cell gave too few output cycles")
    figure("cml_ratio_p0_3p3ghz", low.max() if np.all(low == low[0]) else -1)
    figure("cml_ratio_p1_3p3ghz", high.max() if np.all(high == high[0]) else -1)


def transistor_oscillator(vdd):
    """The oscillator and its coils in band 1 at mid control range, kicked to start."""
    return f"""vtank tank 0 {{vdd}}
xcoilp tank inp coil
xcoiln tank inn coil
xvco tank 0 inp inn vctrl b0 b1 ib_vco vco
vtune tune 0 {vdd / 2:.6g}
rtune tune vctrl 15.5k
rb0 tank b0 1k
rb1 b1 0 1k
.ic v(inp)={vdd + 0.04:.6g} v(inn)={vdd - 0.04:.6g}"""


def smallest_swing(where):
    """Smallest tank swing at which the first cell alone divides by 3 at the loop's frequency."""
    frequency = SWEEP_FREQUENCY
    amplitudes = (0.05, 0.0625, 0.075, 0.0875, 0.1, 0.125, 0.15, 0.2, 0.25)
    lines = []
    for k, amplitude in enumerate(amplitudes):
        lines += [f"alterparam swing = {amplitude}", "reset", transient(12e-9, f"swing_{k}.txt", "v(inp) v(inn) v(c1)")]
    body = f"""{support()}
.param swing=0.25
vsp sp 0 sin({{vdd}} {{swing}} {frequency:.6g} 0.2n)
vsn sn 0 sin({{vdd}} {{-swing}} {frequency:.6g} 0.2n)
rsp sp inp {SOURCE_OHMS}
rsn sn inn {SOURCE_OHMS}
{modulus_sources([(0, where.vdd)], [(0, 0)])}
x0 vdd_cml 0 inp inn p0 vdd_cml c1 mod0 ib_div div_cml
x1 vdd_t1 0 c1 vdd_t1 vdd_t1 c2 mod1 div_tspc
.control
{chr(10).join(lines)}
.endc"""
    run(where, "swing", deck(where, "first divider cell against tank swing", body))
    working = []
    for k, amplitude in enumerate(amplitudes):
        wave = waveforms(where.folder / f"swing_{k}.txt")
        time = wave["time"]
        vco = crossings(time, wave["v(inp)"] - wave["v(inn)"], 0.0, True)
        clock = crossings(time, wave["v(c1)"], where.vdd / 2, True)
        clock = clock[clock > 3e-9]
        good = len(clock) >= 6 and np.all(interval_counts(vco, clock, time[-1]) == 3)
        working.append(good)
    if not working[-1]:
        raise BenchError("the first cell does not divide even at the largest swing")
    # the smallest swing from which every larger one works, as a differential peak-to-peak
    lowest = min(k for k in range(len(amplitudes)) if all(working[k:]))
    figure("min_swing_3p0ghz_vppd", 4 * amplitudes[lowest])


def counts_at(where, frequency, drive=None):
    """Chain stepping through 29, 30 and 31, on the sine stand-in at one frequency or on a given oscillator."""
    label = "vco" if drive else f"{frequency / 1e9:.1f}".replace(".", "p") + "ghz"
    lead = 10e-9 if drive else 0.0
    segment = 4.2 * 31 / frequency
    order = (29, 30, 31)
    starts = [lead + k * segment for k in range(len(order))]
    stop = starts[-1] + segment
    p1 = steps([BITS[n][0] for n in order], starts, where.vdd)
    p0 = steps([BITS[n][1] for n in order], starts, where.vdd)
    body = f"""{support(oscillator=bool(drive))}
{drive or oscillator(frequency)}
{modulus_sources(p0, p1)}
{chain()}
.control
{transient(stop, f"count_{label}.txt")}
.endc"""
    title = "divider chain on the transistor oscillator" if drive else f"divider chain at {frequency / 1e9:.2f} GHz"
    run(where, f"count_{label}", deck(where, title, body))
    wave = waveforms(where.folder / f"count_{label}.txt")
    found = edges(wave, where.vdd)
    if drive:
        settled = found["vco"][found["vco"] > lead]
        if len(settled) < 100:
            raise BenchError("the oscillator did not start")
        frequency = 1 / np.median(np.diff(settled))
        time, differential = wave["time"], wave["v(inp)"] - wave["v(inn)"]
        figure("vco_frequency_ghz", frequency / 1e9)
        figure("vco_swing_vppd", np.ptp(differential[time > lead]))
    period = 1 / frequency
    if drive and len(found["fdiv"]) < 3:
        print(f"# on the transistor oscillator fdiv rose {len(found['fdiv'])} times after start-up", flush=True)
        for n in order:
            figure(f"count_{n}_{label}", -1)
        return None
    counts = interval_counts(found["vco"], found["fdiv"], found["end"])
    chosen = {}
    for n, start in zip(order, starts):
        # judge the intervals that start one whole interval after the change
        first = start + 33 * period if start > lead else lead
        chosen[n] = [k for k in range(len(counts))
                     if found["fdiv"][k] > first and found["fdiv"][k + 1] < start + segment]
        if len(chosen[n]) < 2 and not drive:
            raise BenchError(f"{label}: fewer than two settled intervals for {n}")
    if drive and any(len(chosen[n]) < 2 or np.any(counts[chosen[n]] != n) for n in order):
        # A chain that miscounts on the oscillator gets its counts printed and nothing traced through it.
        print(f"# on the transistor oscillator the chain counted {counts.tolist()}", flush=True)
        for n in order:
            figure(f"count_{n}_{label}", -1)
        return None
    widths = pulse_widths(found["fdiv"], found["fdiv_fall"])
    results = {"width": widths.min()}
    for n, start in zip(order, starts):
        settled = counts[chosen[n]]
        figure(f"count_{n}_{label}", settled[0] if np.all(settled == settled[0]) else -1)
        chosen_n = chosen[n]
        window = (found["fdiv"][chosen_n[0]], found["fdiv"][chosen_n[-1] + 1])
        finals = found["fdiv"][(found["fdiv"] >= window[0]) & (found["fdiv"] <= window[1])]
        delays = traced_delays(finals, [(found["c2"], 0.6e-9), (found["c1"], 0.6e-9), (found["t_fall"], 0.5e-9),
                                        (found["vco"], period)])
        figure(f"delay_{n}_{label}_ns", delays.mean() * 1e9)
        results[n] = delays.mean()
        if n == 30:
            for cell, source in (("cml", "vcml"), ("tspc1", "vtspc1"), ("tspc2", "vtspc2"), ("tspc3", "vtspc3")):
                figure(f"i_{cell}_{label}_ma", mean_current(wave, source, *window) * 1e3)
    arrivals = traced_delays(found["mod1"][found["mod1"] > lead + 2e-9],
                             [(found["c1"], 0.6e-9), (found["t_fall"], 0.5e-9), (found["vco"], period)])
    # modin must arrive between half a cycle and two and a half cycles after the edge at which T falls
    figure(f"modin_arrival_{label}_cycles", arrivals.max() * frequency)
    figure(f"fdiv_width_{label}_ns", widths.min() * 1e9)
    figure(f"delay_spread_{label}_ps", (max(results[n] for n in order) - min(results[n] for n in order)) * 1e12)
    return results


def has_cell(where, name):
    return re.search(rf"(?mi)^\s*\.subckt\s+{name}\s", where.netlist.read_text()) is not None


def sweep_body(where, frequency, runs, stop):
    """One deck whose control block runs each (old, new, change time) with alterparam."""
    vdd = where.vdd
    lines = []
    for name, old, new, change in runs:
        lines += [f"alterparam p1old = {BITS[old][0] * vdd}", f"alterparam p0old = {BITS[old][1] * vdd}",
                  f"alterparam p1new = {BITS[new][0] * vdd}", f"alterparam p0new = {BITS[new][1] * vdd}",
                  f"alterparam tchange = {change:.6g}", "reset", transient(stop, name)]
    return f"""{support()}
{oscillator(frequency)}
.param p0old=0 p1old=0 p0new=0 p1new=0 tchange=1
vp0 p0_drive 0 pwl(0 {{p0old}} {{tchange}} {{p0old}} {{tchange+50p}} {{p0new}})
rp0 p0_drive p0 1k
vp1 p1_drive 0 pwl(0 {{p1old}} {{tchange}} {{p1old}} {{tchange+50p}} {{p1new}})
rp1 p1_drive p1 1k
{chain()}
.control
{chr(10).join(lines)}
.endc"""


def modulus_timing(where):
    """Which interval a change of P sets, and the window around the fdiv edge in which it may not change."""
    frequency = SWEEP_FREQUENCY
    stop_reference = (EDGE_K + 4) * 31 / frequency
    references = [(f"reference_{n}.txt", n, n, 1.0) for n in (29, 30, 31)]
    run(where, "reference", deck(where, "divider chain with P held", sweep_body(where, frequency, references,
                                                                                stop_reference)))
    edge_k = {}
    for name, n, _, _ in references:
        found = edges(waveforms(where.folder / name), where.vdd)
        counts = interval_counts(found["vco"], found["fdiv"], found["end"])
        if len(counts) < EDGE_K + 1 or np.any(counts[:EDGE_K + 1] != n):
            raise BenchError(f"with P held for {n} the chain counted {counts.tolist()}")
        edge_k[n] = found["fdiv"][EDGE_K]

    plans = {f"sweep_{old}_{new}": [(f"sweep_{old}_{new}_{k}.txt", old, new, edge_k[old] + offset)
                                     for k, offset in enumerate(SWEEP_OFFSETS)] for old, new in SWEPT}
    plans["launch"] = [(f"launch_{old}_{new}.txt", old, new, edge_k[old] + LAUNCH) for old, new in STEPPED]
    stop = max(edge_k.values()) + 3 * 31 / frequency + 2e-9
    for name, runs in plans.items():
        run(where, name, deck(where, "divider chain, modulus change sweep", sweep_body(where, frequency, runs, stop)),
            minutes=25)
    plan = [entry for runs in plans.values() for entry in runs]

    reached = {}
    for name, old, new, change in plan:
        found = edges(waveforms(where.folder / name), where.vdd)
        counts = interval_counts(found["vco"], found["fdiv"], found["end"])
        first = first_new_interval(found["fdiv"], counts, change, old, new)
        reached[name] = None if first is None else first - EDGE_K
    setups, holds = [], []
    for old, new in SWEPT:
        results = [reached[f"sweep_{old}_{new}_{k}.txt"] for k in range(len(SWEEP_OFFSETS))]
        print(f"# {old} to {new}: interval reached against fdiv edge k, by change time (ns): "
              + ", ".join(f"{offset * 1e9:g}:{'wrong' if value is None else value}"
                          for offset, value in zip(SWEEP_OFFSETS, results)), flush=True)
        setup, hold = change_window(SWEEP_OFFSETS, results)
        figure(f"p_latest_{old}_{new}_ns", setup * 1e9)
        figure(f"p_earliest_{old}_{new}_ns", hold * 1e9)
        setups.append(setup)
        holds.append(hold)
        figure(f"p_launch_interval_{old}_{new}", -1 if results[0] is None else results[0])
    for old, new in STEPPED:
        value = reached[f"launch_{old}_{new}.txt"]
        figure(f"p_launch_interval_{old}_{new}", -1 if value is None else value)
    figure("p_latest_ns", min(setups) * 1e9)
    figure("p_earliest_ns", max(holds) * 1e9)


def body():
    where = corner()
    cml_alone(where)
    smallest_swing(where)
    for frequency in COUNT_FREQUENCIES:
        counts_at(where, frequency)
    modulus_timing(where)
    if has_cell(where, "vco") and has_cell(where, "coil"):
        counts_at(where, SWEEP_FREQUENCY, transistor_oscillator(where.vdd))
    else:
        print("# no transistor oscillator in the netlist, so the chain ran on the sine stand-in only", flush=True)
    figure("cpu_minutes", pllbench.child_cpu_minutes())


if __name__ == "__main__":
    pllbench.main(body)
