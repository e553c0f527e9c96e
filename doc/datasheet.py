"""Writes the datasheet's measured tables from the bench logs that a whole `signoff run` left.

    build/venv/bin/python doc/datasheet.py build/signoff/pll "RUN"

RUN names the run (for example its date and commit). Each table goes into doc/datasheet.rst between the comment
lines `.. begin table: NAME` and `.. end table: NAME`, and its caption names the run and this script.
"""

import math
import re
import string
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from results import rows as spec_rows

ROOT = Path(__file__).resolve().parent.parent
SHEET = ROOT / "doc" / "datasheet.rst"
CORNERS = ("tt", "ss_hot", "ff_cold")
SAMPLES = "samples at tt"
BANDS = 4
FIGURE = re.compile(r"^(\w+)[ \t]*=[ \t]*(\S+)[ \t]*$", re.M)
NUMBER = r"[-+]?\d+(?:\.\d+)?"
PAIRS = {"d": "drain", "g": "gate", "s": "source", "b": "body"}


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SystemExit(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SystemExit(f"{where}: {text!r} is not a finite number")
    return value


class Log:
    """One bench run's command.log: its figures and its other printed lines."""

    def __init__(self, path, where):
        if not Path(path).is_file():
            raise SystemExit(f"{path} was not written")
        self.text = Path(path).read_text(errors="replace")
        self.where = where
        self.figures = {}
        for name, value in FIGURE.findall(self.text):
            self.figures.setdefault(name, []).append(value)

    def figure(self, name):
        found = self.figures.get(name, [])
        if not found:
            raise SystemExit(f"{self.where}: the log holds no figure {name}")
        if len(found) > 1:
            raise SystemExit(f"{self.where}: the figure {name} is printed {len(found)} times")
        return number(found[0], f"{self.where}, figure {name}")

    def flag(self, name):
        value = self.figure(name)
        if value not in (0, 1):
            raise SystemExit(f"{self.where}: the figure {name} is {value:g}, neither 0 nor 1")
        return "yes" if value else "no"

    def line(self, pattern, what):
        found = re.findall(pattern, self.text, re.M)
        if not found:
            raise SystemExit(f"{self.where}: the log holds no line with {what}")
        if len(found) > 1:
            raise SystemExit(f"{self.where}: the log holds {len(found)} lines with {what}")
        return found[0] if isinstance(found[0], tuple) else (found[0],)


def sample_counts():
    """Mismatch samples that signoff runs of each bench, the most that any of its rows asks for."""
    counts = {}
    for row in spec_rows():
        bench = row["figure"].split(".")[0]
        counts[bench] = max(counts.get(bench, 0), row.get("samples", 0))
    return counts


class Run:
    """The command logs of one whole run, by bench and run folder, read as they are asked for."""

    def __init__(self, folder, samples=None):
        self.spec = Path(folder) / "spec"
        if not self.spec.is_dir():
            raise SystemExit(f"{self.spec} is not a folder that signoff wrote; run `make test` first")
        self.counts = sample_counts() if samples is None else samples
        self.logs = {}

    def log(self, bench, corner):
        key = (bench, corner)
        if key not in self.logs:
            self.logs[key] = Log(self.spec / bench / corner / "command.log", f"{bench} at {corner}")
        return self.logs[key]

    def samples(self, bench):
        # Every run folder of the bench other than a corner's is a mismatch sample at tt, as doc/cpu.py reads them.
        folder = self.spec / bench
        if not folder.is_dir():
            raise SystemExit(f"{folder} was not written")
        names = sorted(path.name for path in folder.iterdir() if path.is_dir() and path.name not in CORNERS)
        expected = self.counts.get(bench, 0)
        if not expected:
            raise SystemExit(f"no row of the configuration runs {bench} in mismatch samples")
        if len(names) != expected:
            raise SystemExit(f"{folder} holds {len(names)} mismatch samples, not the {expected} that signoff runs")
        return [self.log(bench, name) for name in names]


class Ranges(string.Formatter):
    """Formats a (low, high) pair as a range, each end with the field's own format."""

    def format_field(self, value, spec):
        if isinstance(value, tuple):
            low, high = (format(end, spec) for end in value)
            return low if low == high else f"{low} to {high}"
        return format(value, spec)


@dataclass
class Row:
    label: str
    bench: str
    read: Callable
    form: str
    samples: bool = False

    def cell(self, run, corner):
        return Ranges().format(self.form, *self.read(run.log(self.bench, corner)))

    def sample_cell(self, run):
        if not self.samples:
            return "not run"
        found = [self.read(log) for log in run.samples(self.bench)]
        if any(isinstance(value, str) for values in found for value in values):
            raise SystemExit(f"{self.label}: a text figure has no range over the samples")
        return Ranges().format(self.form, *[(min(values), max(values)) for values in zip(*found)])


def figures(*names):
    return lambda log: tuple(log.figure(name) for name in names)


def flags(*names):
    return lambda log: tuple(log.flag(name) for name in names)


def list_table(caption, header, rows):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines)


