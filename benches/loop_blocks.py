"""Loop blocks bench: the loop's bandwidth and peaking from the pump, filter, DTC and oscillator runs alone, by the
model bench's own measurements."""

import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import agreement
import dtc as dtc_bench
import pllbench as pb
import vco as vco_bench
from pllbench import BenchError

# agreement has put the project's root ahead of the bench folder, so model is the package here
from model.parameters import CODES, REFERENCE_HZ, Parameters  # noqa: E402

model_bench = agreement.model_bench()

PARALLEL = 2

# The band search counts divider edges against reference edges that the DTC delays, so it reads the DTC's curve:
# on the nominal sets a constant 300 ps moved one channel's band. The coarse steps and the top code, straight in
# between, stand in for the model bench's rebuilt curve (0.16 ps away at tt), since a fraction of a picosecond moves
# no count.
DTC_CODES = tuple(range(0, CODES, 128)) + (CODES - 1,)

# Kvco is read over this span about each vctrl (Parameters.kvco), so the grid must reach past it.
KVCO_SPAN = 0.02


def dtc_curve(where):
    """The 1024-code delay curve, straight between the simulated codes of DTC_CODES."""
    delays, _, _, _ = dtc_bench.run_codes(where, "blocks_dtc", list(DTC_CODES), dtc_bench.SWEEP)
    delays = np.asarray(delays, float)
    if delays.shape != (len(DTC_CODES),) or not np.all(np.isfinite(delays)) or np.any(np.diff(delays) <= 0):
        raise BenchError("the DTC's delay does not rise over the coarse steps")
    return np.interp(np.arange(CODES), DTC_CODES, delays)


def rule_band(parameters, n):
    """The band that the band search's rule picks for N, from each band's frequency at vhold."""
    target = n * REFERENCE_HZ
    below = [band for band in sorted(parameters.tuning) if parameters.frequency(band, parameters.vhold) <= target]
    if not below:
        raise BenchError(f"no band is at or below {target / 1e9:.4f} GHz at vhold")
    return below[-1]


def short_of(curve, target, whole, margin=0.0):
    """Whether a band's tuning, run upward from the grid's bottom, must go on for a target: it ends below the target
    or less than margin (V) above the target's vctrl, and the grid has more points."""
    control, hertz = curve
    if len(control) >= whole:
        return False
    if hertz[-1] < target:
        return True
    return float(np.interp(target, hertz, control)) + margin > control[-1]


class Tuning:
    """Settled oscillator runs on the model bench's grid, each band run upward from its two lowest points as far as
    the channels need. The model bench's interpolation reads only the points either side, so the operating points
    and Kvco equal those of its whole grid."""

    def __init__(self, where, vctrls):
        self.where, self.vctrls = where, list(vctrls)
        self.found = {}
        self.run([(band, vctrl) for band in range(model_bench.BANDS) for vctrl in self.vctrls[:2]])

    def run(self, keys):
        with ThreadPoolExecutor(PARALLEL) as pool:
            jobs = {key: pool.submit(vco_bench.frequency_ghz, self.where, *key) for key in keys}
            self.found.update({key: job.result() for key, job in jobs.items()})

    def curves(self):
        curves = {}
        for band in range(model_bench.BANDS):
            points = [vctrl for vctrl in self.vctrls if (band, vctrl) in self.found]
            curves[band] = model_bench.tuning_curve(points, [self.found[band, vctrl] for vctrl in points])
        return curves

    def extend(self, needs, margin=0.0):
        """Run each band of needs, a list of (band, target Hz), upward until no target is short of it."""
        while True:
            curves = self.curves()
            short = sorted({band for band, target in needs
                            if short_of(curves[band], target, len(self.vctrls), margin)})
            if not short:
                return curves
            self.run([(band, self.vctrls[len(curves[band][0])]) for band in short])


