"""Two-run fallback for the closed loop: a settling run on the behavioural oscillator and divider fitted at
this corner, and ten reference cycles on transistors alone, started in lock."""

import contextlib
import io
import re
import sys
import time
from dataclasses import dataclass

import numpy as np

import agreement
import detector
import detector_edges as edges
import divider as divider_bench
import loop
import pllbench as pb
import pump as pump_bench
import vco as vco_bench

sys.path.insert(0, str(pb.ROOT))
from behavioural import fit, measure  # noqa: E402
from model.parameters import Parameters  # noqa: E402

BANDS = 4
GRID_POINTS = 5

# The behavioural oscillator integrates its phase, which trap does exactly at any step, so the
# settling run takes 20 ps steps where the transistor loop needs 6.8 ps. Over the first eleven
# cycles at tt its detector errors stayed within 1.1 ps of a 6.8 ps run. A 30 ps step showed no
# gain: at ss_hot it took 675 CPU s for 81,000 points, where a later 20 ps run took 496 s for 89,000.
SETTLE_STEP = 20e-12

# The chain reads a P change 5 ns before edge k into the interval that starts at k (loop.MODULUS_LEAD),
# and the behavioural divider latches P 3.5 cycles into each interval with sample = 4, which matches it.
DIVIDER_SAMPLE = 4

# The held run moves the reference by these amounts from a zero detector error, two cycles at zero
# first, with vctrl held at the settling run's start. The offsets cover the settling run's errors
# and put five points within 30 ps of zero, where the zero-charge point lies.
HELD_PLAN = (0.0, 0.0, -90e-12, -30e-12, 10e-12, -10e-12, 30e-12, -60e-12, 0.0)
HELD_SETTLE = 2

# transistor check
CHECK_CYCLES = 10

# The reference moves 130 ps earlier from the sixth cycle on, so one run shows the correction for
# both signs of error. The zero-charge point with the loop's own edges lay at +9.5 ps at ff_cold,
# +13.6 ps at tt and +25.2 ps at ss_hot. The oscillator still drifts up through the check, so the
# errors fall through the first five cycles and rise through the last five, by up to 18.5 ps at
# ss_hot (70 to 51.5 ps). From +80 ps the first five stay over 30 ps above a point at +25 ps, and
# the last five start near -55 ps, 40 ps below one at zero after their rise.
FIRST_ERROR = 80e-12
FLIP_CYCLE = 5
FLIP = -130e-12
PROBE_TOLERANCE = 0.5e-12

# The check needs the quiet loop on the channel within 400 kHz only, a phase ramp of 1.4 ps a
# reference cycle, and it takes at least one warm restart, since the first run after the power-up
# still drifts. The oscillator's gate bias ladder (about 100 kohm and 1 pF a node) keeps moving for
# a few hundred ns once the tank swings, 15 to 27 MHz/us at ff_cold and 20 to 37 MHz/us at ss_hot,
# so the preset aims at the frequency that the run's trend gives for the middle of the check,
# about 60 ns after its start.
PRESET_STEPS = 8
PRESET_TOLERANCE = 4e-4
PRESET_AHEAD = 60e-9

# P is read this long before the divider edge that starts the interval it sets
P_READ = 1e-9

# A divider edge moves against its oscillator edge only by the chain's delay change between two moduli,
# which its bench holds under 5 ps at every corner; a wrong count moves it by a whole period.
EDGE_TOLERANCE = 10e-12

# Cycles whose detector error lies within this of the zero-charge point are not judged for sign.
# That point is where a line fitted to the check's own net charge against error crosses zero,
# since with the loop's own edges it sits well off the pump bench's.
DEAD_BAND = 20e-12
JUDGED_SHARE = 0.5

# vctrl is judged by its step across each comparison rather than over whole cycles, because the
# filter's C2 and C1 share charge through R for tens of ns after the preset and can move vctrl
# either way between pulses. Pulses end within a nanosecond of the reference edge.
PULSE_BEFORE = 1e-9
PULSE_AFTER = 2e-9


class CheckError(pb.BenchError):
    pass


# measurements

def _finite(values, what):
    values = np.asarray(values, float)
    if values.ndim != 1 or len(values) == 0:
        raise CheckError(f"no {what}")
    if not np.all(np.isfinite(values)):
        raise CheckError(f"{what} hold a value that is not finite")
    return values


def moduli(divider_edges, time, p0, p1, level, read=P_READ):
    """The modulus that the logic set for each interval between divider edges, N = 28 + 2*p1 + p0.

    The interval that starts at edge k takes the P that stood read before edge k (the run's first
    value where that is before the run).
    """
    edges = _finite(divider_edges, "divider edges")
    time, p0, p1 = (_finite(values, "P samples") for values in (time, p0, p1))
    if not (time.shape == p0.shape == p1.shape) or np.any(np.diff(time) <= 0):
        raise CheckError("P needs matching, increasing samples")
    if len(edges) < 2 or np.any(np.diff(edges) <= 0) or edges[-1] > time[-1]:
        raise CheckError("the divider edges must increase and lie inside the record")
    when = np.maximum(edges[:-1] - read, time[0])
    bits = [np.interp(when, time, values) for values in (p0, p1)]
    near = [np.abs(value - level) < 0.25 * level for value in bits]
    if np.any(near[0] | near[1]):
        raise CheckError("P is between levels where an interval reads it")
    return 28 + 2 * (bits[1] > level).astype(int) + (bits[0] > level).astype(int)


