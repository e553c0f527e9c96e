"""DTC edge jitter in a transient with seeded noise currents sized from .noise (estimate), run outside CI.

The ramp current's .noise is split into the mirror's own generators and those of its input (the bias cell and the
mirror diode). Each part goes back into a transient of the DTC as a seeded PWL current with the same spectrum: the
mirror's at its output, and its input's at ib, referred there by the mirror's gain, so that the mirror's gate
filters it as it does the real noise. The same run with the sources at zero gives each edge's noiseless delay.
"""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

import dtc as dtc_bench
import dtc_noise
import pllbench as pb
from pllbench import BenchError

CODES = (512, 1023)
CYCLES = 50
STEP = 20e-12
PAIRS_A_LINE = 6
PARALLEL = 2


def pwl_text(values, step):
    """A PWL body of one value a step from time zero, a few pairs a continuation line."""
    pairs = [f"{k * step:.6e} {value:.6e}" for k, value in enumerate(values)]
    lines = [" ".join(pairs[k:k + PAIRS_A_LINE]) for k in range(0, len(pairs), PAIRS_A_LINE)]
    return "\n+ ".join(lines)


def noise_deck(where, name, code, tail, bias):
    """The DTC at one code for the warm-up and CYCLES cycles, with a current into its ramp mirror's output and one
    into ib, one value each STEP."""
    cycles = [code] * (dtc_bench.WARMUP + CYCLES)
    options, time_step, _ = dtc_bench.SWEEP
    start = dtc_bench.FIRST_FALL
    stop = start + len(cycles) * dtc_bench.PERIOD
    edge, period = dtc_bench.REF_EDGE, dtc_bench.PERIOD
    body = f"""
vsup vdd 0 {{vdd}}
vsup_refbuf vdd_refbuf 0 {{vdd}}
vsup_dtc vdd_dtc 0 {{vdd}}
vref source 0 pulse({{vdd}} 0 {start:.6e} {edge:.6e} {edge:.6e} {period / 2 - edge:.6e} {period:.6e})
rref source pad 50
{dtc_bench.bias_lines()}
xrefbuf vdd_refbuf 0 pad clk refbuf
xdtc vdd_dtc 0 clk out c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 ib_dtc dtc
{dtc_bench.load_lines(False)}
{dtc_bench.code_sources(cycles)}

* noise currents, a bench stimulus
inoise_tail 0 xdtc.tail pwl({pwl_text(tail, STEP)})
inoise_bias 0 ib_dtc pwl({pwl_text(bias, STEP)})

.options method=trap {options}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pad) v(out)
tran {time_step} {stop:.6e} 0 {STEP:.3e}
wrdata {name}.txt v(pad) v(out)
.endc
"""
    return pb.deck(where, f"DTC edge jitter with noise currents, code {code}", body), stop


def delays_of(where, name, text):
    pb.run(where, name, text, minutes=30)
    wave = pb.waveforms(where.folder / f"{name}.txt")
    delays = dtc_bench.edge_delays(wave["time"], wave["v(pad)"], wave["v(out)"], where.vdd / 2, dtc_bench.PERIOD)
    if len(delays) != dtc_bench.WARMUP + CYCLES:
        raise BenchError(f"{name}: {len(delays)} edges for {dtc_bench.WARMUP + CYCLES} cycles")
    return delays[dtc_bench.WARMUP:]


def edge_spread(noisy, quiet):
    """rms of the noise's delay change over the edges, with its mean removed, and the quiet run's own spread."""
    noisy, quiet = np.asarray(noisy, float), np.asarray(quiet, float)
    if noisy.shape != quiet.shape or len(noisy) < 3 or not np.all(np.isfinite(noisy - quiet)):
        raise BenchError("the noisy and the quiet run do not pair edge for edge")
    return float(np.std(noisy - quiet, ddof=1)), float(np.std(quiet, ddof=1))


def predicted_sigma(frequency, density, sensitivity, ramp_time, record, fref=dtc_noise.REFERENCE_HZ):
    """rms edge error that the estimate gives a record of this length: the current's density from the record's
    lowest frequency to fref/2, and above it folded as each ramp sees it."""
    low, high = 1 / record, fref / 2
    grid = np.linspace(low, high, 2001)
    below = dtc_noise.weighted_density(frequency, density, grid, np.ones(grid.shape)) * (high - low)
    above = dtc_noise.folded_density(frequency, density, ramp_time, fref) * fref / 2
    return float(sensitivity * np.sqrt(below + above))


def run_code(where, ramp, tail, bias, code):
    sensitivity = dtc_noise.sensitivity(where, code, f"jitter_sensitivity{code}")
    count = int(np.ceil((dtc_bench.FIRST_FALL + (dtc_bench.WARMUP + CYCLES) * dtc_bench.PERIOD) / STEP)) + 2
    tail_current = dtc_noise.shaped_noise(ramp.frequency, tail, STEP, count, seed=code)
    bias_current = dtc_noise.shaped_noise(ramp.frequency, bias, STEP, count, seed=code + 1)
    noisy_text, stop = noise_deck(where, f"jitter_noisy{code}", code, tail_current, bias_current)
    quiet_text, _ = noise_deck(where, f"jitter_quiet{code}", code, np.zeros(count), np.zeros(count))
    with ThreadPoolExecutor(PARALLEL) as pool:
        noisy, quiet = pool.map(lambda job: delays_of(where, *job),
                                [(f"jitter_noisy{code}", noisy_text), (f"jitter_quiet{code}", quiet_text)])
    measured, floor = edge_spread(noisy, quiet)
    ramp_time = sensitivity * ramp.current
    injected = ramp.groups["mirror"] + ramp.groups["bias"]
    predicted = predicted_sigma(ramp.frequency, injected, sensitivity, ramp_time, CYCLES * dtc_bench.PERIOD)
    return {"sensitivity_ps_ua": sensitivity * 1e6, "ramp_ps": ramp_time * 1e12,
            "delay_ps": float(np.mean(quiet)) * 1e12, "jitter_fs": measured * 1e15, "predicted_fs": predicted * 1e15,
            "floor_fs": floor * 1e15}


def body():
    where = pb.corner()
    ramp = dtc_noise.ramp_noise(where, "jitter_ramp_noise", contributions=True)
    tail = ramp.groups["mirror"]
    bias = ramp.groups["bias"] / ramp.gain ** 2
    print(f"ramp {ramp.current * 1e6:.1f} uA from {ramp.bias_current * 1e6:.2f} uA of ib, mirror gain "
          f"{ramp.gain[0]:.2f} at {ramp.frequency[0]:.0f} Hz")
    for at in (1e5, 1e6, 1e7, 1e8, 1e9):
        level = {name: float(dtc_noise.log_density(ramp.frequency, values, at)) for name, values in ramp.groups.items()}
        print(f"ramp current noise at {at:.0e} Hz, pA/rtHz (estimate): total "
              f"{np.sqrt(dtc_noise.log_density(ramp.frequency, ramp.density, at)) * 1e12:.2f}, "
              + ", ".join(f"{name} {np.sqrt(value) * 1e12:.2f}" for name, value in level.items()))
    for code in CODES:
        found = run_code(where, ramp, tail, bias, code)
        print(f"code {code}: " + ", ".join(f"{name} {value:.4g}" for name, value in found.items()))
        for name, value in found.items():
            pb.figure(f"code{code}_{name}", value)
    pb.figure("ramp_ua", ramp.current * 1e6)
    pb.figure("cpu_minutes", pb.child_cpu_minutes())


if __name__ == "__main__":
    pb.main(body)
