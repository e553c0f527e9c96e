"""Lockstep of pll_logic and the model's Logic: random detector streams and closed loops."""

import os
import random
import time
from collections import Counter

import cocotb

from rtl_logic import RtlLogic, model_flags
from model import registers
from model.discrete import Analog, Detector, Logic, nominal, split_word

CYCLES = int(os.environ.get("LOCKSTEP_CYCLES", "30000"))
READ_EVERY = 101
SHOWN = 10


class Tally:
    def __init__(self):
        self.cycles = 0
        self.mismatches = 0
        self.read_mismatches = 0
        self.reads = 0
        self.states = Counter()
        self.events = Counter()

    def report(self, log, started):
        seconds = time.perf_counter() - started
        log.info("states visited: %s", dict(self.states))
        log.info("events: %s", dict(self.events))
        print(f"cycles = {self.cycles}")
        print(f"register_reads = {self.reads}")
        print(f"cycles_per_second = {self.cycles / seconds:.0f}")
        print(f"model_mismatches = {self.mismatches + self.read_mismatches}")


TALLY = Tally()


class Pair:
    """The model and the RTL stepped on the same detector outputs and writes."""

    def __init__(self, dut, name):
        self.rtl = RtlLogic(dut)
        self.name = name
        self.model = None
        self.cycle = 0
        self.log = dut._log
        self.last_lock = False

    async def configure(self, nint, frac, **options):
        await self.rtl.configure(nint, frac, **options)
        self.model = Logic(nint, frac, **options)

    async def write(self, name, value):
        self.model.write(name, value)
        await self.rtl.write(name, value)
        TALLY.events[f"write {name}"] += 1

    def compare(self):
        model, rtl = self.model.drive(), self.rtl.drive()
        model_flag, rtl_flag = model_flags(self.model), self.rtl.flags()
        # G in full, since a difference in its fraction reaches the code only later
        gain = int(self.rtl.dut.dut.gain_loop.gain.value)
        same = (model == rtl and model_flag == rtl_flag and self.model.icp == self.rtl.icp()
                and self.model.gain == gain)
        if not same:
            TALLY.mismatches += 1
            if TALLY.mismatches <= SHOWN:
                self.log.error("%s cycle %d in %s: model %s %s icp %d G %d, rtl %s %s icp %d G %d", self.name,
                               self.cycle, self.model.state, model, model_flag, self.model.icp, self.model.gain, rtl,
                               rtl_flag, self.rtl.icp(), gain)
        TALLY.cycles += 1
        TALLY.states[self.model.state] += 1
        if model_flag.lock and not self.last_lock:
            TALLY.events["lock"] += 1
        self.last_lock = model_flag.lock
        return same

    async def compare_reads(self):
        for name in registers.ADDRESSES:
            model, rtl = self.model.read(name), await self.rtl.read(name)
            TALLY.reads += 1
            if model != rtl:
                TALLY.read_mismatches += 1
                if TALLY.read_mismatches <= SHOWN:
                    self.log.error("%s cycle %d: %s reads %#06x in the model and %#06x in the rtl", self.name,
                                   self.cycle, name, model, rtl)

    async def step(self, detector):
        before = (self.model.state, self.model.loss, self.model.trim_held, self.model.retries_left)
        self.model.update(detector)
        await self.rtl.clock(detector)
        self.cycle += 1
        if self.model.state != before[0]:
            TALLY.events[f"{before[0]} -> {self.model.state}"] += 1
        if self.model.loss and not before[1]:
            TALLY.events["loss"] += 1
        if self.model.trim_held and not before[2]:
            TALLY.events["trim held"] += 1
        if self.model.retries_left < before[3]:
            TALLY.events["retry"] += 1
        self.compare()
        if self.cycle % READ_EVERY == 0:
            await self.compare_reads()


# Random streams

def random_write(rng):
    name = rng.choice(list(registers.ADDRESSES))
    if name == "CTRL":
        return name, registers.ctrl(enable=int(rng.random() < 0.95), auto_band=rng.randrange(2),
                                    lms_enable=int(rng.random() < 0.9), trim_enable=int(rng.random() < 0.9),
                                    relock=int(rng.random() < 0.15), apply=int(rng.random() < 0.4))
    if name == "FREQ_INT":
        return name, registers.freq_int(nint=rng.choice([29, 29, 30, 30, 28, 31, 0, 63]), icp=rng.randrange(8))
    if name == "FREQ_FRAC":
        return name, registers.freq_frac(rng.choice([0, 1, 100, 2047, 2048, 13107, 13108, 24248, 32768, 63488,
                                                     63489, 65535, rng.randrange(65536)]))
    if name == "BAND":
        return name, registers.band(band=rng.randrange(8), force=int(rng.random() < 0.3))
    if name == "DTC_GAIN":
        return name, registers.dtc_gain(rng.choice([rng.randrange(400, 1100), rng.randrange(2048), 1023, 1024]))
    if name == "LMS":
        return name, registers.lms(step_log2=rng.randrange(16), lock_count=rng.choice([64, 64, 0, 1, 255,
                                                                                      rng.randrange(256)]))
    if name == "TRIM":
        return name, registers.pack("TRIM", bleed=rng.randrange(32))
    return name, rng.randrange(1 << 16)