def counts_ok(cycles, excess, expected, tolerance=EDGE_TOLERANCE):
    """Each interval holds its modulus of oscillator cycles, and its length differs from those cycles by
    under tolerance. Returns the verdict and the worst excess."""
    cycles, excess, expected = (_finite(values, "interval figures") for values in (cycles, excess, expected))
    if not (cycles.shape == excess.shape == expected.shape):
        raise CheckError("counts, excess and moduli differ in length")
    if np.any(cycles != np.round(cycles)) or not np.all(np.isin(expected, (29, 30, 31))):
        raise CheckError("counts must be whole and moduli 29, 30 or 31")
    worst = float(excess[np.argmax(np.abs(excess))])
    return bool(np.all(cycles == expected) and abs(worst) <= tolerance), worst


def zero_charge(errors, charges):
    """Detector error (s) at which the line fitted to net charge against error crosses zero."""
    errors, charges = _finite(errors, "detector errors"), _finite(charges, "charges")
    if errors.shape != charges.shape or len(errors) < 2 or np.ptp(errors) == 0:
        raise CheckError("a zero-charge point needs one charge a cycle and errors that differ")
    slope, offset = np.polyfit(errors, charges, 1)
    if slope == 0:
        raise CheckError("the net charge does not change with the error")
    return float(-offset / slope)


def sign_ok(errors, charges, steps, dead_band=DEAD_BAND, share=JUDGED_SHARE):
    """The correction has the right sign: every cycle whose error is outside the dead band around
    the zero-charge point gets net pump charge, and a step of vctrl across its pump pulse, of the
    opposite sign to its error from that point (divider early, positive error, takes charge off
    vctrl), and judged cycles lie on both sides of it. errors, charges and steps are in s, C and V,
    one a cycle."""
    errors, charges, steps = (_finite(errors, "detector errors"), _finite(charges, "charges"),
                              _finite(steps, "vctrl steps"))
    if not (errors.shape == charges.shape == steps.shape):
        raise CheckError("one charge and one vctrl step are needed for each detector error")
    offsets = errors - zero_charge(errors, charges)
    judged = np.abs(offsets) > dead_band
    if np.count_nonzero(judged) < share * len(errors):
        raise CheckError(f"only {np.count_nonzero(judged)} of {len(errors)} cycles lie outside the dead band")
    against = -np.sign(offsets[judged])
    both = np.any(against > 0) and np.any(against < 0)
    return bool(both and np.all(np.sign(charges[judged]) == against) and np.all(np.sign(steps[judged]) == against))


def pulse_steps(time, vctrl, edges, before=PULSE_BEFORE, after=PULSE_AFTER):
    """vctrl's change across each comparison, from before each reference edge to after it."""
    time, vctrl, edges = (_finite(values, what) for values, what in ((time, "times"), (vctrl, "vctrl"), (edges, "edges")))
    if time.shape != vctrl.shape or np.any(np.diff(time) <= 0):
        raise CheckError("vctrl needs matching, increasing samples")
    if edges[0] - before < time[0] or edges[-1] + after > time[-1]:
        raise CheckError("a comparison lies outside the record")
    return np.interp(edges + after, time, vctrl) - np.interp(edges - before, time, vctrl)


# fit

def tuning_table(where, vhold):
    """Each band's frequency in GHz and settled differential swing in V on a grid over the control
    range, from fresh oscillator bench runs.

    Every band is run up to the first grid point at or above vhold, which is all that the band
    search's rule reads from it, and only the band that the rule picks runs over the whole grid.
    """
    grid = np.linspace(loop.CONTROL_LOW, where.vdd - loop.CONTROL_HEADROOM, GRID_POINTS)
    if not grid[0] <= vhold <= grid[-1]:
        raise pb.BenchError(f"vhold {vhold:.4f} V lies outside the tuning grid")
    reach = max(2, int(np.searchsorted(grid, vhold)) + 1)
    points = {band: [vco_bench.measure(where, band, vctrl) for vctrl in grid[:reach]] for band in range(BANDS)}
    at_hold = [np.interp(vhold, grid[:reach], [point.frequency_ghz for point in points[band]]) for band in range(BANDS)]
    below = [band for band in range(BANDS) if at_hold[band] <= loop.target_ghz()]
    if not below:
        raise pb.BenchError(f"no band is at or below {loop.target_ghz():.4f} GHz at vhold")
    points[below[-1]] += [vco_bench.measure(where, below[-1], vctrl) for vctrl in grid[reach:]]
    table = {band: (grid[:len(row)], np.array([point.frequency_ghz for point in row])) for band, row in points.items()}
    swings = {band: np.array([point.swing_vppd for point in row]) for band, row in points.items()}
    return table, swings


