#!/usr/bin/env python3
# ============================================================================
# hold_model.py    hold model against the array's transistors
# ============================================================================
"""Command bench: fits the hold model at the corner and checks it on a row.

The model's parameters come from block runs at this corner
(model/blocks.py). The transistor reference is row 0 of the array's own
netlists, with all 16 columns' write drivers and sense stages and the
hold-bias generator (holdarray.row_cut). In hold the rows share only lines
that the periphery holds at vdda, so for the checkerboard every row draws
what row 0 draws, and the array's leakage per bit is the row's cells' supply
current over 16 plus the periphery's over 256. The row is entered from the
written pattern at each code from 15 down and settled for 100 s, as the trim
steps the codes, until the first code at which a cell is lost. One row takes
about a fifth of the whole array's time, which at the cold corners is
minutes a code.

Prints the model's and the row's leakage per bit at every code that the row
retains, and leakage_error_pct, the worst difference over the codes whose
row current is resolved. Fails unless the row's lowest retaining code plus
two, the trim controller's pick against the model and
benches/trim_codes.csv agree. With --gmin-check it prints how the block
currents move between two gmins instead, with gmin's current left in and
taken out.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

from measure import holdop, readback, spice, supply, trimcodes  # noqa: E402
from model import blocks, corners, hold  # noqa: E402
import holdarray  # noqa: E402
import trim_pick  # noqa: E402

ROW = 0
SETTLE_S = 100.0
DRIFT_LIMIT_V = 0.005
# ngspice's own reltol, and the most that the least current may move when it
# or gmin is divided by 10
RELTOL = 1e-3
TOLERANCE_SPREAD = 0.10
# At -40 C a row current of about 2 fA a bit moved by a quarter when reltol
# was divided by 10, and one of 13 fA by under 2% (`--tolerances`,
# doc/notes/model-cold-corners.rst), so there the row is compared only where
# it carries this much or more.
RESOLVED_COLD_A = 5e-15
TOLERANCE_CODES = (0, 1, 2, 3)
# a resolved hold current stands this many times above the gmin floor
RESOLVED_FLOOR = 10.0
# At -40 C the row's current at the low codes is a few femtoamps a bit, near
# the floor of gmin 1e-17, so the row runs there at gmin 1e-19 and abstol 1e-20.
COLD_TOLERANCES = (1e-19, 1e-20)
GMIN_CORNERS = ("tt", "ss_cold", "sf_cold")
# The model is fitted again at ten times its gmin, because its DC sweeps do
# not converge at a tenth. With gmin's current taken out both fits must give
# the same currents, and their spread is the model's own uncertainty.
CHECK_GMIN = 1e-16
# VG range of the gmin check of the block currents: above the points where
# the raw currents pass through zero, and below the cell's loss, near which
# the DC state itself follows gmin
CHECK_VG = 0.1
CHECK_MARGIN_V = 0.1
CHECK_AGREEMENT = 0.05
# temperatures at which the model gives the retention edge, besides the corner's
WINDOW_TEMPS = (-40.0, 0.0, 25.0, 50.0, 75.0, 105.0)
WINDOW_SUPPLIES = (1.62, 1.98)


# ---------------------------------------------------------------- model
def fit(corner, temp=None, vdd=None, with_snm=True, gmin=blocks.GMIN):
    """HoldModel from the block runs at the corner, or at TEMP and VDD."""
    supply_v = vdd or corner["vdd"]
    hs = blocks.generator(corner, temp, vdd)
    tail = blocks.tail(corner, hs, temp, vdd, gmin)
    cells = blocks.cells(corner, temp, vdd, gmin)
    periphery = blocks.periphery(corner, temp, vdd, gmin)
    cap_vg = np.linspace(0.0, supply_v, blocks.CAP_POINTS)
    cap = blocks.capacitance(corner, cap_vg, temp, vdd)
    snm = blocks.snm_curve(corner, temp=temp, vdd=vdd) if with_snm else None
    name = corner["name"] if temp is None and vdd is None else f"{corner['name']} {temp} C {vdd} V"
    return hold.HoldModel(name, supply_v, hs, cells, tail, periphery, (cap_vg, cap), snm)


def edge(corner, temp=None, vdd=None):
    """The model's retention edge in HS (V) and its lowest retaining code."""
    model = fit(corner, temp, vdd, with_snm=False)
    return hold.edge_hs(model, blocks.tail_at(corner, model.vg_edge, temp, vdd)), model


