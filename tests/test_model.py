# ============================================================================
# test_model.py    hold model on block tables with known answers
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import spice  # noqa: E402
from model import blocks, corners, hold  # noqa: E402

VDD = 1.8
VG = np.linspace(0.0, VDD, 361)
CAP = 1e-15


def tables(cell_amps=1e-12, slope=0.3, tail_siemens=None, lost_at=1.5, junction=0.0,
           supply_extra=0.0):
    """Cells sending cell_amps * exp(-vg / slope) into VG, a linear tail per code."""
    tail_siemens = tail_siemens or [1e-9 * 2.0 ** (code - 15) for code in range(16)]
    into = cell_amps * np.exp(-VG / slope)
    held = VG < lost_at
    cells = {"vg": VG}
    for state in (1, 0):
        cells[state] = {"into_vg": into.copy(), "junction_vg": np.full_like(VG, junction),
                        "supply": into + junction + supply_extra, "held": held}
    tail = {"vg": VG, "channel": [g * VG for g in tail_siemens],
            "junction": [np.zeros_like(VG) for _ in tail_siemens]}
    capacitance = (np.array([0.0, VDD]), {1: np.array([CAP, CAP]), 0: np.array([CAP, CAP]),
                                          "tail": np.array([0.0, 0.0])})
    snm = (np.array([0.0, VDD]), np.array([0.0, 0.5]))
    return dict(name="test", vdd=VDD, hs=np.linspace(0, VDD, 16), cells=cells, tail=tail,
                periphery=0.0, capacitance=capacitance, snm=snm)


def model(**changes):
    return hold.HoldModel(**tables(**changes))


def root(cell_amps, slope, siemens):
    """VG where 16 cell_amps exp(-vg/slope) = siemens vg, by bisection."""
    low, high = 0.0, VDD
    for _ in range(100):
        middle = 0.5 * (low + high)
        if 16 * cell_amps * math.exp(-middle / slope) > siemens * middle:
            low = middle
        else:
            high = middle
    return low


# ---------------------------------------------------------------- balance
def test_settled_vg_balances_the_row():
    m = model()
    siemens = 1e-9 * 2.0 ** (8 - 15)
    assert m.settled_vg(8) == pytest.approx(root(1e-12, 0.3, siemens), abs=2e-3)


def test_junction_current_sinks_beside_the_tail():
    # the VG junctions carry current away, so VG settles lower
    assert model(junction=1e-13).settled_vg(6) < model().settled_vg(6)


def test_leakage_per_bit_is_the_cells_supply_at_the_settled_vg():
    m = model(supply_extra=2e-12)
    vg = m.settled_vg(10)
    expected = 1e-12 * math.exp(-vg / 0.3) + 2e-12
    assert m.leakage_per_bit(10) == pytest.approx(expected, rel=1e-3)


def test_periphery_counts_once_a_column():
    data = tables()
    data["periphery"] = 16e-12
    with_periphery = hold.HoldModel(**data).leakage_per_bit(15)
    assert with_periphery - model().leakage_per_bit(15) == pytest.approx(1e-12, rel=1e-6)


# ---------------------------------------------------------------- retention and trim
def test_code_loses_the_row_when_vg_passes_the_lost_point():
    m = model(lost_at=0.3)
    retaining = [code for code in range(16) if m.retains(code)]
    lowest = m.lowest_retaining()
    assert lowest is not None and lowest > 0
    assert all(m.settled_vg(code) < 0.3 for code in retaining)
    assert m.settled_vg(lowest - 1) is None and m.leakage_per_bit(lowest - 1) is None


def test_the_row_stops_at_the_first_balance():
    # a crossover bump just below the loss lifts the cells' current over the
    # tail again, but VG never gets past the first balance
    data = tables(lost_at=1.5)
    bump = np.where((VG > 1.3) & (VG <= 1.5), 1e-9, 0.0)
    for state in (1, 0):
        data["cells"][state]["into_vg"] = data["cells"][state]["into_vg"] + bump
    m = hold.HoldModel(**data)
    assert m.net(8, m.vg_lost) > 0
    assert m.settled_vg(8) == pytest.approx(root(1e-12, 0.3, 1e-9 * 2.0 ** (8 - 15)), abs=2e-3)
    assert m.vg_edge <= 1.3


