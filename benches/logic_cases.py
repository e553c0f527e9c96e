"""Closed-loop cases of the logic bench, each on model.discrete.Analog at a corner's measured parameter set."""

import json
import math
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import discrete, registers  # noqa: E402
from model.discrete import PERIOD, SWEEP_WORDS, WRAP, Analog, Logic, ModelError  # noqa: E402
from model.parameters import REFERENCE_HZ, Parameters  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import logic_checks as checks  # noqa: E402

CASES_FOLDER = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss_hot", "ff_cold")

# cycle budgets
LOCK_LIMIT = 6000
SETTLE_CYCLES = 2048
RECORD_CYCLES = 4096
GAIN_WINDOW = 2048
HOLD_WINDOW = 1024
RELOCK_LIMIT = 8000

# channel range
N_LOW, N_HIGH = 29.0, 30.2

# the DR-3 targets sit this far outside a band's reach, inside the band search's 5.7 MHz a count
BAND_EDGE_HZ = 2e6

# mean modulus after a retune, over SETTLE_CYCLES cycles
RETUNE_TOLERANCE = 1e-3

# worst mismatch sample of the offset bench at tt (zero charge less threshold, whole run of 14e4970)
MISMATCH_OFFSET = 17.55e-12
PUMP_OFFSET = 25e-12

# DR-11: G over the cycles before lock rises must have closed at least half of the preset's error
LOCK_GAIN_CYCLES = 64
LEARNED_SHARE = 0.5

# An applied Nint reaches the launched modulus three records after the write: one update takes the write, the next
# forms the carry and the one after launches it.
MODULUS_DELAY = 3

# a fifth of the reference period, far outside every lock window and inside the model's slip limit
PHASE_JUMP = 2e-9

# a DTC range this short of the shortest oscillator period cannot be calibrated
SHORT_RANGE = 0.75


# parameter sets

def parameters_from(data):
    """Parameters from the saved form of benches/model.py's save."""
    data = dict(data)
    data["tuning"] = {int(band): (np.array(control, float), np.array(hertz, float))
                      for band, (control, hertz) in data["tuning"].items()}
    data["dtc_delay"] = np.array(data["dtc_delay"], float)
    data["oscillator_noise"] = tuple(tuple(item) if isinstance(item, list) else item
                                     for item in data["oscillator_noise"])
    return Parameters(**data)


def load_set(corner, folder=CASES_FOLDER):
    path = Path(folder) / f"parameters_{corner}.json"
    try:
        record = json.loads(path.read_text())
        parameters = parameters_from(record["parameters"])
        discrete.check(parameters)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise checks.CheckError(f"{path.name} holds no usable parameter set: {error}") from None
    if parameters.corner != corner:
        raise checks.CheckError(f"{path.name} holds corner {parameters.corner}, not {corner}")
    return parameters, record.get("commit", "unknown commit")


def word_of(hertz):
    nint, frac = discrete.split_word(hertz / REFERENCE_HZ)
    return nint, frac


def n_of(word):
    return word[0] + word[1] / WRAP