# ---------------------------------------------------------------- transistors
def fed_nets(devices, bits):
    """Nets of the row that vdda feeds in hold: its own, the bitlines, every high storage node.

    The row's supply current is what these nets deliver into the devices,
    summed over the devices as the model's block runs sum it. An on pull-up
    inside the group then drops out, and with it the microvolts of
    convergence error across it, which at femtoamps are no small part of
    its current on paper. The cells' bitline currents count with the cells.
    """
    nets = {"vdda"}
    for _, _, nodes in devices:
        nets |= {node for node in nodes
                 if node.rsplit(".", 1)[-1].rstrip("0123456789") in ("wbl", "wblb", "rbl")}

    # a high node joins only through a pull-up on vdda, so that a cell wired
    # to another supply still shows in the row's current
    pulled_up = {node for _, kind, (drain, _, source, _) in devices if kind == "p"
                 for node, other in ((drain, source), (source, drain)) if other == "vdda"}
    for column in range(holdarray.COLUMNS):
        high = holdarray.cell(ROW, column, "qb" if (bits >> column) & 1 else "q")
        if high in pulled_up:
            nets.add(high)
    return nets


def settle(corner, code, pattern, levels, supplied, tighter=None):
    """Row 0 at CODE after SETTLE_S, with gmin or reltol a tenth of the bench's when TIGHTER names it.

    Returns (leakage per bit in A, lost cells, VG in V, gmin floor per bit
    in A, state, why). STATE is 'lost', 'unknown' (VG outside the supply),
    'retained' (the data stands but the current is not resolved, VG still
    moving among the reasons) or 'resolved', and WHY gives
    the reason for the two middle ones. A hold current at femtoamps is
    resolved only while VG has settled and the current stands ten times
    above the gmin floor, gmin times the sum of junction voltages.
    """
    # VG's drift is taken between the means of two quarters of the hold,
    # because at gmin 1e-19 the time step alone moves VG by a few mV
    measures = [f".meas tran lost find v(lost) at={SETTLE_S:g}",
                f".meas tran vghalf avg v(xarr.vg{ROW}) from={SETTLE_S / 4:g} to={SETTLE_S / 2:g}",
                f".meas tran vglate avg v(xarr.vg{ROW}) from={3 * SETTLE_S / 4:g} to={SETTLE_S:g}",
                f".meas tran vgend find v(xarr.vg{ROW}) at={SETTLE_S:g}"]
    control = supply.print_lines(supplied["cells"] + supplied["periphery"])
    control += holdop.floor_lines()
    gmin, abstol = COLD_TOLERANCES if corner["temp"] < 0 else (holdarray.GMIN, 1e-18)
    gmin = gmin / 10 if tighter == "gmin" else gmin
    reltol = RELTOL / 10 if tighter == "reltol" else None
    text = holdarray.deck(corner, pattern, code=code, end_s=SETTLE_S, gmin=gmin, rows=[ROW],
                          upper_levels=levels, measures=measures, control=control,
                          abstol=abstol, reltol=reltol)
    suffix = f"_tenth_{tighter}" if tighter else ""
    log = spice.run(text, f"model_row_code{code}{suffix}", corner["dir"])
    values = spice.read_values(log)
    lost, half, late, end = spice.require(values, ["lost", "vghalf", "vglate", "vgend"])
    cells = float(blocks.delivered(values, supplied["cells"], supplied["fed"]))
    periphery = float(blocks.delivered(values, supplied["periphery"], supplied["fed"]))
    per_bit = cells / holdarray.COLUMNS + periphery / (holdarray.ROWS * holdarray.COLUMNS)
    floor = holdop.read_floor(log, gmin) / holdarray.COLUMNS
    state, why = "resolved", ""
    if not 0.0 <= end <= corner["vdd"]:
        state, why = "unknown", f"VG at {end:.3g} V lies outside the supply"
    elif lost:
        # a lost row draws its collapse current, and VG moves with it
        state = "lost"
    elif late - half > DRIFT_LIMIT_V:
        # No cell was lost in SETTLE_S, which is 75 times the trim's own hold,
        # so the trim passes this code whatever VG does later.
        state, why = "retained", f"VG still rose {(late - half) * 1e3:.1f} mV late in hold"
    elif half - late > DRIFT_LIMIT_V:
        # VG moving away from the loss keeps the data, whatever its wander
        state, why = "retained", f"VG still fell {(half - late) * 1e3:.1f} mV late in hold"
    elif per_bit < RESOLVED_FLOOR * floor:
        state, why = "retained", (f"{per_bit * 1e15:.3g} fA per bit is not {RESOLVED_FLOOR:g} "
                                  f"times the gmin floor of {floor * 1e15:.3g} fA")
    return per_bit, round(lost), end, floor, state, why


