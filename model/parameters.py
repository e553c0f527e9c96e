"""One corner's loop parameters, shared by the noise and the discrete-time parts of the model."""

from dataclasses import dataclass, field

import numpy as np

REFERENCE_HZ = 100e6
WORD_BITS = 16
CODES = 1024


@dataclass
class Parameters:
    # pump, SI units; icp_up and icp_dn at the operating point, bleed per code of the signed DAC
    icp_up: float = 80e-6
    icp_dn: float = 80e-6
    bleed_step: float = 14.7e-9
    bleed_codes: int = 15
    # first-order time constant of the bleed after a change of code; 0, as in sets saved before it was
    # measured, moves the bleed at once
    bleed_tau: float = 0.0
    reset_pulse: float = 200e-12

    # filter: series R into C1, C2 across; c_vctrl is the oscillator's own load on vctrl
    r: float = 15.5e3
    c1: float = 150e-12
    c2: float = 4.4e-12
    c_vctrl: float = 0.0

    # oscillator: tuning[band] = (vctrl in V, frequency in Hz), rising with vctrl
    tuning: dict = field(default_factory=dict)
    vhold: float = 0.45
    hold_resistance: float = 8.5e3
    control_low: float = 0.35
    control_high: float = 1.40

    # detector and DTC: delay of each code in s, and the early/late sampler's threshold
    dtc_delay: np.ndarray = field(default_factory=lambda: np.arange(CODES) * 0.4e-12)
    early_threshold: float = 0.0
    static_offset: float = 0.0
    lock_window: float = 100e-12  # the detector's outside threshold, either side

    # noise: one-sided densities at the detector input or at their own node
    reference_jitter: float = 0.0  # s^2/Hz of reference buffer and DTC delay, white
    pump_noise: float = 0.0  # A^2/Hz at the pump output, averaged over a reference period
    oscillator_noise: tuple = (1e6, 1e-10)  # (offset Hz, L as a power ratio) on 1/f^2, or a table of such points
    temperature: float = 300.15  # K, for the filter resistor's 4kTR

    corner: str = "tt"
    source: str = ""  # the run that measured these figures

    @property
    def icp(self):
        return (self.icp_up + self.icp_dn) / 2

    def frequency(self, band, vctrl):
        control, hertz = self.tuning[band]
        return float(np.interp(vctrl, control, hertz))

    def kvco(self, band, vctrl, span=0.02):
        """Oscillator gain in Hz/V at vctrl, from the band's tuning curve."""
        control = self.tuning[band][0]
        low = max(vctrl - span / 2, control[0])
        high = min(vctrl + span / 2, control[-1])
        if high - low < span / 4:
            raise ValueError(f"vctrl {vctrl:.3f} V lies outside band {band}'s tuning table")
        return (self.frequency(band, high) - self.frequency(band, low)) / (high - low)

    def operating_point(self, n):
        """Band and vctrl for N, by the band search's rule: the highest band whose frequency at
        vhold is at or below the target, and vctrl where that band meets it."""
        target = n * REFERENCE_HZ
        below = [band for band in sorted(self.tuning) if self.frequency(band, self.vhold) <= target]
        if not below:
            raise ValueError(f"no band is at or below {target / 1e9:.4f} GHz at vhold")
        band = below[-1]
        control, hertz = self.tuning[band]
        if not hertz[0] <= target <= hertz[-1]:
            raise ValueError(f"band {band} does not reach {target / 1e9:.4f} GHz")
        vctrl = float(np.interp(target, hertz, control))
        if not self.control_low <= vctrl <= self.control_high:
            raise ValueError(f"band {band} meets {target / 1e9:.4f} GHz at {vctrl:.3f} V, outside the control range")
        return band, vctrl