class Stream:
    """Detector outputs in segments of random length, each with its own rate of outside, its own
    way of setting early and its own divider rate near one edge a cycle."""

    def __init__(self, rng):
        self.rng = rng
        self.left = 0
        self.edges = 0
        self.fraction = 0.0

    def next(self, logic):
        rng = self.rng
        if self.left == 0:
            self.left = rng.choice([rng.randrange(20, 200), rng.randrange(200, 3000)])
            self.outside = rng.choice([0.0, 0.0, 0.002, 0.05, 0.5, 1.0])
            self.early_mode = rng.choice(["random", "content", "held"])
            self.early_level = rng.random()
            self.rate = 1 + rng.uniform(-0.03, 0.03)
        self.left -= 1
        outside = rng.random() < self.outside
        if self.early_mode == "content":
            early = (logic.content >= 32768) != (rng.random() < 0.1)
        elif self.early_mode == "held":
            early = self.early_level > 0.5
        else:
            early = rng.random() < self.early_level
        self.fraction += self.rate
        whole = int(self.fraction)
        self.fraction -= whole
        self.edges += whole
        return Detector(0.0, early, outside, self.edges)


async def random_run(dut, seed, cycles, word, write_rate=1 / 150):
    rng = random.Random(seed)
    pair = Pair(dut, f"random {seed}")
    await pair.configure(*word)
    pair.compare()
    stream = Stream(rng)
    for _ in range(cycles):
        if rng.random() < write_rate:
            await pair.write(*random_write(rng))
        await pair.step(stream.next(pair.model))


async def retry_run(dut, outside_cycles=9000, cycles=3000):
    """Outside held high through the search and both retries of close, first with early mostly
    low and then mostly high, so that the band moves both ways, and then a clean stream."""
    rng = random.Random(4)
    pair = Pair(dut, "retries")
    await pair.configure(29, 24248)
    pair.compare()
    edges = 0
    for cycle in range(outside_cycles + cycles):
        edges += 1
        level = 0.2 if cycle < outside_cycles * 0.55 else 0.8
        await pair.step(Detector(0.0, rng.random() < level, cycle < outside_cycles, edges))


# Closed loops around the model's analog side

async def closed_run(dut, corner, n, cycles, events=(), **options):
    nint, frac = split_word(n)
    pair = Pair(dut, f"{corner} N = {n}")
    await pair.configure(nint, frac, **options)
    pair.compare()
    analog = Analog(nominal(corner))
    planned = {}
    for cycle, name, value in events:
        planned.setdefault(cycle, []).append((name, value))
    for cycle in range(cycles):
        for name, value in planned.get(cycle, []):
            await pair.write(name, value)
        detector = analog.step(pair.model.drive())
        await pair.step(detector)
    return pair


def retune(cycle, n, auto_band=1):
    nint, frac = split_word(n)
    return [(cycle, "FREQ_INT", registers.freq_int(nint=nint)), (cycle, "FREQ_FRAC", registers.freq_frac(frac)),
            (cycle, "CTRL", registers.ctrl(enable=1, auto_band=auto_band, apply=1))]


@cocotb.test()
async def lockstep(dut):
    started = time.perf_counter()
    scale = CYCLES / 30000

    # random streams with writes to every register
    await random_run(dut, 1, int(CYCLES), (29, 24248))
    await random_run(dut, 2, int(CYCLES), (29, 1))
    await random_run(dut, 3, int(CYCLES / 2), (30, 13107), write_rate=1 / 40)
    await retry_run(dut)

    # closed loops: reset to lock on every word class, and retunes, loss of lock and relock
    cycles = max(3000, int(7000 * scale))
    await closed_run(dut, "tt", 29 + 24248 / 65536, cycles)
    await closed_run(dut, "tt", 29 + 1 / 65536, cycles)
    await closed_run(dut, "ss_hot", 29 + 65535 / 65536, cycles)
    await closed_run(dut, "ff_cold", 30.2, cycles, step_log2=5)
    await closed_run(dut, "tt", 30.0, cycles, gain=700, bleed=-2)
    events = (retune(5000, 29.9) + retune(10000, 29.91, auto_band=0) + retune(12000, 29.3, auto_band=0)
              + [(14000, "CTRL", registers.ctrl(enable=1, relock=1)), (19000, "DTC_GAIN", registers.dtc_gain(900)),
                 (19500, "TRIM", registers.trim(3)), (20000, "STATUS", registers.status(loss=1))])
    await closed_run(dut, "tt", 29.2, max(21000, cycles), events)

    # retunes across the Nint boundary in track glide the running word, down and back up, with a second apply
    # in mid-glide
    events = (retune(6000, 29.99, auto_band=0) + retune(7000, 30.01, auto_band=0) + retune(7200, 29.995, auto_band=0))
    await closed_run(dut, "tt", 30.01, 8500, events)

    # apply without auto_band during fast and during helper starts the acquisition again from close
    events = [(2400, "FREQ_FRAC", registers.freq_frac(100)), (2900, "FREQ_FRAC", registers.freq_frac(65535)),
              (2400, "CTRL", registers.ctrl(enable=1, auto_band=0, apply=1)),
              (2900, "CTRL", registers.ctrl(enable=1, auto_band=0, apply=1))]
    await closed_run(dut, "tt", 29 + 1 / 65536, 9000, events)

    TALLY.report(dut._log, started)
    assert TALLY.mismatches + TALLY.read_mismatches == 0, f"{TALLY.mismatches} cycles and {TALLY.read_mismatches} reads differ"