def window():
    """The model bench of benches/model_window.toml: the retention edge against
    temperature and supply with the corner's process, outside CI."""
    corner = spice.corner()
    for temp in sorted(set(WINDOW_TEMPS) | {corner["temp"]}):
        hs_edge, at_temp = edge(corner, temp=temp)
        print(f"edge_hs_mv_t{temp:g}".replace("-", "m") + f" = {hs_edge * 1e3:.4g}")
        print(f"edge_code_t{temp:g}".replace("-", "m") + f" = {at_temp.lowest_retaining()}")
    for vdd in WINDOW_SUPPLIES:
        hs_edge, at_vdd = edge(corner, vdd=vdd)
        print(f"edge_hs_mv_v{vdd:g}".replace(".", "p") + f" = {hs_edge * 1e3:.4g}")
        print(f"edge_code_v{vdd:g}".replace(".", "p") + f" = {at_vdd.lowest_retaining()}")


def worst_change(first, second, mask):
    """Largest change from FIRST to SECOND over MASK, in % of FIRST."""
    first, second = np.asarray(first)[mask], np.asarray(second)[mask]
    if not len(first) or np.any(first == 0.0):
        raise spice.SimulationError("no current to compare, or a current of exactly zero")
    return float(np.max(np.abs(second - first) / np.abs(first)) * 100)


def gmin_check():
    """The block runs at gmin 1e-17 and CHECK_GMIN, with gmin's current left in and taken out.

    Prints the worst change of every block current between the two gmins,
    over the VG from CHECK_VG to CHECK_MARGIN_V below the lower of the two
    fits' vg_lost, where both cells hold.
    """
    corner = spice.corner()
    hs = blocks.generator(corner)
    gmins = (blocks.GMIN, CHECK_GMIN)
    for raw in (True, False):
        label = "_raw" if raw else ""
        cells = [blocks.cells(corner, gmin=gmin, raw=raw) for gmin in gmins]
        vg = cells[0]["vg"]
        lost = [vg[np.argmin(fit[1]["held"] & fit[0]["held"])] for fit in cells]
        top = min(lost) - CHECK_MARGIN_V
        mask = (vg >= CHECK_VG) & (vg <= top)
        apart = np.zeros(len(vg), dtype=bool)
        for state in (1, 0):
            for key in ("into_vg", "junction_vg", "supply"):
                first, second = cells[0][state][key], cells[1][state][key]
                change = worst_change(first, second, mask)
                print(f"cell{state}_{key}{label}_change_pct = {change:.4g}")
                apart |= mask & (np.abs(second - first) > CHECK_AGREEMENT * np.abs(first))
        if not raw:
            for gmin, vg_lost in zip(gmins, lost):
                print(f"vg_lost_g{gmin:.0e}_v".replace("-", "m") + f" = {vg_lost:.4g}")
            print(f"checked_to_v = {top:.4g}")
            # the lowest VG at which a current moves by more than CHECK_AGREEMENT
            print(f"agree_to_v = {vg[apart][0] if apart.any() else top:.4g}")
        tails = [blocks.tail(corner, hs, gmin=gmin, raw=raw) for gmin in gmins]
        above = tails[0]["vg"] >= CHECK_VG
        for key in ("channel", "junction"):
            change = max(worst_change(first, second, above)
                         for first, second in zip(tails[0][key], tails[1][key]))
            print(f"tail_{key}{label}_change_pct = {change:.4g}")
        periphery = [blocks.periphery(corner, gmin=gmin, raw=raw) for gmin in gmins]
        change = worst_change([periphery[0]], [periphery[1]], [True])
        print(f"periphery{label}_change_pct = {change:.4g}")
        print(f"periphery{label}_a = {periphery[0]:.4g}")