def glide(start_word, end_word, constants=discrete.CONSTANTS):
    """An apply without auto_band in track glides the running word in equal steps, rounded towards zero, with the
    last step on the applied word. Returns the glide's length in cycles and the cycle, counted from the first step,
    at which the running Nint becomes the applied one."""
    steps_log2, dwell = constants["glide"]["steps_log2"], constants["glide"]["dwell_cycles"]
    steps = 1 << steps_log2
    start, end = start_word[0] * WRAP + start_word[1], end_word[0] * WRAP + end_word[1]
    size = abs(end - start) >> steps_log2
    step = size if end >= start else -size
    words = [start + k * step for k in range(1, steps)] + [end]
    crossing = next(k for k, word in enumerate(words) if word // WRAP == end_word[0])
    return (steps - 1) * dwell, crossing * dwell


# The model's Logic behind RtlLogic's async interface, both as a stand-in for the RTL and as the reference that runs
# beside it.
class ModelLogic:
    def __init__(self):
        self.logic = None

    async def reset(self):
        self.logic = None

    async def configure(self, nint, frac, gain=None, band=None, bleed=0, lms=True, trim=True, step_log2=None):
        self.logic = Logic(nint, frac, gain=gain, band=band, bleed=bleed, lms=lms, trim=trim, step_log2=step_log2)

    async def write(self, name, value):
        self.logic.write(name, value)

    async def read(self, name):
        return self.logic.read(name)

    def drive(self):
        return self.logic.drive()

    def flags(self):
        logic = self.logic
        return logic.lock, logic.loss, logic.cal_fail, logic.search_done

    def icp(self):
        return self.logic.icp

    async def clock(self, detector):
        self.logic.update(detector)


# register writes

def word_writes(nint, frac):
    return [("FREQ_INT", registers.freq_int(nint=nint)), ("FREQ_FRAC", registers.freq_frac(frac))]


def apply_write(auto_band):
    return ("CTRL", registers.ctrl(enable=1, auto_band=int(auto_band), apply=1))


def status(value):
    return registers.unpack("STATUS", value)


# the closed loop

@dataclass
class Record:
    code: list = field(default_factory=list)
    modulus: list = field(default_factory=list)
    nint: list = field(default_factory=list)
    band: list = field(default_factory=list)
    hold: list = field(default_factory=list)
    bleed: list = field(default_factory=list)
    lock: list = field(default_factory=list)
    loss: list = field(default_factory=list)
    cal_fail: list = field(default_factory=list)
    error: list = field(default_factory=list)
    phase: list = field(default_factory=list)
    vctrl: list = field(default_factory=list)

    def __len__(self):
        return len(self.code)


class Loop:
    """The logic under test closed around one Analog, with the model's Logic beside it on the same detector
    outputs."""

    def __init__(self, logic, parameters, seed=discrete.SEED):
        self.logic, self.reference = logic, ModelLogic()
        self.parameters = parameters
        self.analog = Analog(parameters, seed=seed)
        self.record = Record()
        self.mismatches = 0
        self.first_mismatch = None
        self.pending = []
        self.nint = None
        self.nint_changes = []
        self.result = None

    async def start(self, nint, frac, **options):
        for side in (self.logic, self.reference):
            await side.reset()
            await side.configure(nint, frac, **options)
        self.nint = nint

    async def write(self, name, value, nint=None, later=0):
        """Queue one register write; the port takes one a cycle. `nint` is the Nint that the write brings into
        effect, `later` cycles after an apply would, which the wrap count needs to read the carry from the
        modulus."""
        self.pending.append((name, value, nint, later))

    async def read(self, name):
        value, expected = await self.logic.read(name), await self.reference.read(name)
        if value != expected:
            self._mismatch(f"{name} reads {value} against the model's {expected}")
        return value

    def _mismatch(self, text):
        self.mismatches += 1
        if self.first_mismatch is None:
            self.first_mismatch = f"cycle {len(self.record)} ({text})"

    async def run(self, cycles, until=None):
        """Run up to `cycles` reference cycles, stopping after the first one at which until(self) holds. Returns
        whether it held."""
        record = self.record
        for _ in range(int(cycles)):
            drive, expected = self.logic.drive(), self.reference.drive()
            record.phase.append(self.analog.phase)
            detector = self.analog.step(drive)

            if self.pending:
                name, value, nint, later = self.pending.pop(0)
                await self.logic.write(name, value)
                await self.reference.write(name, value)
                if nint is not None:
                    self.nint_changes.append((len(record) + MODULUS_DELAY + later, nint))
            await self.logic.clock(detector)
            await self.reference.clock(detector)

            # the clamp flags are seen only through STATUS, so it is read on both sides every cycle
            row = checks.row(drive, self.logic.icp(), self.logic.flags(), status(await self.logic.read("STATUS")))
            expected_row = checks.row(expected, self.reference.icp(), self.reference.flags(),
                                      status(await self.reference.read("STATUS")))
            if row != expected_row:
                self._mismatch(", ".join(checks.differences(row, expected_row)) + " differ")

            record.code.append(int(drive.code))
            record.modulus.append(int(drive.modulus))
            while self.nint_changes and self.nint_changes[0][0] <= len(record.nint):
                self.nint = self.nint_changes.pop(0)[1]
            record.nint.append(self.nint)
            record.band.append(int(drive.band))
            record.hold.append(bool(drive.hold))
            record.bleed.append(int(drive.bleed))
            record.lock.append(row[checks.FIELDS.index("lock")])
            record.loss.append(row[checks.FIELDS.index("loss")])
            record.cal_fail.append(row[checks.FIELDS.index("cal_fail")])
            record.error.append(detector.error)
            record.vctrl.append(self.analog.v2)
            if until is not None and until(self):
                return True
        return False

    async def until_lock(self, limit=LOCK_LIMIT):
        return await self.run(limit, lambda loop: loop.record.lock[-1])

    def locked_at(self):
        return len(self.record) - 1

    def cycles(self):
        return len(self.record)


# case results

@dataclass
class Result:
    name: str
    checks: list = field(default_factory=list)
    error: str = ""
    cycles: int = 0
    mismatches: int = 0
    first_mismatch: str = ""
    code_wraps: int = 0
    cal_fail: bool = False
    loop: object = None

    def attach(self, loop):
        self.loop = loop
        return loop

    def check(self, passed, text):
        self.checks.append((bool(passed), text))
        return bool(passed)

    @property
    def passed(self):
        return not self.error and all(passed for passed, _ in self.checks)

    def summary(self):
        failed = [text for passed, text in self.checks if not passed]
        if self.error:
            failed.append(f"stopped: {self.error}")
        return "; ".join(failed) if failed else "; ".join(text for _, text in self.checks)


def close(result):
    loop = result.loop
    if loop is None:
        return result
    record = loop.record
    result.cycles = len(record)
    result.mismatches = loop.mismatches
    result.first_mismatch = loop.first_mismatch or ""
    if loop.mismatches:
        result.check(False, f"{loop.mismatches} cycles differ from the model's Logic, first at {loop.first_mismatch}")
    if len(record):
        result.code_wraps, wraps = checks.code_wraps(record.code, record.modulus, record.nint, record.cal_fail)
        if wraps:
            result.check(False, f"{result.code_wraps} code wraps, the first at cycle {wraps[0]}")
        result.cal_fail = any(record.cal_fail)
    return result


def lock_check(result, loop, locked, limit):
    if result.check(locked, f"lock after {loop.cycles()} cycles" if locked else f"no lock in {limit} cycles"):
        return True
    return False


def held(loop, start):
    """Whether lock stayed high and loss low from cycle `start` to the end."""
    record = loop.record
    return all(record.lock[start:]) and not any(record.loss[start:])


def gain_check(result, loop, word, start, end, delay, text):
    record = loop.record
    gain = checks.learned_gain(record.code[start:end], record.modulus[start:end], record.nint[start:end], word[1])
    target, tolerance = checks.gain_target(delay, n_of(word))
    return result.check(abs(gain - target) <= tolerance,
                        f"{text}: G {gain:.1f} against {target:.1f} ± {tolerance:.1f} codes")


# the cases

async def sweep_word(result, make_logic, sets, word):
    """Lock on one word at tt and read the residue's fractional spur after settling."""
    parameters = sets["tt"]
    loop = result.attach(Loop(make_logic(), parameters))
    await loop.start(*word)
    locked = await loop.until_lock()
    if lock_check(result, loop, locked, LOCK_LIMIT):
        await loop.run(SETTLE_CYCLES)
        start = loop.cycles()
        period = WRAP // math.gcd(word[1], WRAP)
        length = discrete.record_length(word[1], RECORD_CYCLES) if period <= RECORD_CYCLES else RECORD_CYCLES
        await loop.run(length)
        result.check(held(loop, start), "lock held through the record")
        level, offset = discrete.spur_dbc(checks.residue_phase(loop.record.phase[start:], n_of(word)))
        result.check(checks.within_bound(level),
                     f"spur {level:.1f} dBc at {offset / 1e3:.1f} kHz (bound {checks.SPUR_BOUND_DBC:.0f} dBc)")
    return loop


def spans(parameters, band, hertz):
    return parameters.frequency(band, parameters.control_low) <= hertz <= parameters.frequency(band, parameters.control_high)


async def band_target(result, make_logic, sets, corner, hertz):
    """From reset onto a target frequency: the searched band must hold it, and the loop must lock inside the
    control range."""
    parameters = sets[corner]
    word = word_of(hertz)
    loop = result.attach(Loop(make_logic(), parameters))
    await loop.start(*word)
    locked = await loop.until_lock()
    if lock_check(result, loop, locked, LOCK_LIMIT):
        await loop.run(HOLD_WINDOW)
        band, vctrl = loop.record.band[-1], loop.record.vctrl[-1]
        result.check(spans(parameters, band, hertz), f"band {band} for {hertz / 1e9:.4f} GHz")
        result.check(parameters.control_low <= vctrl <= parameters.control_high, f"vctrl {vctrl:.3f} V")
    return loop


def band_edges(parameters):
    """Targets inside the channel range: one in a band overlap, one just above a band's top, one just below the
    next band's frequency at vhold."""
    low, high = N_LOW * REFERENCE_HZ, N_HIGH * REFERENCE_HZ
    targets = {}
    bands = sorted(parameters.tuning)
    for lower, upper in zip(bands, bands[1:]):
        top = parameters.frequency(lower, parameters.control_high)
        bottom = parameters.frequency(upper, parameters.control_low)
        candidates = {"overlap": (bottom + top) / 2, "above_top": top + BAND_EDGE_HZ,
                      "below_vhold": parameters.frequency(upper, parameters.vhold) - BAND_EDGE_HZ}
        for kind, hertz in candidates.items():
            if kind not in targets and low <= hertz <= high:
                targets[kind] = (hertz, lower)
    return targets


async def gain_preset(result, make_logic, sets, corner, word=(29, 24248)):
    """G from its reset value at a corner whose DTC is far from typical (DR-4)."""
    parameters = sets[corner]
    loop = result.attach(Loop(make_logic(), parameters))
    await loop.start(*word)
    locked = await loop.until_lock()
    if lock_check(result, loop, locked, LOCK_LIMIT):
        start = loop.cycles()
        await loop.run(SETTLE_CYCLES + GAIN_WINDOW)
        result.check(held(loop, start), "lock held")
        end = loop.cycles()
        gain_check(result, loop, word, end - GAIN_WINDOW, end, parameters.dtc_delay, "G after settling")
    return loop


async def near_integer(result, make_logic, sets, corner, word=(29, 1)):
    """F = 1 from reset: lock through the helper word, then G and lock held over a long settle (DR-10)."""
    parameters = sets[corner]
    loop = result.attach(Loop(make_logic(), parameters))
    await loop.start(*word)
    locked = await loop.until_lock()
    if lock_check(result, loop, locked, LOCK_LIMIT):
        start = loop.cycles()
        await loop.run(4 * SETTLE_CYCLES)
        result.check(held(loop, start), "lock held")
        end = loop.cycles()
        gain_check(result, loop, word, start, end, parameters.dtc_delay, "G after the helper word")
    return loop


def learned_before_lock(result, loop, word, parameters, preset, text):
    """G in the cycles just before lock rose, against the corner's G and the preset (DR-11)."""
    end = loop.cycles()
    start = end - LOCK_GAIN_CYCLES
    record = loop.record
    gain = checks.learned_gain(record.code[start:end], record.modulus[start:end], record.nint[start:end], word[1])
    target, _ = checks.gain_target(parameters.dtc_delay, n_of(word))
    result.check(abs(gain - target) <= LEARNED_SHARE * abs(preset - target),
                 f"{text}: G {gain:.1f} at lock against {target:.1f}, preset {preset}")


async def learned_at_lock(result, make_logic, sets, corner, word=(29, 24248)):
    """After a band search the loop must have learned G by the time lock rises, not kept its preset (DR-11)."""
    parameters = sets[corner]
    loop = result.attach(Loop(make_logic(), parameters))
    await loop.start(*word)
    locked = await loop.until_lock()
    if lock_check(result, loop, locked, LOCK_LIMIT):
        learned_before_lock(result, loop, word, parameters, discrete.CONSTANTS["lms"]["gain_reset"], "from reset")
    return loop


def balance_code(parameters):
    """The bleed code at which the pump's zero-charge point meets the early threshold, as a real number."""
    offset = parameters.early_threshold - parameters.static_offset
    current = parameters.icp_dn if offset > 0 else parameters.icp_up
    return offset * current / (parameters.bleed_step * PERIOD)


async def trim_balance(result, make_logic, parameters, word=(29, 24248)):
    """The offset trim holds within one code of balance and lock holds (DR-6, DR-12)."""
    loop = result.attach(Loop(make_logic(), parameters))
    await loop.start(*word)
    locked = await loop.until_lock()
    if lock_check(result, loop, locked, LOCK_LIMIT):
        start = loop.cycles()
        await loop.run(2 * SETTLE_CYCLES + HOLD_WINDOW)
        result.check(held(loop, start), "lock held")
        bleed = loop.record.bleed
        target = balance_code(parameters)
        result.check(abs(bleed[-1] - round(target)) <= 1, f"bleed {bleed[-1]} against balance {target:+.2f}")
        result.check(len(set(bleed[-HOLD_WINDOW:])) == 1, f"bleed held over the last {HOLD_WINDOW} cycles")
    return loop


async def phase_jump(result, make_logic, sets, corner="tt", word=(29, 24248)):
    """A reference phase jump in lock: loss raised, lock dropped, and relock."""
    parameters = sets[corner]
    loop = result.attach(Loop(make_logic(), parameters))
    await loop.start(*word)
    locked = await loop.until_lock()
    if lock_check(result, loop, locked, LOCK_LIMIT):
        await loop.run(HOLD_WINDOW)
        jump = loop.cycles()
        loop.analog.phase -= loop.analog.frequency(loop.record.band[-1], loop.analog.v2, jump * PERIOD) * PHASE_JUMP
        dropped = await loop.run(4 * discrete.CONSTANTS["lock"]["outside_cycles"],
                                 lambda run: not run.record.lock[-1])
        result.check(dropped and loop.record.loss[-1], f"lock dropped and loss raised {loop.cycles() - jump} cycles after the jump")
        if dropped:
            relocked = await loop.until_lock(RELOCK_LIMIT)
            result.check(relocked, f"relock {loop.cycles() - jump} cycles after the jump" if relocked
                         else f"no relock in {RELOCK_LIMIT} cycles")
    return loop


async def impossible_calibration(result, make_logic, sets, corner="tt", word=(29, 24248)):
    """A DTC that spans less than one oscillator period: cal_fail raised, and the code never wraps."""
    parameters = sets[corner]
    delay = np.asarray(parameters.dtc_delay, float)
    shortest = 1 / (N_HIGH * REFERENCE_HZ)
    scale = SHORT_RANGE * shortest / (delay[-1] - delay[0])
    short = replace(parameters, dtc_delay=delay[0] + (delay - delay[0]) * scale)
    loop = result.attach(Loop(make_logic(), short))
    await loop.start(*word)
    await loop.run(LOCK_LIMIT)
    result.check(any(loop.record.cal_fail), f"cal_fail raised with a DTC range of {SHORT_RANGE * shortest * 1e12:.0f} ps")
    return loop


async def retune(result, make_logic, sets, corner, start_word, end_word, auto_band):
    """A retune by register writes in lock. Without auto_band lock must hold through the apply (DR-9). With it, lock
    must drop, the band be searched again, the loop relock on a band that holds the new target and G converge on the
    new word (DR-14)."""
    parameters = sets[corner]
    loop = result.attach(Loop(make_logic(), parameters))
    await loop.start(*start_word)
    locked = await loop.until_lock()
    if not lock_check(result, loop, locked, LOCK_LIMIT):
        return loop
    await loop.run(SETTLE_CYCLES)

    writes = word_writes(*end_word)
    start = loop.cycles()
    for write in writes:
        await loop.write(*write)
    length, crossing = glide(start_word, end_word) if not auto_band else (0, 0)
    await loop.write(*apply_write(auto_band), nint=end_word[0], later=crossing)
    hertz = n_of(end_word) * REFERENCE_HZ
    if not auto_band:
        # the mean modulus is read once the glide has landed on the new word
        await loop.run(len(writes) + 1 + length + SETTLE_CYCLES)
        result.check(held(loop, start), "lock held through the apply")
        mean = float(np.mean(loop.record.modulus[-SETTLE_CYCLES:]))
        result.check(abs(mean - n_of(end_word)) < RETUNE_TOLERANCE,
                     f"mean modulus {mean:.4f} on the new word ({hertz / 1e9:.5f} GHz)")
        return loop

    dropped = await loop.run(len(writes) + 64, lambda run: not run.record.lock[-1])
    result.check(dropped, "lock dropped after the apply")
    searched_from = loop.cycles()
    relocked = await loop.until_lock(RELOCK_LIMIT)
    if not result.check(relocked, "relock" if relocked else f"no relock in {RELOCK_LIMIT} cycles"):
        return loop
    result.check(any(loop.record.hold[searched_from:]), "the loop held for a new band search")
    band = loop.record.band[-1]
    result.check(spans(parameters, band, hertz), f"band {band} for {hertz / 1e9:.4f} GHz")
    relocked_at = loop.cycles()
    await loop.run(SETTLE_CYCLES + GAIN_WINDOW)
    result.check(held(loop, relocked_at), "lock held after the relock")
    end = loop.cycles()
    gain_check(result, loop, end_word, end - GAIN_WINDOW, end, parameters.dtc_delay, "G after the relock")
    return loop


async def raised(loop, flag):
    """Whether a sticky STATUS flag is up; it is then cleared, and must read low after the clearing write."""
    if not status(await loop.read("STATUS"))[flag]:
        return False
    await loop.write("STATUS", registers.status(**{flag: 1}))
    await loop.run(2)
    return not status(await loop.read("STATUS"))[flag]


async def clamped_word(result, loop, text, word, clamped):
    """An applied word outside the channel range with auto_band: the loop must relock on the clamped word."""
    start = loop.cycles()
    writes = word_writes(*word)
    for write in writes:
        await loop.write(*write)
    await loop.write(*apply_write(True), nint=clamped[0])
    relocked = await loop.run(RELOCK_LIMIT, lambda run: run.cycles() > start + 64 and run.record.lock[-1])
    result.check(await raised(loop, "word_clamped"), f"{text}: word_clamped raised and cleared")
    moduli = set(loop.record.modulus[start + len(writes) + MODULUS_DELAY:])
    result.check(moduli <= {clamped[0], clamped[0] + 1}, f"{text}: moduli {sorted(moduli)} of the clamped word")
    if not result.check(relocked, f"{text}: relock" if relocked else f"{text}: no relock in {RELOCK_LIMIT} cycles"):
        return False
    await loop.run(SETTLE_CYCLES)
    mean = float(np.mean(loop.record.modulus[-SETTLE_CYCLES:]))
    return result.check(abs(mean - n_of(clamped)) < RETUNE_TOLERANCE,
                        f"{text}: mean modulus {mean:.4f} against the clamped {n_of(clamped):.4f}")


async def bad_words(result, make_logic, sets, corner="tt", word=word_of(3.015e9)):
    """Register values that the analog side must never see. G past code 1023 clips and raises cal_fail, a band
    override of 4 forces band 3 and raises band_clamped, and words outside 29.0 to 30.2 apply the nearest end of the
    range and raise word_clamped. After each the loop must run on once software has put things right."""
    parameters = sets[corner]
    loop = result.attach(Loop(make_logic(), parameters))
    await loop.start(*word)
    locked = await loop.until_lock()
    if not lock_check(result, loop, locked, LOCK_LIMIT):
        return loop
    await loop.run(SETTLE_CYCLES)
    band = loop.record.band[-1]

    # G past 1023, then the learned G written back
    learned = registers.unpack("DTC_GAIN", await loop.read("DTC_GAIN"))["gain"]
    start = loop.cycles()
    await loop.write("DTC_GAIN", registers.dtc_gain(1100))
    await loop.run(HOLD_WINDOW)
    clipped = sum(code == checks.CODE_MAX for code in loop.record.code[start:])
    await loop.write("DTC_GAIN", registers.dtc_gain(learned))
    await loop.run(4)
    result.check(clipped and await raised(loop, "cal_fail"), f"G past code 1023: {clipped} codes clipped, cal_fail "
                 "raised and cleared")
    relocked = await loop.run(RELOCK_LIMIT, lambda run: run.record.lock[-1] and not run.record.cal_fail[-1])
    result.check(relocked, f"G {learned} written back: lock without cal_fail")
    result.check(set(loop.record.band[start:]) == {band}, f"G past code 1023: band {band} kept")

    # band override of 4, then the search's band back by a relock
    start = loop.cycles()
    await loop.write("BAND", registers.band(band=4, force=1))
    await loop.run(HOLD_WINDOW)
    bands = set(loop.record.band[start + 1:])
    result.check(bands == {3}, f"band override 4: bands {sorted(bands)} launched")
    result.check(await raised(loop, "band_clamped"), "band override 4: band_clamped raised and cleared")
    await loop.write("BAND", registers.band())
    await loop.write("CTRL", registers.ctrl(enable=1, relock=1))
    relocked = await loop.run(RELOCK_LIMIT, lambda run: run.cycles() > start + HOLD_WINDOW + 64 and run.record.lock[-1])
    result.check(relocked and loop.record.band[-1] == band, f"band override released: relock on band {band}")

    # words past either end of the channel range
    top = (discrete.CONSTANTS["word"]["nint_high"], discrete.CONSTANTS["word"]["frac_high"])
    if await clamped_word(result, loop, "word above 30.2", (30, 20000), top):
        await clamped_word(result, loop, "word below 29.0", (28, 60000), (29, 0))
    return loop


def plan(sets):
    """Every case as (name, coroutine function of make_logic)."""
    cases = []
    for word in sorted(set(SWEEP_WORDS) | {(29, 0), discrete.split_word(N_HIGH)}):
        cases.append((f"sweep_{word[0]}_{word[1]}", lambda result, make, word=word: sweep_word(result, make, sets, word)))

    for corner in ("ss_hot", "ff_cold"):
        for kind, (hertz, _) in band_edges(sets[corner]).items():
            cases.append((f"band_{kind}_{corner}",
                          lambda result, make, corner=corner, hertz=hertz: band_target(result, make, sets, corner, hertz)))
        cases.append((f"gain_preset_{corner}", lambda result, make, corner=corner: gain_preset(result, make, sets, corner)))

    cases.append(("near_integer_29_1", lambda result, make: near_integer(result, make, sets, "tt")))
    cases.append(("learned_at_lock_ss_hot", lambda result, make: learned_at_lock(result, make, sets, "ss_hot")))

    for corner in CORNERS:
        cases.append((f"trim_threshold_{corner}", lambda result, make, corner=corner: trim_balance(result, make, sets[corner])))
    tt = sets["tt"]
    sample = replace(tt, static_offset=tt.early_threshold + MISMATCH_OFFSET)
    pump = replace(tt, static_offset=tt.early_threshold + PUMP_OFFSET)
    cases.append(("trim_mismatch_sample", lambda result, make: trim_balance(result, make, sample)))
    cases.append(("trim_pump_offset_25ps", lambda result, make: trim_balance(result, make, pump)))

    cases.append(("retune_nint_boundary", lambda result, make: retune(result, make, sets, "tt", word_of(2.999e9),
                                                                         word_of(3.001e9), auto_band=False)))
    cases.append(("retune_across_bands", lambda result, make: retune(result, make, sets, "tt", word_of(2.905e9),
                                                                        word_of(3.015e9), auto_band=True)))
    cases.append(("impossible_calibration", lambda result, make: impossible_calibration(result, make, sets)))
    cases.append(("loss_and_relock", lambda result, make: phase_jump(result, make, sets)))
    cases.append(("bad_register_words", lambda result, make: bad_words(result, make, sets)))
    return cases


async def run_case(name, case, make_logic):
    result = Result(name)
    try:
        await case(result, make_logic)
    except (ModelError, checks.CheckError, registers.RegisterError) as error:
        result.error = str(error)
    return close(result)
