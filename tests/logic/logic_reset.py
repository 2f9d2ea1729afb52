import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

from lowstack.training import PERIOD_NS

OUTPUTS = ["word_clock", "d", "trim", "post", "swing", "dcd_en", "dcd_clk", "dcd_eq", "bus_read_data", "ready", "failed"]


def unknown_bits(signal):
    return sum(1 for bit in str(signal.value) if bit not in "01")


# one output a simulation, so that each starts from power-up
@cocotb.test(timeout_time=100, timeout_unit="us")
async def known_after_reset(dut):
    port = os.environ["RESET_PORT"]
    signal = getattr(dut, port)
    dut.rst_n.value = 0
    dut.word.value = 0x5A5AA5A5
    dut.dcd_out.value = 0
    dut.bias_ready.value = 0
    dut.bus_address.value = 1
    dut.bus_write.value = 0
    dut.bus_write_data.value = 0

    # reset asserted with CK312 stopped, as while the divider is held
    await Timer(20, unit="ns")
    assert unknown_bits(signal) == 0, f"{port} = {signal.value} with CK312 stopped"

    Clock(dut.ck312, PERIOD_NS, unit="ns").start()
    for cycle in range(8):
        await RisingEdge(dut.ck312)
        await Timer(1, unit="ns")
        assert unknown_bits(signal) == 0, f"{port} = {signal.value} in reset, cycle {cycle}"

    dut.rst_n.value = 1
    for cycle in range(64):
        await RisingEdge(dut.ck312)
        await Timer(1, unit="ns")
        assert unknown_bits(signal) == 0, f"{port} = {signal.value}, cycle {cycle} after release"