def tolerances():
    """The row's current at the lowest codes with gmin and reltol a tenth of the bench's.

    Outside CI: the spread between these runs is the uncertainty of a row
    current near the simulator's tolerances, which RESOLVED_COLD_A is taken
    from. A run that fails is reported and fails the mode at its end.
    """
    corner = spice.corner()
    levels = holdarray.row_cut(ROW, corner["dir"])
    devices = holdarray.devices(corner, levels)
    pattern = [readback.checkerboard(row) for row in range(holdarray.ROWS)]
    fed = fed_nets(devices, pattern[ROW])
    touching = [device for device in devices if set(device[2]) & fed]
    supplied = {"fed": dict.fromkeys(fed, True),
                "cells": [device for device in touching if ".xbit" in device[0]],
                "periphery": [device for device in touching if ".xbit" not in device[0]]}
    failed = []
    for code in TOLERANCE_CODES:
        per_bit, lost, _, _, state, why = settle(corner, code, pattern, levels, supplied)
        print(f"code{code}_array_pa = {per_bit * 1e12:.6g}")
        if state != "resolved" and why:
            print(f"code {code}: {why}")
        for tighter in ("gmin", "reltol"):
            try:
                again = settle(corner, code, pattern, levels, supplied, tighter)[0]
            except spice.SimulationError as error:
                failed.append(f"code {code} at {tighter} / 10: {error}")
                continue
            print(f"code{code}_array_{tighter}_tenth_pa = {again * 1e12:.6g}")
            print(f"code{code}_{tighter}_change_pct = {100 * abs(again - per_bit) / per_bit:.4g}")
    if failed:
        raise spice.SimulationError("; ".join(failed))


def fit_only():
    """The fit bench of benches/model_fit.toml: the model's tables in $SIGNOFF_DIR."""
    corner = spice.corner()
    model = fit(corner, with_snm=False)
    corners.save(model, corner["dir"] / corners.FILE)
    print(f"lowest_retaining_model = {model.lowest_retaining()}")


