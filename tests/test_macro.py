# ============================================================================
# test_macro.py    tests of the macro bench's restart and patterns
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import spice  # noqa: E402
from measure.stimulus import Cycle, Schedule  # noqa: E402
import holdarray  # noqa: E402
import macro  # noqa: E402


def settle_values(vg=1.1, high=1.8, low=0.2):
    """Measures of a settling run with every row's VG at VG and the checkerboard stored."""
    values = {}
    for row in range(macro.ROWS):
        values[f"vgend{row}"] = vg
        for column in range(16):
            bit = (row + column) % 2
            values[f"h{row}_{column}_q"] = low if bit else high
            values[f"h{row}_{column}_qb"] = high if bit else low
            values[f"h{row}_{column}_a"] = vg if bit else high
    return values


# ---------------------------------------------------------------- patterns
def test_checkerboard_is_the_default_pattern():
    first, second = macro.patterns(macro.pattern_choice({}))
    assert first[:2] == [0xAAAA, 0x5555]
    assert all(a ^ b == 0xFFFF for a, b in zip(first, second))


def test_random_pattern_is_fixed_and_inverted():
    first, second = macro.patterns(macro.pattern_choice({"SIGNOFF_PATTERN": "1.0"}))
    assert first == macro.patterns(1)[0]
    assert len(first) == macro.ROWS and len(set(first)) == macro.ROWS
    assert all(a ^ b == 0xFFFF for a, b in zip(first, second))
    with pytest.raises(ValueError):
        macro.patterns(2)


# ---------------------------------------------------------------- restart
def test_settled_state_covers_every_held_node():
    state = macro.settled_state(settle_values())
    assert len(state) == macro.ROWS * 16 * 3 + macro.ROWS
    assert state["vg3"] == 1.1 and state["0_1_qb"] == 1.8 and state["0_1_a"] == 1.1
    lines = macro.clamp_lines(state)
    assert lines[0] == "vclamp clamp 0 pwl(0 1 1n 1 2n 0)"
    assert len(lines) == len(state) + 1
    assert any(line.endswith(" xdut.xarr.xcol1.xbit0.qb 0 "
                             "i=0.001*v(clamp)*(v(xdut.xarr.xcol1.xbit0.qb)-1.8)") for line in lines)
    assert any(line.endswith(" xdut.xarr.vg3 0 i=0.001*v(clamp)*(v(xdut.xarr.vg3)-1.1)")
               for line in lines)
    assert len({line.split()[0] for line in lines}) == len(lines)


def test_settled_state_refuses_a_missing_node():
    values = settle_values()
    del values["h5_7_a"]
    with pytest.raises(spice.SimulationError):
        macro.settled_state(values)


def test_restart_error_and_hold_drift_take_the_worst_node():
    state = {"0_0_q": 1.8, "vg0": 1.1}
    values = {"o0_0_q": 1.8, "ovg0": 1.1004, "hi0_0_q": 1.8, "lo0_0_q": 1.797,
              "hivg0": 1.102, "lovg0": 1.1004}
    assert macro.restart_error(values, state) == pytest.approx(4e-4)
    assert macro.hold_drift(values, state) == pytest.approx(3e-3)
    del values["lovg0"]
    with pytest.raises(spice.SimulationError):
        macro.hold_drift(values, state)


# ---------------------------------------------------------------- run settings
CORNER = {"name": "tt", "vdd": 1.8, "temp": 25.0, "header": "h.spice", "netlist": "n.spice"}


def tran_line(text):
    return next(line for line in text.splitlines() if line.startswith(".tran"))


def option_line(text):
    return next(line for line in text.splitlines() if line.startswith(".option"))


def test_hold_timeline_scales_with_temperature():
    doubled = holdarray.COLD_C + holdarray.DOUBLING_K
    assert holdarray.time_scale(-40.0) == 1.0 and holdarray.time_scale(-55.0) == 1.0
    assert holdarray.time_scale(doubled) == pytest.approx(0.5)
    assert holdarray.time_scale(25.0) < holdarray.time_scale(0.0) < 1.0
    schedule = Schedule(hold=0, code=2)
    settled = macro.enter_hold(schedule, holdarray.time_scale(doubled))
    assert settled == pytest.approx(macro.SEED_END_NS + 13.0 + macro.SETTLE_NS / 2)


