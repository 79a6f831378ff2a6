import copy
import os
from pathlib import Path

from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from dryss.parameters import Parameters
from dryss.plant import Outputs, Plant

REFERENCE_PERIOD_PS = 20000
ADDRESS = {"CTRL": 0, "DIVN": 1, "PULSE": 2, "BAND": 3, "TRIM": 4, "STATUS": 5, "COUNT": 6, "LOSSES": 7}
STATES = ["IDLE", "BIAS", "SEARCH", "TRIM_A", "TRIM_B", "TRIM_RULE", "RETRY", "MID", "ACQUIRE", "HANDOVER",
          "LOCKED", "NO_BAND"]
OUTPUTS = ["BAND", "N", "M", "TRIM", "EN_BIAS", "EN_SSCP", "EN_HELPER", "EN_DCC", "BYPASS", "RST", "PRESET",
           "PSEL", "REG_RDATA"]
ROOT = Path(__file__).resolve().parents[2]


# STATUS

class Status:
    def __init__(self, word):
        self.word = word
        self.state = STATES[word & 0xF] if (word & 0xF) < len(STATES) else f"code {word & 0xF}"
        self.locked = bool(word >> 4 & 1)
        self.no_band = bool(word >> 5 & 1)
        self.trim_fail = bool(word >> 6 & 1)
        self.bad_n = bool(word >> 7 & 1)
        self.retried = bool(word >> 8 & 1)
        self.timed_out = bool(word >> 9 & 1)

    def __repr__(self):
        flags = [name for name in ("locked", "no_band", "trim_fail", "bad_n", "retried", "timed_out")
                 if getattr(self, name)]
        return f"{self.state} {' '.join(flags)}".strip()


# PARAMETER SETS

def parameters_dir():
    return Path(os.environ.get("DRYSS_PARAMETERS_DIR", ROOT / "tests" / "cases"))


def corner_parameters(corner):
    return Parameters.load(parameters_dir() / f"parameters_{corner}.json")


def scaled_bands(parameters, factor):
    changed = copy.deepcopy(parameters)
    for band in changed.bands:
        band.f_a_hz *= factor
        band.f_mid_hz *= factor
        band.f_b_hz *= factor
    return changed


# BENCH

def reset_inputs(dut, inwin=0):
    """Reset held, DIV low and the register port idle on STATUS."""
    dut.RST_N.value = 0
    dut.DIV.value = 0
    dut.INWIN.value = inwin
    dut.REG_ADDR.value = ADDRESS["STATUS"]
    dut.REG_WDATA.value = 0
    dut.REG_WE.value = 0


