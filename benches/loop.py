"""Closed loop on transistors: preset at the corner's steady state, reference advanced by 100 ps, judged for lock."""

import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import detector
import dtc as dtc_bench
import pllbench as pb
import pump as pump_bench
import vco as vco_bench

sys.path.insert(0, str(pb.ROOT))
from model import discrete  # noqa: E402
from model.parameters import Parameters  # noqa: E402

ROOT = pb.ROOT
FREF = 100e6
PERIOD = 1 / FREF
NINT = 29
FRAC = 24248  # F/65536 = 0.37, a carry in most of the judged cycles
CHANNEL_VARIABLE = "PLL_CHANNEL"
MODE_VARIABLE = "PLL_LOOP"
CONTENT = 0
STEP = 100e-12
RUN = 1.2e-6
TIME_STEP = "6.8p"  # 50 points an oscillator cycle at 2.937 GHz
KICK = 0.04
CONTROL_LOW = 0.35
CONTROL_HEADROOM = 0.40

# The divider applies a modulus launched on the falling reference edge to the interval after the
# next divider edge, so the logic launches each code with the next update's carry.
MODULUS_LEAD = 1

# band search on the oscillator bench
TUNING_TRIES = 4
KVCO_GUESS = 130e6

# preset search on the quiet loop
PRESET_STEPS = 8
PRESET_FIRST = 50e-9
PRESET_RUN = 40e-9
PRESET_WINDOW = 15e-9
PRESET_TOLERANCE = 5e-5
PRESET_COARSE = 1.5e-4
PRESET_MOVE = 0.05
PRESET_DAMPING = 0.8
DRIFT_RUN = 240e-9
DRIFT_LIMIT = 10e3 / 1e-6
DRIFT_WINDOW = 200e-9
PRESET_SETTLE = 5e-9
PROBE_STEPS = 3

# zero-charge point of the detector and pump at the loop's vctrl
CHARGE_PROBE = 50e-12
CHARGE_SETTLE = 4
CHARGE_SEGMENT = 3
CHARGE_RUNS = 3
CHARGE_TOLERANCE = 0.2e-12

# CPU a simulated microsecond of the whole loop: 42 minutes at tt on a loaded machine, and room for a slow corner
MINUTES_PER_US = 60
MINUTES_SPARE = 2

# When every stepping method fails on the operating point (at ff_cold), ngspice falls back on a
# transient, which ignores .ic, so the run would start from some other state. A short fallback
# fails the run within a minute instead of ten, and check_operating_point stops the bench.
OPERATING_POINT = "optran 1 1 1 10p 5n 0"

# Detector errors are read at the detector's own inputs: dref, and fdiv behind its buffer
DIVIDER_AT_DETECTOR = "v(xpll.fdiv_pfd)"

# The reference starts high and falls once before its first rising edge, because the DTC resets
# on a falling input edge.
REFERENCE_LOW = 5e-9
EDGE = 150e-12

# Starts of the transistor loop. Every stepping method fails on the whole deck's operating point at
# ff_cold, so no run solves it. The first quiet run powers the deck up from rest with the supplies
# ramped, as the chip starts (uic, every node at 0 V), and every later run starts from the whole state
# of an earlier run: every node held by .ic, so that the operating point only places the devices'
# internal body nodes and the coils' inner nodes. A start by uic alone would leave those body nodes
# at 0 V, which .ic can't reach; it stopped the loop deck with a timestep too small within 0.1 ps,
# and moved a lone PMOS's drain by 0.75 V. A coil is a short at the operating point, which sets its
# current to (vdd - v)/R from the held tank voltage. That is the true current only where the coil's
# current peaks and its inductive voltage is zero, so runs restart at such a peak.
POWER_UP = 10e-9
POWER_UP_RUN = 300e-9
POWER_UP_STEP = "50p"
COIL_CURRENT = "i(l.xpll.xcoilp.lcoil)"
HELD_NODES = ("vdd", "vss", "high", "ref_source")
COIL_NODES = ("xpll.xcoilp.", "xpll.xcoiln.")
QUIET_NODES = ("xpll.up_quiet", "xpll.upb_quiet", "xpll.dn_quiet", "xpll.dnb_quiet")
TUNING_NODES = ("xpll.xvco.tunep_", "xpll.xvco.tunen_")


def channel_word(text):
    """NINT and FRAC of a channel written as "29:24248", the default channel when empty."""
    if not text.strip():
        return NINT, FRAC
    match = re.fullmatch(r"\s*(\d+)\s*:\s*(\d+)\s*", text)
    if not match:
        raise pb.BenchError(f"channel {text!r} is not NINT:FRAC")
    whole, fraction = int(match[1]), int(match[2])
    if not (29 <= whole <= 30 and fraction < 65536 and 29.0 <= whole + fraction / 65536 <= 30.2):
        raise pb.BenchError(f"channel {text!r} lies outside N = 29.0 to 30.2")
    return whole, fraction


NINT, FRAC = channel_word(os.environ.get(CHANNEL_VARIABLE, ""))


