"""The loop model against a transistor loop run on the same phase step, started from that run's own state."""

import importlib.util
import sys
import time

import numpy as np

import pllbench as pb
import pump as pump_bench

sys.path.insert(0, str(pb.ROOT))
from behavioural import fit  # noqa: E402
from model import discrete  # noqa: E402
from model.parameters import CODES, REFERENCE_HZ, Parameters  # noqa: E402

STEP = 100e-12
SPAN = 0.8e-6
TUNING_POINTS = 201

# The band's gain is read this far either side of the run's vctrl
TUNING_SPAN = 0.05

# The model bench's grid on the loop's own edges at half its density, because the model bench's own grid took 5.4 of
# the loop bench's 30 CPU minutes at tt. The step response takes only the zero-charge point, which a line through
# the points within 20 ps of it still places.
EDGES_GRID = tuple(np.arange(-25, 15.1, 5) * 1e-12)

# The model's own operating point must be the run's: its band, and its vctrl within this
VCTRL_TOLERANCE = 1e-3

# The oscillator's start is read between these times, so that the operating point's first
# picoseconds and the first comparison's pump pulse stay out of it.
START_AFTER = 0.5e-9
START_BEFORE = 0.2e-9


class AgreementError(pb.BenchError):
    pass


# measurement

def _sequence(values, what):
    values = np.asarray(values, float)
    if values.ndim != 1 or len(values) == 0:
        raise AgreementError(f"no {what}")
    if not np.all(np.isfinite(values)):
        raise AgreementError(f"{what} hold a value that is not finite")
    return values


def first_cycles(errors, span=SPAN, period=1 / REFERENCE_HZ):
    """The detector errors of the first span of a run, one a reference cycle."""
    errors = _sequence(errors, "detector errors")
    count = int(round(span / period))
    if len(errors) < count:
        raise AgreementError(f"{len(errors)} detector errors, fewer than the {count} cycles of {span * 1e6:g} us")
    return errors[:count]


def worst_difference(run, model):
    """Cycle and value (run less model, s) of the largest difference between two detector-error
    sequences, cycle by cycle. Both must hold the same number of cycles."""
    run, model = _sequence(run, "run errors"), _sequence(model, "model errors")
    if run.shape != model.shape:
        raise AgreementError(f"the run has {len(run)} detector errors and the model {len(model)}")
    difference = run - model
    cycle = int(np.argmax(np.abs(difference)))
    return cycle, float(difference[cycle])


def step_error_pct(run, model, step=STEP):
    """Largest difference of the two detector-error sequences (s), as a percentage of the step (s)."""
    if not (np.isfinite(step) and step > 0):
        raise AgreementError(f"the step must be positive, got {step!r}")
    return 100 * abs(worst_difference(run, model)[1]) / step


def start_offset(time, frequency, first, target):
    """The oscillator's frequency offset from target (Hz) at the first comparison (s), from a line
    fitted to its frequency (Hz) before that comparison."""
    time, frequency = np.asarray(time, float), np.asarray(frequency, float)
    if time.ndim != 1 or time.shape != frequency.shape or not np.all(np.isfinite(frequency)):
        raise AgreementError("the oscillator's frequency is missing or garbled")
    window = (time >= START_AFTER) & (time <= first - START_BEFORE)
    if np.count_nonzero(window) < 3 or np.any(np.diff(time[window]) <= 0):
        raise AgreementError("the run holds no stretch of the oscillator's frequency before the first comparison")
    return float(np.polyfit((time[window] - first) * 1e9, frequency[window] - target, 1)[1])


# parameters