def corner_table(run, caption, rows, samples=False):
    header = ["Figure", *CORNERS] + ([SAMPLES] if samples else [])
    body = []
    for row in rows:
        cells = [row.label] + [row.cell(run, corner) for corner in CORNERS]
        body.append(cells + ([row.sample_cell(run)] if samples else []))
    return list_table(caption, header, body)


def made(run_name, what):
    return f"{what}, from {run_name}. Made by doc/datasheet.py from that run's command logs; do not edit by hand."


# closed loop

def loop_table(run, name):
    rows = [
        Row("Band (band search's rule)", "loop", figures("band"), "{0:.0f}"),
        Row("Fitted oscillator swing and vctrl load", "loop", figures("fit_swing_vppd", "fit_vctrl_load_pf"),
            "{0:.3f} Vppd, {1:.3f} pF"),
        Row("Settling run: worst error, last 20 cycles", "loop", figures("fallback_worst_ps"), "{0:+.2f} ps"),
        Row("Settling run: slope, last 20 cycles", "loop", figures("fallback_slope_ps"), "{0:+.3f} ps a cycle"),
        Row("Settling run: static offset", "loop", figures("fallback_static_offset_ps"), "{0:+.2f} ps"),
        Row("Settling run locked", "loop", flags("fallback_locked"), "{0}"),
        Row("Settling run: the logic's lock output over the judged cycles", "loop", flags("lock_flag"), "{0}"),
        Row("Model against the settling run (step_error_pct)", "loop", figures("step_error_pct"), "{0:.2f}%"),
        Row("Transistor cycles: count right", "loop", flags("count_ok"), "{0}"),
        Row("Transistor cycles: correction of the right sign", "loop", flags("sign_ok"), "{0}"),
        Row("Transistor cycles: zero-charge point (check_zero_charge_ps)", "loop", figures("check_zero_charge_ps"),
            "{0:+.2f} ps"),
        Row("Transistor cycles: the logic's lock output", "loop", flags("check_lock_flag"), "{0}"),
        Row("Locked", "loop", flags("locked"), "{0}"),
        Row("Analog supply power, transistor cycles", "loop", figures("power_mw"), "{0:.2f} mW"),
        Row("CPU minutes: fit, settling run, model, transistor cycles", "loop",
            figures("fit_cpu_minutes", "fallback_cpu_minutes", "model_cpu_minutes", "check_cpu_minutes"),
            "{0:.1f}, {1:.1f}, {2:.1f}, {3:.1f}"),
        Row("CPU minutes of the bench", "loop", figures("cpu_minutes"), "{0:.1f}"),
    ]
    return corner_table(run, made(name, "Loop bench, the two-run fallback, schematic"), rows)


# loop model

def word(log, pattern, what):
    return tuple(log.line(pattern, what))


def agreeing(log, printed, name, step):
    """A figure, refused where the line that names its word or channel printed another value."""
    value = log.figure(name)
    if abs(number(printed, log.where) - value) > step / 2 + 1e-9:
        raise SystemExit(f"{log.where}: the figure {name} = {value:g} disagrees with the printed {printed}")
    return value


def spur_word(log):
    level, nint, frac = word(log, rf"^worst spur ({NUMBER}) dBc on word (\d+) \+ (\d+);", "the worst spur's word")
    return agreeing(log, level, "frac_spur_dbc", 0.1), f"{nint} + {frac}"


