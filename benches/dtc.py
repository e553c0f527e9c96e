"""DTC bench: delay of every code from the reference pad to the DTC output."""

import numpy as np

import pllbench as pb
from pllbench import BenchError

CODES = 1024
PERIOD = 10e-9
FIRST_FALL = 1e-9
REF_EDGE = 150e-12
LAUNCH = 0.5e-9
BIT_EDGE = 50e-12
DIVIDER_LAG = 3e-9
WARMUP = 2

# The sweep loads the DTC with the clock input of the detector's reference flip-flop alone (load_lines), because
# the whole detector doubles the cost of a time step. A stretch of the sweep's own sequence across the major carry
# is run again with the whole detector at tight tolerances, with the code before it as warm-up, so every checked
# code follows the same code as in the sweep. It must agree within CHECK_LIMIT, which covers both the load and the
# coarser steps of the sweep. A charge tolerance above 2e-16 saves more time points but puts outliers of 0.1 ps
# on single codes at ff_cold (doc/failures.rst).
SWEEP = ("reltol=1e-4 chgtol=2e-16 klu", "50p", "50p")
FINE = ("reltol=1e-5 chgtol=1e-17 klu", "2p", "2p")
CHECK_FIRST = 509
CHECK_COUNT = 6
CHECK_LIMIT = 0.1e-12

# loop codes for the history run
REFERENCE = 100e6
NINT = 29
WORDS = (24248, 4096)
WORD_CODES = 24


def edge_delays(time, start, stop, level, period):
    """Delay from each rising edge of start to the one rising edge of stop that follows it within a period."""
    starts = pb.crossings(time, start, level, rising=True)
    stops = pb.crossings(time, stop, level, rising=True)
    if len(starts) == 0:
        raise BenchError("the input has no rising edge")
    delays = []
    for number, edge in enumerate(starts):
        inside = stops[(stops > edge) & (stops < edge + period)]
        if len(inside) != 1:
            raise BenchError(f"input edge {number} is followed by {len(inside)} output edges within a period")
        delays.append(inside[0] - edge)
    return np.array(delays)


def curve_summary(delays):
    """Range, LSB, largest step between adjacent codes, and INL against the end-point line, in seconds."""
    delays = np.asarray(delays, float)
    if delays.ndim != 1 or len(delays) < 3:
        raise BenchError("a delay curve needs at least three codes")
    if not np.all(np.isfinite(delays)):
        raise BenchError("the delay curve has missing values")
    span = delays[-1] - delays[0]
    lsb = span / (len(delays) - 1)
    line = delays[0] + lsb * np.arange(len(delays))
    return {"range": span, "lsb": lsb, "max_step": np.max(np.abs(np.diff(delays))),
            "inl": np.max(np.abs(delays - line)), "delay0": delays[0]}


def loop_codes(frac, gain, count):
    """Codes that rtl/accumulator.sv launches for a word from reset: round(gain * (1 - a)) clipped at 1023."""
    if not 0 <= frac < 65536 or not 0 <= gain < 2048 or count < 1:
        raise BenchError(f"no loop codes for F = {frac}, G = {gain}")
    codes, content = [], 0
    for _ in range(count):
        codes.append(min((gain * (65536 - content) + 32768) >> 16, 1023))
        content = (content + frac) % 65536
    return codes


def loop_gain(frac, lsb):
    """G that the LMS settles to on a channel: the oscillator period at N * 100 MHz in LSBs, as the 11-bit register holds it."""
    if not lsb > 0:
        raise BenchError("the sweep gives no positive LSB")
    period = 1 / ((NINT + frac / 65536) * REFERENCE)
    gain = int(round(period / lsb))
    if not 0 < gain < 2048:
        raise BenchError(f"G = {gain} does not fit the gain register")
    return gain


def history_error(codes, delays, curve):
    """Largest difference between each code's delay in a sequence and the same code's delay in the sweep."""
    codes = np.asarray(codes)
    delays, curve = np.asarray(delays, float), np.asarray(curve, float)
    if codes.ndim != 1 or len(codes) == 0 or codes.shape != delays.shape:
        raise BenchError("the history run does not match its codes")
    if not np.issubdtype(codes.dtype, np.integer) or codes.min() < 0 or codes.max() >= len(curve):
        raise BenchError("a history code lies outside the sweep")
    difference = delays - curve[codes]
    if not np.all(np.isfinite(difference)):
        raise BenchError("the history run or the sweep has missing values")
    return np.max(np.abs(difference))


