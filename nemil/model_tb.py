"""cocotb test: nemil_ctrl closes its loops around the edge-by-edge model."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from nemil.model import model_from_case

# logic settles this long after a clock edge before its outputs are read
READ_PS = 1000


def _value(handle):
    value = handle.value
    if not value.is_resolvable:
        raise AssertionError(f"{handle._name} is {value} at a clock edge")
    return int(value)


@cocotb.test()
async def loop(dut):
    folder = Path(os.environ["NEMIL_MODEL_CASE"])
    case = json.loads((folder / "case.json").read_text())
    plan = case["plan"]
    model = model_from_case(case)
    high = case["clock_ps"] // 2
    low = case["clock_ps"] - high

    dut.ref_clk.value = 0
    dut.rst_n.value = 0
    dut.early.value = 0
    dut.preset_band.value = int(plan["band"])
    dut.preset_coarse.value = int(plan["coarse"])
    dut.preset_fine.value = case["preset_fine"]
    dut.preset_dly.value = case["preset_dly"]
    dut.preset_trim.value = 16
    dut.preset_lag.value = case["preset_lag"]
    await Timer(READ_PS, "ps")
    dut.rst_n.value = 1
    await Timer(READ_PS, "ps")

    # The pulse generator retimes inj_en and the trim on the falling edge, so
    # both are read there for the next rising edge. inj_en is high from reset.
    pulse = 1
    dly = case["preset_dly"]
    for _ in range(case["cycles"]):
        dut.ref_clk.value = 1
        await Timer(READ_PS, "ps")
        early = model.edge(_value(dut.fine), dly, pulse, _value(dut.arm),
                           acc=_value(dut.u_track.acc), tracking=_value(dut.tracking))
        dut.early.value = int(early)
        await Timer(high - READ_PS, "ps")

        dut.ref_clk.value = 0
        await Timer(READ_PS, "ps")
        dly = _value(dut.dly)
        pulse = _value(dut.inj_en)
        await Timer(low - READ_PS, "ps")

    (folder / "results.json").write_text(json.dumps(model.results()))