def swing_at(table, swings, band, vctrl):
    """The oscillator's differential swing in V at band and vctrl, along the band's grid."""
    grid = np.asarray(table[band][0], float)
    values = np.asarray(swings[band], float)
    if values.shape != grid.shape or not np.all(values > 0) or not grid[0] <= vctrl <= grid[-1]:
        raise pb.BenchError(f"no swing of band {band} at {vctrl:.4f} V")
    return float(np.interp(vctrl, grid, values))


def stand_in_swing(where, table, swings):
    """The tank stand-in's swing as the model bench takes it, from the tuning table's own run of that point."""
    band, low = edges.SWING_BAND, vco_bench.control_range(where.vdd)[0]
    grid = np.asarray(table[band][0], float)
    if not len(grid) or abs(grid[0] - low) > 1e-9:
        raise pb.BenchError(f"the tuning table has no run of band {band} at {low:.3f} V")
    return float(swings[band][0])


def divider_fit(where, frequency):
    """The chain's delay for 29, 30 and 31 and its pulse width in cycles, from a fresh divider run."""
    with contextlib.redirect_stdout(io.StringIO()):
        chain = divider_bench.counts_at(where, frequency)
    delays = [chain[n] for n in (29, 30, 31)]
    return delays, max(1, int(round(chain["width"] * frequency)))


def fitted_cells(where, table, delays, width, swing=None, load=None):
    """The behavioural cells' include. Without a table, swing and load the oscillator keeps its
    nominal ones, which serves only to read vhold, since none of them reaches the bias cell."""
    settings = {name: value for name, value in (("swing", swing), ("cvctrl", load)) if value is not None}
    values, residuals = fit.parameters(table, delay=delays, width=width, sample=DIVIDER_SAMPLE, **settings)
    path = where.folder / "fitted.param"
    path.write_text(fit.include(values, f"the oscillator and divider runs at {where.name}", residuals))
    return values, path


def read_vhold(where, logic, top):
    """vhold at the operating point of the behavioural deck."""
    pb.run(where, "vhold", vhold_deck(loop.top_deck(where, logic, 0, 0, "vhold.raw", "", top=top, save="names")), minutes=10)
    vhold = float(pb.rawfile(where.folder / "vhold.raw")["v(xpll.vhold)"][0])
    if not loop.CONTROL_LOW / 2 < vhold < where.vdd - loop.CONTROL_HEADROOM:
        raise pb.BenchError(f"vhold reads {vhold:.4f} V at the operating point, outside the control range")
    return vhold


def channel_point(table, vhold, where):
    """Band and vctrl by the band search's rule, and the band's mean slope in GHz/V."""
    hertz = {band: (np.asarray(vctrl), np.asarray(ghz) * 1e9) for band, (vctrl, ghz) in table.items()}
    model = Parameters(tuning=hertz, vhold=vhold, control_low=loop.CONTROL_LOW,
                       control_high=where.vdd - loop.CONTROL_HEADROOM)
    try:
        band, vctrl = model.operating_point(loop.target_ghz() * 10)
    except ValueError as error:
        raise pb.BenchError(f"no operating point: {error}") from None
    grid, ghz = table[band]
    return band, vctrl, float(np.polyfit(grid, ghz, 1)[0])


def behavioural_vctrl(values, band, target_ghz):
    """vctrl at which the fitted curve meets the target, by bisection over the band's span."""
    low, high = values[f"vco_band{band}_low"], values[f"vco_band{band}_high"]
    if not fit.frequency_ghz(values, band, low) <= target_ghz <= fit.frequency_ghz(values, band, high):
        raise pb.BenchError(f"band {band}'s fit does not reach {target_ghz:.4f} GHz")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if fit.frequency_ghz(values, band, middle) < target_ghz else (low, middle)
    return (low + high) / 2


# decks

def behavioural_top(text, params):
    """pll_top with the oscillator, its coils and the divider chain replaced by the behavioural cells."""
    lines, found = [], set()
    for line in text.split("\n"):
        words = line.split()
        name = words[0] if words else ""
        if name in ("xcoilp", "xcoiln", "cw_clk4"):
            found.add(name)
            continue
        if name == "xvco" and words[-1] == "vco":
            found.add(name)
            lines.append(" ".join(words[:-1] + ["vco_behavioural"]))
            continue
        if name in ("xdiv0", "xdiv1", "xdiv2", "xdiv3"):
            found.add(name)
            if name == "xdiv0":
                lines += ["xdiv vdd vss outp outn p0 p1 fdiv divider_behavioural",
                          "* ib_div ends in div_cml's own mirror diode",
                          "xldiv ib_div ib_div vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ div_cml's xnbias size"]
            continue
        lines.append(line)
    missing = {"xcoilp", "xcoiln", "cw_clk4", "xvco", "xdiv0", "xdiv1", "xdiv2", "xdiv3"} - found
    if missing:
        raise pb.BenchError(f"pll_top lacks {', '.join(sorted(missing))}, so the behavioural cells can't stand in")
    cells = pb.ROOT / "behavioural"
    head = [f'.include "{params}"', f'.include "{cells / "vco.spice"}"', f'.include "{cells / "divider.spice"}"']
    return "\n".join(head + lines)