def target_ghz():
    return (NINT + FRAC / 65536) * FREF / 1e9


def code_of(gain, content):
    return min(1023, max(0, round(gain * (1 - content / 65536))))


def operating_point(where):
    """Band and vctrl by the band search's rule on the oscillator bench, and the band's slope in GHz/V there.

    Every band is read at vhold, and only the chosen band is read further, at points stepped up
    from vhold until the target is bracketed.
    """
    model = Parameters(corner=where.name, control_low=CONTROL_LOW, control_high=where.vdd - CONTROL_HEADROOM)
    target = target_ghz() * 1e9
    for band in range(4):
        model.tuning[band] = (np.array([model.vhold]), np.array([vco_bench.frequency_ghz(where, band, model.vhold) * 1e9]))
    below = [band for band in range(4) if model.tuning[band][1][0] <= target]
    if not below:
        raise pb.BenchError(f"no band is at or below {target_ghz():.4f} GHz at vhold")

    band = below[-1]
    control, hertz = (list(values) for values in model.tuning[band])
    for attempt in range(TUNING_TRIES):
        if hertz[-1] >= target or control[-1] >= model.control_high:
            break
        slope = KVCO_GUESS if len(control) < 2 else max((hertz[-1] - hertz[-2]) / (control[-1] - control[-2]), KVCO_GUESS / 4)
        step = 1.2 * (target - hertz[-1]) / slope + 0.02
        control.append(min(control[-1] + step, model.control_high))
        hertz.append(vco_bench.frequency_ghz(where, band, control[-1]) * 1e9)
    model.tuning[band] = (np.array(control), np.array(hertz))
    try:
        band, vctrl = model.operating_point(NINT + FRAC / 65536)
    except ValueError as error:
        raise pb.BenchError(f"band search: {error}") from None
    slope = np.diff(hertz)[-1] / np.diff(control)[-1] / 1e9 if len(control) > 1 else KVCO_GUESS / 1e9
    if not slope > 0:
        raise pb.BenchError(f"band {band} does not rise with vctrl")
    return band, vctrl, float(slope)


def minutes_for(stop):
    """A CPU limit close to what a loop run of this length needs."""
    return MINUTES_SPARE + MINUTES_PER_US * stop / 1e-6


def gain_codes(where, period):
    """G: oscillator periods in DTC steps, from the DTC's own end points at this corner."""
    low, high = dtc_bench.delay_curve(where, [0, 1023])
    step = (high - low) / 1023
    if step <= 0:
        raise pb.BenchError("the DTC delay does not rise with its code")
    return int(round(period / step)), step, low


@dataclass
class LogicStart:
    band: int
    gain: int
    content: int
    bleed: int
    trim_held: bool


# the start that each compiled logic carries, by its path
STARTS = {}


def logic_start(corner, gain, band):
    """Where the logic would have left the loop: band, G and content as the bench presets the run, and the
    bleed and the trim's hold from the model's steady state on the corner's nominal set. The bench's
    own detector and pump figures come only after the first loop run, so the nominal set stands in."""
    try:
        steady = discrete.steady_state(discrete.nominal(corner), NINT, FRAC, gain=gain)
    except discrete.ModelError as error:
        raise pb.BenchError(f"the model gives no steady state of the logic at {corner}: {error}") from None
    return LogicStart(int(band), int(gain), CONTENT, int(steady.bleed), bool(steady.trim_held))


def compile_logic(folder, gain, band=0):
    """The whole logic for this channel, started in lock, built for ngspice's d_cosim."""
    corner = pb.corner().name
    start = logic_start(corner, gain, band)
    out = folder / f"logic_band{band}.vvp"
    command = ["make", "-s", "-C", str(ROOT / "rtl"), "logic-cosim", f"OUT={out}", f"NINT={NINT}", f"FRAC={FRAC}",
               f"BAND={band}", f"GAIN={gain}", f"CONTENT={CONTENT}", f"BLEED={start.bleed}", f"HELD={int(start.trim_held)}"]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode or not out.exists():
        raise pb.BenchError(f"the logic did not compile: {done.stdout[-500:]}{done.stderr[-500:]}")
    STARTS[out] = start
    print(f"logic: pll_logic_cosim in track on band {band}, G {gain}, content {CONTENT}, lock high, bleed {start.bleed} "
          f"with the trim {'held' if start.trim_held else 'running'} (model steady state on the nominal set at {corner})",
          flush=True)
    return out


def lock_flag(time, flag, start, stop, level):
    """Whether the logic's lock output stays above level from start to stop (s), and its lowest value there."""
    time, flag = np.asarray(time, float), np.asarray(flag, float)
    if time.ndim != 1 or time.shape != flag.shape or len(time) < 2 or not np.all(np.isfinite(flag)) or np.any(np.diff(time) <= 0):
        raise pb.BenchError("the lock output is missing or garbled")
    if not (time[0] <= start < stop <= time[-1]):
        raise pb.BenchError("the judged cycles lie outside the record of the lock output")
    inside = (time >= start) & (time <= stop)
    lowest = float(min(np.min(flag[inside], initial=np.inf), np.interp(start, time, flag), np.interp(stop, time, flag)))
    return bool(lowest > level), lowest