def check_error(sweep, fine):
    """Largest disagreement of two runs on the delay of a code relative to the first code."""
    sweep, fine = np.asarray(sweep, float), np.asarray(fine, float)
    if sweep.shape != fine.shape or len(sweep) < 2 or not np.all(np.isfinite(sweep - fine)):
        raise BenchError("the check runs do not match the sweep")
    difference = sweep - fine
    return np.max(np.abs(difference - difference[0]))


def code_sources(cycles):
    """One PWL a bit, changing LAUNCH after each falling reference edge, through the logic's 1 kohm."""
    lines = []
    for bit in range(10):
        levels = [(code >> bit) & 1 for code in cycles]
        points = [(0.0, levels[0])]
        for number in range(1, len(cycles)):
            if levels[number] != levels[number - 1]:
                launch = FIRST_FALL + number * PERIOD + LAUNCH
                points += [(launch, levels[number - 1]), (launch + BIT_EDGE, levels[number])]
        text = " ".join(f"{moment:.6e} {'{vdd}' if level else 0}" for moment, level in points)
        lines += [f"vc{bit} drive{bit} 0 pwl({text})", f"rc{bit} drive{bit} c{bit} 1k"]
    return "\n".join(lines)


# resistors that hold the unused bias outputs near their blocks' own diode voltages at tt (0.74 to 0.80 V)
UNUSED_BIAS_LOADS = (("vco", "4.02k"), ("cp", "74.7k"), ("div", "14.8k"), ("buf", "14.8k"))


def bias_lines():
    """The bias cell, with resistors on the outputs that the bench does not use, so that their mirrors stay in
    saturation as in the IP. They carry no signal to the DTC, and a resistor costs far less than a transistor."""
    lines = ["rpd pd 0 1k", "xbias vdd 0 pd ib_vco ib_cp ib_div ib_dtc ib_buf vhold bias"]
    lines += [f"rload_{name} ib_{name} 0 {value}" for name, value in UNUSED_BIAS_LOADS]
    return "\n".join(lines)


def load_lines(whole):
    """The detector with its divider input DIVIDER_LAG after each reference edge, or the clock input of its
    reference flip-flop alone."""
    if whole:
        edge = FIRST_FALL + PERIOD / 2 + DIVIDER_LAG
        return f"""vdiv divider 0 pulse(0 {{vdd}} {edge:.6e} {BIT_EDGE:.6e} {BIT_EDGE:.6e} 2n {PERIOD:.6e})
rdiv divider div 1k
xpfd vdd 0 out div up upb dn dnb early outside pfd"""
    # The ref pin of the detector is the clock pin of a sky130_fd_sc_hd__dfrtp_1, which starts with two inverters.
    # These are its devices as the kit cell draws them. With D high and the reset off, the rest of the cell never
    # changes state in this bench, yet cost a tenth of every time step; fine runs at tt with and without it differ by
    # 0.04 ps on every code and by under 0.004 ps from code to code.
    return """xload_n1 clock_b out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xload_p1 clock_b out vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
xload_n2 clock clock_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xload_p2 clock clock_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15"""


