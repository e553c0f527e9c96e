"""Offset bench: the detector's zero-charge point and early threshold on the loop's own edges, and the offset
trim's reach against them."""

import time as clock

import numpy as np

import detector_edges as edges
import pllbench as pb
import pump as pump_bench
from pllbench import BenchError


def control_middle(vdd):
    return (pump_bench.CONTROL_LOW + vdd - pump_bench.CONTROL_HEADROOM) / 2


def trim_reach(zero, plus, minus):
    """Offsets that the bleed can null each way: the zero-charge point less its value at each end of the bleed.

    A positive bleed sources into vctrl, so its zero-charge point lies at a larger error than the bleed-free one,
    and the trim nulls a negative offset with it."""
    values = np.array([zero, plus, minus], float)
    if not np.all(np.isfinite(values)):
        raise BenchError("the reach needs three finite zero-charge points")
    if not plus > zero > minus:
        raise BenchError("the bleed does not move the zero-charge point its own way: bleed sign swapped or dead")
    return zero - minus, zero - plus


def trim_margin(offset, reach_plus, reach_minus):
    """Smaller distance from the offset to either end of the reach, negative when the offset lies outside it."""
    values = np.array([offset, reach_plus, reach_minus], float)
    if not np.all(np.isfinite(values)):
        raise BenchError("the margin needs a finite offset and reach")
    if not reach_plus > 0 > reach_minus:
        raise BenchError("the reach does not span zero offset")
    return float(min(reach_plus - offset, offset - reach_minus))


def body():
    where = pb.corner()
    vctrl = control_middle(where.vdd)
    found = edges.measure(where, vctrl, "offset")
    offset = found["zero"] - found["threshold"]
    reach_plus, reach_minus = trim_reach(found["zero"], found["plus"], found["minus"])
    margin = trim_margin(offset, reach_plus, reach_minus)

    wave = found["wave"]
    print(f"vctrl {vctrl:.3f} V, unshifted pad error {found['aligned'] * 1e12:.1f} ps, coarse threshold "
          f"{found['rough_threshold'] * 1e12:.2f} ps, charge slope {found['slope'] * 1e6:.2f} uA")
    for node in ("v(ref_in)", "v(refclk)", "v(dref)", "v(fdiv)"):
        rise, low, high = edges.edge_figures(wave["time"], wave[node], where.vdd / 2)
        fall, _, _ = edges.edge_figures(wave["time"], wave[node], where.vdd / 2, rising=False)
        print(f"{node}: 20-80% rise {rise * 1e12:.1f} ps, fall {fall * 1e12:.1f} ps, levels {low:.3f} to {high:.3f} V")

    pb.figure("zero_charge_ps", found["zero"] * 1e12)
    pb.figure("early_threshold_ps", found["threshold"] * 1e12)
    pb.figure("offset_ps", offset * 1e12)
    pb.figure("zero_charge_plus_ps", found["plus"] * 1e12)
    pb.figure("zero_charge_minus_ps", found["minus"] * 1e12)
    pb.figure("reach_plus_ps", reach_plus * 1e12)
    pb.figure("reach_minus_ps", reach_minus * 1e12)
    pb.figure("trim_margin_ps", margin * 1e12)
    pb.figure("cpu_minutes", pb.child_cpu_minutes() + clock.process_time() / 60)


if __name__ == "__main__":
    pb.main(body)