def quiet_top(where):
    """pll_top with the detector's outputs kept off the pump, whose switches are held open.

    The oscillator then runs at the preset vctrl in exactly its loop surroundings (loads, supply,
    bias, divider, pump and filter), which the separate oscillator bench only approaches: a
    femtofarad of tank loading moves the frequency by about 1 MHz, and the loop must start within
    a few hundred kHz of the channel to settle in one run.
    """
    text = (ROOT / "analog" / "pll_top.spice").read_text()
    detector_line = next((line for line in text.split("\n") if line.startswith("xpfd ")), "")
    quiet = detector_line.replace(" up upb dn dnb ", " up_quiet upb_quiet dn_quiet dnb_quiet ")
    if not detector_line or quiet == detector_line:
        raise pb.BenchError("pll_top's detector line does not name up upb dn dnb")
    held = "\n".join([quiet, "rquiet_up up vss 1k", "rquiet_upb upb vdd 1k", "rquiet_dn dn vss 1k", "rquiet_dnb dnb vdd 1k",
                      "* reset held, so that the state carried to the closed loop has both flip-flops cleared",
                      "vquiet_reset xpfd.reset_n vss 0"])
    path = where.folder / "pll_top_quiet.spice"
    path.write_text(text.replace(detector_line, held))
    return path


def reference_source(fall, rise, ramp=0.0):
    """High at the operating point, one falling edge, then a 100 MHz square wave through 50 ohm."""
    if fall is None:
        return f"vref ref_source 0 {supply(ramp)}"
    low = rise - fall - EDGE
    return f"vref ref_source 0 pulse({{vdd}} 0 {fall:.6e} {EDGE:.3g} {EDGE:.3g} {low:.6e} {PERIOD:.6g})"


def supply(ramp):
    return f"pwl(0 0 {ramp:.4g} {{vdd}})" if ramp > 0 else "{vdd}"


def top_deck(where, logic, band, stop, record, start, top=True, fall=None, rise=None, save="normal", ramp=0.0,
             step=TIME_STEP):
    """The whole loop in its bench: supply, reference source, logic bridges, output loads.

    start holds the .ic card. save is "normal" for the waveforms the bench reads, "names" for
    every node over the run's late window as an ASCII rawfile, or a list of nodes, whose late
    window goes to record and the tank's whole run to tank_record. ramp > 0 powers the deck up
    from rest by uic, the supplies ramped over ramp (s), and step is the print and maximum step
    of every save but "names".
    """
    compiled = STARTS.get(Path(logic))
    if compiled is not None and compiled.band != band:
        raise pb.BenchError(f"the deck is for band {band}, the logic starts on band {compiled.band}")
    vectors = "v(xpll.dref) v(fdiv) v(xpll.fdiv_pfd) v(xpll.vctrl) i(vdd) v(clk_outp) v(clk_outn) v(xpll.outp) v(xpll.outn) v(xpll.up) v(xpll.dn)"
    vectors += " v(lock)"
    late = max(0.0, stop - PRESET_WINDOW)
    tran = f".tran {step} {stop:.6e} 0 {step}\n.control\n{OPERATING_POINT}\nrun"
    if ramp > 0:
        tran = f".tran {step} {stop:.6e} 0 {step} uic\n.control\nrun"
    if save == "names":
        output = f".tran {TIME_STEP} {TIME_STEP} uic\n.control\nrun\nset filetype=ascii\nwrite {record}\n.endc"
    elif isinstance(save, list):
        output = (f".save {COIL_CURRENT} {' '.join(f'v({node})' for node in save)}\n"
                  f"{tran}\nrusage time\n"
                  f"let tank = v(xpll.outp) - v(xpll.outn)\nset numdgt=12\nset wr_singlescale\nset wr_vecnames\n"
                  f"wrdata tank_{record} tank v(xpll.vctrl)\n{late_slice(save, late, record)}\n.endc")
    else:
        output = (f".save {vectors}\n{tran}\nrusage time\nset numdgt=15\n"
                  f"set wr_singlescale\nset wr_vecnames\nwrdata {record} {vectors}\n.endc")
    return pb.deck(where, "closed loop", f"""
.options method=trap
vdd vdd 0 {supply(ramp)}
vss vss 0 0

* reference
{reference_source(fall, rise, ramp)}
rref ref_source ref_in 50

* the IP
xpll vdd vss ref_in clk_outp clk_outn fdiv refclk vss b0 b1 p0 p1 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9
+ hold t0 t1 t2 s0 s1 s2 s3 s4 early outside pll_top

* stated output load
cloadp clk_outp 0 0.3p
cloadn clk_outn 0 0.3p

{logic_lines(logic)}

* preset
{start}

{output}
""", top=top)


