import json
import math
import os
import random
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.params import Params  # noqa: E402
from model.plant import Plant  # noqa: E402

from model.registers import (CHANNEL_FRAC, CHANNEL_INT, MODE, REGISTERS, STATUS,  # noqa: E402
                             STATUS_COUNT, STATUS_GAIN, STATUS_TRIM)

CTRL_PORTS = ("bias_en", "vco_en", "cp_en", "hold", "band", "amp", "cp_trim", "sf_trim",
              "fc_gate", "fc_clear", "s", "code")

STEP_NS = 10
SAMPLE_NS = 2
CHATTER_GRID_PS = 100
BURST_DELAY = 10
CODE_TOP = 1023
PRODUCT_ERRORS_KEPT = 5

HARNESS_HOOKS = {"count_hold": None, "wide_burst": 0, "amp_high_chatter": False}


class Harness:
    """gincolt_ctrl and one Plant, one reference cycle a step.

    Outputs are read and inputs written 2 ns after each rising edge of clk_ref, as
    the sign flop and the pfd settle in lock, so early and wide are in place for the
    falling edge that takes them and the rest for the next rising edge.

    Besides the plant's hooks a case can set the harness's own: count_hold (a count
    that replaces freq_counter's while the loop is closed), wide_burst (wide held high
    for that many cycles from the tenth cycle of the next count window) and
    amp_high_chatter (amp_high driven at random times off the clock's edges instead
    of from the plant, and recorded as it stood at each rising edge)."""

    def __init__(self, dut):
        self.dut = dut
        self.ports = {name: getattr(dut, name) for name in CTRL_PORTS}
        self.residue = dut.dsm.residue
        self.gain = dut.gain
        self.loop_closed = dut.loop_closed
        self.trained = dut.trained
        self.state = dut.state
        self.timer = dut.sequencer.timer
        self.clear_hooks()

    def clear_hooks(self):
        self.hooks = dict(HARNESS_HOOKS)
        self.burst_left = 0
        self.burst_wait = None
        self.chatter_running = False

    async def step(self):
        """Waits for the next sample point; returns amp_high at the edge while it chatters."""
        if self.chatter_running:
            await RisingEdge(self.dut.clk_ref)
            seen = int(self.dut.amp_high.value)
            await Timer(SAMPLE_NS, unit="ns")
            return seen
        await Timer(STEP_NS, unit="ns")
        return None

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_write.value = 0
        dut.reg_addr.value = STATUS
        dut.reg_wdata.value = 0
        for name in ("early", "wide", "amp_high", "amp_low", "count"):
            getattr(dut, name).value = 0
        for _ in range(3):
            await Timer(STEP_NS, unit="ns")
        dut.rst_n.value = 1
        for _ in range(3):
            await Timer(STEP_NS, unit="ns")

    def read_outputs(self):
        return {name: int(handle.value) for name, handle in self.ports.items()}

    def set_hook(self, name, value, rng):
        self.hooks[name] = value
        if name == "wide_burst":
            self.burst_left = int(value or 0)
            self.burst_wait = None
        elif name == "amp_high_chatter" and value and not self.chatter_running:
            self.chatter_running = True
            cocotb.start_soon(self.chatter(rng))

    async def chatter(self, rng):
        # every change lands on an odd multiple of 50 ps, never on a clock edge
        await Timer(CHATTER_GRID_PS // 2, unit="ps")
        while self.hooks["amp_high_chatter"]:
            self.dut.amp_high.value = rng.randrange(2)
            await Timer(CHATTER_GRID_PS * rng.randint(3, 90), unit="ps")
        self.chatter_running = False

    def drive(self, result, outputs):
        dut = self.dut
        count = int(result["count"])
        if self.hooks["count_hold"] is not None and int(self.loop_closed.value):
            count = int(self.hooks["count_hold"])

        wide = int(result["wide"])
        if self.burst_left:
            if self.burst_wait is None:
                if outputs["fc_clear"]:
                    self.burst_wait = BURST_DELAY
            elif self.burst_wait:
                self.burst_wait -= 1
            else:
                wide = 1
                self.burst_left -= 1

        dut.early.value = int(result["early"])
        dut.wide.value = wide
        if not self.chatter_running:
            dut.amp_high.value = int(result["amp_high"])
        dut.amp_low.value = int(result["amp_low"])
        dut.count.value = count & 0xFFF


def channel_words(n_value):
    if abs(n_value - 19.0) < 1e-9:
        return 19, 0
    frac = int(round((n_value - 18.0) * 65536))
    return 18, frac


def apply(harness, plant, settings, rng):
    for name, value in settings.items():
        if name in HARNESS_HOOKS:
            harness.set_hook(name, value, rng)
        elif hasattr(plant, name):
            setattr(plant, name, value)
        else:
            raise AttributeError(f"the plant has no hook {name}")


def expected_code(residue, gain, closed):
    """The code for a residue and the gain word two samples before it, 0 with the loop open."""
    return min((residue * gain) >> 22, CODE_TOP) if closed else 0


async def run_case(harness, case):
    dut = harness.dut
    params = Params.from_dict(case["params"])
    harness.clear_hooks()
    await harness.reset()

    seed = case.get("seed", 1)
    plant = Plant(params, case["n_value"], seed=seed, noise=case.get("noise", False))
    rng = random.Random(seed)
    apply(harness, plant, case.get("initial", {}), rng)
    events = sorted(case.get("events", []), key=lambda event: event["at"])
    after_lock = [dict(event) for event in case.get("after_lock", [])]
    writes = sorted(case.get("writes", []), key=lambda write: write[0])
    probes = bool(case.get("probes", False))

    # channel, then the case's set-up writes, then the mode write that starts the run
    integer, frac = channel_words(case["n_value"])
    pending = [(CHANNEL_FRAC, frac), (CHANNEL_INT, integer)]
    pending += [tuple(write) for write in case.get("setup", [])]
    pending.append((MODE, case.get("mode", 1)))

    names = ("offset", "vctrl", "count", "status", "gain", "last_count", "sf_trim", "band", "amp",
             "cp_trim", "code", "locked", "trained", "cal_failed")
    if probes:
        names += ("state_now", "timer", "amp_high_edge")
    record = {name: [] for name in names}
    status = gain = last_count = 0
    cycles = len(pending) - 1 + int(case["cycles"])
    mode_cycle = None
    first_lock = None
    write_index = 0
    gains = [0, 0]
    product_checks = 0
    product_errors = []
    product_error_count = 0
    edge_value = None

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
            apply(harness, plant, events.pop(0)["set"], rng)

        outputs = harness.read_outputs()
        locked = int(dut.locked.value)
        trained = int(harness.trained.value)

        # every edge: the code against the residue and the gain word two samples back
        code_word = outputs["code"]
        residue = int(harness.residue.value)
        expected = expected_code(residue, gains[0], int(harness.loop_closed.value))
        product_checks += 1
        if code_word != expected:
            product_error_count += 1
            if len(product_errors) < PRODUCT_ERRORS_KEPT:
                product_errors.append((cycle, code_word, expected, residue, gains[0]))
        gains = [gains[1], int(harness.gain.value)]

        # events after lock count from the first cycle in lock with both loops trained
        if locked and trained and first_lock is None and mode_cycle is not None:
            first_lock = cycle
            for event in after_lock:
                events.append({"at": cycle - mode_cycle + event["cycles"], "set": event["set"]})
            events.sort(key=lambda event: event["at"])

        if closing:
            final["locked"] = locked
            final["cal_failed"] = int(dut.cal_failed.value)
            result = plant.step(outputs)
            harness.drive(result, outputs)
            edge_value = await harness.step()
            continue

        result = plant.step(outputs)
        record["offset"].append(result["offset"])
        record["vctrl"].append(result["vctrl"])
        record["count"].append(result["count"])
        record["status"].append(status)
        record["gain"].append(gain)
        record["last_count"].append(last_count)
        for name in ("sf_trim", "band", "amp", "cp_trim", "code"):
            record[name].append(outputs[name])
        record["locked"].append(locked)
        record["trained"].append(trained)
        record["cal_failed"].append(int(dut.cal_failed.value))
        if probes:
            record["state_now"].append(int(harness.state.value))
            record["timer"].append(int(harness.timer.value))
            record["amp_high_edge"].append(edge_value)

        harness.drive(result, outputs)
        edge_value = await harness.step()

    harness.hooks["amp_high_chatter"] = False
    final["status"] = final["registers"][STATUS]
    final["trim"] = final["registers"][STATUS_TRIM]
    final["gain"] = final["registers"][STATUS_GAIN]
    final["product_checks"] = product_checks
    final["product_error_count"] = product_error_count
    final["product_errors"] = product_errors

    record["offset"] = [None if math.isnan(value) else value for value in record["offset"]]
    return {"name": case.get("name", ""), "mode_cycle": mode_cycle, "final": final, "record": record}


@cocotb.test()
async def cosim_cases(dut):
    cases = json.loads(Path(os.environ["GINCOLT_COSIM_CASES"]).read_text())
    results_path = Path(os.environ["GINCOLT_COSIM_RESULTS"])
    cocotb.start_soon(Clock(dut.clk_ref, STEP_NS, unit="ns").start())
    await RisingEdge(dut.clk_ref)
    await Timer(SAMPLE_NS, unit="ns")
    harness = Harness(dut)

    results = []
    for case in cases:
        try:
            results.append(await run_case(harness, case))
        except Exception as error:  # a failed case is reported, the others still run
            results.append({"name": case.get("name", ""), "error": f"{type(error).__name__}: {error}"})
        results_path.write_text(json.dumps(results))