# ---------------------------------------------------------------- main
def main():
    corner = spice.corner()
    name = corner["name"]
    model = fit(corner)
    check = fit(corner, with_snm=False, gmin=CHECK_GMIN)
    # kept in the run folder for the datasheet's plots
    corners.save(model, corner["dir"] / corners.FILE)
    for code in range(hold.TOP_CODE, -1, -1):
        vg = model.settled_vg(code)
        print(f"code{code}_hs_v = {model.hs[code]:.5g}")
        if vg is None:
            print(f"code{code}_model_lost_after_s = {model.time_to(code, model.vg_lost):.4g}")
            continue
        print(f"code{code}_model_vg_v = {vg:.5g}")
        print(f"code{code}_model_pa = {model.leakage_per_bit(code) * 1e12:.6g}")
        print(f"code{code}_model_settle_s = {model.settling_s(code):.4g}")
        print(f"code{code}_model_snm_mv = {model.snm(code) * 1e3:.4g}")
    print(f"model_vg_lost_v = {model.vg_lost:.4g}")
    print(f"model_check_vg_lost_v = {check.vg_lost:.4g}")

    # the row at every code from 15 down to the first that loses a cell
    levels = holdarray.row_cut(ROW, corner["dir"])
    devices = holdarray.devices(corner, levels)
    pattern = [readback.checkerboard(row) for row in range(holdarray.ROWS)]
    fed = fed_nets(devices, pattern[ROW])
    touching = [device for device in devices if set(device[2]) & fed]
    supplied = {"fed": dict.fromkeys(fed, True),
                "cells": [device for device in touching if ".xbit" in device[0]],
                "periphery": [device for device in touching if ".xbit" not in device[0]]}
    array = {}
    lowest = unresolved = None
    for code in range(hold.TOP_CODE, -1, -1):
        per_bit, lost, vg, floor, state, why = settle(corner, code, pattern, levels, supplied)
        print(f"code{code}_array_lost = {lost}")
        print(f"code{code}_array_floor_pa = {floor * 1e12:.4g}")
        if state == "lost":
            break
        if state == "unknown":
            # below this code the row's hold state is not resolved
            print(f"code {code} of the row is not resolved: {why}")
            unresolved = code
            break
        lowest = code
        print(f"code{code}_array_vg_v = {vg:.5g}")
        if state == "resolved" and corner["temp"] < 0 and per_bit < RESOLVED_COLD_A:
            state, why = "retained", (f"{per_bit * 1e15:.3g} fA per bit at -40 C is under "
                                      f"{RESOLVED_COLD_A * 1e15:g} fA, where the simulator's "
                                      f"tolerances move it by up to a quarter")
        if state == "retained":
            print(f"code {code} of the row keeps its data, but its current is not resolved: {why}")
            continue
        array[code] = (per_bit, vg)
        print(f"code{code}_array_pa = {per_bit * 1e12:.6g}")
    if lowest is None:
        raise spice.SimulationError("the row does not retain its data at code 15")
    if not array:
        raise spice.SimulationError("the row's current is resolved at no code")

    # the least current again at gmin / 10; a code whose current moves more
    # than TOLERANCE_SPREAD with it keeps its data, but its current is not resolved
    while name in GMIN_CORNERS or corner["temp"] < 0:
        least = min(array, key=lambda code: array[code][0])
        again, lost, _, _, _, _ = settle(corner, least, pattern, levels, supplied, "gmin")
        if lost:
            raise spice.SimulationError(f"code {least} loses cells at gmin / 10")
        change = abs(again - array[least][0]) / array[least][0]
        print(f"code{least}_array_gmin_tenth_pa = {again * 1e12:.6g}")
        print(f"code{least}_gmin_change_pct = {100 * change:.4g}")
        if change <= TOLERANCE_SPREAD:
            print(f"gmin_change_pct = {100 * change:.4g}")
            break
        print(f"code {least} of the row keeps its data, but its current is not resolved: "
              f"it moves by {100 * change:.3g}% at gmin / 10")
        del array[least]
        if not array:
            raise spice.SimulationError("the row's current is resolved at no code")

    # model against transistors at every code that the row retains, and
    # against the model fitted at CHECK_GMIN
    errors, spreads = [], []
    for code, (per_bit, _) in array.items():
        modelled = model.leakage_per_bit(code)
        if modelled is None:
            raise spice.SimulationError(f"the model loses the data at code {code}, "
                                        f"where the row retains it")
        error = 100 * abs(modelled - per_bit) / per_bit
        print(f"code{code}_error_pct = {error:.4g}")
        errors.append(error)
        checked = check.leakage_per_bit(code)
        if checked is None:
            raise spice.SimulationError(f"the model fitted at gmin {CHECK_GMIN:g} loses the "
                                        f"data at code {code}")
        spreads.append(100 * abs(checked - modelled) / modelled)
        print(f"code{code}_model_gmin_spread_pct = {spreads[-1]:.4g}")

    # the trim's three answers
    table = trimcodes.code_for(name)
    picked, status = trim_pick.pick(model)
    expected = min(lowest + hold.MARGIN_CODES, hold.TOP_CODE)
    print(f"lowest_resolved_array = {lowest}")
    print(f"lowest_retaining_model = {model.lowest_retaining()}")
    print(f"lowest_retaining_model_check = {check.lowest_retaining()}")
    print(f"trimmed_code_array = {expected}")
    print(f"trimmed_code_controller = {picked}")
    print(f"trim_status_controller = {trim_pick.trim_cases.STATUS_CODES[status]}")
    print(f"trimmed_code_table = {table}")

    print(f"model_gmin_spread_pct = {max(spreads):.4g}")
    print(f"leakage_error_pct = {max(errors):.4g}")
    if unresolved is not None:
        raise spice.SimulationError(
            f"the row's lowest retaining code is not found: it retains down to code {lowest}, "
            f"and code {unresolved} is not resolved")
    if not expected == picked == table:
        raise spice.SimulationError(f"the trimmed codes disagree: {expected} from the row, "
                                    f"{picked} from the controller, {table} in the table")


if __name__ == "__main__":
    try:
        {"--fit-only": fit_only, "--window": window, "--gmin-check": gmin_check,
         "--tolerances": tolerances}.get(" ".join(sys.argv[1:]), main)()
    except (spice.SimulationError, ValueError, OSError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