def late_slice(nodes, since, record):
    """Control lines that copy the late window of the coil current and the nodes into a plot of
    their own and write it, columns t, coil and s0, s1, ... in the order of nodes."""
    lines = [f"let late = tran1.time ge {since:.6e}", "let first = floor(length(tran1.time) * (1 - mean(late)))",
             "let last = length(tran1.time) - 1", "setplot new", "let t = tran1.time[tran1.first,tran1.last]",
             f"let coil = tran1.{COIL_CURRENT}[tran1.first,tran1.last]"]
    lines += [f"let s{k} = tran1.v({node})[tran1.first,tran1.last]" for k, node in enumerate(nodes)]
    return "\n".join(lines + ["setscale t", f"wrdata {record} coil {' '.join(f's{k}' for k in range(len(nodes)))}"])


# the logic's outputs in the order of its output vector; lock reaches no block
LOGIC_OUTPUTS = (["p1", "p0"] + [f"c{k}" for k in range(9, -1, -1)] + ["b1", "b0", "hold", "t2", "t1", "t0"]
                 + [f"s{k}" for k in range(4, -1, -1)])


def logic_lines(logic):
    """The whole logic in Icarus, clocked by the buffered reference, with the detector's early and outside and
    the divider's output in through bridges and every output to its block's input through its driver's resistance."""
    digital = " ".join(f"{name}_d" for name in LOGIC_OUTPUTS + ["lock"])
    analog = " ".join(f"{name}_a" for name in LOGIC_OUTPUTS) + " lock"
    return "\n".join([
        "* logic: pll_logic in Icarus, started in lock",
        "asense [refclk early outside fdiv] [refclk_d early_d outside_d fdiv_d] sense",
        ".model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        f"alogic [refclk_d early_d outside_d fdiv_d] [{digital}] logic",
        "* The bridges hold no state at the operating point, so every output starts at 0 V and takes d_cosim's delay",
        "* to reach its preset. 1 ps keeps the band and the trims off band 0 and code 0 after time zero, and a",
        "* flip-flop's 0.35 ns would move nothing that acts before the next rising edge, 5 ns after the clock.",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{logic}"] delay=1p',
        f"abridge [{digital}]",
        f"+ [{analog}] drive",
        ".model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=50p t_fall=50p)"]
        + [f"r{name} {name}_a {name} 1k" for name in LOGIC_OUTPUTS])


def kick(vctrl):
    """Filter at vctrl and the tank kicked, for runs from the operating point."""
    return ic_card({"xpll.vctrl": vctrl, "xpll.xlpf.zero": vctrl})


def frequency_trend(edges, end):
    """Frequency at time end and its slope, from a parabola fitted to cycle count against time.

    edges are the oscillator's rising crossings in s; returns Hz and Hz/s. A fit over the whole
    window, not one window against the last, keeps the count quantization out of the slope.
    """
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or len(edges) < 20:
        raise pb.BenchError(f"a frequency trend needs 20 oscillator cycles, got {edges.size}")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0) or not np.isfinite(end):
        raise pb.BenchError("oscillator edges are not finite and increasing")
    curve = np.polyfit((edges - end) * 1e9, np.arange(len(edges)), 2)
    return float(curve[1] * 1e9), float(2 * curve[0] * 1e18)


def tank_trend(time, tank, since, end):
    """Frequency in Hz at end and its slope in Hz/s over the tank waveform after since."""
    late = time >= since
    return frequency_trend(pb.crossings(time[late], tank[late], 0.0, rising=True), end)


def oscillator_drift(time, vctrl, drift, slope):
    """The drift in Hz/s that is left at a fixed vctrl, and the drift of vctrl in V/s.

    With the pump held open, its leakage moves vctrl (about 0.2 mV/us at ss_hot), which the
    closed loop cancels as a static offset. slope is the band's gain in Hz/V.
    """
    time, vctrl = np.asarray(time, float), np.asarray(vctrl, float)
    if time.ndim != 1 or time.shape != vctrl.shape or len(time) < 3 or not np.all(np.isfinite(vctrl)) or np.any(np.diff(time) <= 0):
        raise pb.BenchError("vctrl over the drift window is missing or garbled")
    rate = float(np.polyfit((time - time[-1]) * 1e9, vctrl, 1)[0] * 1e9)
    return drift - slope * rate, rate


def tank_frequency(wave, since):
    late = wave["time"] > since
    edges = pb.crossings(wave["time"][late], (wave["v(xpll.outp)"] - wave["v(xpll.outn)"])[late], 0.0, rising=True)
    if len(edges) < 20:
        raise pb.BenchError(f"the oscillator gave {len(edges)} cycles in the preset window")
    return (len(edges) - 1) / (edges[-1] - edges[0]) / 1e9


def ic_card(values):
    cards = [f"v({node})={value:.9g}" for node, value in sorted(values.items())]
    if "xpll.outp" not in values:
        cards += [f"v(xpll.outp)={{vdd+{KICK}}}", f"v(xpll.outn)={{vdd-{KICK}}}"]
    return "\n".join([".ic " + cards[0]] + [f"+ {card}" for card in cards[1:]])