def seed_spread(log):
    levels, _ = word(log, rf"the worst word on each seed reads ((?:{NUMBER}, )*{NUMBER}) dBc, a spread of ({NUMBER}) dB",
                     "the worst word on each seed")
    values = [number(value, f"{log.where}, worst word on a seed") for value in levels.split(", ")]
    return ", ".join(f"{value:.1f}" for value in values), log.figure("frac_spur_seed_spread_db")


def jitter_word(log):
    nint, frac, _ = word(log, r"worst jitter on word (\d+) \+ (\d+), by source \(estimate\): (.+)$", "the jitter's sources")
    return log.figure("jitter_ps"), f"{nint} + {frac}"


def jitter_sources(log):
    _, _, text = word(log, r"worst jitter on word (\d+) \+ (\d+), by source \(estimate\): (.+)$", "the jitter's sources")
    parts = text.strip().split(", ")
    found = [re.fullmatch(rf"([a-z][a-z ]*) ({NUMBER}) ps", part) for part in parts]
    if not parts or not all(found):
        raise SystemExit(f"{log.where}: the jitter's sources read {text.strip()!r}")
    return (", ".join(f"{match[1]} {number(match[2], log.where):.3f} ps" for match in found),)


def lock_times(log):
    low, high, where = word(log, rf"^lock time ({NUMBER}) to ({NUMBER}) us over the channels and words, longest on (.+)$",
                            "the lock times")
    return number(low, log.where), agreeing(log, high, "lock_time_us", 0.1), where.strip()


def model_table(run, name):
    rows = [
        Row("Icp UP / DN", "model", figures("icp_up_ua", "icp_dn_ua"), "{0:.1f} / {1:.1f} µA"),
        Row("Kvco at the channels' operating points", "model", figures("kvco_min_mhz_v", "kvco_max_mhz_v"),
            "{0:.0f} to {1:.0f} MHz/V"),
        Row("R, C1, C2, oscillator load on vctrl", "model", figures("r_kohm", "c1_pf", "c2_pf", "c_vctrl_pf"),
            "{0:.2f} kΩ, {1:.1f}, {2:.2f}, {3:.2f} pF"),
        Row("DTC LSB, INL", "model", figures("dtc_lsb_ps", "dtc_inl_ps"), "{0:.3f}, {1:.2f} ps"),
        Row("Static offset, early/late threshold (inverter-driven deck)", "model",
            figures("inverter_offset_ps", "inverter_threshold_ps"), "{0:+.2f}, {1:+.2f} ps"),
        Row("Lock window, measured", "model", figures("lock_window_ps"), "±{0:.0f} ps"),
        Row("Reference and DTC jitter an edge (estimate)", "model",
            lambda log: (log.figure("reference_jitter_fs") / 1e3,), "{0:.2f} ps"),
        Row("Icp trim code", "model", figures("icp_trim"), "{0:.0f}"),
        Row("Bandwidth over the channels, searched band", "model", figures("bandwidth_low_mhz", "bandwidth_high_mhz"),
            "{0:.2f} to {1:.2f} MHz"),
        Row("Peaking, worst channel", "model", figures("peaking_db"), "{0:.2f} dB"),
        Row("Jitter, worst word (estimate)", "model", jitter_word, "{0:.2f} ps on {1}"),
        Row("Jitter by source on that word (estimate)", "model", jitter_sources, "{0}"),
        Row("Fractional spur, worst word and seed", "model", spur_word, "{0:.1f} dBc on {1}"),
        Row("Worst word on each of three seeds, spread", "model", seed_spread, "{0} dBc, {1:.1f} dB"),
        Row("Lock time over channels and words", "model", lock_times, "{0:.1f} to {1:.1f} µs, longest on {2}"),
        Row("CPU minutes of the bench", "model", figures("cpu_minutes"), "{0:.1f}"),
    ]
    return corner_table(run, made(name, "Model bench, the model on schematic block runs"), rows)