class Bench:
    """The logic under test around the plant, one plant step a reference period."""

    def __init__(self, dut, parameters):
        self.dut = dut
        self.plant = Plant(parameters)
        self.queue = []  # register accesses, (address, data, write)
        self.address = ADDRESS["STATUS"]
        self.status = Status(0)
        self.status_fresh = False  # the status was read at the last edge, not held from an earlier one
        self.read_value = None
        self.outputs = Outputs()
        self.en_dcc = False
        self.bypass = True
        self.pending = []  # (time in ps, signal name, value) carried into later periods
        self.cycle = 0
        self.release_ps = None
        self.lock_ps = None
        self.on_cycle = None  # called with the bench before each plant step

    async def start(self, reset_cycles=4):
        dut = self.dut
        reset_inputs(dut)
        Clock(dut.REF, REFERENCE_PERIOD_PS, unit="ps").start()
        for _ in range(reset_cycles):
            await RisingEdge(dut.REF)
        await Timer(REFERENCE_PERIOD_PS // 2, unit="ps")
        dut.RST_N.value = 1
        self.release_ps = get_sim_time(unit="ps")

    def read_outputs(self):
        dut = self.dut
        value = lambda name: int(getattr(dut, name).value)
        return Outputs(band=value("BAND"), n=value("N"), m=value("M"), trim=value("TRIM"),
                       en_bias=bool(value("EN_BIAS")), en_sscp=bool(value("EN_SSCP")),
                       en_helper=bool(value("EN_HELPER")), rst=bool(value("RST")), preset=bool(value("PRESET")),
                       psel=value("PSEL"))

    async def tick(self):
        dut = self.dut
        await RisingEdge(dut.REF)
        edge_ps = get_sim_time(unit="ps")
        await ReadOnly()
        self.outputs = self.read_outputs()
        self.en_dcc = bool(int(dut.EN_DCC.value))
        self.bypass = bool(int(dut.BYPASS.value))
        data = int(dut.REG_RDATA.value)
        self.status_fresh = self.address == ADDRESS["STATUS"]
        if self.status_fresh:
            self.status = Status(data)
            if self.status.locked and self.lock_ps is None:
                self.lock_ps = edge_ps
        else:
            self.read_value = data
        await Timer(1, unit="ps")

        # REGISTER PORT
        if self.queue:
            address, data, write = self.queue.pop(0)
        else:
            address, data, write = ADDRESS["STATUS"], 0, False
        dut.REG_ADDR.value = address
        dut.REG_WDATA.value = data
        dut.REG_WE.value = int(write)
        self.address = address

        # PLANT
        if self.on_cycle is not None:
            self.on_cycle(self)
        step = self.plant.step(self.outputs)
        self.cycle += 1
        events = list(self.pending)
        for rise, fall in step.div_edges:
            events.append((edge_ps + rise * 1e12, "DIV", 1))
            events.append((edge_ps + fall * 1e12, "DIV", 0))
        events.append((edge_ps + step.inwin_time * 1e12, "INWIN", int(step.inwin)))
        last_ps = edge_ps + REFERENCE_PERIOD_PS - 1
        self.pending = [event for event in events if event[0] > last_ps]
        now = edge_ps + 1
        for time_ps, name, value in sorted(event for event in events if event[0] <= last_ps):
            time_ps = max(int(round(time_ps)), now + 1)
            time_ps = min(time_ps, last_ps)
            if time_ps > now:
                await Timer(time_ps - now, unit="ps")
                now = time_ps
            getattr(dut, name).value = value

    async def run(self, cycles, until=None):
        """Reference periods until the condition holds on the status, or the count runs out; True if it held."""
        for _ in range(cycles):
            await self.tick()
            if until is not None and until(self):
                return True
        return until is None

    async def write(self, name, value):
        """A register write; the status that follows it is read after the write has taken effect."""
        self.queue.append((ADDRESS[name], value, True))
        for _ in range(3):
            await self.tick()

    async def read(self, name):
        self.queue.append((ADDRESS[name], 0, False))
        await self.tick()
        await self.tick()
        return self.read_value

    def lock_time_us(self):
        if self.lock_ps is None:
            return None
        return (self.lock_ps - self.release_ps) / 1e6

    def offset_periods(self):
        return self.plant.offset_periods(self.outputs.n, self.outputs.band)

    def window_periods(self):
        return self.plant.parameters.window(self.outputs.n)


# DCC ENABLE

class DccWatch:
    """Judges EN_DCC in every period against the state of the period before. EN_DCC is high from the first ACQUIRE,
    or LOCKED in manual mode, until IDLE or the BIAS state of a start by register. Call it from the bench's on_cycle,
    and call started() just before a register write that starts the sequence."""

    RUNNING = ("ACQUIRE", "HANDOVER", "LOCKED")

    def __init__(self):
        self.running = False
        self.start_cycle = None
        self.due = None  # (state, EN_DCC due at the next edge), None after a stale status
        self.judged = []  # (period, state, EN_DCC) for every period judged

    def started(self, bench):
        self.start_cycle = bench.cycle

    def __call__(self, bench):
        if self.due is not None:
            state, expected = self.due
            assert bench.en_dcc == expected, \
                f"EN_DCC {int(bench.en_dcc)} in period {bench.cycle}, after {state}, expected {int(expected)}"
            self.judged.append((bench.cycle, state, expected))
        self.due = None
        if not bench.status_fresh:
            return
        state = bench.status.state
        if state in self.RUNNING:
            self.running = True
        elif state == "IDLE" or (state == "BIAS" and self.start_cycle is not None and bench.cycle > self.start_cycle):
            self.running = False
            self.start_cycle = None
        self.due = (state, self.running)

    def states(self, value, since=0):
        """States after which EN_DCC was judged at that value, from a period on."""
        return {state for cycle, state, expected in self.judged if expected == value and cycle >= since}


async def lock(bench, n_value=24, cycles=3000):
    """Reset, N, and reference periods until LOCKED; the lock time in us or an assertion."""
    await bench.start()
    if n_value != 24:
        await bench.write("DIVN", n_value)
    locked = await bench.run(cycles, until=lambda b: b.status.locked)
    assert locked, f"no lock in {cycles} periods at N = {n_value}, status {bench.status}"
    return bench.lock_time_us()


async def hold(bench, cycles=192):
    """Stays locked for a number of periods with the DIV edge inside the window."""
    for _ in range(cycles):
        await bench.tick()
        assert bench.status.locked, f"lock lost after {bench.cycle} periods, status {bench.status}"
    offset = bench.offset_periods()
    assert offset is not None and abs(offset) < bench.window_periods(), \
        f"DIV offset {offset} ring periods from the lock point, window {bench.window_periods():.3f}"
    return offset