def state_names(names):
    """The nodes, among a run's vector names, whose voltages make up the loop's state: every node but
    the devices' internal ones (named with # before a suffix), the coils' inner nodes and the nodes
    that sources hold."""
    nodes = []
    for name in names:
        node = re.fullmatch(r"v\((.*)\)", name)
        if node is None:
            continue
        node = node[1]
        if re.search(r"#.", node) or node in HELD_NODES or node.startswith(COIL_NODES):
            continue
        nodes.append(node)
    if len(nodes) < 20 or "xpll.vctrl" not in nodes or "fdiv" not in nodes:
        raise pb.BenchError(f"too few of the loop's nodes carry state ({len(nodes)})")
    return nodes


def loop_nodes(where, logic, band, top):
    """The nodes that carry the quiet loop's state, named by a transient of one step from zero
    (uic). The whole deck's operating point, which took over 10 CPU minutes at ff_cold, is never
    solved for this."""
    deck = top_deck(where, logic, band, 0, "names.raw", "", top=top, save="names")
    run(where, "names", deck, 0)
    return state_names(pb.rawfile(where.folder / "names.raw"))


def power_up(where, logic, band, top, vctrl, nodes):
    """The quiet loop's state after a power-up from rest, the tank kicked and the filter at vctrl.

    A 10 ohm load holds the tank still through the power-up, so that the run can take long steps.
    The kick of a start from rest alone had died away before the bias was up, and the oscillator
    did not start.
    """
    values = {"xpll.vctrl": vctrl, "xpll.xlpf.zero": vctrl, "xpll.outp": 0.0, "xpll.outn": 0.0}
    values |= {node: vctrl for node in nodes if node.startswith(TUNING_NODES)}
    deck = top_deck(where, logic, band, POWER_UP_RUN, "power_up.txt", ic_card(values), top=top, save=nodes,
                    ramp=POWER_UP, step=POWER_UP_STEP)
    deck = deck.replace("* preset\n", "* tank held still\nrpower_up xpll.outp xpll.outn 10\n\n* preset\n")
    wave, _ = record(where, "power_up", deck, POWER_UP_RUN, nodes)
    state = {node: float(wave[f"v({node})"][-1]) for node in nodes}
    return state | {"xpll.xlpf.zero": state["xpll.vctrl"], "xpll.outp": state["xpll.outp"] + KICK,
                    "xpll.outn": state["xpll.outn"] - KICK}


def record(where, name, deck, stop, nodes):
    """Run a deck that saves a list of nodes, and read its late window and the tank's whole run."""
    run(where, name, deck, stop)
    late = pb.waveforms(where.folder / f"{name}.txt")
    if len(late) != len(nodes) + 2:
        raise pb.BenchError(f"{name}.txt holds {len(late)} columns, not {len(nodes) + 2}")
    wave = {"time": late["t"], COIL_CURRENT: late["coil"]} | {f"v({node})": late[f"s{k}"] for k, node in enumerate(nodes)}
    return wave, pb.waveforms(where.folder / f"tank_{name}.txt")


def quiet_run(where, logic, band, top, name, state, vctrl, stop, nodes):
    """One run of the quiet loop from a state, vctrl forced, after a power-up where the state is
    empty. Returns its late window and the tank's whole run."""
    if not state:
        state = power_up(where, logic, band, top, vctrl, nodes)
    values = dict(state) | {"xpll.vctrl": vctrl, "xpll.xlpf.zero": vctrl}

    # A move of vctrl shifts the filter's zero node and the varactors' channel side with it. The
    # pump's leakage holds vctrl about 0.1 mV below the zero node at tt, and forcing the two equal
    # left a 68 ns relaxation of 17 kHz in every run; the varactor nodes follow vctrl through 10 kohm.
    for node in state:
        if node.startswith(TUNING_NODES) or node == "xpll.xlpf.zero":
            values[node] = state[node] + vctrl - state["xpll.vctrl"]
    deck = top_deck(where, logic, band, stop, f"{name}.txt", ic_card(values), top=top, save=nodes)
    return record(where, name, deck, stop, nodes)


def open_run(where, logic, band, top, name, state, vctrl, stop, nodes):
    """One run of the quiet loop from a state, vctrl forced. Returns its late waveform."""
    return quiet_run(where, logic, band, top, name, state, vctrl, stop, nodes)[0]


def check_operating_point(name, log):
    if "transient op started" in log.lower():
        raise pb.BenchError(f"{name}: every stepping method failed on the operating point, and the transient "
                            "that ngspice falls back on ignores the .ic state")


def run(where, name, deck, stop):
    """pb.run with a CPU limit from the run's length, and its CPU time in the log."""
    before = pb.child_cpu_minutes()
    log = pb.run(where, name, deck, minutes=minutes_for(stop))
    print(f"{name}: {pb.child_cpu_minutes() - before:.2f} CPU minutes for {stop * 1e9:.1f} ns", flush=True)
    check_operating_point(name, log)
    return log


