"""Oscillator bench: every band over the control range, with its gain, supply current, swing and device voltages."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pllbench  # noqa: E402
from pllbench import BenchError  # noqa: E402

BANDS = 4
POINTS = 7
LOW_V = 0.35
HEADROOM_V = 0.40

# transient per point
# The .ic offset sets a current of KICK_V / 3.77 ohm in each coil at the start, and 40 mV starts the tank near
# its settled swing. The amplitude loop and the tail filter then take tens of ns to settle, so each run goes on
# in steps of EXTEND_NS until two successive windows agree in frequency.
STEP_PS = 4
FIRST_STOP_NS = 20
EXTEND_NS = 6
MAX_EXTENSIONS = 12
WINDOW_NS = 4.5
WINDOW_CYCLES = 10
SETTLED_MHZ = 0.5
KICK_V = 0.04

# start-up from the operating point, band 0 at the bottom of the control range
STARTUP_FIRST_NS = 30
STARTUP_EXTENSIONS = 15
STARTUP_SHARE = 0.9
NOISE_STEP_PS = 10
NOISE_UA = 1.5

# a settled oscillation
MIN_SWING_V = 0.2
PERIOD_SPREAD = 0.02
SWING_DRIFT = 0.05

# tuning range with margin
SPEC_LOW_GHZ = 2.90
SPEC_HIGH_GHZ = 3.02

# loads that stand in for a cell missing from the bench's netlist, per tank node
# The pump bench has no outbuf. 33 fF gives the tuning of the real buffer at tt within 2 MHz.
STAND_IN_FF = {"div_cml": 15, "outbuf": 33}
TANK_WIRE_FF = 12

PORTS = ("vdd", "vss", "outp", "outn", "vctrl", "b0", "b1", "ib")
GATE_PAIRS = (("g", "d"), ("g", "s"), ("d", "s"), ("g", "b"))
JUNCTION_PAIRS = (("d", "b"), ("s", "b"))


@dataclass
class Point:
    band: int
    vctrl: float
    frequency_ghz: float
    swing_vppd: float
    current_ma: float
    device_v: tuple
    junction_v: tuple
    settled_ns: float = 0.0


def control_range(vdd):
    return LOW_V, vdd - HEADROOM_V


def sweep_points(vdd, count=POINTS):
    low, high = control_range(vdd)
    return list(np.linspace(low, high, count))


# measurements

def settled_swing(time, signal):
    """Peak-to-peak of the signal, refusing one that is too small or still growing or dying."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or len(time) < 4 or not np.all(np.isfinite(signal)):
        raise BenchError("a swing needs matching, finite time and value vectors")
    middle = time[0] + (time[-1] - time[0]) / 2
    first, second = np.ptp(signal[time <= middle]), np.ptp(signal[time > middle])
    swing = np.ptp(signal)
    if swing < MIN_SWING_V:
        raise BenchError(f"swing of {swing:.3f} V is too small to be an oscillation")
    if abs(first - second) > SWING_DRIFT * swing:
        raise BenchError(f"swing moved from {first:.3f} V to {second:.3f} V within the window")
    return swing


def window_frequencies(time, signal, window_ns=WINDOW_NS, cycles=WINDOW_CYCLES):
    """Frequencies in GHz over the last two windows of a run, earlier window first.

    Each is taken over exactly cycles periods from the first rising zero crossing in its window."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    edges = pllbench.crossings(time, signal, 0.0, rising=True)
    window = window_ns * 1e-9
    frequencies = []
    for start in (time[-1] - 2 * window, time[-1] - window):
        inside = edges[edges >= start]
        if start < time[0] or len(inside) < cycles + 1 or inside[cycles] > start + window:
            raise BenchError(f"fewer than {cycles} cycles in a {window_ns:g} ns window before {time[-1] * 1e9:.1f} ns")
        periods = np.diff(inside[:cycles + 1])
        if np.ptp(periods) > PERIOD_SPREAD * periods.mean():
            raise BenchError("the period is irregular, so the oscillation has not settled")
        frequencies.append(cycles / (inside[cycles] - inside[0]) / 1e9)
    return tuple(frequencies)


def settled_frequency(time, signal, tolerance_mhz=SETTLED_MHZ, **window):
    """Frequency in GHz of the last window, refused unless the window before it agrees within tolerance_mhz."""
    earlier, last = window_frequencies(time, signal, **window)
    if abs(last - earlier) * 1e3 > tolerance_mhz:
        raise BenchError(f"frequency still moving: {earlier:.5f} then {last:.5f} GHz in the last two windows")
    return last


def startup_time(time, signal, share=STARTUP_SHARE):
    """Time at which the peak-to-peak of one cycle first reaches share of the last cycle's.

    The last cycle's swing must be settled (see settled_swing) before this is meaningful."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    edges = pllbench.crossings(time, signal, 0.0, rising=True)
    if len(edges) < 3:
        raise BenchError("no oscillation to time the start-up of")
    swings = []
    for start, end in zip(edges[:-1], edges[1:]):
        inside = signal[(time >= start) & (time < end)]
        swings.append(np.ptp(inside) if len(inside) else 0.0)
    target = share * swings[-1]
    reached = [k for k, swing in enumerate(swings) if swing >= target]
    return float(edges[reached[0]])