def body():
    where = pb.corner()
    timer = model_bench.Timer()
    every = model_bench.channels()
    targets = [n * REFERENCE_HZ for n in every]
    low, high = vco_bench.control_range(where.vdd)
    vctrls = list(np.linspace(low, high, model_bench.POINTS))

    # pump DC, filter and DTC
    with ThreadPoolExecutor(PARALLEL) as pool:
        sweep_job = pool.submit(model_bench.pump_sweeps, where, low, high)
        lpf_job = pool.submit(model_bench.filter_fit, where)
        dtc_job = pool.submit(dtc_curve, where)
        sweeps, trims = sweep_job.result()
        r, c1, c2 = lpf_job.result()
        curve = dtc_job.result()
    model_bench.trim_currents(trims)
    vhold, hold_resistance = model_bench.held_pump(*sweeps["hold"])
    timer.done("pump DC, filter and DTC")

    # tuning where the rule's bands meet the channels, whose vctrl alone is read
    tuning = Tuning(where, vctrls)
    parameters = Parameters(tuning=tuning.curves(), vhold=vhold, hold_resistance=hold_resistance, control_low=low,
                            control_high=high, corner=where.name, temperature=where.temp + 273.15, r=r, c1=c1, c2=c2,
                            dtc_delay=curve)
    parameters.tuning = tuning.extend([(rule_band(parameters, n), target) for n, target in zip(every, targets)])
    try:
        points = [parameters.operating_point(n) for n in every]
    except ValueError as error:
        raise BenchError(f"the rule's operating points: {error}") from None
    operating = sorted(vctrl for _, vctrl in points)
    middle = points[len(points) // 2]
    timer.done("tuning at the rule's points")

    # Pump pulses at the middle channel only, where the model bench averages them with both ends of the channels'
    # control range. Each such run costs about 35 CPU seconds, and at tt the middle reads 0.2% under the mean of
    # three.
    with ThreadPoolExecutor(PARALLEL) as pool:
        pulse_job = pool.submit(model_bench.detector_run, where, "blocks_pulses", middle[1],
                                [0.0] + model_bench.LONG_PULSES, 1)
        load_job = pool.submit(model_bench.vctrl_load, where, *middle)
        offsets, _, charge, _, _ = pulse_job.result()
        parameters.icp_up, parameters.icp_dn = model_bench.pulse_currents(offsets, charge)
        parameters.c_vctrl = load_job.result()
    print(f"pump pulses at vctrl {middle[1]:.3f} V: UP {parameters.icp_up * 1e6:.2f} uA, "
          f"DN {parameters.icp_dn * 1e6:.2f} uA")
    timer.done("pump pulses and vctrl load")

    # the band search's own bands, then the loop
    searched = [model_bench.searched_band(parameters, n) for n in every]
    parameters.tuning = tuning.extend(list(zip(searched, targets)), KVCO_SPAN / 2)
    timer.done("tuning at the search's points")
    points = [model_bench.searched_point(parameters, n) for n in every]
    gains = [parameters.kvco(band, vctrl) for band, vctrl in points]
    print("searched points: " + ", ".join(f"N {n:.2f} band {band} {vctrl:.3f} V {gain / 1e6:.0f} MHz/V"
                                         for n, (band, vctrl), gain in zip(every, points, gains)))
    print("grid points run: " + ", ".join(f"band {band} {len(control)}"
                                          for band, (control, _) in sorted(parameters.tuning.items())))
    parameters.source = f"loop blocks bench at {where.name} on the schematic, {model_bench.revision()}"
    model_bench.save(parameters, where.folder / "parameters.json")
    rows, _ = model_bench.bandwidth_rows(parameters, trims / trims[model_bench.TRIM_NOMINAL])

    figures = {"icp_up_ua": parameters.icp_up * 1e6, "icp_dn_ua": parameters.icp_dn * 1e6, "vhold_v": vhold,
               "r_kohm": r / 1e3, "c1_pf": c1 * 1e12, "c2_pf": c2 * 1e12, "c_vctrl_pf": parameters.c_vctrl * 1e12,
               "kvco_min_mhz_v": min(gains) / 1e6, "kvco_max_mhz_v": max(gains) / 1e6,
               "dtc_range_ps": (curve[-1] - curve[0]) * 1e12, **rows}
    for name, value in figures.items():
        pb.figure(name, value)
    print(f"cpu: this process, the model included, {clock.process_time() / 60:.2f} min")
    pb.figure("cpu_minutes", pb.child_cpu_minutes() + clock.process_time() / 60)


if __name__ == "__main__":
    pb.main(body)