def offset_table(run, name):
    rows = [
        Row("Model bench: zero charge, early threshold (bleed off, middle channel)", "model",
            figures("static_offset_ps", "early_threshold_ps"), "{0:+.2f}, {1:+.2f} ps"),
        Row("Model bench: offset", "model", figures("offset_ps"), "{0:+.2f} ps"),
        Row("Offset bench: zero charge, early threshold (mid-range vctrl)", "offset",
            figures("zero_charge_ps", "early_threshold_ps"), "{0:+.2f}, {1:+.2f} ps", samples=True),
        Row("Offset bench: offset", "offset", figures("offset_ps"), "{0:+.2f} ps", samples=True),
        Row("Bleed reach at +15 and −15 codes", "offset", figures("reach_plus_ps", "reach_minus_ps"),
            "{0:+.2f}, {1:+.2f} ps", samples=True),
        Row("trim_margin (at least 3 ps)", "offset", figures("trim_margin_ps"), "{0:.1f} ps", samples=True),
        Row("Inverter-driven deck's zero charge, threshold (model bench)", "model",
            figures("inverter_offset_ps", "inverter_threshold_ps"), "{0:+.2f}, {1:+.2f} ps"),
    ]
    return corner_table(run, made(name, "Detector offset on the loop's own edges, schematic"), rows, samples=True)


# oscillator

def tuning_rows(log):
    """The vco bench's tuning table: the vctrl grid, and each band's frequencies, span and swing range."""
    lines = log.text.split("\n")
    head = [k for k, line in enumerate(lines) if line.startswith("band  ")]
    if len(head) != 1:
        raise SystemExit(f"{log.where}: the log holds {len(head)} tuning tables, not one")
    grid = [number(value, f"{log.where}, tuning grid") for value in lines[head[0]].split()[1:-4]]
    if len(grid) < 3 or lines[head[0]].split()[-4:] != ["span", "MHz", "swing", "Vppd"]:
        raise SystemExit(f"{log.where}: the tuning table's head reads {lines[head[0]]!r}")
    bands = []
    for band, line in enumerate(lines[head[0] + 1:head[0] + 1 + BANDS]):
        words = line.split()
        if len(words) != len(grid) + 5 or words[0] != str(band) or words[-2] != "to":
            raise SystemExit(f"{log.where}: band {band} of the tuning table reads {line!r}")
        values = [number(value, f"{log.where}, band {band}") for value in words[1:]
                  if value != "to"]
        bands.append((values[:len(grid)], values[len(grid)], values[-2], values[-1]))
    return grid, bands