def restart_state(wave, nodes, level):
    """Node voltages at a peak of the coil current, the first one 0.3 ns after the latest divider
    edge that has one in the recorded window.

    The peak's time comes from a parabola through the three samples around it, and every node
    is interpolated there.
    """
    time, current = wave["time"], wave[COIL_CURRENT]
    peaks = [k for k in range(1, len(time) - 1) if current[k] >= current[k - 1] and current[k] > current[k + 1]]
    edges = pb.crossings(time, wave["v(fdiv)"], level, rising=True)
    for edge in edges[::-1]:
        after = [k for k in peaks if time[k] > edge + 0.3e-9]
        if after:
            break
    else:
        raise pb.BenchError("no coil current peak follows a divider edge in the recorded window")
    k = after[0]
    (t0, t1, t2), (y0, y1, y2) = time[k - 1:k + 2], current[k - 1:k + 2]
    curve = np.polyfit([t0 - t1, 0.0, t2 - t1], [y0, y1, y2], 2)
    when = t1 - curve[1] / (2 * curve[0]) if curve[0] < 0 else t1
    return {node: float(np.interp(when, time, wave[f"v({node})"])) for node in nodes}, float(when)


@dataclass
class Preset:
    vctrl: float
    frequency: float  # GHz at the end of the drift window
    drift: float  # Hz/s over the drift window at a fixed vctrl
    open_drift: float  # Hz/s over the drift window, vctrl left to the pump's leakage
    window: float  # s
    nodes: list
    wave: dict
    steps: list


def preset(where, logic, band, vctrl, slope, top):
    """vctrl that puts the oscillator, in its loop surroundings and settled, on the channel.

    Each run starts from the state where the last one ended, so that the slow nodes of the
    oscillator (tail filter, amplitude loop, varactor bias) settle over the runs, and vctrl moves
    along the band's slope by the frequency that a parabola through the cycle count puts at the
    run's end. Once that is on the channel, a run of DRIFT_RUN judges the drift by the slope
    fitted over its last 200 ns and, if the drift is small enough, ends the preset. The drift is
    judged at a fixed vctrl, because the pump's leakage, which moves the quiet loop's vctrl, is
    cancelled in the closed loop and shows there as part of the static offset.

    We hold the start to a drift limit rather than subtracting a run without the step, because the
    second 1.2 us run would double the bench's CPU time.
    """
    nodes = loop_nodes(where, logic, band, top)
    state, steps, drifting = {}, [], False
    for step in range(PRESET_STEPS):
        stop = PRESET_FIRST if step == 0 else DRIFT_RUN if drifting else PRESET_RUN
        wave, tank = quiet_run(where, logic, band, top, f"preset{step}", state, vctrl, stop, nodes)
        since = stop - (PRESET_WINDOW if step == 0 else DRIFT_WINDOW if drifting else PRESET_RUN - PRESET_SETTLE)
        frequency, open_drift = tank_trend(tank["time"], tank["tank"], since, stop)
        late = tank["time"] >= since
        drift, rate = oscillator_drift(tank["time"][late], tank["v(xpll.vctrl)"][late], open_drift, slope * 1e9)
        steps.append((round(vctrl, 6), round(frequency / 1e9, 6), round(drift * 1e-9, 2), drifting))
        print(f"preset{step}: vctrl {vctrl:.5f} V, {frequency / 1e9:.6f} GHz at the end, drift {drift * 1e-9:.2f} kHz/us "
              f"at a fixed vctrl ({open_drift * 1e-9:.2f} with vctrl moving {rate * 1e3 * 1e-6:.4f} mV/us) over "
              f"{(stop - since) * 1e9:.0f} ns", flush=True)
        miss = target_ghz() * 1e9 - frequency
        if drifting and abs(miss) < PRESET_TOLERANCE * 1e9 and abs(drift) < DRIFT_LIMIT:
            return Preset(vctrl, frequency / 1e9, drift, open_drift, stop - since, nodes, wave, steps)
        state, _ = restart_state(wave, nodes, where.vdd / 2)
        drifting = abs(miss) < PRESET_COARSE * 1e9
        if abs(miss) >= PRESET_TOLERANCE * 1e9:
            vctrl += float(np.clip(PRESET_DAMPING * miss / 1e9 / slope, -PRESET_MOVE, PRESET_MOVE))
        if not CONTROL_LOW < vctrl < where.vdd - CONTROL_HEADROOM:
            raise pb.BenchError(f"the preset left the control range at {vctrl:.3f} V")
    raise pb.BenchError(f"the preset did not settle on {target_ghz():.5f} GHz within {DRIFT_LIMIT * 1e-9:.0f} kHz/us "
                        f"in {PRESET_STEPS} runs (vctrl V, GHz, kHz/us, drift run): {steps}")


def settle_vctrl(where, logic, band, vctrl, slope, top):
    """The preset's vctrl, frequency in GHz, node list and late waveform."""
    done = preset(where, logic, band, vctrl, slope, top)
    return done.vctrl, done.frequency, done.nodes, done.wave