def test_trim_keeps_lowest_plus_two_capped():
    m = model(lost_at=0.3)
    assert m.trimmed_code() == min(m.lowest_retaining() + 2, 15)
    assert model(lost_at=10.0).trimmed_code() == 2


def test_no_retaining_code_gives_no_trim():
    m = model(lost_at=0.3, tail_siemens=[1e-30] * 16)
    assert m.lowest_retaining() is None and m.trimmed_code() is None


def test_short_hold_retains_until_vg_reaches_the_lost_point():
    m = model(lost_at=0.3)
    failing = m.lowest_retaining() - 1
    lost_after = m.time_to(failing, m.vg_lost)
    assert m.retains(failing, 0.5 * lost_after)
    assert not m.retains(failing, 2.0 * lost_after)


# ---------------------------------------------------------------- time
def test_time_follows_the_rc_of_a_linear_net_current():
    # net current g (v_end - v) on C gives t(v) = C/g ln(v_end / (v_end - v))
    data = tables(cell_amps=0.0)
    g, v_end = 1e-12, 1.0
    for state in (1, 0):
        data["cells"][state]["into_vg"] = np.full_like(VG, g * v_end / 16)
    data["tail"]["channel"] = [g * VG for _ in range(16)]
    m = hold.HoldModel(**data)
    tau = 16 * CAP / g
    assert m.settled_vg(3) == pytest.approx(v_end, abs=1e-6)
    assert m.time_to(3, 0.5) == pytest.approx(tau * math.log(2), rel=1e-3)
    assert m.settling_s(3) == pytest.approx(tau * math.log(20), rel=1e-2)
    assert m.vg_after(3, tau) == pytest.approx(v_end * (1 - math.exp(-1)), rel=1e-2)


# ---------------------------------------------------------------- inputs
def test_mismatched_sweeps_are_refused():
    data = tables()
    data["tail"]["vg"] = VG * 0.5
    with pytest.raises(ValueError):
        hold.HoldModel(**data)


def test_a_cell_lost_at_vg_zero_is_refused():
    with pytest.raises(ValueError):
        model(lost_at=-1.0)


def test_save_and_load_keep_the_model(tmp_path):
    m = model(lost_at=0.3, junction=1e-14)
    corners.save(m, tmp_path / "m.json")
    again = corners.load(tmp_path / "m.json")
    assert [again.settled_vg(code) for code in range(16)] == [m.settled_vg(code) for code in range(16)]
    assert again.lowest_retaining() == m.lowest_retaining()


def test_a_garbled_model_file_fails(tmp_path):
    (tmp_path / "m.json").write_text('{"name": "x"')
    with pytest.raises(ValueError):
        corners.load(tmp_path / "m.json")


def test_a_model_without_its_snm_curve_refuses_an_snm(tmp_path):
    data = tables()
    data["snm"] = None
    m = hold.HoldModel(**data)
    assert m.settled_vg(8) is not None
    with pytest.raises(ValueError):
        m.snm(8)
    corners.save(m, tmp_path / "m.json")
    assert corners.load(tmp_path / "m.json").snm_curve is None


# ---------------------------------------------------------------- gmin's junction current
GMIN = 1e-17


def device(vector, kind, current=0.0, vds=0.0, vbs=0.0, ibd=0.0, ibs=0.0):
    """Table entries of one MOS as a block run writes them, one point."""
    values = dict.fromkeys(blocks.PARAMS, 0.0)
    values.update(id=current, vds=vds, vbs=vbs, ibd=ibd, ibs=ibs)
    return {f"@{vector}[{param}]": np.array([value]) for param, value in values.items()}