def margin_low_pct(f_low_ghz):
    """Margin of the lowest frequency below the specified range, in percent of its lower end."""
    if not np.isfinite(f_low_ghz):
        raise BenchError("f_low is not finite")
    return 100 * (SPEC_LOW_GHZ - f_low_ghz) / SPEC_LOW_GHZ


def margin_high_pct(f_high_ghz):
    """Margin of the highest frequency above the specified range, in percent of its upper end."""
    if not np.isfinite(f_high_ghz):
        raise BenchError("f_high is not finite")
    return 100 * (f_high_ghz - SPEC_HIGH_GHZ) / SPEC_HIGH_GHZ


def slopes_mhz_v(vctrls, frequencies_ghz):
    """Gain between neighbouring points of one band, in MHz/V."""
    vctrls, frequencies = np.asarray(vctrls, float), np.asarray(frequencies_ghz, float)
    if vctrls.ndim != 1 or vctrls.shape != frequencies.shape or len(vctrls) < 2:
        raise BenchError("a tuning curve needs matching control and frequency lists of two or more points")
    if not np.all(np.isfinite(frequencies)) or np.any(np.diff(vctrls) <= 0):
        raise BenchError("a tuning curve needs finite frequencies at rising control voltages")
    return list(np.diff(frequencies) / np.diff(vctrls) * 1e3)


def overlap_pct(spans):
    """Smallest overlap of adjacent bands, as a percentage of the narrower band's span.

    spans holds (lowest, highest) frequency of each band, in band order. Two bands that do not
    meet give a negative overlap.
    """
    if len(spans) < 2:
        raise BenchError("an overlap needs two or more bands")
    for low, high in spans:
        if not (np.isfinite(low) and np.isfinite(high) and high > low):
            raise BenchError(f"band span ({low}, {high}) is empty or not finite")
    shares = []
    for (low, high), (next_low, next_high) in zip(spans, spans[1:]):
        shared = min(high, next_high) - max(low, next_low)
        shares.append(100 * shared / min(high - low, next_high - next_low))
    return worst(shares, largest=False)[1]


def worst(values, largest=True):
    """Index and value of the largest (or smallest) of several values."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise BenchError("a worst case needs one or more finite values")
    index = int(np.argmax(values) if largest else np.argmin(values))
    return index, values[index]


# device voltages

def subcircuit_devices(text, name="vco"):
    """Ports and kit transistors (name, d, g, s, b) of one subcircuit in a netlist."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports, inside = [word.lower() for word in words[2:] if "=" not in word], True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and words[0].lower().startswith("x") and len(words) > 5 and "fet" in words[5].lower():
            devices.append((words[0].lower(), *[word.lower() for word in words[1:5]]))
    if ports is None:
        raise BenchError(f"no subcircuit {name} in the netlist")
    if not devices:
        raise BenchError(f"subcircuit {name} holds no transistor")
    return ports, devices


def node_vector(node, ports, wiring, instance):
    """Vector name of a subcircuit node in the bench, or None for ground."""
    if node in ports:
        outside = wiring[ports.index(node)]
        return None if outside == "0" else f"v({outside})"
    return None if node == "0" else f"v({instance}.{node})"