def probed_top(text):
    """pll_top with a 0 V ammeter between the pump's output and vctrl."""
    pump = next((line for line in text.split("\n") if line.startswith("xcp ")), "")
    words = pump.split()
    if len(words) < 8 or words[7] != "vctrl":
        raise pb.BenchError("pll_top's pump line does not end its outputs on vctrl")
    probed = " ".join(words[:7] + ["pump_out"] + words[8:])
    return text.replace(pump, probed + "\nvprobe pump_out vctrl 0")


def with_step(deck, step):
    """The deck with step (s) as its transient's print and maximum step."""
    runs = re.findall(r"(?m)^\.tran (\S+) (\S+) (\S+) (\S+)$", deck)
    if len(runs) != 1 or runs[0][0] != runs[0][3]:
        raise pb.BenchError("the loop deck does not hold one .tran with its maximum step")
    old = " ".join(runs[0])
    return deck.replace(f".tran {old}", f".tran {step:.4g} {runs[0][1]} {runs[0][2]} {step:.4g}")


def with_vectors(deck, extra):
    """The deck recording extra vectors beside its own."""
    saves = re.findall(r"(?m)^\.save (.*)$", deck)
    if len(saves) != 1 or len(re.findall(rf"(?m)^wrdata \S+ {re.escape(saves[0])}$", deck)) != 1:
        raise pb.BenchError("the loop deck does not hold one .save and its wrdata")
    return deck.replace(saves[0], f"{saves[0]} {extra}")


def preset(where, logic, band, vctrl, slope):
    """The quiet loop's state near the channel as a start for the check, with its vctrl and the
    frequency that it will reach in the middle of the check.

    The first step powers the quiet loop up from rest. Each later one runs it on from where the last
    one ended and moves vctrl along the band's mean slope, as loop.settle_vctrl does, but stops at
    the check's looser tolerance.
    """
    top = loop.quiet_top(where)
    nodes = loop.loop_nodes(where, logic, band, top)
    state, points, expected = {}, [], None
    for step in range(PRESET_STEPS):
        wave, tank = loop.quiet_run(where, logic, band, top, f"preset{step}", state, vctrl, loop.PRESET_RUN, nodes)
        frequency, drift = loop.tank_trend(tank["time"], tank["tank"], loop.PRESET_SETTLE, loop.PRESET_RUN)
        state, when = loop.restart_state(wave, nodes, where.vdd / 2)
        ahead = (frequency + drift * (when - loop.PRESET_RUN + PRESET_AHEAD)) / 1e9
        points.append((round(vctrl, 5), round(ahead, 6)))
        print(f"preset{step}: vctrl {vctrl:.5f} V, {frequency / 1e9:.6f} GHz at the end, drifting {drift * 1e-9:.0f} kHz/us, "
              f"{ahead:.6f} GHz in the middle of a check from here", flush=True)
        if step > 0 and abs(ahead - loop.target_ghz()) < PRESET_TOLERANCE:
            return vctrl, ahead, loop.snapshot(wave, nodes, where.vdd / 2)

        vctrl, expected = aim(vctrl, ahead, drift, slope, None if expected is None else ahead - expected)
        if not loop.CONTROL_LOW < vctrl < where.vdd - loop.CONTROL_HEADROOM:
            raise pb.BenchError(f"the preset left the control range at {vctrl:.3f} V")
    raise pb.BenchError(f"the preset did not reach {loop.target_ghz():.5f} GHz in {PRESET_STEPS} steps: {points}")


def aim(vctrl, ahead, drift, slope, miss=None):
    """The next preset run's vctrl, and the frequency in GHz that a straight extrapolation expects its
    check to see.

    The next run drifts on for its own length before its check would start. The drift after the
    power-up dies away over a few hundred ns, so the straight extrapolation lands high by about the
    same amount run after run, and the last run's miss against it is added. slope is the band's gain
    in GHz/V and drift in Hz/s.
    """
    straight = ahead + drift * loop.PRESET_RUN / 1e9
    move = float(np.clip((loop.target_ghz() - straight - (miss or 0.0)) / slope, -loop.PRESET_MOVE, loop.PRESET_MOVE))
    return vctrl + move, straight + slope * move


def vhold_deck(deck):
    """The loop deck that names its nodes, solving the operating point in place of one step from
    zero, since vhold is read from it."""
    step = re.search(r"(?m)^\.tran \S+ \S+ uic\n\.control\nrun$", deck)
    if step is None:
        raise pb.BenchError("the loop deck that names its nodes has no one-step transient to replace")
    return deck[:step.start()] + ".control\nop" + deck[step.end():]


