# ============================================================================
# trim_tests.py    cocotb cases of the critail trim controller
# ============================================================================
import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

import trim_cases
from macro_model import Macro, search_problems

RECORDS = os.environ.get("TRIM_LOGIC_RECORDS", "records.jsonl")
# write, enter, hold, wake, read and judge, twice at each of the 16 codes
TRIM_CYCLES = 2 * trim_cases.CODES * (trim_cases.SIM_HOLD_CYCLES + 2 * 16 + 3) + 20
STABLE_CYCLES = 10


async def reset(dut):
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.mem_dout.value = 0
    for _ in range(3):
        await RisingEdge(dut.clk)
    dut.rst_n.value = 1
    await RisingEdge(dut.clk)


def result(dut):
    code = dut.code.value
    status = dut.status.value
    if not (code.is_resolvable and status.is_resolvable):
        return None, "unknown"
    return code.integer, trim_cases.STATUS_NAMES[status.integer]


async def trim(dut, macro, model, problems):
    """One start pulse and the wait for done; (code, status) or (None, reason)."""
    macro.begin_trim(model)
    await RisingEdge(dut.clk)
    dut.start.value = 1
    await RisingEdge(dut.clk)
    dut.start.value = 0

    started = False
    for _ in range(TRIM_CYCLES):
        await FallingEdge(dut.clk)
        busy, done = dut.busy.value, dut.done.value
        if not (busy.is_resolvable and done.is_resolvable):
            problems.append("busy or done unknown")
            return None, "unknown"
        if busy.integer and done.integer:
            problems.append("busy and done both high")
        if not started:
            if not busy.integer:
                problems.append("busy not high in the cycle after start")
                return None, "not started"
            if done.integer:
                problems.append("done still high after start")
            started = True
        elif done.integer:
            break
        elif not busy.integer:
            problems.append("busy fell without done")
            return None, "no done"
    else:
        return None, "no done"

    picked = result(dut)
    if dut.mem_code.value != dut.code.value:
        problems.append("mem_code differs from code when done")
    if dut.mem_hold.value != 0:
        problems.append("mem_hold high when done")
    for _ in range(STABLE_CYCLES):
        await FallingEdge(dut.clk)
        if dut.done.value != 1 or dut.busy.value != 0 or result(dut) != picked:
            problems.append("outputs moved after done")
            break
    search = search_problems(macro.episodes)
    problems += [f"search: {text}" for text in search]
    return picked


def make_test(case):
    async def run(dut):
        cocotb.start_soon(Clock(dut.clk, trim_cases.CLOCK_NS, units="ns").start())
        # The RTL holds for SIM_HOLD_CYCLES, but the model is asked about the
        # product's hold time, which a simulation at 50 MHz cannot reach.
        macro = Macro(dut, case.model, case.hold_s, trim_cases.SIM_HOLD_CYCLES)
        cocotb.start_soon(macro.run())
        await reset(dut)

        problems = []
        actual = await trim(dut, macro, case.model, problems)
        actual_then = None
        if case.then is not None:
            actual_then = await trim(dut, macro, case.then, problems)
        ok = trim_cases.judge(case, actual, actual_then) and not problems

        record = {
            "name": case.name,
            "model": case.model.name + (f", then {case.then.name}" if case.then else ""),
            "hold_s": case.hold_s,
            "expected": case.expected(),
            "searched": trim_cases.searched_result(case.model, case.hold_s),
            "settled": trim_cases.expected_result(case.model.lowest_retaining()),
            "actual": actual,
            "expected_then": case.expected_then() if case.then is not None else None,
            "actual_then": actual_then,
            "flagged": case.flagged,
            "ok": ok,
            "problems": problems,
            "violations": dict(macro.violations),
        }
        with open(RECORDS, "a") as handle:
            handle.write(json.dumps(record) + "\n")
        assert ok, f"{case.name}: expected {record['expected']}, got {actual}; {problems}"
        assert not macro.violations, f"{case.name}: protocol {dict(macro.violations)}"

    run.__name__ = run.__qualname__ = f"case_{case.name}"
    return cocotb.test()(run)


for listed in trim_cases.all_cases():
    globals()[f"case_{listed.name}"] = make_test(listed)
