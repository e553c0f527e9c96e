"""pll_logic in Icarus behind the model's Logic interface, for lockstep and closed-loop benches."""

import sys
from collections import namedtuple
from pathlib import Path

from cocotb.triggers import FallingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import registers  # noqa: E402
from model.discrete import Drive  # noqa: E402

Flags = namedtuple("Flags", "lock loss cal_fail search_done")

# Most divider edges the harness emits in one cycle; more are carried into the next cycles
EDGES_MAX = 15


def model_flags(logic):
    """The same flags from the model's Logic."""
    return Flags(bool(logic.lock), bool(logic.loss), bool(logic.cal_fail), bool(logic.search_done))


def decode(outputs):
    """Drive and flags from the harness's output word."""
    p, code = outputs & 3, (outputs >> 2) & 1023
    band, hold = (outputs >> 12) & 3, bool((outputs >> 14) & 1)
    bleed = registers.bleed_value((outputs >> 18) & 31)
    drive = Drive(code, 28 + p, band, hold, not hold, bleed)
    flags = Flags(*(bool((outputs >> bit) & 1) for bit in (23, 24, 25, 26)))
    return drive, flags, (outputs >> 15) & 7


def stimulus(early, outside, edges, write=None):
    """The harness's stimulus word: a detector output, a divider edge count and an optional
    (address, data) register write."""
    if not 0 <= edges <= EDGES_MAX:
        raise ValueError(f"{edges} divider edges do not fit one cycle")
    word = int(bool(early)) | int(bool(outside)) << 1 | edges << 2
    if write is not None:
        address, data = write
        word |= 1 << 25 | address << 22 | data << 6
    return word


class RtlLogic:
    """The RTL behind drive(), update-like clock(), write() and read(), as the model's Logic.

    Every call to clock() is one logic clock edge. A write is presented on the register port at
    the next clock() and takes effect on that edge, one write an edge in the order given, as
    Logic.write does in the model's next update.
    """

    def __init__(self, dut):
        self.dut = dut
        self.writes = []
        self.divider = None
        self.owed = 0
        self.address = 0
        self.outputs = None

    def _sample(self):
        self.outputs = int(self.dut.outputs.value)

    async def _edge(self, early=False, outside=False, edges=1):
        write = self.writes.pop(0) if self.writes else None
        if write is not None:
            self.address = write[0]
        word = stimulus(early, outside, edges, write)
        self.dut.stimulus.value = word | (self.address << 22 if write is None else 0)
        await FallingEdge(self.dut.clock)
        self._sample()

    async def reset(self):
        """Power-up reset, leaving the logic idle with every register at its reset value."""
        self.writes, self.divider, self.owed = [], None, 0
        self.dut.reset.value = 1
        for _ in range(3):
            await self._edge()
        self.dut.reset.value = 0
        for _ in range(4):
            await self._edge()

    async def write(self, name, value):
        self.writes.append((registers.address(name), int(value)))

    async def read(self, name):
        self.address = registers.address(name)
        # the last edge has taken any write on the port, so the strobe can drop
        current = int(self.dut.stimulus.value) & ~(15 << 22)
        self.dut.stimulus.value = current | self.address << 22
        await Timer(1, "ps")
        return int(self.dut.reg_read_data.value)

    async def configure(self, nint, frac, gain=None, band=None, bleed=0, lms=True, trim=True, step_log2=None):
        """Reset, write the registers and enable, so that the RTL then runs as
        Logic(nint, frac, gain=..., band=..., bleed=..., lms=..., trim=..., step_log2=...) does."""
        await self.reset()
        control = dict(auto_band=1, lms_enable=int(lms), trim_enable=int(trim))
        await self.write("FREQ_INT", registers.freq_int(nint=nint))
        await self.write("FREQ_FRAC", registers.freq_frac(frac))
        if step_log2 is not None:
            await self.write("LMS", registers.lms(step_log2=step_log2))
        await self.write("TRIM", registers.trim(bleed))
        if gain is not None:
            await self.write("DTC_GAIN", registers.dtc_gain(gain))
        if band is not None:
            await self.write("BAND", registers.band(band=band, force=1))
        await self.write("CTRL", registers.ctrl(enable=0, apply=1, **control))
        # the accumulator's pipeline takes the new Nint and G before the start
        while self.writes:
            await self._edge()
        for _ in range(3):
            await self._edge()
        await self.write("CTRL", registers.ctrl(enable=1, **control))
        await self._edge()
        self.divider, self.owed = None, 0

    def drive(self):
        return decode(self.outputs)[0]

    def flags(self):
        return decode(self.outputs)[1]

    def icp(self):
        return decode(self.outputs)[2]

    async def clock(self, detector):
        """One logic edge on this reference edge's early and outside, with the divider edges that
        the detector counted since the last one emitted on fdiv before it."""
        if self.divider is None:
            wanted = 1
        else:
            wanted = detector.divider_edges - self.divider + self.owed
        self.divider = detector.divider_edges
        edges = min(EDGES_MAX, max(0, wanted))
        self.owed = wanted - edges
        await self._edge(detector.early, detector.outside, edges)