def reset_detector(card):
    """The .ic card with the detector's flip-flops held in reset at the operating point.

    With the reference high and the divider low, the operating point may leave a detector flip-flop
    set, which then drives the pump for the 10 ns before the first comparison. Holding reset_n low
    through the operating point clears both, as the chip's own start does.
    """
    if not card.startswith(".ic "):
        raise pb.BenchError("the start is not an .ic card")
    if "v(xpll.xpfd.reset_n)=" in card:
        return card
    return card + "\n+ v(xpll.xpfd.reset_n)=0"


def first_edge(where, logic, band, start, top, step=None):
    """The divider's first edge in a short run with the reference held high, refusing a start at which the
    detector drives the pump on its own before the first comparison."""
    deck = loop.top_deck(where, logic, band, 15e-9, "first.txt", start, top=top)
    loop.run(where, "first", deck if step is None else with_step(deck, step), 15e-9)
    wave = pb.waveforms(where.folder / "first.txt")
    edges = pb.crossings(wave["time"], wave[loop.DIVIDER_AT_DETECTOR], where.vdd / 2, rising=True)
    if len(edges) == 0:
        raise pb.BenchError("the divider gave no edge in the first 15 ns")
    before = wave["time"] < edges[0]
    on = [np.trapezoid((wave[name][before] > where.vdd / 2).astype(float), wave["time"][before])
          for name in ("v(xpll.up)", "v(xpll.dn)")]
    if abs(on[0] - on[1]) > 0.3e-9:
        raise pb.BenchError(f"the detector drives the pump for {abs(on[0] - on[1]) * 1e9:.2f} ns net before the first comparison")
    return float(edges[0])


def place_reference(where, logic, band, start, top, first, error, dtc, name, step=None):
    """Reference edges whose first detector error is error (s), found in short runs through the first comparison."""
    gain, lsb, delay0 = dtc
    code = loop.code_of(gain, (loop.CONTENT + loop.FRAC) % 65536)
    rise = first + error - (delay0 + code * lsb) - loop.EDGE / 2
    fall = rise - loop.REFERENCE_LOW
    if fall < 0.5e-9:
        raise pb.BenchError(f"the divider's first edge at {first * 1e9:.2f} ns leaves no room for the reference")
    for attempt in range(loop.PROBE_STEPS):
        probe = f"{name}_probe{attempt}"
        deck = loop.top_deck(where, logic, band, first + 1e-9, f"{probe}.txt", start, top=top, fall=fall, rise=rise)
        loop.run(where, probe, deck if step is None else with_step(deck, step), first + 1e-9)
        wave = pb.waveforms(where.folder / f"{probe}.txt")
        reference = pb.crossings(wave["time"], wave["v(xpll.dref)"], where.vdd / 2, rising=True)
        reference = reference[reference > rise]
        divider = pb.crossings(wave["time"], wave[loop.DIVIDER_AT_DETECTOR], where.vdd / 2, rising=True)
        if len(reference) == 0 or len(divider) == 0:
            raise pb.BenchError(f"{probe}: no edge at the detector")
        miss = (reference[0] - divider[0]) - error
        if abs(miss) < PROBE_TOLERANCE:
            break
        rise, fall = rise - miss, fall - miss
    return fall, rise


def edges_of(wave, level, rise, first):
    reference = pb.crossings(wave["time"], wave["v(xpll.dref)"], level, rising=True)
    divider = pb.crossings(wave["time"], wave[loop.DIVIDER_AT_DETECTOR], level, rising=True)
    return reference[reference > rise], divider[divider > first - loop.PERIOD / 2]


# runs

@dataclass
class Settling:
    vctrl: float
    errors: np.ndarray  # ps
    verdict: detector.Lock
    offset_hz: float  # the oscillator's offset from the channel at the first comparison
    start: str
    fall: float
    rise: float
    lock_flag: bool = False


def settling_run(where, logic, band, values, top, dtc):
    """The behavioural loop from the channel's operating point, reference advanced by loop.STEP."""
    vctrl = behavioural_vctrl(values, band, loop.target_ghz())
    start = reset_detector(f".ic v(xpll.vctrl)={vctrl:.9g} v(xpll.xlpf.zero)={vctrl:.9g}")

    first = first_edge(where, logic, band, start, top, SETTLE_STEP)
    fall, rise = place_reference(where, logic, band, start, top, first, -loop.STEP, dtc, "settle", SETTLE_STEP)
    deck = loop.top_deck(where, logic, band, rise + loop.RUN, "settle.txt", start, top=top, fall=fall, rise=rise)
    deck = with_vectors(deck, "v(xpll.xvco.frequency)")
    pb.run(where, "settle", with_step(deck, SETTLE_STEP), minutes=40)
    wave = pb.waveforms(where.folder / "settle.txt")
    reference, divider = edges_of(wave, where.vdd / 2, rise, first)
    errors = detector.errors_ps(reference, divider[: len(reference) + 1], loop.PERIOD)
    np.savetxt(where.folder / "settle_errors.txt", errors,
               header="settling run (behavioural oscillator and divider): detector error per reference cycle, ps (positive: divider early)")
    offset = agreement.start_offset(wave["time"], wave["v(xpll.xvco.frequency)"] * 1e9, reference[0], loop.target_ghz() * 1e9)
    flag, lowest = loop.lock_flag(wave["time"], wave["v(lock)"], reference[len(errors) - detector.WINDOW],
                                  reference[len(errors) - 1], where.vdd / 2)
    print(f"# settle: lock flag over the judged cycles {'high' if flag else 'low'} (lowest {lowest:.3f} V)", flush=True)
    return Settling(vctrl, errors, detector.judge(errors), offset, start, fall, rise, flag)