def zero_charge(where, vctrl):
    """Detector error in s at which the pump's net charge a cycle is zero, with the filter at vctrl.

    The detector, pump and filter run on their own as in the pump bench: a probe either side of
    zero gives the first estimate and its slope, then runs held at the estimate trim it until the
    residual charge is under CHARGE_TOLERANCE's worth.
    """
    plan = [0.0] * CHARGE_SETTLE + [-CHARGE_PROBE] * CHARGE_SEGMENT + [CHARGE_PROBE] * CHARGE_SEGMENT
    before = pb.child_cpu_minutes()
    _, _, charge, offsets = pump_bench.simulate(where, "charge_probe", vctrl, plan)
    used = CHARGE_SEGMENT - 1
    points = [(pump_bench.segment_mean(offsets, start, CHARGE_SEGMENT, used), pump_bench.segment_mean(charge, start, CHARGE_SEGMENT, used))
              for start in (CHARGE_SETTLE, CHARGE_SETTLE + CHARGE_SEGMENT)]
    estimate, current = pump_bench.zero_charge_offset([p[0] for p in points], [p[1] for p in points])
    for attempt in range(CHARGE_RUNS):
        _, _, charge, offsets = pump_bench.simulate(where, f"charge{attempt}", vctrl, [estimate] * (CHARGE_SETTLE + CHARGE_SEGMENT + 1))
        residual, measured = float(np.mean(charge[-CHARGE_SEGMENT:])), float(np.mean(offsets[-CHARGE_SEGMENT:]))
        if abs(residual) < current * CHARGE_TOLERANCE:
            break
        estimate += residual / current
    else:
        raise pb.BenchError(f"the zero-charge point did not settle in {CHARGE_RUNS} runs: {residual * 1e18:.1f} aC a cycle left")
    print(f"zero charge: {pb.child_cpu_minutes() - before:.2f} CPU minutes", flush=True)
    return measured + residual / current


def snapshot(wave, nodes, level):
    """The settled open loop's state at a coil current peak just after a late divider edge, as a
    start for the closed loop. The next divider edge is then a whole divider period away, and the
    detector's divider input sits high, as does its reference input.

    The quiet deck holds the detector's reset, so the state has both flip-flops cleared; the
    closed loop's own reset driver releases it within the first gate delays. The nodes that only
    the quiet deck has are left out.
    """
    state, _ = restart_state(wave, nodes, level)
    return ic_card({node: value for node, value in state.items() if node not in QUIET_NODES})


def first_divider_edge(where, logic, band, start):
    """The divider's first edge from the snapshot, in a short run of the same deck with the reference held high."""
    run(where, "first", top_deck(where, logic, band, 15e-9, "first.txt", start), 15e-9)
    wave = pb.waveforms(where.folder / "first.txt")
    edges = pb.crossings(wave["time"], wave[DIVIDER_AT_DETECTOR], where.vdd / 2, rising=True)
    if len(edges) == 0:
        raise pb.BenchError("the divider gave no edge in the first 15 ns")

    # The detector may leave its operating point with one reset, UP and DN on together; a lone
    # pulse before the first comparison would be a phase step of its own.
    before = wave["time"] < edges[0]
    on = [np.trapezoid((wave[name][before] > where.vdd / 2).astype(float), wave["time"][before]) for name in ("v(xpll.up)", "v(xpll.dn)")]
    if abs(on[0] - on[1]) > 0.3e-9:
        raise pb.BenchError(f"the detector drives the pump for {abs(on[0] - on[1]) * 1e9:.2f} ns net before the first comparison")
    return float(edges[0])


