import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from dryss import trim

DELTAS = range(0, trim.DELTA_MAX + 1)
OUT_OF_RANGE = (-300, -1, trim.DELTA_MAX + 1, 2000, 4095)


async def run_rule(dut, n_value, delta):
    dut.n.value = n_value
    dut.delta.value = delta & 0x1FFF
    dut.start.value = 1
    while True:
        await RisingEdge(dut.clk)
        await ReadOnly()
        done = int(dut.done.value)
        result = bool(int(dut.fail.value)), int(dut.m.value), int(dut.trim.value)
        await Timer(1, unit="ps")
        dut.start.value = 0
        if done:
            return result


def expected(n_value, delta):
    try:
        m_value, trim_code = trim.trim_rule(delta, n_value)
        return False, m_value, trim_code
    except (trim.TrimFailure, ValueError):
        return True, trim.DEFAULT_M, trim.DEFAULT_TRIM


@cocotb.test()
async def trim_rule_every_delta(dut):
    """The RTL's trim rule against dryss.trim at every N and every delta from 0 to 1023."""
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.n.value = 24
    dut.delta.value = 0
    Clock(dut.clk, 20, unit="ns").start()
    await Timer(50, unit="ns")
    dut.rst_n.value = 1
    await RisingEdge(dut.clk)
    await Timer(1, unit="ps")
    misses = []
    checked = 0
    for n_value in range(12, 25):
        for delta in list(DELTAS) + list(OUT_OF_RANGE):
            got = await run_rule(dut, n_value, delta)
            want = expected(n_value, delta)
            checked += 1
            if got != want:
                misses.append((n_value, delta, got, want))
    for n_value, delta, got, want in misses[:10]:
        dut._log.error("N %d delta %d: RTL (fail, M, TRIM) %s, dryss.trim %s", n_value, delta, got, want)
    assert not misses, f"{len(misses)} of {checked} (N, delta) pairs differ from dryss.trim, first {misses[0]}"