def run_codes(where, name, codes, settings, whole=False, warmup=None):
    """Delays of the given codes, in order, each launched while the reference is low, after WARMUP cycles of the
    warm-up code (the first code unless given).

    Also returns refbuf's own delays and the mean supply current of refbuf and dtc over the codes.
    """
    options, step, largest = settings
    cycles = [codes[0] if warmup is None else warmup] * WARMUP + list(codes)
    start = FIRST_FALL + WARMUP * PERIOD
    stop = FIRST_FALL + len(cycles) * PERIOD
    body = f"""
vsup vdd 0 {{vdd}}
vsup_refbuf vdd_refbuf 0 {{vdd}}
vsup_dtc vdd_dtc 0 {{vdd}}

* reference through 50 ohm, high from the start so that the first edge resets the DTC
vref source 0 pulse({{vdd}} 0 {FIRST_FALL:.6e} {REF_EDGE:.6e} {REF_EDGE:.6e} {PERIOD / 2 - REF_EDGE:.6e} {PERIOD:.6e})
rref source pad 50

{bias_lines()}
xrefbuf vdd_refbuf 0 pad clk refbuf
xdtc vdd_dtc 0 clk out c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 ib_dtc dtc

* load
{load_lines(whole)}

* code
{code_sources(cycles)}

.options method=trap {options}
.control
set wr_singlescale
set wr_vecnames
save v(pad) v(clk) v(out) i(vsup_refbuf) i(vsup_dtc)
tran {step} {stop:.6e} 0 {largest}
wrdata {name}.txt v(pad) v(clk) v(out)
meas tran refbuf_supply avg i(vsup_refbuf) from={start:.6e} to={stop:.6e}
meas tran dtc_supply avg i(vsup_dtc) from={start:.6e} to={stop:.6e}
.endc
"""
    log = pb.run(where, name, pb.deck(where, f"DTC delays, {len(codes)} codes", body))
    waves = pb.waveforms(where.folder / f"{name}.txt")
    delays = edge_delays(waves["time"], waves["v(pad)"], waves["v(out)"], where.vdd / 2, PERIOD)
    if len(delays) != len(cycles):
        raise BenchError(f"{name}: {len(delays)} input edges for {len(cycles)} cycles")
    buffered = edge_delays(waves["time"], waves["v(pad)"], waves["v(clk)"], where.vdd / 2, PERIOD)
    supply = pb.measures(log, ["refbuf_supply", "dtc_supply"])
    return delays[WARMUP:], buffered[WARMUP:], -supply["refbuf_supply"], -supply["dtc_supply"]


def delay_curve(where, codes):
    """Delays in seconds from refbuf's input to the DTC output for the given codes."""
    return list(run_codes(where, "dtc_curve", list(codes), SWEEP)[0])


def body():
    where = pb.corner()
    delays, buffered, refbuf_current, dtc_current = run_codes(where, "dtc_sweep", list(range(CODES)), SWEEP)
    summary = curve_summary(delays)
    np.savetxt(where.folder / "dtc_curve.txt", delays * 1e12, fmt="%.4f", header="delay in ps from refbuf input, codes 0 to 1023")
    sweep_cpu = pb.child_cpu_minutes()

    # the sweep's own sequence across the major carry, warmed up on the code before it
    checked = list(range(CHECK_FIRST, CHECK_FIRST + CHECK_COUNT))
    fine = run_codes(where, "dtc_check", checked, FINE, whole=True, warmup=CHECK_FIRST - 1)[0]
    error = check_error(delays[checked], fine)
    check_cpu = pb.child_cpu_minutes() - sweep_cpu

    # The loop's own codes on two words with many carries, in one transient, against the sweep code by code. Both
    # runs share settings and load, so no offset is removed.
    codes = []
    for frac in WORDS:
        codes += loop_codes(frac, loop_gain(frac, summary["lsb"]), WORD_CODES)
    history = history_error(codes, run_codes(where, "dtc_history", codes, SWEEP)[0], delays)

    pb.figure("range_ps", summary["range"] * 1e12)
    pb.figure("max_step_ps", summary["max_step"] * 1e12)
    pb.figure("lsb_ps", summary["lsb"] * 1e12)
    pb.figure("inl_ps", summary["inl"] * 1e12)
    pb.figure("delay0_ps", summary["delay0"] * 1e12)
    pb.figure("refbuf_ps", np.mean(buffered) * 1e12)
    pb.figure("refbuf_ua", refbuf_current * 1e6)
    pb.figure("dtc_ua", dtc_current * 1e6)
    pb.figure("check_ps", error * 1e12)
    pb.figure("history_ps", history * 1e12)
    pb.figure("sweep_cpu_minutes", sweep_cpu)
    pb.figure("check_cpu_minutes", check_cpu)
    pb.figure("cpu_minutes", pb.child_cpu_minutes())
    if error > CHECK_LIMIT:
        raise BenchError(f"the sweep is {error * 1e12:.3f} ps off a rerun with the whole detector at 2 ps steps")


if __name__ == "__main__":
    pb.main(body)
