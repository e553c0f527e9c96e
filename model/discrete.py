"""Discrete-time loop, one step a reference cycle, with the logic's own rules and constants."""

import argparse
import bisect
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.linalg import expm

from . import registers
from .parameters import CODES, REFERENCE_HZ, WORD_BITS, Parameters

PERIOD = 1 / REFERENCE_HZ
WRAP = 1 << WORD_BITS
CONSTANTS_FILE = Path(__file__).with_name("constants.toml")
SPUR_FLOOR_DBC = -200.0
SPUR_CYCLES = 32768
SPUR_RECORDS = 4
SLIP_LIMIT = 4
SEED = 1


class ModelError(ValueError):
    pass


class LockError(ModelError):
    pass


def load_constants(path=CONSTANTS_FILE):
    with open(path, "rb") as handle:
        constants = tomllib.load(handle)
    for section, values in constants.items():
        for key, value in values.items():
            if not isinstance(value, int) or isinstance(value, bool):
                raise ModelError(f"{section}.{key} must be an integer, got {value!r}")
    return constants


CONSTANTS = load_constants()


# Parameter checks

def _number(p, name, low=None, above=None):
    value = getattr(p, name)
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) or not math.isfinite(value):
        raise ModelError(f"{name} must be a finite number, got {value!r}")
    if low is not None and value < low:
        raise ModelError(f"{name} must be at least {low}, got {value!r}")
    if above is not None and value <= above:
        raise ModelError(f"{name} must be above {above}, got {value!r}")
    return float(value)


def check(p):
    """Raise ModelError when a parameter the loop needs is missing, not finite or out of range."""
    if not isinstance(p, Parameters):
        raise ModelError(f"expected Parameters, got {type(p).__name__}")
    for name in ("icp_up", "icp_dn", "r", "c1", "c2", "hold_resistance", "lock_window"):
        _number(p, name, above=0)
    for name in ("bleed_step", "bleed_tau", "reset_pulse", "c_vctrl", "reference_jitter"):
        _number(p, name, low=0)
    for name in ("vhold", "control_low", "control_high", "early_threshold", "static_offset"):
        _number(p, name)
    if not p.control_low < p.vhold < p.control_high:
        raise ModelError(f"vhold {p.vhold} V lies outside the control range")
    if isinstance(p.bleed_codes, bool) or not isinstance(p.bleed_codes, (int, np.integer)) or p.bleed_codes < 0:
        raise ModelError(f"bleed_codes must be a count, got {p.bleed_codes!r}")

    if not isinstance(p.tuning, dict) or not p.tuning:
        raise ModelError("the tuning curves are missing")
    for band, curve in p.tuning.items():
        if band not in range(4):
            raise ModelError(f"band {band!r} is not one of 0 to 3")
        try:
            control, hertz = (np.asarray(values, float) for values in curve)
        except (TypeError, ValueError) as error:
            raise ModelError(f"band {band}: the tuning curve is not two arrays ({error})") from None
        if control.ndim != 1 or control.shape != hertz.shape or len(control) < 2:
            raise ModelError(f"band {band}: the tuning curve needs two matching arrays of two or more points")
        if not (np.all(np.isfinite(control)) and np.all(np.isfinite(hertz))):
            raise ModelError(f"band {band}: the tuning curve holds a value that is not finite")
        if np.any(np.diff(control) <= 0) or np.any(np.diff(hertz) <= 0) or hertz[0] <= 0:
            raise ModelError(f"band {band}: vctrl and frequency must both rise along the curve")

    delay = np.asarray(p.dtc_delay, float)
    if delay.shape != (CODES,) or not np.all(np.isfinite(delay)):
        raise ModelError(f"dtc_delay must hold {CODES} finite delays")
    if delay[-1] <= delay[0]:
        raise ModelError("the DTC's delay must rise from code 0 to code 1023")


# Nominal figures

# DTC range, Kvco, R, C, hold source, band shift, static offset, early threshold and pump mismatch
# of the plan's spread towards each extreme corner
SCALINGS = {
    "tt": (1.0, 1.0, 1.0, 1.0, 8.5e3, 0.0, 0.0, 0.0, 0.0),
    "ss_hot": (1.35, 0.85, 1.2, 1.13, 9.6e3, -10e6, 5e-12, 4e-12, 0.02),
    "ff_cold": (0.9, 1.2, 0.8, 0.87, 8.0e3, 10e6, -5e-12, -4e-12, -0.02),
}


# the detector's lock window, either side, in its design runs
WINDOWS = {"tt": 100e-12, "ss_hot": 130e-12, "ff_cold": 80e-12}


def nominal(corner="tt"):
    """Figures of the plan, standing in until the benches measure a corner: four bands of about
    135 MHz with 40% overlap and a gain falling from 150 to 100 MHz/V, a DTC of 0.4 ps a code with
    a bow of 0.3 ps, and a matched pump at tt. The other corners scale these by the plan's spread
    and add offsets of the size the detector and pump benches have shown."""
    if corner not in SCALINGS:
        raise ModelError(f"no nominal set for corner {corner!r}")
    dtc, kvco, resistance, capacitance, hold, shift, offset, threshold, mismatch = SCALINGS[corner]
    control = np.linspace(0.0, 1.8, 37)
    rise = kvco * (150e6 * (control - 0.35) - 23.8e6 * (control - 0.35) ** 2)
    tuning = {band: (control, 2.78e9 + shift + band * 79e6 + rise) for band in range(4)}
    codes = np.arange(CODES)
    bow = 0.3e-12 * (1 - ((codes - 511.5) / 511.5) ** 2)
    return Parameters(icp_up=80e-6 * (1 + mismatch / 2), icp_dn=80e-6 * (1 - mismatch / 2),
                      r=15.5e3 * resistance, c1=150e-12 * capacitance, c2=4.4e-12 * capacitance,
                      c_vctrl=0.0 if corner == "tt" else 1.5e-12, tuning=tuning, hold_resistance=hold,
                      dtc_delay=dtc * (0.4e-12 * codes + bow), early_threshold=threshold, static_offset=offset,
                      lock_window=WINDOWS[corner], corner=corner, source=f"nominal figures of the plan for {corner}, not measured")


