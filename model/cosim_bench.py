import json
import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.params import Params  # noqa: E402
from model.plant import Plant  # noqa: E402

from model.registers import (CHANNEL_FRAC, CHANNEL_INT, MODE, REGISTERS, STATUS,  # noqa: E402
                             STATUS_COUNT, STATUS_GAIN, STATUS_TRIM)

CTRL_PORTS = ("bias_en", "vco_en", "cp_en", "hold", "band", "amp", "cp_trim", "sf_trim",
              "fc_gate", "fc_clear", "s", "code")


class Harness:
    """gincolt_ctrl and one Plant, one reference cycle a step.

    Outputs are read and inputs written at the falling edge of clk_ref, so the
    values that the plant returns are the ones sampled at the next rising edge."""

    def __init__(self, dut):
        self.dut = dut
        self.ports = {name: getattr(dut, name) for name in CTRL_PORTS}

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_write.value = 0
        dut.reg_addr.value = STATUS
        dut.reg_wdata.value = 0
        for name in ("early", "wide", "amp_high", "amp_low", "count"):
            getattr(dut, name).value = 0
        for _ in range(3):
            await FallingEdge(dut.clk_ref)
        dut.rst_n.value = 1
        for _ in range(3):
            await FallingEdge(dut.clk_ref)

    def read_outputs(self):
        return {name: int(handle.value) for name, handle in self.ports.items()}


def drive(dut, result):
    dut.early.value = int(result["early"])
    dut.wide.value = int(result["wide"])
    dut.amp_high.value = int(result["amp_high"])
    dut.amp_low.value = int(result["amp_low"])
    dut.count.value = int(result["count"]) & 0xFFF


def channel_words(n_value):
    if abs(n_value - 19.0) < 1e-9:
        return 19, 0
    frac = int(round((n_value - 18.0) * 65536))
    return 18, frac


def apply(plant, settings):
    for name, value in settings.items():
        if not hasattr(plant, name):
            raise AttributeError(f"the plant has no hook {name}")
        setattr(plant, name, value)


async def run_case(harness, case):
    dut = harness.dut
    params = Params.from_dict(case["params"])
    await harness.reset()

    plant = Plant(params, case["n_value"], seed=case.get("seed", 1), noise=case.get("noise", False))
    apply(plant, case.get("initial", {}))
    events = sorted(case.get("events", []), key=lambda event: event["at"])
    after_lock = [dict(event) for event in case.get("after_lock", [])]
    writes = sorted(case.get("writes", []), key=lambda write: write[0])

    # channel, then the case's set-up writes, then the mode write that starts the run
    integer, frac = channel_words(case["n_value"])
    pending = [(CHANNEL_FRAC, frac), (CHANNEL_INT, integer)]
    pending += [tuple(write) for write in case.get("setup", [])]
    pending.append((MODE, case.get("mode", 1)))

    names = ("offset", "vctrl", "count", "status", "gain", "last_count", "sf_trim", "band", "amp",
             "cp_trim", "locked", "cal_failed")
    record = {name: [] for name in names}
    status = gain = last_count = 0
    cycles = len(pending) - 1 + int(case["cycles"])
    mode_cycle = None
    first_lock = None
    write_index = 0

    # the plant runs on while every register word is read once after the last cycle
    final = {"registers": [None] * REGISTERS}
    for cycle in range(cycles + REGISTERS + 1):
        closing = cycle >= cycles
        write = None
        if closing:
            pass
        elif pending:
            write = pending.pop(0)
            if write[0] == MODE and not pending:
                mode_cycle = cycle
        elif mode_cycle is not None and write_index < len(writes) and \
                writes[write_index][0] + mode_cycle <= cycle:
            write = tuple(writes[write_index][1:])
            write_index += 1

        # a write to the address takes effect in the next time step, so the word read
        # here belongs to the address set a cycle ago
        if not int(dut.reg_write.value):
            word = int(dut.reg_rdata.value)
            address = int(dut.reg_addr.value)
            if closing and cycle > cycles:
                final["registers"][address] = word
            elif address == STATUS_GAIN:
                gain = word
            elif address == STATUS_COUNT:
                last_count = word
            else:
                status = word
        if write is not None:
            dut.reg_write.value = 1
            dut.reg_addr.value = write[0]
            dut.reg_wdata.value = write[1] & 0xFFFF
        else:
            dut.reg_write.value = 0
            if closing:
                dut.reg_addr.value = min(cycle - cycles, REGISTERS - 1)
            else:
                dut.reg_addr.value = (STATUS, STATUS_GAIN, STATUS_COUNT)[cycle % 3]

        while events and mode_cycle is not None and events[0]["at"] + mode_cycle <= cycle:
            apply(plant, events.pop(0)["set"])

        outputs = harness.read_outputs()
        locked = int(dut.locked.value)
        if locked and first_lock is None and mode_cycle is not None:
            first_lock = cycle
            for event in after_lock:
                events.append({"at": cycle - mode_cycle + event["cycles"], "set": event["set"]})
            events.sort(key=lambda event: event["at"])

        if closing:
            final["locked"] = locked
            final["cal_failed"] = int(dut.cal_failed.value)
            result = plant.step(outputs)
            drive(dut, result)
            await FallingEdge(dut.clk_ref)
            continue

        result = plant.step(outputs)
        record["offset"].append(result["offset"])
        record["vctrl"].append(result["vctrl"])
        record["count"].append(result["count"])
        record["status"].append(status)
        record["gain"].append(gain)
        record["last_count"].append(last_count)
        for name in ("sf_trim", "band", "amp", "cp_trim"):
            record[name].append(outputs[name])
        record["locked"].append(locked)
        record["cal_failed"].append(int(dut.cal_failed.value))

        drive(dut, result)
        await FallingEdge(dut.clk_ref)

    final["status"] = final["registers"][STATUS]
    final["trim"] = final["registers"][STATUS_TRIM]
    final["gain"] = final["registers"][STATUS_GAIN]

    record["offset"] = [None if math.isnan(value) else value for value in record["offset"]]
    return {"name": case.get("name", ""), "mode_cycle": mode_cycle, "final": final, "record": record}


@cocotb.test()
async def cosim_cases(dut):
    cases = json.loads(Path(os.environ["GINCOLT_COSIM_CASES"]).read_text())
    results_path = Path(os.environ["GINCOLT_COSIM_RESULTS"])
    cocotb.start_soon(Clock(dut.clk_ref, 10, unit="ns").start())
    await FallingEdge(dut.clk_ref)
    harness = Harness(dut)

    results = []
    for case in cases:
        try:
            results.append(await run_case(harness, case))
        except Exception as error:  # a failed case is reported, the others still run
            results.append({"name": case.get("name", ""), "error": f"{type(error).__name__}: {error}"})
        results_path.write_text(json.dumps(results))