def device_stress(devices, ports, wiring, instance, columns):
    """Largest voltage across gate, channel and oxide pairs, and across junctions, of every device.

    Each result is (volts, device, pair)."""
    def trace(node):
        vector = node_vector(node, ports, wiring, instance)
        if vector is None:
            return 0.0
        if vector not in columns:
            raise BenchError(f"{vector} was not saved")
        return columns[vector]

    results = []
    for pairs in (GATE_PAIRS, JUNCTION_PAIRS):
        found = []
        for name, *nodes in devices:
            terminal = dict(zip("dgsb", nodes))
            for first, second in pairs:
                across = np.max(np.abs(np.asarray(trace(terminal[first])) - np.asarray(trace(terminal[second]))))
                found.append((float(across), name, first + second))
        results.append(max(found))
    return tuple(results)


# decks

def netlist_cells(where):
    text = Path(where.netlist).read_text()
    return text, set(re.findall(r"(?mi)^\s*\.subckt\s+(\S+)", text.lower()))


def bench_body(where, cells, band, vctrl, saves, first_ns=FIRST_STOP_NS, extensions=MAX_EXTENSIONS, kick=True,
               step_ps=STEP_PS):
    vdd = where.vdd
    lines = ["* separate supply for the oscillator and its coils, to measure their current",
             "vsupply vdd 0 {vdd}", "vtank tank 0 {vdd}", ""]

    if "bias" in cells:
        lines += ["* bias cell, powered up, with diodes like the blocks' own on the unused outputs",
                  "xbias vdd 0 pd ib_vco ib_cp ib_div ib_dtc ib_buf vhold bias", "rpd pd 0 1k",
                  "xmloadcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                  "xmloaddtc ib_dtc ib_dtc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58", ""]
    else:
        lines += ["* bench currents until the bias cell exists", "iibvco vdd ib_vco 100u"]
        lines += [f"iib{cell} vdd ib_{node} 50u" for cell, node in (("div_cml", "div"), ("outbuf", "buf")) if cell in cells]
        lines += [""]

    bits = [vdd if band & 1 << bit else 0.0 for bit in (0, 1)]
    lines += ["* oscillator and coils", "xvco tank 0 outp outn vctrl b0 b1 ib_vco vco",
              "xcoilp tank outp coil", "xcoiln tank outn coil", "",
              "* the top level's estimated wires on the tank nodes",
              f"cw_outp outp 0 {TANK_WIRE_FF}f", f"cw_outn outn 0 {TANK_WIRE_FF}f", "",
              "* control voltage through the filter's resistor and its shunt capacitor",
              f"vtune tune 0 {vctrl:.6g}", "rtune tune vctrl 15.5k",
              "xctune vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=46.9 l=46.9", "",
              "* band bits as CMOS levels through 1 kohm",
              f"vband0 band0 0 {bits[0]:.6g}", "rband0 band0 b0 1k",
              f"vband1 band1 0 {bits[1]:.6g}", "rband1 band1 b1 1k", ""]

    if "div_cml" in cells:
        lines += ["* first divider cell dividing by 2, its output loaded as by the next cell",
                  "xdivider vdd 0 outp outn p0 modin divclk divmod ib_div div_cml",
                  "rp0 p0 0 1k", "rmodin modin vdd 1k",
                  "xcdivload divclk 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2", ""]
    if "outbuf" in cells:
        lines += ["* output buffer with its stated load", "xbuffer vdd 0 outp outn bufp bufn ib_buf outbuf",
                  "cbufp bufp 0 0.3p", "cbufn bufn 0 0.3p", ""]
    for cell, femto in STAND_IN_FF.items():
        if cell not in cells:
            side = (femto / 2) ** 0.5
            lines += [f"* {femto} fF on each tank node stands in for {cell}, which this netlist lacks",
                      f"xc{cell}p outp 0 sky130_fd_pr__cap_mim_m3_1 w={side:.3f} l={side:.3f}",
                      f"xc{cell}n outn 0 sky130_fd_pr__cap_mim_m3_1 w={side:.3f} l={side:.3f}", ""]

    # The run stops at first_ns and then every EXTEND_NS, and goes on while the last two windows differ by more
    # than 0.7 SETTLED_MHZ, at most extensions times. The bench then checks SETTLED_MHZ on the written waveform,
    # with its own crossings, which read a little differently from the measures here.
    window, last_stop = WINDOW_NS * 1e-9, (first_ns + extensions * EXTEND_NS) * 1e-9
    lines += [".options method=trap"]
    if kick:
        lines += [f".ic v(outp)={vdd + KICK_V:.6g} v(outn)={vdd - KICK_V:.6g}"]
    else:
        lines += ["* the tank's own thermal noise, 4kT/Rp for Rp = Q w L = 380 ohm up to 50 GHz, starts it from rest",
                  f"inoise outp outn dc 0 trrandom(2 {NOISE_STEP_PS}p 0 {NOISE_UA}u 0)"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves),
              f"stop when time > {first_ns * 1e-9:.6g}",
              f"tran {step_ps}p {last_stop + 1e-9:.6g} 0 {step_ps}p",
              "let extensions = 0", "let moving = 1",
              "let first_begin = 0", "let first_end = 1", "let second_begin = 0", "let second_end = 2",
              "while moving",
              "  let now = time[length(time) - 1]",
              f"  let first_start = now - {2 * window:.6g}", f"  let second_start = now - {window:.6g}",
              "  meas tran first_begin when v(outp)=v(outn) rise=1 td=$&first_start",
              f"  meas tran first_end when v(outp)=v(outn) rise={WINDOW_CYCLES + 1} td=$&first_start",
              "  meas tran second_begin when v(outp)=v(outn) rise=1 td=$&second_start",
              f"  meas tran second_end when v(outp)=v(outn) rise={WINDOW_CYCLES + 1} td=$&second_start",
              f"  let drift = abs({WINDOW_CYCLES} / (second_end - second_begin) - {WINDOW_CYCLES} / (first_end - first_begin))",
              f"  if drift < {0.7 * SETTLED_MHZ * 1e6:.6g} | extensions >= {extensions}",
              "    let moving = 0",
              "  else",
              "    let extensions = extensions + 1",
              f"    let next = now + {EXTEND_NS * 1e-9:.6g}",
              "    delete all", "    stop when time > $&next", "    resume",
              "  end",
              "end",
              "echo extensions $&extensions",
              f"wrdata {{name}}.txt {' '.join(saves)}", ".endc"]
    return "\n".join(lines)