def gain_from_curve(p, n):
    """G from the DTC's end points at this corner, as the loop bench presets it."""
    step = (p.dtc_delay[-1] - p.dtc_delay[0]) / (CODES - 1)
    return int(round(1 / (n * REFERENCE_HZ) / step))


def split_word(n):
    nint = int(math.floor(n + 1e-12))
    frac = int(round((n - nint) * WRAP))
    if frac == WRAP:
        nint, frac = nint + 1, 0
    return nint, frac


def _word(word):
    if isinstance(word, tuple):
        nint, frac = word
    else:
        nint, frac = split_word(float(word))
    if nint not in (29, 30) or not 0 <= frac < WRAP:
        raise ModelError(f"no channel has Nint {nint} and F {frac}")
    return int(nint), int(frac)


# Analog side

@dataclass
class Drive:
    """The logic's outputs for one reference edge."""
    code: int = 0
    modulus: int = 29  # of the divider interval that this edge starts
    band: int = 0
    hold: bool = True
    pump: bool = False
    bleed: int = 0  # signed, positive sources into vctrl


@dataclass
class Detector:
    """What the detector reports at one reference edge."""
    error: float  # s, reference less divider, positive when the divider is early
    early: bool
    outside: bool
    divider_edges: int  # divider edges at or before this reference edge, from the start


class Analog:
    """Oscillator, divider, DTC, detector, pump, filter and hold switch.

    The state is kept on the reference grid t = k * PERIOD: the oscillator phase in cycles, both
    filter nodes, and the oscillator count at which the paired divider edge falls. The pump's
    charge goes onto vctrl as one impulse at the grid point, which moves a locked edge by well under
    a femtosecond, and the filter then follows its exact solution over the period.
    """

    def __init__(self, p, vctrl=0.0, offset_hz=0.0, drift_hz_per_s=0.0, seed=SEED):
        check(p)
        self.p = p
        self.curves = {band: tuple(list(np.asarray(values, float)) for values in curve) for band, curve in p.tuning.items()}
        self.delay = [float(value) for value in p.dtc_delay]
        self.offset_hz, self.drift = float(offset_hz), float(drift_hz_per_s)

        # reference and DTC jitter, white, from a fixed seed
        self.jitter = math.sqrt(p.reference_jitter * REFERENCE_HZ / 2)
        self.random = np.random.default_rng(seed)
        self.draws = []

        # The measured static offset is the error at which the pump's net charge is zero, so it
        # already holds the UP and DN mismatch over the reset pulse. The constant charge is set so
        # that the charge at that error is zero, and the mismatch only shapes the two slopes.
        offset = p.static_offset
        self.offset_charge = (p.icp_dn * (p.reset_pulse + max(offset, 0.0))
                              - p.icp_up * (p.reset_pulse + max(-offset, 0.0)))

        # free filter: mean voltage by charge, and the difference across R
        self.c_node = p.c2 + p.c_vctrl
        self.c_total = p.c1 + self.c_node
        self.share = p.c1 / self.c_total
        self.tau = p.r * p.c1 * self.c_node / self.c_total
        self.decay = math.exp(-PERIOD / self.tau)
        self.tail = self.tau * (1 - self.decay)

        # held filter: vhold through hold_resistance onto vctrl
        held = np.array([[-1 / (p.r * p.c1), 1 / (p.r * p.c1)],
                         [1 / (p.r * self.c_node), -1 / (p.r * self.c_node) - 1 / (p.hold_resistance * self.c_node)]])
        self.hold_step = expm(held * PERIOD)
        self.hold_mean = (np.linalg.solve(held, self.hold_step - np.eye(2)) / PERIOD)[1]

        # bleed: the current at the start of the period (settled at the first code), and how much of a step
        # is left after one period
        self.bleed = None
        self.bleed_left = math.exp(-PERIOD / p.bleed_tau) if p.bleed_tau > 0 else 0.0
        self.bleed_mean = p.bleed_tau / PERIOD * (1 - self.bleed_left) if p.bleed_tau > 0 else 0.0

        self.v1 = self.v2 = float(vctrl)
        self.phase = 0.0
        self.target = 0
        self.edge = 0
        self.cycle = 0

    def frequency(self, band, vctrl, time):
        control, hertz = self.curves[band]
        if vctrl <= control[0]:
            base = hertz[0]
        elif vctrl >= control[-1]:
            base = hertz[-1]
        else:
            i = bisect.bisect_right(control, vctrl)
            base = hertz[i - 1] + (hertz[i] - hertz[i - 1]) * (vctrl - control[i - 1]) / (control[i] - control[i - 1])
        return base + self.offset_hz + self.drift * time

    def align(self, drive, error):
        """Set the oscillator phase so that the next edge's detector error is `error`."""
        if drive.band not in self.curves:
            raise ModelError(f"band {drive.band} has no tuning curve")
        frequency = self.frequency(drive.band, self.v2, self.cycle * PERIOD)
        self.phase = self.target + frequency * (error - self.delay[drive.code])

    def step(self, drive):
        p = self.p
        if drive.band not in self.curves:
            raise ModelError(f"band {drive.band} has no tuning curve")
        if not 0 <= drive.code < CODES:
            raise ModelError(f"DTC code {drive.code} is outside 0 to {CODES - 1}")
        time = self.cycle * PERIOD

        # detector: an edge more than a period from its partner is re-paired, as a tri-state
        # detector does during a cycle slip
        frequency = self.frequency(drive.band, self.v2, time)
        reference = self.delay[drive.code]
        if self.jitter:
            if not self.draws:
                self.draws = (self.jitter * self.random.standard_normal(4096)).tolist()
            reference += self.draws.pop()
        error = (self.phase + frequency * reference - self.target) / frequency
        for _ in range(SLIP_LIMIT):
            if error > PERIOD:
                self.target += drive.modulus
                self.edge += 1
            elif error < -PERIOD:
                self.target -= drive.modulus
                self.edge -= 1
            else:
                break
            error = (self.phase + frequency * reference - self.target) / frequency
        else:
            raise ModelError(f"the divider is off by more than {SLIP_LIMIT} periods in one cycle")
        seen = self.edge if error >= 0 else self.edge - 1
        detector = Detector(error, error > p.early_threshold, abs(error) > p.lock_window, seen)

        # bleed over the period, first order towards its code's current
        target = drive.bleed * p.bleed_step
        if self.bleed is None:
            self.bleed = target
        bleed = target + (self.bleed - target) * self.bleed_mean
        self.bleed = target + (self.bleed - target) * self.bleed_left

        # pump and filter over the period
        if drive.hold:
            start = np.array([self.v1 - p.vhold, self.v2 - p.vhold])
            self.v1, self.v2 = (p.vhold + self.hold_step @ start).tolist()
            mean = p.vhold + float(self.hold_mean @ start)
        else:
            current = 0.0
            if drive.pump:
                up = p.reset_pulse + max(-error, 0.0)
                down = p.reset_pulse + max(error, 0.0)
                self.v2 += (p.icp_up * up - p.icp_dn * down + self.offset_charge) / self.c_node
                current = bleed
            level = (p.c1 * self.v1 + self.c_node * self.v2) / self.c_total
            difference = self.v2 - self.v1
            settled = current * p.r * p.c1 / self.c_total
            mean = (level + current * PERIOD / (2 * self.c_total)
                    + self.share * (settled + (difference - settled) * self.tail / PERIOD))
            level += current * PERIOD / self.c_total
            difference = settled + (difference - settled) * self.decay
            self.v2 = level + self.share * difference
            self.v1 = self.v2 - difference

        # oscillator and divider
        self.phase += self.frequency(drive.band, mean, time + PERIOD / 2) * PERIOD
        self.target += drive.modulus
        self.edge += 1
        self.cycle += 1
        return detector


