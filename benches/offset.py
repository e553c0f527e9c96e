"""Offset bench: the detector's zero-charge point and early threshold on the loop's own edges, and the offset
trim's reach against them, at the middle of the control range (benches/detector_edges.py)."""

import time as clock

import detector_edges as edges
import pllbench as pb
import pump as pump_bench


def control_middle(vdd):
    return (pump_bench.CONTROL_LOW + vdd - pump_bench.CONTROL_HEADROOM) / 2


def body():
    where = pb.corner()
    vctrl = control_middle(where.vdd)
    swing = edges.tank_swing(where)
    found = edges.measure(where, vctrl, swing, "offset")

    wave = found["wave"]
    print(f"tank stand-in {swing:.3f} Vppd, from the oscillator in band {edges.SWING_BAND} at the bottom of the control range")
    print(f"vctrl {vctrl:.3f} V, unshifted pad error {found['aligned'] * 1e12:.1f} ps at +{edges.BLEED_CODES} codes, "
          f"coarse threshold {found['rough_threshold'] * 1e12:.2f} ps")
    currents = found["currents"]
    print(f"bleed currents into vctrl (DC): off {currents['off'] * 1e9:.3f} nA, +{edges.BLEED_CODES} codes "
          f"{currents['plus'] * 1e9:.2f} nA, -{edges.BLEED_CODES} codes {currents['minus'] * 1e9:.2f} nA")
    print(f"zero-charge points {found['plus'] * 1e12:+.2f} ps at +{edges.BLEED_CODES} codes and "
          f"{found['minus'] * 1e12:+.2f} ps at -{edges.BLEED_CODES} (guessed {found['minus_guess'] * 1e12:+.2f} from the "
          f"DC currents), charge slopes {found['slope_plus'] * 1e6:.2f} and {found['slope_minus'] * 1e6:.2f} uA; "
          f"bleed-free point {found['zero'] * 1e12:+.2f} ps between them by the DC currents")
    for node in ("v(ref_in)", "v(refclk)", "v(dref)", "v(fdiv)", "v(fdiv_pfd)"):
        rise, low, high = edges.edge_figures(wave["time"], wave[node], where.vdd / 2)
        fall, _, _ = edges.edge_figures(wave["time"], wave[node], where.vdd / 2, rising=False)
        print(f"{node}: 20-80% rise {rise * 1e12:.1f} ps, fall {fall * 1e12:.1f} ps, levels {low:.3f} to {high:.3f} V")

    pb.figure("zero_charge_ps", found["zero"] * 1e12)
    pb.figure("early_threshold_ps", found["threshold"] * 1e12)
    pb.figure("offset_ps", found["offset"] * 1e12)
    pb.figure("charge_slope_plus_ua", found["slope_plus"] * 1e6)
    pb.figure("charge_slope_minus_ua", found["slope_minus"] * 1e6)
    pb.figure("zero_charge_plus_ps", found["plus"] * 1e12)
    pb.figure("zero_charge_minus_ps", found["minus"] * 1e12)
    pb.figure("reach_plus_ps", found["reach_plus"] * 1e12)
    pb.figure("reach_minus_ps", found["reach_minus"] * 1e12)
    pb.figure("trim_margin_ps", found["margin"] * 1e12)
    pb.figure("tank_swing_vppd", swing)
    pb.figure("cpu_minutes", pb.child_cpu_minutes() + clock.process_time() / 60)


if __name__ == "__main__":
    pb.main(body)
