import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from harness import ADDRESS, OUTPUTS, reset_inputs


def unknown_outputs(dut):
    return [f"{name}={getattr(dut, name).value}" for name in OUTPUTS
            if not getattr(dut, name).value.is_resolvable]


@cocotb.test()
async def reset_known_outputs(dut):
    """Every output is known while reset is held and for 64 periods after it, BYPASS is high and EN_DCC low in
    reset, and every register reads known."""
    reset_inputs(dut)
    await Timer(1, unit="ns")
    await ReadOnly()
    unknown = unknown_outputs(dut)
    assert not unknown, f"unknown with reset held before any clock: {', '.join(unknown)}"
    await Timer(1, unit="ns")
    Clock(dut.REF, 20, unit="ns").start()
    for _ in range(4):
        await RisingEdge(dut.REF)
        await ReadOnly()
        unknown = unknown_outputs(dut)
        assert not unknown, f"unknown during reset: {', '.join(unknown)}"
        assert int(dut.BYPASS.value) == 1, "BYPASS low during reset"
        assert int(dut.EN_DCC.value) == 0, "EN_DCC high during reset"
    await Timer(10, unit="ns")
    dut.RST_N.value = 1
    for cycle in range(64):
        await RisingEdge(dut.REF)
        await ReadOnly()
        unknown = unknown_outputs(dut)
        assert not unknown, f"unknown {cycle} periods after reset: {', '.join(unknown)}"
    for name, address in ADDRESS.items():
        await Timer(1, unit="ns")
        dut.REG_ADDR.value = address
        await Timer(1, unit="ns")
        assert dut.REG_RDATA.value.is_resolvable, f"register {name} reads {dut.REG_RDATA.value}"


@cocotb.test()
async def reset_with_floating_inputs(dut):
    """With DIV, INWIN and the register port floating, reset alone still sets every output."""
    for name in ("DIV", "INWIN", "REG_ADDR", "REG_WDATA", "REG_WE"):
        getattr(dut, name).value = "z" * len(getattr(dut, name))
    dut.RST_N.value = 0
    await Timer(1, unit="ns")
    await ReadOnly()
    unknown = [name for name in OUTPUTS if name != "REG_RDATA" and not getattr(dut, name).value.is_resolvable]
    assert not unknown, f"unknown with reset held and inputs floating: {', '.join(unknown)}"