def tuning_table(run, name):
    log = run.log("vco", "tt")
    grid, bands = tuning_rows(log)
    columns = [0, len(grid) // 2, len(grid) - 1]
    header = ["Band"] + [f"{grid[k]:.3f}".removesuffix("0") + " V" for k in columns] + ["Span"]
    body = [[str(band)] + [f"{frequencies[k]:.3f}" for k in columns] + [f"{span:.0f} MHz"]
            for band, (frequencies, span, _, _) in enumerate(bands)]
    caption = made(name, "Tuning at tt, GHz, oscillator bench on the schematic, settled runs, loaded by div_cml, "
                         "outbuf and 12 fF of wire a side")
    return list_table(caption, header, body)


def swing_range(log):
    _, bands = tuning_rows(log)
    return min(band[2] for band in bands), max(band[3] for band in bands)


def settled_after(log):
    low, high = word(log, rf"^runs settled after ({NUMBER}) to ({NUMBER}) ns$", "the settling times")
    return ((number(low, log.where), number(high, log.where)),)


def oscillator_table(run, name):
    rows = [
        Row("Lowest and highest frequency", "vco", figures("f_low_ghz", "f_high_ghz"), "{0:.3f} to {1:.3f} GHz"),
        Row("Margin below 2.90 GHz and above 3.02 GHz", "vco", figures("margin_low_pct", "margin_high_pct"),
            "{0:.2f}% and {1:.2f}%"),
        Row("Smallest band overlap", "vco", figures("overlap_pct"), "{0:.1f}%"),
        Row("Kvco over the control range", "vco", figures("kvco_min_mhz_v", "kvco_max_mhz_v"), "{0:.0f} to {1:.0f} MHz/V"),
        Row("Largest supply current", "vco", figures("i_vco_ma"), "{0:.2f} mA"),
        Row("Tank swing", "vco", swing_range, "{0:.2f} to {1:.2f} Vppd"),
        Row("Start-up from rest, to 90% of the settled swing", "vco", figures("startup_ns"), "{0:.1f} ns"),
        Row("Points settled after", "vco", settled_after, "{0:.0f} ns"),
    ]
    return corner_table(run, made(name, "Oscillator figures, oscillator bench on the schematic"), rows)


def stress(kind, figure):
    """The largest voltage of a kind, from its figure, with the device and terminal pair of its printed line."""
    def read(log):
        _, device, pair = word(log, rf"^largest {kind} voltage: ({NUMBER}) V \((\S+) ([dgsb]{{2}})\)$",
                               f"the largest {kind} voltage")
        return log.figure(figure), device, f"{PAIRS[pair[0]]} to {PAIRS[pair[1]]}"
    return read


def stress_table(run, name):
    rows = [
        Row("Gate, channel or oxide (row oscillator_stress, at most 1.98 V)", "vco",
            stress("gate, channel or oxide", "vmax_device_v"), "{0:.3f} V ({1}, {2})"),
        Row("Junction (printed, no row)", "vco", stress("junction", "vmax_junction_v"), "{0:.3f} V ({1}, {2})"),
    ]
    return corner_table(run, made(name, "Largest device voltages, oscillator bench on the schematic"), rows)


def worse_end(log):
    return word(log, r"^largest share at 1 MHz \((\w+) end, estimate\): (.+)$", "the worse end")[0]


def mirror_share(log, label):
    """The tail mirror group's share of L(1 MHz) in the report of one end."""
    reports = re.split(r"(?m)^(?=phase noise estimate at )", log.text)
    report = [text for text in reports if re.match(rf"phase noise estimate at \S+, {label} end:", text)]
    if len(report) != 1:
        raise SystemExit(f"{log.where}: the log holds {len(report)} reports of the {label} end, not one")
    found = re.findall(rf"(?m)^\s+tail mirror and bias input\s.*\s({NUMBER})%$", report[0])
    if len(found) != 1:
        raise SystemExit(f"{log.where}: the {label} end's report holds no share of the tail mirror group")
    return number(found[0], log.where)


def phase_noise_table(run, name):
    header = ["Corner", "Worse end", "L at 100 kHz / 1 MHz / 10 MHz", "Power", "FOM, low end", "FOM, high end",
              "Tail mirror's share at 1 MHz"]
    body = []
    for corner in CORNERS:
        log = run.log("phase_noise", corner)
        label = worse_end(log)
        if label not in ("low", "high"):
            raise SystemExit(f"{log.where}: the worse end reads {label!r}")
        levels = " / ".join(f"{log.figure(f'l_{offset}_dbc'):.1f}" for offset in ("100k", "1m", "10m"))
        foms = [f"{log.figure(f'fom_{end}_db'):.1f} dB at {log.figure(f'f0_{end}_ghz'):.3f} GHz" for end in ("low", "high")]
        body.append([corner, f"{log.figure(f'f0_{label}_ghz'):.3f} GHz", f"{levels} dBc/Hz",
                     f"{log.figure('power_mw'):.2f} mW", *foms, f"{mirror_share(log, label):.0f}%"])
    caption = made(name, "Phase noise estimate at each corner's worse end, phase_noise bench on the schematic")
    return list_table(caption, header, body)


# detector, pump, bleed, DTC and output buffer

def pump_table(run, name):
    rows = [
        Row("Reference spur, N = 30", "pump", figures("ref_spur_dbc"), "{0:.1f} dBc", samples=True),
        Row("Static offset", "pump", figures("static_offset_ps"), "{0:+.1f} ps", samples=True),
        Row("Icp at trim 4", "pump", figures("icp_ua"), "{0:.1f} µA", samples=True),
        Row("UP/DN match over 0.35 V to VDD − 0.40 V (pump_matching bench)", "pump_matching", figures("matching_pct"),
            "{0:.2f}%", samples=True),
    ]
    return corner_table(run, made(name, "Pump and pump_matching benches, schematic"), rows, samples=True)


def charge_beyond(log):
    steps = re.findall(r"(?m)^code [-+]\d+ to [-+]\d+: nA at ns after the launch:", log.text)
    found = re.findall(rf"(?m)^code [-+]\d+ to [-+]\d+: {NUMBER} nA, 90% settling {NUMBER} ns, ({NUMBER}) fC "
                       r"beyond an instant step$", log.text)
    if not found or len(found) != len(steps):
        raise SystemExit(f"{log.where}: {len(found)} of the log's {len(steps)} bleed steps have a settled charge")
    return (max(abs(number(value, log.where)) for value in found),)


def bleed_table(run, name):
    rows = [
        Row("One code, sourced and sunk", "bleed", figures("source_na", "sink_na"), "{0:.2f}, {1:.2f} nA"),
        Row("Worst 90% settling of a one-code step (bleed_settling)", "bleed", figures("settle_ns"), "{0:.1f} ns"),
        Row("Worst 90% settling of any step", "bleed", figures("settle_any_ns"), "{0:.1f} ns"),
        Row("Largest charge beyond an instant step", "bleed", charge_beyond, "{0:.2f} fC"),
    ]
    return corner_table(run, made(name, "Bleed bench, schematic"), rows)


def dtc_table(run, name):
    rows = [
        Row("Range, code 0 to 1023", "dtc", figures("range_ps"), "{0:.1f} ps", samples=True),
        Row("Largest step", "dtc", figures("max_step_ps"), "{0:.2f} ps", samples=True),
        Row("LSB", "dtc", figures("lsb_ps"), "{0:.3f} ps", samples=True),
        Row("INL", "dtc", figures("inl_ps"), "{0:.2f} ps", samples=True),
        Row("Code history", "dtc", figures("history_ps"), "{0:.2f} ps", samples=True),
        Row("Code 0 delay from the reference buffer's input", "dtc", figures("delay0_ps"), "{0:.0f} ps", samples=True),
    ]
    return corner_table(run, made(name, "DTC bench, schematic"), rows, samples=True)


def oscillator_drive(read):
    """A reading of the outbuf bench, refused where the bench ran on its sine stand-in."""
    def checked(log):
        log.line(r"^driver: transistor oscillator, band 3, vctrl = vdd - 0\.4 V$", "the transistor oscillator's drive")
        return read(log)
    return checked


def outbuf_table(run, name):
    rows = [
        Row("clk_out swing into 0.3 pF per side, band 3 at vdd − 0.4 V", "outbuf",
            oscillator_drive(figures("swing_vppd", "freq_ghz")),
            "{0:.3f} Vppd at {1:.3f} GHz"),
        Row("Output buffer supply", "outbuf", oscillator_drive(figures("i_outbuf_ma")), "{0:.2f} mA"),
    ]
    return corner_table(run, made(name, "Output buffer bench, schematic"), rows)


TABLES = {
    "loop": loop_table,
    "model": model_table,
    "offset": offset_table,
    "tuning": tuning_table,
    "oscillator": oscillator_table,
    "stress": stress_table,
    "phase_noise": phase_noise_table,
    "pump": pump_table,
    "bleed": bleed_table,
    "dtc": dtc_table,
    "outbuf": outbuf_table,
}


def markers(name):
    return f".. begin table: {name}", f".. end table: {name}"


def fill(text, name, table):
    """The sheet's text with the table put between its two marker lines."""
    begin, end = markers(name)
    pattern = re.compile(rf"(?m)^{re.escape(begin)}\n.*?^{re.escape(end)}$", re.S)
    found = pattern.findall(text)
    if len(found) != 1:
        raise SystemExit(f"doc/datasheet.rst has {len(found)} blocks {begin} ... {end}, not one")
    return pattern.sub(lambda _: f"{begin}\n\n{table}\n\n{end}", text)


def sheet(text, run, name):
    """The whole sheet with every table filled. Every table is made before any is written."""
    for table, make in TABLES.items():
        text = fill(text, table, make(run, name))
    return text


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    folder, name = Path(sys.argv[1]), sys.argv[2]
    SHEET.write_text(sheet(SHEET.read_text(), Run(folder), name))


if __name__ == "__main__":
    main()
