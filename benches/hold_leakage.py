#!/usr/bin/env python3
# ============================================================================
# hold_leakage.py    array hold leakage at the trimmed code and code 15
# ============================================================================
"""Command bench: prints ratio, trimmed_na and the ungated leakage's shares.

The array holds the checkerboard with HS from the hold-bias generator, at the
trimmed code and at code 15, each entered from the written state and settled
for 10 s at -40 C, faster at a warmer corner (holdarray.time_scale). Leakage
per bit is the static current that vdda delivers at the end of that
settling, over 256, so it includes every device that holds a bitline high.
It is summed over the currents of every MOS terminal on vdda
(measure/supply.py), because the branch current of the supply's source also
carries the charging current of the last time step, which was wrong by
picoamps at the cold corners (doc/notes/cold-supply-current.rst). The
source's branch current, the other sources' currents and their sum are
printed beside it. A cell that lost its state voids the figure.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import holdop, readback, spice, stimulus, supply, trimcodes  # noqa: E402
import holdarray  # noqa: E402

ROWS = holdarray.ROWS
BITS = holdarray.ROWS * holdarray.COLUMNS
# Settling time and longest step at -40 C, where VG settles in about 2 s.
# Longer steps fail Newton again and again at -40 C, and from 3 s on every
# step costs seconds; 10 s gave the figures of 100 s within 0.5 %.
SETTLE_S = 10.0
MAX_STEP_S = 0.75
# corners of the project's row hold_gmin, where the run at gmin / 10 is made
GMIN_CORNERS = ("tt", "ss_cold")
# VG may move this much over the second half of the settling time
DRIFT_LIMIT_V = 0.005


def source_lines(corner, code, at):
    """Each source's current at AT seconds, in A, as source_NAME measures.

    A pin's current is its Norton source's less what its resistor carries,
    formed inside ngspice so that no digits are lost to the printout. It is
    a node voltage of one volt per ampere, unscaled, because a scaled copy
    stalled the time step while the supplies ramped up.
    """
    vdd = corner["vdd"]
    ohms = stimulus.SOURCE_OHMS
    lines = [f".meas tran source_vdda find i(vvdda) at={at:g}",
             f".meas tran source_vdd find i(vvdd) at={at:g}"]
    pins = []
    for name, level in holdarray.ties(code).items():
        lines.append(f"bpin_{name} pin_{name} 0 v={level * vdd / ohms:.12g}-v({name})/{ohms}")
        pins.append(f"v(pin_{name})")
    lines.append("bpins pins 0 v=" + "+".join(pins[:8]))
    for start in range(8, len(pins), 8):
        lines[-1] += "\n+ +" + "+".join(pins[start:start + 8])
    lines.append(f".meas tran source_pins find v(pins) at={at:g}")
    return lines


def settle(corner, code, pattern, name, supplied, gmin=holdarray.GMIN, control=(), sources=False):
    """Settled leakage per bit (A), lost cells, VG drift (V), values and log.

    SUPPLIED lists the devices on vdda; the log also holds what CONTROL
    prints at the end of the settling.
    """
    scale = holdarray.time_scale(corner["temp"])
    end = SETTLE_S * scale
    measures = [f".meas tran lost find v(lost) at={end:g}"]
    for row in range(ROWS):
        for label, at in (("vghalf", end / 2), ("vgend", end)):
            measures.append(f".meas tran {label}{row} find v(xarr.vg{row}) at={at:g}")
    measures += source_lines(corner, code, end) if sources else []
    text = holdarray.deck(corner, pattern, code=code, end_s=end, gmin=gmin,
                          saves=["v(pins)"] if sources else (), measures=measures,
                          control=supply.print_lines(supplied) + list(control),
                          max_step_s=MAX_STEP_S * scale)
    log = spice.run(text, name, corner["dir"])
    values = spice.read_values(log)
    lost = round(spice.require(values, ["lost"])[0])
    drift = max(abs(a - b) for a, b in zip(
        spice.require(values, [f"vghalf{row}" for row in range(ROWS)]),
        spice.require(values, [f"vgend{row}" for row in range(ROWS)])))
    if drift > DRIFT_LIMIT_V:
        raise spice.SimulationError(f"{name}: VG still moved {drift * 1e3:.1f} mV late in hold")
    return supply.static_current(values, supplied) / BITS, lost, drift, values, log


def main():
    corner = spice.corner()
    code = trimcodes.code_for(corner["name"])
    pattern = [readback.checkerboard(row) for row in range(ROWS)]
    devices = holdarray.devices(corner)
    supplied = supply.mos_on("vdda", devices)
    cells = [(vector, kind) for vector, kind, _ in devices if ".xbit" in vector]

    trimmed, lost_trimmed, drift, sources, trimmed_log = settle(
        corner, code, pattern, "hold_trimmed", supplied, control=holdop.floor_lines(),
        sources=True)
    ungated, lost_ungated, _, values, _ = settle(
        corner, 15, pattern, "hold_ungated", supplied, control=holdop.device_lines(cells))
    tenth = lost_tenth = None
    if corner["name"] in GMIN_CORNERS:
        tenth, lost_tenth, _, _, _ = settle(corner, code, pattern, "hold_trimmed_tenth_gmin",
                                           supplied, gmin=holdarray.GMIN / 10)

    lost = lost_trimmed + lost_ungated + (lost_tenth or 0)
    print(f"pattern_errors = {lost}")
    if lost:
        # a flipped cell leaks differently, so the figure would mean nothing
        raise spice.SimulationError(f"{lost} cells lost the checkerboard in hold")

    # a voltage source's current runs into its + node, so a supply's is negated
    branch, vdd, pins = spice.require(sources, ["source_vdda", "source_vdd", "source_pins"])
    branch, vdd, pins = -1e12 * branch, -1e12 * vdd, 1e12 * pins
    vdda = trimmed * BITS * 1e12
    print(f"trim_code = {code}")
    print(f"vg_drift_mv = {drift * 1e3:.4g}")
    print(f"source_vdda_pa = {vdda:.6g}")
    print(f"vdda_branch_pa = {branch:.6g}")
    print(f"source_vdd_pa = {vdd:.6g}")
    print(f"source_pins_pa = {pins:.6g}")
    print(f"source_sum_pa = {vdda + vdd + pins:.6g}")
    # gmin times every junction voltage bounds what the simulator adds, so a
    # trimmed current under it is not resolved and gives no figure
    floor = holdop.read_floor(trimmed_log, holdarray.GMIN) / BITS
    print(f"gmin_floor_na = {floor * 1e9:.6g}")
    if trimmed <= floor:
        raise spice.SimulationError(f"the trimmed supply current, {trimmed * BITS:.3g} A in "
                                    f"total, is not above the gmin floor of {floor * BITS:.3g} A")

    pmos, nmos = holdop.off_shares(values, cells, corner["vdd"])
    print(f"ungated_na = {ungated * 1e9:.6g}")
    print(f"pmos_share_pct = {100 * pmos / (ungated * BITS):.4g}")
    print(f"nmos_share_pct = {100 * nmos / (ungated * BITS):.4g}")
    if tenth is not None:
        print(f"gmin_change_pct = {100 * abs(tenth - trimmed) / abs(trimmed):.4g}")
    print(f"trimmed_na = {trimmed * 1e9:.6g}")
    print(f"ratio = {ungated / trimmed:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"hold_leakage: {error}", file=sys.stderr)
        sys.exit(1)