def held_top(text, vctrl):
    """pll_top with the pump's output through a 0 V ammeter onto vctrl, which a source holds at vctrl (V)."""
    probed = probed_top(text)
    return probed.replace("\nvprobe pump_out vctrl 0", f"\nvprobe pump_out vctrl 0\nvheld vctrl vss {vctrl:.9g}", 1)


def shifted_reference(deck, fall, rise, shifts):
    """The deck with rising reference edge k (from 0) moved by shifts[k] and its next falling edge with it,
    each edge as loop.reference_source makes it."""
    lines = [line for line in deck.split("\n") if line.startswith("vref ref_source 0 pulse(")]
    if len(lines) != 1:
        raise pb.BenchError("the loop deck does not hold one pulsed reference")
    points = [(0.0, "{vdd}"), (fall, "{vdd}"), (fall + loop.EDGE, "0")]
    for k, shift in enumerate(shifts):
        up = rise + k * loop.PERIOD + shift
        down = fall + (k + 1) * loop.PERIOD + shift
        points += [(up, "0"), (up + loop.EDGE, "{vdd}"), (down, "{vdd}"), (down + loop.EDGE, "0")]
    times = [point[0] for point in points]
    if np.any(np.diff(times) <= 0):
        raise pb.BenchError("the shifted reference's edges overlap")
    text = " ".join(f"{when:.6e} {level}" for when, level in points)
    return deck.replace(lines[0], f"vref ref_source 0 pwl({text})")


def held_run(where, logic, band, top_text, start, fall, rise, vctrl, name, step=None):
    """The loop deck with vctrl held, from a start whose reference edges at (fall, rise) give a zero
    detector error, the reference moved by HELD_PLAN. Returns each cycle's detector error, net pump
    charge and UP and DN widths (s, C, s, s), the settling cycles left out."""
    top = where.folder / f"pll_top_{name}.spice"
    top.write_text(held_top(top_text, vctrl))
    stop = rise + len(HELD_PLAN) * loop.PERIOD + 1e-9
    deck = loop.top_deck(where, logic, band, stop, f"{name}.txt", start, top=top, fall=fall, rise=rise)
    deck = shifted_reference(with_vectors(deck, "i(v.xpll.vprobe)"), fall, rise, HELD_PLAN)
    loop.check_operating_point(name, pb.run(where, name, deck if step is None else with_step(deck, step), minutes=20))
    wave = pb.waveforms(where.folder / f"{name}.txt")
    level = where.vdd / 2
    reference = pb.crossings(wave["time"], wave["v(xpll.dref)"], level, rising=True)
    reference = reference[reference > rise][:len(HELD_PLAN)]
    divider = pb.crossings(wave["time"], wave[loop.DIVIDER_AT_DETECTOR], level, rising=True)
    if len(reference) != len(HELD_PLAN):
        raise pb.BenchError(f"{name}: {len(reference)} reference edges, not {len(HELD_PLAN)}")
    errors = detector.errors_ps(reference, divider, loop.PERIOD) * 1e-12
    # The settling cycles are left out before the pulses are read, since the detector may leave its
    # operating point with UP and DN on together once.
    bounds = np.append(reference - loop.PERIOD / 2, reference[-1] + loop.PERIOD / 2)[HELD_SETTLE:]
    charges = pump_bench.charges(wave["time"], wave["i(v.xpll.vprobe)"], bounds)
    bench = agreement.model_bench()
    up, down = [bench.cycle_widths(bench.high_pulses(wave["time"], wave[vector], level), bounds)
                for vector in ("v(xpll.up)", "v(xpll.dn)")]
    errors = errors[HELD_SETTLE:]
    print(f"# {name}: vctrl held at {vctrl:.4f} V, errors {np.round(errors * 1e12, 2).tolist()} ps, "
          f"net charge {np.round(charges * 1e15, 3).tolist()} fC", flush=True)
    return errors, charges, up, down