def direct():
    where = pb.corner()
    started = time.process_time()
    print(f"channel: N = {NINT} + {FRAC}/65536, {target_ghz():.6f} GHz", flush=True)

    band, vctrl, slope = operating_point(where)
    print(f"band search: band {band}, vctrl {vctrl:.4f} V, {slope:.3f} GHz/V", flush=True)
    gain, lsb, delay0 = gain_codes(where, 1e-9 / target_ghz())
    logic = compile_logic(where.folder, gain, band)
    top = quiet_top(where)
    print(f"bench runs before the preset: {pb.child_cpu_minutes():.2f} CPU minutes", flush=True)
    settled = preset(where, logic, band, vctrl, slope, top)
    start = snapshot(settled.wave, settled.nodes, where.vdd / 2)
    zero = zero_charge(where, settled.vctrl)

    # The logic launches once on the reference's first falling edge, so the first compared code is
    # that of the content after one update.
    first = first_divider_edge(where, logic, band, start)
    code = code_of(gain, (CONTENT + FRAC) % 65536)
    rise = first - STEP - (delay0 + code * lsb) - EDGE / 2
    fall = rise - REFERENCE_LOW
    if fall < 0.5e-9:
        raise pb.BenchError(f"the divider's first edge at {first * 1e9:.2f} ns leaves no room for the reference")

    # A short run of the same deck through the first comparison moves the reference edge so that
    # the first detector error is the intended step; the DTC's first edge after the operating
    # point is not exactly its bench curve.
    for attempt in range(PROBE_STEPS):
        name = f"probe{attempt}"
        run(where, name, top_deck(where, logic, band, first + 1e-9, f"{name}.txt", start, fall=fall, rise=rise), first + 1e-9)
        probe = pb.waveforms(where.folder / f"{name}.txt")
        reference = pb.crossings(probe["time"], probe["v(xpll.dref)"], where.vdd / 2, rising=True)
        reference = reference[reference > rise]
        divider = pb.crossings(probe["time"], probe[DIVIDER_AT_DETECTOR], where.vdd / 2, rising=True)
        if len(reference) == 0 or len(divider) == 0:
            raise pb.BenchError("the probe run gave no edge at the detector")
        miss = (reference[0] - divider[0]) + STEP
        if abs(miss) < 0.2e-12:
            break
        rise, fall = rise - miss, fall - miss

    stop = rise + RUN
    run(where, "loop", top_deck(where, logic, band, stop, "loop.txt", start, fall=fall, rise=rise), stop)
    wave = pb.waveforms(where.folder / "loop.txt")
    level = where.vdd / 2
    reference = pb.crossings(wave["time"], wave["v(xpll.dref)"], level, rising=True)
    reference = reference[reference > rise]
    divider = pb.crossings(wave["time"], wave[DIVIDER_AT_DETECTOR], level, rising=True)
    divider = divider[divider > first - PERIOD / 2]
    errors = detector.errors_ps(reference, divider[: len(reference) + 1], PERIOD)
    np.savetxt(where.folder / "errors.txt", errors, header="detector error per reference cycle, ps (positive: divider early)")
    verdict = detector.judge(errors)
    flag, lowest = lock_flag(wave["time"], wave["v(lock)"], reference[-detector.WINDOW], reference[-1], level)
    print(f"lock flag over the judged cycles: {'high' if flag else 'low'} (lowest {lowest:.3f} V)", flush=True)

    window = (wave["time"] > reference[-detector.WINDOW - 1]) & (wave["time"] <= reference[-1])
    power = -np.trapezoid(wave["i(vdd)"][window], wave["time"][window]) / np.ptp(wave["time"][window]) * where.vdd
    swing = np.ptp((wave["v(clk_outp)"] - wave["v(clk_outn)"])[window])

    pb.figure("channel_n", NINT + FRAC / 65536)
    pb.figure("band", band)
    pb.figure("search_vctrl", vctrl)
    pb.figure("preset_vctrl", settled.vctrl)
    pb.figure("preset_ghz", settled.frequency)
    pb.figure("preset_runs", len(settled.steps))
    pb.figure("drift_khz_us", settled.drift * 1e-9)
    pb.figure("open_drift_khz_us", settled.open_drift * 1e-9)
    pb.figure("drift_window_ns", settled.window * 1e9)
    pb.figure("gain_codes", gain)
    pb.figure("first_error_ps", errors[0])
    pb.figure("lock_worst_ps", verdict.worst_ps)
    pb.figure("lock_slope_ps", verdict.slope_ps)
    pb.figure("static_offset_ps", float(np.mean(errors[-detector.WINDOW:])))
    pb.figure("zero_charge_ps", zero * 1e12)
    pb.figure("residue_pp_ps", float(np.ptp(errors[-detector.WINDOW:])))
    pb.figure("lock_flag", int(flag))
    pb.figure("locked", int(verdict.locked and flag))
    pb.figure("power_mw", power * 1e3)
    pb.figure("clk_out_vppd", swing)
    pb.figure("cpu_minutes", (time.process_time() - started) / 60 + pb.child_cpu_minutes())
    return {"logic": logic, "band": band, "start": start, "fall": fall, "rise": rise, "vctrl": settled.vctrl, "slope": slope * 1e9,
            "offset_hz": settled.frequency * 1e9 - target_ghz() * 1e9, "drift": settled.drift, "gain": gain,
            "dtc": (delay0, lsb), "errors": errors * 1e-12, "preset": STARTS[logic]}


def main():
    """The direct run where PLL_LOOP is "direct", the direct run and the model from its start where it is
    "agreement", else the specification's two-run fallback.

    The direct run took 53 to 66 CPU minutes at tt and ss_hot on the design machine of 2026-12-23,
    over the 30 after which the two runs serve in its place, so the fallback is the bench's own
    run at every corner and the direct run is a make target (make loop-direct, and make agreement with the
    model). make channels runs the fallback on six channels.
    """
    mode = os.environ.get(MODE_VARIABLE, "fallback")
    if mode == "direct":
        direct()
    elif mode == "agreement":
        import agreement
        agreement.direct(direct(), NINT, FRAC, CONTENT, (CONTROL_LOW, pb.corner().vdd - CONTROL_HEADROOM), target_ghz() * 1e9)
    elif mode == "fallback":
        import fallback
        fallback.main()
    else:
        raise pb.BenchError(f"{MODE_VARIABLE} is {mode!r}, not direct, agreement or fallback")


if __name__ == "__main__":
    pb.main(main)