def transient(where, name, title, body_text):
    """Run one deck of bench_body and return its columns."""
    pllbench.run(where, name, pllbench.deck(where, title, body_text.replace("{name}", name)))
    return pllbench.waveforms(where.folder / f"{name}.txt")


def measure(where, band, vctrl, stress=False):
    """One settled transient of the oscillator at a band and control voltage."""
    text, cells = netlist_cells(where)
    for cell in ("vco", "coil"):
        if cell not in cells:
            raise BenchError(f"the netlist has no {cell}")
    saves = ["v(outp)", "v(outn)", "i(vtank)"]
    wiring = ["tank", "0", "outp", "outn", "vctrl", "b0", "b1", "ib_vco"]
    if stress:
        ports, devices = subcircuit_devices(text)
        if ports != list(PORTS):
            raise BenchError(f"vco ports are {' '.join(ports)}, not {' '.join(PORTS)}")
        nodes = {node for _, *terminals in devices for node in terminals}
        saves += sorted({vector for node in nodes
                         if (vector := node_vector(node, ports, wiring, "xvco")) and vector not in saves})

    name = f"vco_b{band}_{round(vctrl * 1000):04d}mv"
    columns = transient(where, name, f"oscillator, band {band}, vctrl {vctrl:.3f} V",
                        bench_body(where, cells, band, vctrl, saves))
    time = columns["time"]
    differential = columns["v(outp)"] - columns["v(outn)"]
    frequency = settled_frequency(time, differential)
    last = time >= time[-1] - WINDOW_NS * 1e-9
    window = {vector: values[last] for vector, values in columns.items()}

    point = Point(band, vctrl, frequency, settled_swing(time[last], differential[last]),
                  -1e3 * float(np.mean(window["i(vtank)"])), (), (), float(time[-1] * 1e9))
    if stress:
        point.device_v, point.junction_v = device_stress(devices, ports, wiring, "xvco", window)
    return point