def stepped_reference(deck, fall, rise, cycles, flip_cycle, flip):
    """The deck with its reference moved by flip from rising edge flip_cycle on (edges counted from 0),
    each edge as loop.reference_source makes it."""
    lines = [line for line in deck.split("\n") if line.startswith("vref ref_source 0 pulse(")]
    if len(lines) != 1:
        raise pb.BenchError("the loop deck does not hold one pulsed reference")
    points = [(0.0, "{vdd}"), (fall, "{vdd}"), (fall + loop.EDGE, "0")]
    for k in range(cycles + 1):
        shift = flip if k >= flip_cycle else 0.0
        up = rise + k * loop.PERIOD + shift
        down = fall + (k + 1) * loop.PERIOD + shift
        points += [(up, "0"), (up + loop.EDGE, "{vdd}"), (down, "{vdd}"), (down + loop.EDGE, "0")]
    times = [point[0] for point in points]
    if np.any(np.diff(times) <= 0):
        raise pb.BenchError("the stepped reference's edges overlap")
    text = " ".join(f"{when:.6e} {level}" for when, level in points)
    return deck.replace(lines[0], f"vref ref_source 0 pwl({text})")


def check_run(where, logic, band, start, first, dtc, delay, name="check"):
    """Ten reference cycles on transistors from the quiet loop's preset, the first detector error set to
    FIRST_ERROR and the reference moved by FLIP halfway. Returns count_ok, sign_ok, the first error, the
    zero-charge point (s) and the supply power (W)."""
    top = where.folder / "pll_top_probed.spice"
    top.write_text(probed_top((pb.ROOT / "analog" / "pll_top.spice").read_text()))
    fall, rise = place_reference(where, logic, band, start, top, first, FIRST_ERROR, dtc, name)
    stop = rise + CHECK_CYCLES * loop.PERIOD + 1e-9
    deck = loop.top_deck(where, logic, band, stop, f"{name}.txt", start, top=top, fall=fall, rise=rise)
    deck = stepped_reference(with_vectors(deck, "i(v.xpll.vprobe) v(p0) v(p1)"), fall, rise, CHECK_CYCLES, FLIP_CYCLE, FLIP)
    loop.run(where, name, deck, stop)
    wave = pb.waveforms(where.folder / f"{name}.txt")
    level = where.vdd / 2
    reference, divider = edges_of(wave, level, rise, first)
    reference = reference[:CHECK_CYCLES]
    if len(reference) < CHECK_CYCLES:
        raise pb.BenchError(f"{name}: {len(reference)} reference edges, not {CHECK_CYCLES}")
    errors = detector.errors_ps(reference, divider, loop.PERIOD) * 1e-12
    bounds = np.append(reference - loop.PERIOD / 2, reference[-1] + loop.PERIOD / 2)
    charges = pump_bench.charges(wave["time"], wave["i(v.xpll.vprobe)"], bounds)
    steps = pulse_steps(wave["time"], wave["v(xpll.vctrl)"], reference)
    zero = zero_charge(errors, charges)

    differential = wave["v(xpll.outp)"] - wave["v(xpll.outn)"]
    late = wave["time"] > first - loop.PERIOD / 2
    rows = measure.divider_intervals(wave["time"][late], differential[late], wave["v(fdiv)"][late], level, delay)
    if len(divider) != len(rows) + 1:
        raise pb.BenchError(f"{name}: the divider edges and their intervals disagree")
    expected = moduli(divider, wave["time"], wave["v(p0)"], wave["v(p1)"], level)
    counts, worst = counts_ok([row[1] for row in rows], [row[2] for row in rows], expected)
    print(f"# {name}: errors {np.round(errors * 1e12, 2).tolist()} ps, net charge {np.round(charges * 1e15, 3).tolist()} fC, "
          f"zero charge at {zero * 1e12:+.1f} ps, vctrl steps {np.round(steps * 1e6, 1).tolist()} uV, "
          f"counts {[row[1] for row in rows]} for moduli {expected.tolist()}, worst edge excess {worst * 1e12:.2f} ps", flush=True)
    signs = sign_ok(errors, charges, steps)
    flag, lowest = loop.lock_flag(wave["time"], wave["v(lock)"], reference[0], reference[-1], level)
    print(f"# {name}: lock flag {'high' if flag else 'low'} through the check (lowest {lowest:.3f} V)", flush=True)
    pb.figure("check_lock_flag", int(flag))
    window = (wave["time"] > reference[0]) & (wave["time"] <= reference[-1])
    power = -np.trapezoid(wave["i(vdd)"][window], wave["time"][window]) / np.ptp(wave["time"][window]) * where.vdd
    return counts, signs, errors[0], zero, power