def test_write_takes_long_steps_and_bypass_where_the_other_benches_do_not():
    schedule = Schedule(hold=0, code=2)
    schedule.cycle(Cycle("write", 3, 0x1234))
    stored = [0] * macro.ROWS
    plain = macro.deck(CORNER, "plain", schedule, stored)
    assert tran_line(plain).endswith(f" 0 {macro.MAX_STEP_NS:g}n")
    assert "bypass" not in option_line(plain)
    write = macro.deck(CORNER, "write", schedule, stored, max_step_ns=macro.WRITE_MAX_STEP_NS,
                       bypass=True)
    assert tran_line(write).endswith(f" 0 {macro.WRITE_MAX_STEP_NS:g}n")
    assert option_line(write) == ".option num_threads=1 klu bypass=1"


def test_settling_run_keeps_its_tolerances_without_bypass():
    schedule = Schedule(hold=0, code=2)
    settled = macro.enter_hold(schedule)
    text = macro.deck(CORNER, "settle", schedule, [0] * macro.ROWS, hold=True,
                      measures=macro.settle_measures(settled), max_step_ns=1e9)
    assert option_line(text) == ".option num_threads=1 klu method=gear gmin=1e-17 abstol=1e-18"
    assert tran_line(text).endswith(" 0 1e+09n")


def test_array_deck_keeps_its_default_step():
    corner = dict(CORNER, header="h.spice", netlist="n.spice")
    pattern = [0] * holdarray.ROWS
    assert tran_line(holdarray.deck(corner, pattern, code=2)).endswith(
        f" 0 {holdarray.MAX_STEP_S:g} uic")
    assert tran_line(holdarray.deck(corner, pattern, code=2, end_s=3.0, max_step_s=0.15)) == \
        ".tran 1n 3 0 0.15 uic"


# ---------------------------------------------------------------- plain decks
PLAIN_DECKS = {"power.sp": {"pairs_start", "pairs_end"},
               "column_read.sp": {"second_fall", "zero_fall"}}


def deck_lines(name):
    """The deck's lines with continuations joined and comments dropped."""
    lines = []
    for line in (ROOT / "benches" / name).read_text().splitlines()[1:]:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(" ".join(line.split()))
    return lines


def test_plain_decks_hold_the_macro_as_the_other_benches_do():
    from measure import stimulus
    for name in PLAIN_DECKS:
        lines = deck_lines(name)
        for line in stimulus.dut_lines():
            assert " ".join(line.split()) in lines, (name, line)


def test_plain_decks_use_only_the_times_that_their_bench_writes():
    import re
    for name, times in PLAIN_DECKS.items():
        text = "\n".join(deck_lines(name))
        used = set(re.findall(r"[a-z_]+", " ".join(re.findall(r"\{([^}]*)\}", text))))
        assert used <= times | {"tstop", "vdd", "n"}, (name, used)
        assert {".include netlist.spice", ".include cycles.spice"} <= set(text.splitlines())


def test_plain_inputs_of_a_drawn_column(tmp_path):
    corner = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice",
              "dir": tmp_path / "run", "vdd": 1.8}
    schedule = Schedule(hold=0, code=15)
    schedule.cycle(Cycle("read", 3))
    stored = [0xFFFF] * macro.ROWS
    macro.write_plain_inputs(corner, schedule, stored, {"zero_fall": 10.0}, drawn=True,
                             aliases=["ea a 0 b 0 1"])
    netlist = (corner["dir"] / "netlist.spice").read_text().splitlines()
    assert not any("critail_column.sp" in line for line in netlist)
    assert any(line.endswith("critail_tail.sp") for line in netlist)
    assert netlist[-1] == "ea a 0 b 0 1"
    cycles = (corner["dir"] / "cycles.spice").read_text().splitlines()
    assert cycles[1] == ".param tstop=20n zero_fall=10n"
    assert any(line.startswith("bseed3_4 xdut.xarr.xcol4.xbit3_qb ") for line in cycles)
    assert sum(line.startswith(".meas tran r0_b") for line in cycles) == 16
    macro.write_plain_inputs(corner, schedule, stored, {}, drawn=False)
    netlist = (corner["dir"] / "netlist.spice").read_text()
    assert "critail_column.sp" in netlist
    assert "xdut.xarr.xcol4.xbit3.qb" in (corner["dir"] / "cycles.spice").read_text()