def model_bench():
    """benches/model.py, loaded under another name, since "model" is the model package."""
    if "model_bench" not in sys.modules:
        spec = importlib.util.spec_from_file_location("model_bench", pb.ROOT / "benches" / "model.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        sys.modules["model_bench"] = module
    return sys.modules["model_bench"]


def detector_figures(errors, charges, up, down):
    """The zero-charge offset (s), the pump current (A) and the reset pulse (s) from a run with vctrl
    held: a line through each cycle's net charge against its detector error, and the median overlap
    of UP and DN.

    The zero-charge offset already holds what the UP and DN mismatch leaves over the reset pulse, so
    the model takes both currents at the line's slope, which would otherwise count it twice.
    """
    errors, charges = _sequence(errors, "detector errors"), _sequence(charges, "pump charges")
    if errors.shape != charges.shape or len(errors) < 3:
        raise AgreementError("the held run needs three or more cycles with one charge each")
    if not (np.any(errors < 0) and np.any(errors > 0)):
        raise AgreementError("the held run's errors do not lie on both sides of zero")
    offset, current = pump_bench.zero_charge_offset(errors, charges)
    return {"static_offset": float(offset), "icp_up": float(current), "icp_dn": float(current),
            "reset_pulse": model_bench().reset_pulse(up, down)}


def fitted_tuning(values, low, high, points=TUNING_POINTS):
    """The behavioural oscillator's fitted curves as the model's tuning table, in Hz."""
    grid = np.linspace(low, high, points)
    return {band: (grid, np.array([fit.frequency_ghz(values, band, vctrl) for vctrl in grid]) * 1e9)
            for band in range(fit.BANDS)}


def line_tuning(band, vctrl, slope, target, low, high):
    """One band as a line through the run's own vctrl and the target, with the slope (Hz/V) there."""
    if not (slope > 0 and low < vctrl < high):
        raise AgreementError(f"no tuning line through {vctrl:.4f} V at {slope / 1e6:.1f} MHz/V")
    grid = np.array([low, high])
    return {band: (grid, target + slope * (grid - vctrl))}


def loop_parameters(where, tuning, vhold, control, blocks, load, dtc, source):
    """The model's parameters for one loop run: the detector, pump and filter figures of blocks, the
    oscillator's vctrl load, and the DTC either as a whole curve of CODES delays (s) or as a line
    between its simulated end points, given as (delay0, step)."""
    delays = np.asarray(dtc, float)
    if delays.shape == (2,):
        delays = delays[0] + delays[1] * np.arange(CODES)
    elif delays.shape != (CODES,):
        raise AgreementError(f"the DTC needs {CODES} delays or an end point and a step, got {delays.size} values")
    p = Parameters(tuning=tuning, vhold=vhold, control_low=control[0], control_high=control[1], c_vctrl=load,
                   dtc_delay=delays, reference_jitter=0.0, pump_noise=0.0,
                   corner=where.name, temperature=where.temp + 273.15, source=source, **blocks)
    try:
        discrete.check(p)
    except discrete.ModelError as error:
        raise AgreementError(f"the measured parameters do not make a model: {error}") from None
    return p


def pump_figures(offsets, charge, up, down):
    """UP and DN currents (A) and the reset pulse (s) of a detector run on the model bench's pulse plan, one rest
    cycle and then LONG_PULSES, read as the model bench reads its pulse runs at the ends of the control range."""
    bench = model_bench()
    icp_up, icp_dn = bench.pulse_currents(offsets, charge)
    return {"icp_up": float(icp_up), "icp_dn": float(icp_dn), "reset_pulse": bench.reset_pulse(up, down)}


def tuning_slope(vctrls, frequencies_ghz):
    """The band's gain in Hz/V over a few points around the operating point, by a line fitted to them."""
    control, hertz = model_bench().tuning_curve(vctrls, frequencies_ghz)
    return float(np.polyfit(control, hertz, 1)[0])


def line_dtc(line):
    """The DTC's simulated end points as (delay0, step) in s, refused unless both are finite and the step positive."""
    values = np.asarray(line, float)
    if values.shape != (2,) or not (np.all(np.isfinite(values)) and values[1] > 0):
        raise AgreementError(f"the DTC line needs a finite delay0 and a positive step, got {line!r}")
    return values


def corner_blocks(where, band, vctrl, swing, span=TUNING_SPAN, dtc_line=None):
    """The figures that a step response needs from block runs at the corner, made by the model bench's own
    measurement functions at the run's band and vctrl.

    They are: the detector's zero-charge point and early threshold on the loop's own edges with the bleed off
    (on EDGES_GRID, the tank stand-in at swing Vppd as the model bench sets it),
    Icp and the reset pulse from the pulse plan's run of the detector and pump, the filter's R, C1 and C2, the
    band's gain from two oscillator bench runs span either side of vctrl, and the DTC's curve rebuilt from its
    simulated codes. The vctrl load and vhold come from the loop bench's own fit, which uses the same functions.

    Where dtc_line holds the DTC's simulated end points as (delay0, step), the DTC is that line and its codes are not
    run. A step response reads only the delay differences between the codes that the run visits, and the line lies
    within 0.26 ps of the rebuilt curve on the model bench's check codes at every corner.
    """
    bench = model_bench()
    started = pb.child_cpu_minutes()
    own = bench.edges.zero_and_threshold(where, vctrl, swing, "agreement_edges", EDGES_GRID)
    offsets, _, charge, up, down = bench.detector_run(where, "agreement_pulses", vctrl, [0.0] + bench.LONG_PULSES, 1)
    blocks = pump_figures(offsets, charge, up, down)
    blocks |= {"static_offset": own["zero"], "early_threshold": own["threshold"]}
    blocks |= dict(zip(("r", "c1", "c2"), bench.filter_fit(where)))
    points = [vctrl - span, vctrl + span]
    slope = tuning_slope(points, [bench.vco_bench.frequency_ghz(where, band, point) for point in points])
    if dtc_line is None:
        codes = bench.dtc_codes()
        delays, _, _, _ = bench.dtc_bench.run_codes(where, "agreement_dtc", codes, bench.DTC_SETTINGS)
        measured = dict(zip(codes, delays))
        curve = bench.rebuild_curve(measured)
        dtc = f"DTC rebuild within {bench.rebuild_check(measured, curve) * 1e12:.3f} ps of its check codes"
    else:
        curve = line_dtc(dtc_line)
        dtc = f"DTC a line from {curve[0] * 1e12:.2f} ps in {curve[1] * 1e12:.4f} ps steps"
    print(f"# block runs at vctrl {vctrl:.4f} V on band {band}: zero charge {own['zero'] * 1e12:+.2f} ps and early "
          f"threshold {own['threshold'] * 1e12:+.2f} ps on the loop's own edges, UP {blocks['icp_up'] * 1e6:.2f} uA, "
          f"DN {blocks['icp_dn'] * 1e6:.2f} uA, reset pulse {blocks['reset_pulse'] * 1e12:.0f} ps, Kvco "
          f"{slope / 1e6:.1f} MHz/V, {dtc}; {pb.child_cpu_minutes() - started:.2f} CPU minutes", flush=True)
    return blocks, slope, curve


def model_errors(p, nint, frac, band, vctrl, first_error, cycles, offset_hz, drift, gain, content, preset=None):
    """The model's detector errors (s) from the run's own start: its first error, band, vctrl,
    frequency offset and drift, G and accumulator content, and the whole logic from the run's
    preset (bleed and trim_held) where one is given, else with the bleed off."""
    try:
        own_band, own_vctrl = p.operating_point(nint + frac / 65536)
        if own_band != band or abs(own_vctrl - vctrl) > VCTRL_TOLERANCE:
            raise AgreementError(f"the model starts on band {own_band} at {own_vctrl:.4f} V, the run on band {band} at {vctrl:.4f} V")
        locked = {} if preset is None else {"bleed": preset.bleed, "trim_held": preset.trim_held}
        return discrete.step_response(p, nint, frac, step=-first_error, cycles=cycles, offset_hz=offset_hz,
                                      drift_hz_per_s=drift, gain=gain, content=content, **locked)
    except discrete.ModelError as error:
        raise AgreementError(f"the model refused the run's start: {error}") from None


def compare(where, p, run, start, name):
    """step_error_pct of the run's detector errors (s) over SPAN against the model from the run's
    start, which holds nint, frac, band, vctrl, offset_hz, drift, gain and content, and may hold the
    logic's preset (loop.LogicStart). Both sequences go to agreement_NAME.txt."""
    run = first_cycles(run)
    model = model_errors(p, start["nint"], start["frac"], start["band"], start["vctrl"], run[0], len(run),
                         start["offset_hz"], start["drift"], start["gain"], start["content"], start.get("preset"))
    cycle, difference = worst_difference(run, model)
    np.savetxt(where.folder / f"agreement_{name}.txt", np.column_stack([run, model]) * 1e12, fmt="%.4f",
               header=f"detector error per reference cycle, ps: {name} run, model ({p.source})")
    print(f"# {name} against the model: largest difference {difference * 1e12:+.2f} ps at cycle {cycle}, "
          f"run {run[cycle] * 1e12:+.2f} ps, model {model[cycle] * 1e12:+.2f} ps; Icp {p.icp * 1e6:.2f} uA, "
          f"R {p.r / 1e3:.2f} kohm, C1 {p.c1 * 1e12:.1f} pF, C2 {p.c2 * 1e12:.2f} pF, vctrl load {p.c_vctrl * 1e12:.3f} pF, "
          f"Kvco {p.kvco(start['band'], start['vctrl']) / 1e6:.1f} MHz/V, static offset {p.static_offset * 1e12:+.2f} ps, "
          f"reset pulse {p.reset_pulse * 1e12:.0f} ps, offset {start['offset_hz'] / 1e3:+.1f} kHz, "
          f"drift {start['drift'] * 1e-9:+.2f} kHz/us", flush=True)
    return step_error_pct(run, model)


def direct(run, nint, frac, content, control, target):
    """step_error_pct of the direct transistor run against the model started from it.

    run holds the direct run's logic, band, start card and reference edges, its vctrl, frequency offset and drift
    at the end of its preset, G, and its detector errors (s). The model is the one that the loop bench compares
    with its settling run, from block runs at the corner (corner_blocks), its tuning a line of the measured gain
    through the run's vctrl and the target, and vhold the value that the run's band search used. The model
    assembled from the run's own deck with vctrl held is printed beside it as a diagnostic.
    """
    import fallback

    where = pb.corner()
    started = time.process_time() / 60 + pb.child_cpu_minutes()
    start = {"nint": nint, "frac": frac, "band": run["band"], "vctrl": run["vctrl"], "offset_hz": run["offset_hz"],
             "drift": run["drift"], "gain": run["gain"], "content": content, "preset": run.get("preset")}
    load = model_bench().vctrl_load(where, run["band"], run["vctrl"])
    blocks, kvco, curve = corner_blocks(where, run["band"], run["vctrl"], model_bench().edges.tank_swing(where))
    p = loop_parameters(where, line_tuning(run["band"], run["vctrl"], kvco, target, *control), Parameters().vhold,
                        control, blocks, load, curve,
                        f"the model bench's measurement functions on block runs at {where.name}, {model_bench().revision()}")
    pb.figure("step_error_pct", compare(where, p, run["errors"], start, "direct"))

    held = fallback.held_run(where, run["logic"], run["band"], (pb.ROOT / "analog" / "pll_top.spice").read_text(),
                             run["start"], run["fall"] + STEP, run["rise"] + STEP, run["vctrl"], "held")
    fitted = detector_figures(*held) | {name: blocks[name] for name in ("r", "c1", "c2")}
    own = loop_parameters(where, line_tuning(run["band"], run["vctrl"], run["slope"], target, *control),
                          Parameters().vhold, control, fitted, load, run["dtc"],
                          f"the direct loop run's own block runs at {where.name}, {model_bench().revision()}")
    pb.figure("self_fitted_error_pct", compare(where, own, run["errors"], start, "direct_self_fitted"))
    pb.figure("model_cpu_minutes", time.process_time() / 60 + pb.child_cpu_minutes() - started)