def main():
    where = pb.corner()
    started = time.process_time()

    def cpu():
        return (time.process_time() - started) / 60 + pb.child_cpu_minutes()

    # fit
    delays, width = divider_fit(where, loop.target_ghz() * 1e9)
    gain, lsb, delay0 = loop.gain_codes(where, 1e-9 / loop.target_ghz())
    dtc = (gain, lsb, delay0)
    logic = loop.compile_logic(where.folder, gain)
    values, params = fitted_cells(where, None, delays, width)
    top = where.folder / "pll_top_behavioural.spice"
    top.write_text(behavioural_top((pb.ROOT / "analog" / "pll_top.spice").read_text(), params))
    vhold = read_vhold(where, logic, top)
    table, swings = tuning_table(where, vhold)

    # The oscillator's swing and its load on vctrl are taken at the channel's band and vctrl, and
    # vhold is read again with the fitted cells.
    band, vctrl, _ = channel_point(table, vhold, where)
    swing = swing_at(table, swings, band, vctrl)
    load = agreement.model_bench().vctrl_load(where, band, vctrl)
    values, params = fitted_cells(where, table, delays, width, swing, load)
    vhold = read_vhold(where, logic, top)
    if channel_point(table, vhold, where)[0] != band:
        raise pb.BenchError(f"the band moved from {band} when vhold was read with the fitted cells ({vhold:.4f} V)")
    band, vctrl, slope = channel_point(table, vhold, where)
    logic = loop.compile_logic(where.folder, gain, band)
    fit_cpu = cpu()
    print(f"# fit at {where.name}: band {band}, vctrl {vctrl:.4f} V by the band search at vhold {vhold:.4f} V, "
          f"divider delays {', '.join(f'{value * 1e12:.1f}' for value in delays)} ps, width {width} cycles, G {gain}, "
          f"oscillator swing {swing:.3f} Vppd and vctrl load {load * 1e12:.3f} pF at the channel", flush=True)

    # settling run
    settling = settling_run(where, logic, band, values, top, dtc)
    errors, verdict = settling.errors, settling.verdict
    settle_cpu = cpu() - fit_cpu
    print(f"# settle: behavioural oscillator and divider, the rest on transistors, from vctrl {settling.vctrl:.4f} V, "
          f"{len(errors)} reference cycles; per-cycle errors in settle_errors.txt", flush=True)
    pb.figure("band", band)
    pb.figure("fit_cpu_minutes", fit_cpu)
    pb.figure("fit_swing_vppd", swing)
    pb.figure("fit_vctrl_load_pf", load * 1e12)
    pb.figure("fallback_locked", int(verdict.locked))
    pb.figure("lock_flag", int(settling.lock_flag))
    pb.figure("fallback_worst_ps", verdict.worst_ps)
    pb.figure("fallback_slope_ps", verdict.slope_ps)
    pb.figure("fallback_static_offset_ps", float(np.mean(errors[-detector.WINDOW:])))
    pb.figure("fallback_cpu_minutes", settle_cpu)

    # The model that carries the rows, built by the model bench's own measurement functions from block runs at the
    # corner, starts from the settling run's own state (step, frequency offset, band, vctrl, G, the logic's preset). The
    # behavioural oscillator has no slow state of its own, so the model takes its offset at the first comparison
    # and no drift.
    control = (loop.CONTROL_LOW, where.vdd - loop.CONTROL_HEADROOM)
    initial = {"nint": loop.NINT, "frac": loop.FRAC, "band": band, "vctrl": settling.vctrl,
               "offset_hz": settling.offset_hz, "drift": 0.0, "gain": gain, "content": loop.CONTENT,
               "preset": loop.STARTS[logic]}
    stand_in = stand_in_swing(where, table, swings)
    blocks, kvco, curve = agreement.corner_blocks(where, band, settling.vctrl, stand_in, dtc_line=(delay0, lsb))
    tuning = agreement.line_tuning(band, settling.vctrl, kvco, loop.target_ghz() * 1e9, *control)
    parameters = agreement.loop_parameters(
        where, tuning, vhold, control, blocks, load, curve,
        f"the model bench's measurement functions on block runs at {where.name}, {agreement.model_bench().revision()}")
    step_error = agreement.compare(where, parameters, errors * 1e-12, initial, "settle")
    pb.figure("step_error_pct", step_error)
    pb.figure("model_static_offset_ps", parameters.static_offset * 1e12)
    pb.figure("model_threshold_ps", parameters.early_threshold * 1e12)
    model_cpu = cpu() - fit_cpu - settle_cpu
    pb.figure("model_cpu_minutes", model_cpu)

    # transistor check
    settled, frequency, card = preset(where, logic, band, vctrl, slope)
    start = reset_detector(card)
    first = first_edge(where, logic, band, start, True)
    count, sign, first_error, zero, power = check_run(where, logic, band, start, first, dtc, float(np.mean(delays)))
    check_cpu = cpu() - fit_cpu - settle_cpu - model_cpu
    print(f"# check: transistors alone from the quiet loop's preset at vctrl {settled:.4f} V ({frequency:.5f} GHz mid-check), "
          f"{CHECK_CYCLES} reference cycles from a first error of {first_error * 1e12:+.1f} ps, the reference "
          f"moved by {FLIP * 1e12:+.0f} ps from cycle {FLIP_CYCLE + 1}", flush=True)

    pb.figure("count_ok", int(count))
    pb.figure("sign_ok", int(sign))
    pb.figure("check_zero_charge_ps", zero * 1e12)
    pb.figure("check_cpu_minutes", check_cpu)
    pb.figure("locked", int(verdict.locked and settling.lock_flag and count and sign))
    pb.figure("power_mw", power * 1e3)
    pb.figure("cpu_minutes", cpu())


if __name__ == "__main__":
    pb.main(main)