def startup(where):
    """Start-up time in ns of band 0 at the bottom of the control range, from the operating point with no kick."""
    _, cells = netlist_cells(where)
    saves = ["v(outp)", "v(outn)"]
    columns = transient(where, "vco_startup", "oscillator start-up from its operating point",
                        bench_body(where, cells, 0, LOW_V, saves, first_ns=STARTUP_FIRST_NS,
                                   extensions=STARTUP_EXTENSIONS, kick=False))
    time = columns["time"]
    differential = columns["v(outp)"] - columns["v(outn)"]
    settled_frequency(time, differential)
    last = time >= time[-1] - WINDOW_NS * 1e-9
    settled_swing(time[last], differential[last])
    return startup_time(time, differential) * 1e9


def frequency_ghz(where, band, vctrl, **run):
    """Settled frequency of the oscillator in GHz at one band and control voltage."""
    return measure(where, band, vctrl, **run).frequency_ghz


def tuning(where, band, vctrls):
    """Frequencies in GHz of one band at each control voltage."""
    return [frequency_ghz(where, band, vctrl) for vctrl in vctrls]


def body():
    where = pllbench.corner()
    vctrls = sweep_points(where.vdd)
    _, cells = netlist_cells(where)
    for cell, femto in STAND_IN_FF.items():
        if cell not in cells:
            print(f"note: {cell} missing from the netlist, {femto} fF stands in on each tank node", file=sys.stderr)
    if "bias" not in cells:
        print("note: bias missing from the netlist, bench currents stand in", file=sys.stderr)

    started_ns = startup(where)
    table = [[measure(where, band, vctrl, stress=True) for vctrl in vctrls] for band in range(BANDS)]

    print(f"tuning at {where.name}, GHz (vctrl in V across, band down)")
    print("band  " + " ".join(f"{vctrl:7.3f}" for vctrl in vctrls) + "   span MHz  swing Vppd")
    for band, points in enumerate(table):
        frequencies = [point.frequency_ghz for point in points]
        swings = [point.swing_vppd for point in points]
        print(f"{band:4d}  " + " ".join(f"{value:7.4f}" for value in frequencies)
              + f"   {1e3 * (max(frequencies) - min(frequencies)):8.1f}  {min(swings):.2f} to {max(swings):.2f}")

    spans = [(min(p.frequency_ghz for p in points), max(p.frequency_ghz for p in points)) for points in table]
    gains = [gain for points in table for gain in slopes_mhz_v(vctrls, [p.frequency_ghz for p in points])]
    every = [point for points in table for point in points]
    device = max(point.device_v for point in every)
    junction = max(point.junction_v for point in every)
    print(f"largest gate, channel or oxide voltage: {device[0]:.3f} V ({device[1]} {device[2]})")
    print(f"largest junction voltage: {junction[0]:.3f} V ({junction[1]} {junction[2]})")
    settled = [point.settled_ns for point in every]
    print(f"runs settled after {min(settled):.0f} to {max(settled):.0f} ns")

    pllbench.figure("f_low_ghz", table[0][0].frequency_ghz)
    pllbench.figure("f_high_ghz", table[-1][-1].frequency_ghz)
    pllbench.figure("margin_low_pct", margin_low_pct(table[0][0].frequency_ghz))
    pllbench.figure("margin_high_pct", margin_high_pct(table[-1][-1].frequency_ghz))
    pllbench.figure("overlap_pct", overlap_pct(spans))
    pllbench.figure("kvco_min_mhz_v", worst(gains, largest=False)[1])
    pllbench.figure("kvco_max_mhz_v", worst(gains)[1])
    pllbench.figure("i_vco_ma", worst([point.current_ma for point in every])[1])
    pllbench.figure("swing_vppd", worst([point.swing_vppd for point in every], largest=False)[1])
    pllbench.figure("vmax_device_v", device[0])
    pllbench.figure("vmax_junction_v", junction[0])
    pllbench.figure("startup_ns", started_ns)
    pllbench.figure("cpu_minutes", pllbench.child_cpu_minutes())


if __name__ == "__main__":
    pllbench.main(body)