def reported(physical, junction_v):
    """ibd or ibs as ngspice prints it: BSIM4 adds gmin times vbd or vbs in the type's sense."""
    return physical + GMIN * junction_v


def test_gmin_is_taken_out_of_both_junctions():
    # nfet with its source 0.3 V and its drain 1.0 V above the bulk
    table = device("m1", "n", vds=0.7, vbs=-0.3,
                   ibd=reported(-2e-20, -1.0), ibs=reported(-1e-20, -0.3))
    _, drain = blocks.split(table, "m1", "n", "d", GMIN)
    _, source = blocks.split(table, "m1", "n", "s", GMIN)
    assert drain[0] == pytest.approx(2e-20, rel=1e-6)
    assert source[0] == pytest.approx(1e-20, rel=1e-6)
    _, left_in = blocks.split(table, "m1", "n", "d")
    assert left_in[0] == pytest.approx(1e-17 + 2e-20, rel=1e-6)


def test_gmin_feeds_a_node_below_the_nwell():
    # pfet drain on a low node at 0.9 V, its nwell at 1.62 V: gmin pushes
    # current out of the drain into the node
    table = device("mp", "p", vds=0.72, vbs=0.0, ibd=reported(0.0, -0.72))
    assert blocks.gmin_share(table, "mp", "p", "d", GMIN)[0] == pytest.approx(-0.72 * GMIN)
    assert blocks.gmin_share(table, "mp", "p", "s", GMIN)[0] == 0.0


def held_low_node(on_current):
    """A low node q held at VG 0.9 V by an on pull-down, fed by an off access device from bl."""
    table = {}
    # pull-down, drain q and source vg, carrying ON_CURRENT on paper
    table.update(device("mdown", "n", current=on_current, vds=0.0, vbs=-0.9,
                        ibd=reported(0.0, -0.9), ibs=reported(0.0, -0.9)))
    # access device, drain bl at 1.62 V and source q, leaking 3e-18 A into q
    table.update(device("macc", "n", current=3e-18, vds=0.72, vbs=-0.9,
                        ibd=reported(0.0, -1.62), ibs=reported(0.0, -0.9)))
    found = [("mdown", "n", ["x.q", "g1", "vg", "0"]), ("macc", "n", ["bl", "0", "x.q", "0"])]
    groups = {"vg": True, "x.q": True}
    into_vg = lambda gmin: (blocks.into(table, found, {"vg"}, gmin)[1]  # noqa: E731
                            - blocks.delivered(table, found, groups, gmin))[0]
    return into_vg


def test_gmin_on_a_held_node_goes_to_vg_when_taken_out():
    into_vg = held_low_node(1e-9)
    # with gmin left in, q's two junctions take 2 x 0.9 gmin from what reaches VG
    assert into_vg(None) == pytest.approx(3e-18 - 1.8 * GMIN, rel=1e-6)
    assert into_vg(GMIN) == pytest.approx(3e-18, rel=1e-6)


def test_an_on_device_inside_the_group_drops_out():
    assert held_low_node(1e-9)(GMIN) == pytest.approx(held_low_node(-4e-12)(GMIN), rel=1e-9)


def test_a_table_without_junction_voltages_cannot_take_gmin_out():
    table = device("m1", "n", vds=0.7, vbs=-0.3)
    del table["@m1[vbs]"]
    blocks.split(table, "m1", "n", "d")
    with pytest.raises(spice.SimulationError):
        blocks.split(table, "m1", "n", "d", GMIN)


def test_a_device_sum_that_misses_a_resolved_branch_current_fails():
    blocks.agree(np.array([1.0e-12]), np.array([1.02e-12]), GMIN, "test")
    blocks.agree(np.array([0.0]), np.array([1e-16]), GMIN, "test")
    with pytest.raises(spice.SimulationError):
        blocks.agree(np.array([0.5e-12]), np.array([1.0e-12]), GMIN, "test")