# Logic side

class Logic:
    """The model's own logic: accumulator, sign-LMS, offset trim, sequencer, band search, lock
    detection and the register block, one update a reference cycle. `drive` gives the outputs for
    the next edge, `update` takes that edge's detector outputs, and `write` and `read` reach the
    registers. It is the same algorithm as rtl/pll_logic.sv, register for register, so the two agree
    on every cycle given the same detector inputs and writes.

    The accumulator is modelled as the RTL's pipeline: each update launches the code and content
    that the product stage formed one update before, so the word, Nint and G of an update reach the
    launched code two updates later. Each code leaves with the carry of the following update, which
    sets the divider interval that its edge starts. A constructed Logic with start="reset" is the
    RTL right after the CTRL write that enables it, with the registers already written, and one
    with start="idle" is the RTL after power-up reset with these contents in its registers.
    start="lock" is pll_logic_cosim out of its power-up: tracking on the searched band with lock
    high, the LMS on its slow step and the trim held where trim_held is set.
    """

    HELD = ("idle", "bias", "hold", "settle", "count")

    def __init__(self, nint, frac, gain=None, band=None, bleed=0, content=0, start="reset",
                 lms=True, trim=True, step_log2=None, lms_sign=1, trim_held=False, constants=CONSTANTS):
        nint, frac = _word((nint, frac))
        lms_constants, trim_constants = constants["lms"], constants["trim"]
        sequencer, lock = constants["sequencer"], constants["lock"]
        self.code_max = constants["accumulator"]["code_max"]

        # LMS
        self.fraction_bits = lms_constants["gain_fraction_bits"]
        self.gain_limit = ((1 << lms_constants["gain_bits"]) - 1) << self.fraction_bits
        self.fast_step = 1 << lms_constants["fast_step_log2"]
        self.helper_step = 1 << lms_constants["helper_step_log2"]
        self.helper_gear = lms_constants["helper_gear_cycles"]
        self.fast_cycles = lms_constants["fast_cycles"]
        self.gear_cycles = lms_constants["gear_cycles"]
        self.hold_step = 1 << lms_constants["hold_step_log2"]
        self.helper_cycles = lms_constants["helper_cycles"]
        self.clear_cycles = lms_constants["clear_cycles"]
        self.near_integer = lms_constants["near_integer"]
        self.helper_low, self.helper_high = lms_constants["helper_low"], lms_constants["helper_high"]
        self.rescale_bits, self.rescale_lead = lms_constants["rescale_bits"], lms_constants["rescale_lead"]
        self.lms_sign = lms_sign
        self.last_launched = self.last_early = None
        self.toggle = self.wrapped = 0

        # glide of the running word after an apply in tracking
        self.glide_steps = 1 << constants["glide"]["steps_log2"]
        self.glide_steps_log2 = constants["glide"]["steps_log2"]
        self.glide_dwell = constants["glide"]["dwell_cycles"]
        self.gliding = False
        self.glide_word = self.glide_step = self.glide_left = self.glide_count = self.update_word = 0

        # offset trim
        self.trim_first, self.trim_margin = trim_constants["window"], trim_constants["margin"]
        self.trim_longest = trim_constants["window_max"]
        self.trim_reversals = trim_constants["reversals"]
        self.bleed_max = trim_constants["bleed_max"]

        # sequencer, band search and lock detection
        self.bias_cycles, self.hold_cycles = sequencer["bias_cycles"], sequencer["hold_cycles"]
        self.trial_settle, self.trial_cycles = sequencer["trial_settle_cycles"], sequencer["trial_cycles"]
        self.retry_cycles, self.retries = sequencer["retry_cycles"], sequencer["retries"]
        self.outside_cycles = lock["outside_cycles"]
        self.count_wrap = 1 << constants["counter"]["bits"]
        self.synchronised = [0] * constants["counter"]["sync_stages"]
        self.word_low = (constants["word"]["nint_low"], 0)
        self.word_high = (constants["word"]["nint_high"], constants["word"]["frac_high"])
        self.search_band = 0
        self.trial_bit = 1
        self.trial_start = 0
        self.state, self.count = "idle", 0
        self.lock = self.search_done = False

        # registers, as written before the logic was enabled
        self.enable = start != "idle"
        self.auto_band = True
        self.lms_enabled, self.trim_enabled = bool(lms), bool(trim)
        self.step_log2 = lms_constants["step_log2"] if step_log2 is None else int(step_log2)
        self.inside_cycles = lock["inside_cycles"]
        self.icp = constants["registers"]["icp_reset"]
        self.band_force = band is not None
        self.band_override = 0 if band is None else int(band)
        self.gain = (lms_constants["gain_reset"] if gain is None else int(gain)) << self.fraction_bits
        self.gain_snapshot = self.gain
        self.bleed = int(bleed)
        self.loss = self.cal_fail_sticky = self.word_clamped = self.band_clamped = False
        self.shadow_nint, self.shadow_frac = nint, frac
        self._apply_word()
        self.writes = []

        # accumulator: launched, product and update stages
        first = int(content) % WRAP
        if start in ("reset", "idle"):
            self.product_content = self.ahead = first
            self.modulus = self.ahead_modulus = self.nint
            self._start()
            if start == "idle":
                self._enter("idle")
        elif start in ("track", "lock"):
            if band is None:
                raise ModelError("a start in lock needs its band")
            self.product_content = (first + self.word) % WRAP
            self.ahead = (self.product_content + self.word) % WRAP
            self.modulus = self.nint + (first + self.word) // WRAP
            self.ahead_modulus = self.nint + (self.product_content + self.word) // WRAP
            self._restart_acquisition()
            self.state = "track"
            self.search_done = True
            if start == "lock":
                self.band_force, self.band_override, self.search_band = False, 0, int(band)
                self.retries_left = self.retries
                self.lock, self.inside = True, self.inside_cycles
                self.step = self.slow_step
                self.last_early, self.last_launched = False, (first - self.word) % WRAP
                self.trim_held = bool(trim_held)
        else:
            raise ModelError(f"unknown start {start!r}")
        self.content = first
        self.product_gain = self.gain_codes
        self.code, self.clip = self._code(self.product_gain, self.content)

    # Registers

    def write(self, name, value):
        """Present a register write, which takes effect in the next update as it does on the RTL's
        clock edge. Writes presented together take one update each, in order."""
        fields = registers.unpack(name, value)
        self.writes.append((name, fields))

    def read(self, name):
        if name == "CTRL":
            return registers.pack(name, enable=self.enable, auto_band=self.auto_band, lms_enable=self.lms_enabled,
                                  trim_enable=self.trim_enabled)
        if name == "FREQ_INT":
            return registers.pack(name, nint=self.shadow_nint, icp=self.icp)
        if name == "FREQ_FRAC":
            return registers.pack(name, frac=self.shadow_frac)
        if name == "BAND":
            return registers.pack(name, band=self.band_override, force=self.band_force)
        if name == "DTC_GAIN":
            return registers.pack(name, gain=self.gain_codes)
        if name == "LMS":
            return registers.pack(name, step_log2=self.step_log2, lock_count=self.inside_cycles)
        if name == "TRIM":
            return registers.pack(name, bleed=registers.bleed_code(self.bleed))
        if name == "STATUS":
            return registers.pack(name, lock=self.lock, loss=self.loss, cal_fail=self.cal_fail,
                                  search_done=self.search_done, band=self.band, word_clamped=self.word_clamped,
                                  band_clamped=self.band_clamped, state=registers.STATES.index(self.state))
        raise registers.RegisterError(f"no register named {name!r}")

    def _commit(self, name, fields, before):
        if name == "CTRL":
            running = before != "idle"
            self.enable, self.auto_band = bool(fields["enable"]), bool(fields["auto_band"])
            self.lms_enabled, self.trim_enabled = bool(fields["lms_enable"]), bool(fields["trim_enable"])
            if fields["apply"] or fields["relock"]:
                self.gliding = False
            if fields["apply"]:
                self._apply_word()
            if fields["apply"] and self.enable and not self.auto_band and not fields["relock"] and before == "track":
                self._start_glide(self.update_word)
            if not self.enable:
                self._enter("idle")
                self.lock = False
            elif not running:
                self._start()
            elif (fields["apply"] and self.auto_band) or fields["relock"]:
                self._relock()
            elif fields["apply"] and before in ("close", "fast", "helper"):
                self._restart_acquisition()
                self._close()
        elif name == "FREQ_INT":
            self.shadow_nint, self.icp = fields["nint"], fields["icp"]
        elif name == "FREQ_FRAC":
            self.shadow_frac = fields["frac"]
        elif name == "BAND":
            if fields["band"] > 3:
                self.band_clamped = True
            self.band_override, self.band_force = min(3, fields["band"]), bool(fields["force"])
        elif name == "DTC_GAIN":
            self.gain = fields["gain"] << self.fraction_bits
        elif name == "LMS":
            self.step_log2, self.inside_cycles = fields["step_log2"], fields["lock_count"]
        elif name == "TRIM":
            self.bleed = registers.bleed_value(fields["bleed"])
        elif name == "STATUS":
            self.loss &= not fields["loss"]
            self.cal_fail_sticky &= not fields["cal_fail"]
            self.word_clamped &= not fields["word_clamped"]
            self.band_clamped &= not fields["band_clamped"]

    @property
    def running_word(self):
        """The word the accumulator adds, as (Nint - nint_low) * 65536 + F."""
        if self.gliding:
            return self.glide_word
        return (self.nint - self.word_low[0]) * WRAP + self.word

    def _start_glide(self, running):
        # The first of the equal steps is taken on the write's own edge, and the last one lands
        # exactly on the applied word. The step is rounded towards zero, so no step overshoots
        # the applied word and every word on the way lies in the channel range.
        target = (self.nint - self.word_low[0]) * WRAP + self.frac
        size = abs(target - running) >> self.glide_steps_log2
        self.glide_step = size if target >= running else -size
        self.glide_word = running + self.glide_step
        self.glide_left, self.glide_count = self.glide_steps - 1, 0
        self.gliding = self.glide_word != target

    def _glide(self):
        self.glide_count += 1
        if self.glide_count < self.glide_dwell:
            return
        self.glide_count = 0
        self.glide_left -= 1
        if self.glide_left <= 0:
            self.gliding = False
        else:
            self.glide_word += self.glide_step

    def _apply_word(self):
        word = (self.shadow_nint, self.shadow_frac)
        clamped = min(self.word_high, max(self.word_low, word))
        if clamped != word:
            self.word_clamped = True
        self.nint, self.frac = clamped
        self.word = self.frac

    # Outputs

    @property
    def gain_codes(self):
        return (self.gain + (1 << (self.fraction_bits - 1))) >> self.fraction_bits

    @property
    def slow_step(self):
        return 1 << self.step_log2

    @property
    def helper(self):
        if 0 < self.frac < self.near_integer:
            return self.helper_low
        if self.frac > WRAP - self.near_integer:
            return self.helper_high
        return None

    @property
    def band(self):
        return self.band_override if self.band_force else self.search_band

    @property
    def forced_band(self):
        return self.band_override if self.band_force else None

    @property
    def cal_fail(self):
        return self.cal_fail_sticky or self.clip

    def _code(self, gain, content):
        code = (gain * (WRAP - content) + WRAP // 2) >> WORD_BITS
        return min(code, self.code_max), code > self.code_max

    def drive(self):
        held = self.state in self.HELD
        return Drive(self.code, self.modulus, self.band, held, not held, self.bleed)

    # Update

    def update(self, detector):
        # accumulator, from the registers as they stood before this update; the idle logic holds
        # the pipeline at content 0
        idle = self.state == "idle"
        if self.clip and not idle:
            self.cal_fail_sticky = True
        self.update_word = running = self.running_word
        nint, word = self.word_low[0] + running // WRAP, running % WRAP
        total = 0 if idle else self.ahead + word
        launched = self.content
        self.content, self.modulus = self.product_content, self.ahead_modulus
        self.code, self.clip = self._code(self.product_gain, self.product_content)
        self.product_content, self.product_gain = self.ahead, self.gain_codes
        self.ahead, self.ahead_modulus = total % WRAP, nint + total // WRAP
        if self.gliding:
            if self.state == "track":
                self._glide()
            else:
                self.gliding = False

        # divider count through the synchroniser
        edges = self.synchronised[-1]
        self.synchronised = [detector.divider_edges] + self.synchronised[:-1]

        # early toggle and the carry of the launched content
        if self.last_early is None:
            self.toggle = 0
        else:
            self.toggle = int(detector.early) - int(self.last_early)
        self.wrapped = self.last_launched is not None and launched < self.last_launched
        self.last_early, self.last_launched = detector.early, launched

        state = self.state
        self.count += 1
        if state == "bias":
            if self.count >= self.bias_cycles:
                self._enter("hold")
        elif state == "hold":
            if self.count >= self.hold_cycles:
                if not self.band_force and not self.search_done:
                    self.search_band, self.trial_bit = 0b10, 1
                    self._enter("settle")
                else:
                    self._close()
        elif state == "settle":
            if self.count >= self.trial_settle:
                self.trial_start = edges
                self._enter("count")
        elif state == "count":
            if self.count >= self.trial_cycles:
                if (edges - self.trial_start) % self.count_wrap > self.trial_cycles:
                    self.search_band &= ~(1 << self.trial_bit)
                if self.trial_bit == 1:
                    self.trial_bit = 0
                    self.search_band |= 1
                    self._enter("settle")
                else:
                    self.search_done = True
                    self._close()
        elif state == "close":
            self._acquire(detector)
        elif state != "idle":
            self._track(detector)

        # a register write on this edge overrides what the logic did with that register
        if self.writes:
            self._commit(*self.writes.pop(0), state)

    def _enter(self, state):
        self.state, self.count = state, 0

    def _restart_acquisition(self):
        self.lock = False
        self.inside = self.outside = 0
        self.early_seen = set()
        self.step, self.gear_count, self.gear_length = self.fast_step, 0, self.gear_cycles
        self.word = self.frac
        self._restart_trim()

    def _start(self):
        self._restart_acquisition()
        self.search_done = False
        self.retries_left = self.retries
        self._enter("bias")

    def _relock(self):
        self._start()
        self._enter("hold")

    def _close(self):
        self._enter("close")
        self.inside = self.outside = 0
        self.early_seen = set()
        if self.helper is not None:
            self.word = self.helper

    def _acquire(self, detector):
        self.inside = 0 if detector.outside else self.inside + 1
        self.outside = self.outside + 1 if detector.outside else 0
        if detector.outside:
            self.early_seen = set()
        else:
            self.early_seen.add(detector.early)

        # The trim starts once outside has cleared, so that it can carry an error that settles
        # from one side across the early threshold. G is held on an integer word, so there the
        # fast gear needs no crossing.
        if self.inside >= self.clear_cycles:
            if self.trim_enabled:
                self._trim(detector.early, counting=False)
            if len(self.early_seen) == 2 or self.frac == 0:
                self._enter("fast")
        elif self.outside >= self.retry_cycles and self.retries_left > 0 and not self.band_force:
            # the neighbour band in the direction that the early bit asks for
            self.retries_left -= 1
            self.search_band = min(3, max(0, self.search_band + (-1 if detector.early else 1)))
            self._enter("hold")

    def _track(self, detector):
        state = self.state
        trim_settled = not self.trim_enabled or self.trim_held
        if state == "helper" and self.count == self.helper_cycles - self.rescale_lead:
            self.gain_snapshot = self.gain
        if self.lms_enabled and self.frac != 0:
            if state == "helper":
                # On the helper word every cycle in the lowest or the highest quarter of the content
                # counts, which learns G in fewer cycles than the toggles alone. The helper wraps
                # every 16 cycles, so the two quarters hold equal counts and an offset cancels.
                weight = self._quarter(self.last_launched)
                move = self.lms_sign * self.step * weight * (-1 if detector.early else 1)
            else:
                # The content rises by F every cycle but a wrap, so a G too small turns early on while
                # it rises and off at the wrap. Only toggles of early count, so an error held to one
                # sign by the settling tail or by a leftover offset leaves G alone.
                move = self.lms_sign * self.step * self.toggle * (-1 if self.wrapped else 1)
            self.gain = min(self.gain_limit, max(0, self.gain + move))

        # After the switch from the helper word the trim waits for lock, so that it does not chase
        # the switch's own transient.
        switching = state == "track" and self.helper is not None and not self.lock
        if self.trim_enabled and not self.trim_held and not switching:
            self._trim(detector.early, counting=state == "track")

        # gear shift: after the fast cycles the step halves every gear_length cycles, down to the
        # register's, and on the helper word the intervals double. In tracking the gear waits at
        # hold_step until the trim holds, read from before this cycle's trim update as the RTL's
        # trim_held register gives it.
        waiting = state == "track" and not trim_settled and self.step <= self.hold_step
        if state != "fast" and self.step > self.slow_step and not waiting:
            self.gear_count += 1
            if self.gear_count >= self.gear_length:
                self.step = max(self.slow_step, self.step >> 1)
                self.gear_count = 0
                if state == "helper":
                    self.gear_length *= 2

        if state == "fast" and self.count >= self.fast_cycles:
            if self.helper is not None:
                self.step, self.gear_count, self.gear_length = self.helper_step, 0, self.helper_gear
            self._enter("helper" if self.helper is not None else "track")
            self.inside = self.outside = 0
        elif state == "helper" and self.count >= self.helper_cycles:
            self.gain = self._rescale(self.gain)
            self.word = self.frac
            self._enter("track")
            self.inside = self.outside = 0
            self.trim_count = self.trim_early = 0
        elif state == "track":
            self.inside = 0 if detector.outside else self.inside + 1
            self.outside = self.outside + 1 if detector.outside else 0
            if not self.lock and self.inside >= self.inside_cycles:
                self.lock = True
            elif self.lock and self.outside >= self.outside_cycles:
                self.lock = False
                self.loss = True
                self._restart_trim()

    def rescale_ratio(self):
        """(N of the helper word)/(N of the requested word) less one, rounded to rescale_bits
        fractional bits, as the RTL's divider forms it from the magnitude and then signs it."""
        difference = self.helper - self.frac
        divisor = self.nint * WRAP + self.frac
        quotient = ((abs(difference) << self.rescale_bits) + (divisor >> 1)) // divisor
        return quotient if difference >= 0 else -quotient

    def _rescale(self, gain):
        # G scales with the oscillator period, so it follows N from the helper to the word. A
        # divide in one cycle is too slow, so the ratio comes from a sequential divider during the
        # helper stage and multiplies G as sampled rescale_lead cycles before the switch. The LMS
        # moves since that sample are carried over unscaled, which is off by under 0.1 code.
        correction = (self.gain_snapshot * self.rescale_ratio() + (1 << (self.rescale_bits - 1))) >> self.rescale_bits
        return min(self.gain_limit, max(0, gain + correction))

    @staticmethod
    def _quarter(content):
        if content < WRAP // 4:
            return 1
        return -1 if content >= 3 * WRAP // 4 else 0

    def _restart_trim(self):
        self.trim_window = self.trim_first
        self.trim_count = self.trim_early = 0
        self.trim_direction = self.reversals = 0
        self.trim_last = None
        self.trim_held = False

    def _trim(self, early, counting):
        self.trim_count += 1
        self.trim_early += early
        if self.trim_count < self.trim_window:
            return
        window, half = self.trim_window, self.trim_window // 2
        margin = self.trim_margin * window // self.trim_first
        # the imbalance scaled to the longest window, which the RTL compares as an integer
        balance = abs(self.trim_early - half) * (self.trim_longest // window)
        if self.trim_early > half + margin:
            direction = -1
        elif self.trim_early < half - margin:
            direction = 1
        else:
            direction = 0
        self.trim_count = self.trim_early = 0
        last, self.trim_last = self.trim_last, (self.bleed, balance)

        # In tracking the window doubles after every window without a step and every reversal. The
        # trim holds after a whole longest window without a step, or after the last reversal on the
        # better balanced of the two codes it has been toggling between.
        if direction == 0:
            if counting:
                if window >= self.trim_longest:
                    self.trim_held = True
                self.trim_window = min(self.trim_longest, 2 * window)
            return
        if counting and self.trim_direction and direction != self.trim_direction:
            self.reversals += 1
            if self.reversals >= self.trim_reversals:
                if last is not None and last[1] < balance:
                    self.bleed = last[0]
                self.trim_held = True
                return
            self.trim_window = min(self.trim_longest, 2 * window)
        self.trim_direction = direction
        self.bleed = min(self.bleed_max, max(-self.bleed_max, self.bleed + direction))


# Runs

@dataclass
class Trace:
    """Per-cycle record of a run."""
    error: list = field(default_factory=list)
    phase: list = field(default_factory=list)
    code: list = field(default_factory=list)
    gain: list = field(default_factory=list)
    bleed: list = field(default_factory=list)
    lock: list = field(default_factory=list)
    state: list = field(default_factory=list)
    vctrl: list = field(default_factory=list)


def simulate(p, logic, cycles, analog=None, trace=None, until_lock=False):
    """Run `logic` against the analog model for `cycles` reference cycles, one call each way a cycle.
    Any object with drive() and update(detector) can stand in for the model's own logic, such as
    the RTL behind a cocotb bench. Returns the analog state and the trace."""
    analog = Analog(p) if analog is None else analog
    trace = Trace() if trace is None else trace
    for _ in range(int(cycles)):
        drive = logic.drive()
        trace.phase.append(analog.phase)
        detector = analog.step(drive)
        logic.update(detector)
        trace.error.append(detector.error)
        trace.code.append(drive.code)
        trace.gain.append(getattr(logic, "gain_codes", 0))
        trace.bleed.append(drive.bleed)
        trace.lock.append(bool(getattr(logic, "lock", False)))
        trace.state.append(getattr(logic, "state", ""))
        trace.vctrl.append(analog.v2)
        if until_lock and trace.lock[-1]:
            break
    return analog, trace


def step_response(p, nint, frac, step=100e-12, cycles=80, offset_hz=0.0, drift_hz_per_s=0.0, gain=None, content=0,
                  bleed=None, trim_held=False):
    """Detector error per cycle (s) of a loop started in lock on the channel, with the band and
    vctrl of the band search, the reference advanced by `step`, and the oscillator off by
    `offset_hz` plus `drift_hz_per_s` from the start. As on the loop bench, G comes from the DTC's
    end points and the first compared code is that of `content` after one update. With `bleed`
    given, the whole logic runs from its start in lock with that bleed and `trim_held`, as
    pll_logic_cosim does; without it the bleed is off and only the accumulator runs."""
    check(p)
    nint, frac = _word((nint, frac))
    n = nint + frac / WRAP
    band, vctrl = p.operating_point(n)
    gain = gain_from_curve(p, n) if gain is None else gain
    first = (int(content) + frac) % WRAP
    if bleed is None:
        logic = Logic(nint, frac, gain=gain, band=band, content=first, start="track", lms=False, trim=False)
    else:
        logic = Logic(nint, frac, gain=gain, band=band, bleed=bleed, content=first, start="lock", trim_held=trim_held)
    analog = Analog(p, vctrl, offset_hz, drift_hz_per_s)
    drive = logic.drive()
    analog.align(drive, -step)
    errors = []
    for _ in range(int(cycles)):
        detector = analog.step(drive)
        errors.append(detector.error)
        logic.update(detector)
        drive = logic.drive()
    return np.array(errors)


def lock_time(p, n, gain=None, limit=20000, constants=CONSTANTS, seed=SEED):
    """Time from reset release to the lock flag (s), band search included, with G preset at
    `gain` (the register's reset value unless given) and vctrl starting from 0 V."""
    check(p)
    nint, frac = _word(n)
    logic = Logic(nint, frac, gain=gain, constants=constants)
    _, trace = simulate(p, logic, limit, Analog(p, seed=seed), until_lock=True)
    if not trace.lock or not trace.lock[-1]:
        last = f", error {trace.error[-1] * 1e12:.1f} ps" if trace.error else ""
        raise LockError(f"no lock in {limit} cycles on N = {nint} + {frac}/{WRAP}: ended in {logic.state}, band {logic.band}{last}")
    return len(trace.lock) * PERIOD


@dataclass
class SteadyState:
    band: int
    vctrl: float
    content: int
    gain: int
    bleed: int
    lock_time: float
    trim_held: bool = False


def settled(p, nint, frac, gain, settle, limit, constants, seed=SEED, lms=True):
    """The logic and analog state after reset, lock and `settle` more cycles, and the cycles to lock."""
    check(p)
    nint, frac = _word((nint, frac))
    logic = Logic(nint, frac, gain=gain, constants=constants, lms=lms)
    analog, trace = simulate(p, logic, limit, Analog(p, seed=seed), until_lock=True)
    if not trace.lock or not trace.lock[-1]:
        raise LockError(f"no lock in {limit} cycles on N = {nint} + {frac}/{WRAP}")
    simulate(p, logic, settle, analog, Trace())
    return logic, analog, len(trace.lock)


def steady_state(p, nint, frac, gain=None, settle=8192, limit=20000, constants=CONSTANTS):
    """Band, vctrl, accumulator content, learned G and bleed code after reset, lock and `settle`
    more cycles, for a transistor run that starts where the logic would have left the loop."""
    logic, analog, locked = settled(p, nint, frac, gain, settle, limit, constants)
    return SteadyState(logic.band, analog.v2, logic.content, logic.gain_codes, logic.bleed, locked * PERIOD,
                       logic.trim_held)


def spur_dbc(phase):
    """Largest line of an output phase sequence (rad, one sample a reference cycle) in dBc and
    its offset in Hz. A phase deviation of peak beta makes sidebands at 20 log(beta / 2)."""
    phase = np.asarray(phase, float)
    if phase.ndim != 1 or len(phase) < 16:
        raise ModelError(f"a spur needs at least 16 phase samples, got {phase.size}")
    if not np.all(np.isfinite(phase)):
        raise ModelError("the phase holds a value that is not finite")
    amplitude = 2 * np.abs(np.fft.rfft(phase - phase.mean())) / len(phase)
    if len(phase) % 2 == 0:
        amplitude[-1] /= 2
    peak = 1 + int(np.argmax(amplitude[1:]))
    level = 20 * math.log10(amplitude[peak] / 2) if amplitude[peak] > 0 else SPUR_FLOOR_DBC
    return max(level, SPUR_FLOOR_DBC), peak * REFERENCE_HZ / len(phase)


@dataclass
class Spur:
    dbc: float
    offset_hz: float
    word: tuple
    lock_time: float
    gain: int
    bleed: int
    band: int
    cal_fail: bool
    cycles: int
    trim_steps: int = 0  # bleed changes during the record


def record_length(frac, least=4096):
    """Cycles that hold a whole number of the accumulator's periods, at least `least`."""
    period = WRAP // math.gcd(frac, WRAP)
    return period * max(1, math.ceil(least / period))


def record_count(length):
    """Records of `length` cycles to fold: at least SPUR_RECORDS, and enough for SPUR_CYCLES."""
    return max(SPUR_RECORDS, math.ceil(SPUR_CYCLES / int(length)))


def fold(phase, length):
    """The mean of the phase's consecutive records of `length` samples. A line that repeats with
    the record keeps its level, and white noise falls by the square root of the record count."""
    phase = np.asarray(phase, float)
    length = int(length)
    if length < 1 or phase.ndim != 1 or len(phase) < length or len(phase) % length:
        raise ModelError(f"{phase.size} phase samples do not hold whole records of {length}")
    return phase.reshape(-1, length).mean(axis=0)


def frac_spur(p, nint, frac, cycles=None, settle=8192, gain=None, limit=20000, constants=CONSTANTS, records=None,
              seed=SEED, lms=True):
    """The largest spur of the output phase on one word, from a start at reset release through
    lock and `settle` more cycles of LMS and trim, over `cycles` cycles (by default a whole number
    of the accumulator's periods, so that every fractional line falls on a bin).

    The reference jitter's own noise would read as a line of about -50 dBc on a record of 4096
    cycles, so `records` consecutive records (by default record_count) are averaged sample by
    sample before the line is read. The offset trim must have settled and held before the record,
    as it does in lock, so that its steps are no part of the spur."""
    logic, analog, locked = settled(p, nint, frac, gain, settle, limit, constants, seed, lms)
    nint, frac = _word((nint, frac))
    length = record_length(frac) if cycles is None else int(cycles)
    count = record_count(length) if records is None else int(records)
    if length < 16 or count < 1:
        raise ModelError(f"no spur record of {count} times {length} cycles")
    if logic.trim_enabled and not logic.trim_held:
        raise ModelError(f"the offset trim had not settled when the spur record started on N = {nint} + {frac}/{WRAP}")
    _, record = simulate(p, logic, count * length, analog, Trace())
    if not all(record.lock):
        raise LockError(f"lock dropped while the spur was recorded on N = {nint} + {frac}/{WRAP}")
    n = nint + frac / WRAP
    phase = 2 * math.pi * (np.array(record.phase) - record.phase[0] - n * np.arange(count * length))
    level, offset = spur_dbc(fold(phase, length))
    steps = int(np.count_nonzero(np.diff(record.bleed)))
    return Spur(level, offset, (nint, frac), locked * PERIOD, logic.gain_codes, logic.bleed, logic.band, logic.cal_fail,
                count * length, steps)


def frac_spur_dbc(p, nint, frac, cycles=None, **options):
    return frac_spur(p, nint, frac, cycles, **options).dbc


def worst_frac_spur(p, words, **options):
    """The highest spur over `words` (each (nint, frac) or N), as (dBc, word)."""
    words = list(words)
    if not words:
        raise ModelError("no words to sweep")
    results = [frac_spur(p, *_word(word), **options) for word in words]
    worst = max(results, key=lambda result: result.dbc)
    return worst.dbc, worst.word


SWEEP_WORDS = [(29, 0), (29, 1), (29, 100), (29, 150), (29, 300), (29, 1000), (29, 32768), (29, 65535),
               (30, 13107), (29, 4096), (29, 16384), (29, 24248), (29, 45000), (30, 0), (30, 1), (30, 777),
               (30, 5000), (30, 9999), (29, 61440), (29, 50001)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lock time and spur of every sweep word on a nominal set.")
    parser.add_argument("--corner", default="tt", choices=sorted(SCALINGS))
    options = parser.parse_args(argv)
    p = nominal(options.corner)
    print(f"# model.discrete on {p.source}")
    print("# nint frac lock_time_us spur_dbc offset_khz gain bleed band")
    for nint, frac in SWEEP_WORDS:
        spur = frac_spur(p, nint, frac)
        print(f"{nint} {frac} {spur.lock_time * 1e6:.1f} {spur.dbc:.1f} {spur.offset_hz / 1e3:.1f} {spur.gain} {spur.bleed} {spur.band}")


if __name__ == "__main__":
    main()
