# ============================================================================
# test_trim_logic.py    tests of the trim bench's cases and report
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "trim_logic"))
sys.path.insert(0, str(ROOT / "benches"))

import trim_cases  # noqa: E402
import trim_logic  # noqa: E402

CORNERS = [trim_cases.EdgeModel("tt", 2), trim_cases.EdgeModel("fs_hot", 0)]
# a cold fit that passes codes 0 and 1 within the hold, and a hot one with its edge at 3
WINDOW = [("ff_hot", -40.0, trim_cases.FailureTimeModel("ff_hot at -40 C", {0: 30.0, 1: 30.0})),
          ("ff_hot", 105.0, trim_cases.EdgeModel("ff_hot at 105 C", 3))]
PRODUCT_S = 2 ** 26 * 20e-9


def cases(product_s=1.0, corners=CORNERS, window=WINDOW):
    return {case.name: case for case in trim_cases.all_cases(product_s, corners, window)}


# ---------------------------------------------------------------- product setting
@pytest.mark.parametrize("text, cycles", [
    ("parameter int unsigned HOLD_CYCLES = 2 ** 26\n", 2 ** 26),
    ("parameter HOLD_CYCLES = 1_000_000,\n", 1000000),
    ("#(parameter int unsigned HOLD_CYCLES=40)", 40),
])
def test_hold_cycles_read_from_the_parameter(tmp_path, text, cycles):
    rtl = tmp_path / "trim.sv"
    rtl.write_text(text)
    assert trim_cases.product_hold_cycles(rtl) == cycles


def test_hold_cycles_in_another_form_is_an_error(tmp_path):
    rtl = tmp_path / "trim.sv"
    rtl.write_text("parameter int unsigned HOLD_CYCLES = SETTLE * 3\n")
    with pytest.raises(ValueError):
        trim_cases.product_hold_cycles(rtl)


def test_product_hold_of_the_rtl_is_at_least_a_cycle():
    assert trim_cases.product_hold_cycles() >= 1


# ---------------------------------------------------------------- expected picks
@pytest.mark.parametrize("lowest, result", [
    (0, (2, "gated")), (12, (14, "gated")), (13, (15, "ended")),
    (14, (15, "ended")), (15, (15, "ended")), (None, (15, "failed")),
])
def test_pick_is_the_lowest_retaining_code_plus_two_capped(lowest, result):
    assert trim_cases.expected_result(lowest) == result


def test_non_monotonic_model_stops_at_the_first_failing_code():
    model = trim_cases.TableModel("gap at 9", set(range(10, 16)) | set(range(9)))
    assert model.lowest_retaining() == 10
    assert trim_cases.searched_result(model, 1.0) == (12, "gated")


def test_short_hold_case_passes_only_on_the_flagged_pick():
    case = cases()["short_hold"]
    assert case.expected() == (8, "gated")
    assert trim_cases.judge(case, (2, "gated"))
    assert not trim_cases.judge(case, (8, "gated"))
    assert not trim_cases.judge(case, (None, "no done"))


def test_every_case_is_named_once_with_the_corners():
    names = list(cases())
    assert names[-4:] == ["corner_tt", "corner_fs_hot", "window_ff_hot_tm40", "window_ff_hot_t105"]
    assert {"lowest_0", "lowest_12", "lowest_13", "lowest_14", "none", "non_monotonic",
            "short_hold", "slow_edge", "slow_floor"} <= set(names)
    with pytest.raises(ValueError):
        trim_cases.all_cases(1.0, CORNERS + [trim_cases.EdgeModel("tt", 3)], WINDOW)


# ---------------------------------------------------------------- slow failures
def test_failure_time_model_loses_a_code_only_after_its_time():
    model = trim_cases.FailureTimeModel("slow", {5: 1e-3, 6: 10.0})
    assert model.retains(6, 1.0) and not model.retains(6, 10.0)
    assert not model.retains(5, 1e-3) and model.retains(7, 1e9)
    assert model.lowest_retaining() == 7


def test_slow_edge_keeps_the_code_above_the_trusted_pass():
    case = cases(PRODUCT_S)["slow_edge"]
    assert case.expected() == (8, "gated")
    assert trim_cases.searched_result(case.model, PRODUCT_S) == case.expected()
    # the settled edge is at 7, and the failing code 6 is never kept
    assert trim_cases.expected_result(case.model.lowest_retaining()) == (9, "gated")
    assert trim_cases.judge(case, (8, "gated"))
    assert not trim_cases.judge(case, (6, "gated"))
    assert not trim_cases.judge(case, (9, "gated"))


def test_slow_floor_keeps_the_lowest_code_a_trim_keeps():
    case = cases(PRODUCT_S)["slow_floor"]
    assert case.expected() == (2, "gated")
    assert trim_cases.searched_result(case.model, PRODUCT_S) == case.expected()
    assert trim_cases.expected_result(case.model.lowest_retaining()) == (4, "gated")
    assert not trim_cases.judge(case, (4, "gated"))


def test_window_cases_expect_the_search_with_the_product_hold():
    listed = cases(PRODUCT_S)
    assert listed["window_ff_hot_tm40"].expected() == (2, "gated")
    assert listed["window_ff_hot_t105"].expected() == (5, "gated")
    assert not trim_cases.judge(listed["window_ff_hot_tm40"], (4, "gated"))


def test_window_fits_are_found_once(tmp_path):
    with pytest.raises(RuntimeError):
        trim_cases.fitted(tmp_path)
    for name in ("ff_hot_temp_-40.0", "ff_hot_temp_105.0"):
        run = tmp_path / "spec" / trim_cases.WINDOW_BENCH / name
        run.mkdir(parents=True)
        (run / "hold_model.json").write_text("{}")
        if name.endswith("-40.0"):
            assert trim_cases.fitted(tmp_path) == run
    with pytest.raises(RuntimeError):
        trim_cases.fitted(tmp_path)


# ---------------------------------------------------------------- report
def record(ok, violations=None):
    return {"name": "lowest_0", "model": "edge 0", "hold_s": 1.0, "expected": [2, "gated"],
            "actual": [2, "gated"], "expected_then": None, "actual_then": None,
            "settled": [2, "gated"], "flagged": False, "ok": ok, "problems": [],
            "violations": violations or {}}


def test_failures_count_cases_and_each_protocol_breach():
    records = [record(True), record(False), record(True, {"access while hold is high": 3})]
    assert trim_logic.failures(records) == 4


def test_listing_has_no_figure_line():
    line = trim_logic.listing(record(True, {"access while hold is high": 1}))
    assert "=" not in line
    assert "FAIL" in line


def test_listing_names_the_settled_pick_where_it_differs():
    slow = dict(record(True), expected=[8, "gated"], actual=[8, "gated"], settled=[9, "gated"])
    assert "settled edge would give  9 gated" in trim_logic.listing(slow)
    assert trim_logic.listing(record(True)).endswith("pass")
