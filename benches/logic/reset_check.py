"""Icarus reset test: reset with every clock held still, then every output checked for x and z."""

import json
import os

import cocotb
from cocotb.triggers import Timer

OUTPUTS = ("cfg_rdata", "bias_en", "ring", "band", "preset", "pfd_rst", "sela", "selb", "weight",
           "lock", "loss_of_lock", "cal_fail")
INPUTS = ("clk_ref", "clk_line", "cfg_clk", "cfg_addr", "cfg_write", "cfg_wdata", "ph2", "ph4", "ph6",
          "lead", "near", "vctl_low", "vctl_high")


def unknown(dut):
    return [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]


def record(moment, names, dut):
    line = {"moment": moment, "unknown": names,
            "levels": {name: str(getattr(dut, name).value) for name in OUTPUTS}}
    with open(os.environ["LOGIC_RESULTS"], "a") as handle:
        handle.write(json.dumps(line) + "\n")


@cocotb.test()
async def reset_with_clocks_still(dut):
    for name in INPUTS:
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    await Timer(10, "ns")
    record("reset asserted", unknown(dut), dut)

    dut.rst_n.value = 1
    await Timer(10, "ns")
    record("reset released, clocks still", unknown(dut), dut)

    # the register clock runs while the reference stays still
    for _ in range(40):
        dut.cfg_clk.value = 1
        await Timer(5, "ns")
        dut.cfg_clk.value = 0
        await Timer(5, "ns")
    record("40 register clock cycles, reference still", unknown(dut), dut)
