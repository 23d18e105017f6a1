#!/usr/bin/env python3
# ============================================================================
# butterfly.py    hold SNM of one cell in a live row
# ============================================================================
"""Command bench: Seevinck's series noise sources at the trimmed code.

The cell under test is the netlisted critail_bitcell with its cross-coupled
gates fed through two ganged noise sources; the row's tail, 15 other cells,
the hold-bias generator and the bitline periphery are the real ones. Each
stored state is pushed in a transient of its own: the row settles in hold
from the written state, then the noise ramps slowly against the cell under
test. The SNM of a push is the noise at which the row loses its first bit,
the cell under test's or a neighbour's, because a row in hold fails as a
whole. Both transients of one sample run in one ngspice process, so they
share its mismatch draw. Prints snm_mv.

A DC sweep of the noise was tried first: at gmin 1e-17 most of its points
needed gmin stepping, which throws the tracked state away.
"""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import curves, readback, snm, spice, stimulus, trimcodes  # noqa: E402
import holdarray  # noqa: E402

CELLS = 16
# Timeline at -40 C, where VG takes up to 2 s to settle at code 2, run faster
# at a warmer corner by holdarray.time_scale. The noise ramps over 0.3 vdd in
# RAMP_S, slow against VG's own time constant, and a step moves it by
# vdd/400; at four times that, neighbours appeared to go first and the SNM
# read 6 mV low at tt.
SETTLE_S = 30.0
RAMP_S = 180.0
MAX_STEP_S = 1.5
# Below 0 C the step is halved: at abstol 1e-18 the longer steps failed
# Newton so often that they cost three times the iterations.
COLD_STEP_SHARE = 0.5
# At ss_cold and code 2 VG wanders by up to 7 mV in the settling transient, at
# femtoamps; 10 mV of VG moves the SNM by about 2 mV (doc/notes/vg-wander.rst).
DRIFT_LIMIT_V = 0.010
ARRIVAL_SHARE = 8
# a push stops once a cell's storage nodes are this close, long after its loss
STOP_FRACTION = 0.02
RAMP = "2n"
TAIL = ROOT / "netlist" / "critail_tail.sp"


def noisy_cell(netlist_text):
    """critail_bitcell with the gates of its cross-coupled pair behind the noise.

    The pair's devices are found by their nets, so that the schematic and the
    extracted cell (renumbered, fingers apart) both serve: every MOS with its
    gate on Q or QB and its channel between Q, QB, VG and VDDA. Those on QB
    read QBN = QB + vn and those on Q read QN = Q - vn, so a positive vn
    pushes a stored 0 (Q high) towards a flip and a negative one pushes a
    stored 1. The read foot M8 keeps reading QB itself.
    """
    match = re.search(r"^\.subckt critail_bitcell (.*?)$(.*?)^\.ends.*?$", netlist_text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError("critail_bitcell is not in the netlist")
    ports, body = match.group(1).split(), match.group(2)
    lines = [f".subckt critail_bitcell_snm {' '.join(ports)} NZ"]
    pair = {"q", "qb", "vg", "vdda"}
    moved = []
    for line in body.strip().splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0].lower().startswith("x") and "__" in fields[5]:
            drain, gate, source = (net.lower() for net in fields[1:4])
            if gate in ("q", "qb") and {drain, source} <= pair:
                fields[2] = "QBN" if gate == "qb" else "QN"
                moved.append((gate, "pfet" in fields[5].lower()))
        lines.append(" ".join(fields))
    if {(gate, p) for gate, p in moved} != {("q", True), ("q", False), ("qb", True), ("qb", False)}:
        raise ValueError("critail_bitcell has no cross-coupled pair on Q and QB")
    # Each noise source is a Norton pair: a current of vn/1 MOhm across
    # 1 MOhm, because a voltage source's branch current into a gate never
    # converged at abstol 1e-18.
    lines += ["bnoise1 QB QBN i=1e-6*v(NZ)", "rnoise1 QBN QB 1e6",
              "bnoise2 Q QN i=-1e-6*v(NZ)", "rnoise2 QN Q 1e6", ".ends critail_bitcell_snm"]
    return "\n".join(lines)


def row_pattern(stored):
    """The row's word: a checkerboard with the cell under test (column 0) at STORED."""
    word = readback.checkerboard(0)
    return word | 1 if stored else word & ~1


def timeline(vdd, stored, scale=1.0):
    """The noise ramp as PWL points (s, V) and the push window.

    A stored 1 is pushed by a falling vn, a stored 0 by a rising one.
    """
    vmax = 0.3 * vdd
    settle, end = SETTLE_S * scale, (SETTLE_S + RAMP_S) * scale
    points = [(0.0, 0.0), (settle, 0.0), (end, -vmax if stored else vmax)]
    return points, (settle, end)


def hold_bias(corner, code):
    """Lines that set HS: the generator at CODE, or the bench's own level.

    SIGNOFF_HS_FRACTION, set only by the curve runs outside CI, replaces the
    generator by a source at that fraction of vdd behind the source resistance.
    """
    fraction = os.environ.get("SIGNOFF_HS_FRACTION")
    if fraction is None:
        return ["xbias code0 code1 code2 code3 hold hs vdd 0 critail_holdbias"]
    current = float(fraction) * corner["vdd"] / stimulus.SOURCE_OHMS
    return [f"ihs 0 hs pwl(0 0 {RAMP} {current:.6g})", f"rhs hs 0 {stimulus.SOURCE_OHMS}"]


def deck(corner, code):
    """Both pushes of one sample, the stored 1 first.

    The pushed state is the level of node push (1, then 0 by alter), which
    picks the seed of the cell under test and the sign of the noise. Every
    level here is a Norton source, because with a voltage source for the
    push level the transient crawled (doc/notes/butterfly-levels.rst).
    """
    vdd = corner["vdd"]
    scale = holdarray.time_scale(corner["temp"])
    step = MAX_STEP_S * scale * (COLD_STEP_SHARE if corner["temp"] < 0 else 1.0)
    points, (settle, end) = timeline(vdd, 0, scale)
    lines = ["* critail hold SNM, live row", f".include {corner['header']}",
             f".include {corner['netlist']}", f".include {TAIL}", noisy_cell(corner["netlist"].read_text()),
             ".option num_threads=1 klu method=gear gmin=1e-17 abstol=1e-18",
             # the row's operating point does not converge at gmin 1e-17, so the
             # run starts from zero and ramps the supplies and controls up
             f"vvdda vdda 0 pwl(0 0 {RAMP} {vdd})", f"vvdd vdd 0 pwl(0 0 {RAMP} {vdd})",
             "ipush 0 push 1e-3", "rpush push 0 1e3",
             "inoise 0 ramp pwl(" + " ".join(f"{t:g} {v / 1e3:.6g}" for t, v in points) + ")",
             "rnoise ramp 0 1e3",
             "bnoise 0 nz i=1e-3*v(ramp)*(1-2*v(push))", "rnz nz 0 1e3"]

    # hold controls through the bench's source resistance, as Norton sources
    # for the reason that measure/stimulus.py gives
    levels = {"hold": 1, "pchb": 0, "wden": 0, "le": 0, "leb": 1, "din": 0,
              "pa": 0, "pb": 0, "wen": 0, "ren": 0, "holdb": 0}
    for bit in range(4):
        levels[f"code{bit}"] = (code >> bit) & 1
    for name, level in levels.items():
        current = level * vdd / stimulus.SOURCE_OHMS
        lines.append(f"i{name} 0 {name} pwl(0 0 {RAMP} {current:.6g})")
        lines.append(f"r{name} {name} 0 {stimulus.SOURCE_OHMS}")

    lines += hold_bias(corner, code)
    lines += ["xrow pa pb wen ren holdb wwl rwl vdd 0 critail_rowdrv",
              "xtail vg hs 0 critail_tail"]
    for column in range(CELLS):
        cell = "critail_bitcell_snm" if column == 0 else "critail_bitcell"
        extra = " nz" if column == 0 else ""
        lines.append(f"xc{column} wwl rwl wbl{column} wblb{column} rbl{column} vg vdda 0"
                     f"{extra} {cell}")
        lines.append(f"xw{column} din wden wbl{column} wblb{column} vdda vdd 0 critail_wdrv")
        lines.append(f"xs{column} rbl{column} pchb le leb dout{column} vdda vdd 0 critail_sense")
        lines.append(f"cd{column} dout{column} 0 {stimulus.DOUT_LOAD_FF}f")

    # the stored state, seeded through 1 mS from each high node and ramped
    # away; margin{column} is the cell's stored difference, positive while it
    # holds its data
    pattern = row_pattern(0)
    lines.append("vseed seed 0 pwl(0 1 5n 1 7n 0)")
    lines += ["bseed0 xc0.qb 0 i=1e-3*v(seed)*v(push)*(v(xc0.qb)-v(vdda))",
              "bseedb0 xc0.q 0 i=1e-3*v(seed)*(1-v(push))*(v(xc0.q)-v(vdda))",
              "bmargin0 0 margin0 i=(v(xc0.qb)-v(xc0.q))*(2*v(push)-1)", "rmargin0 margin0 0 1"]
    for column in range(1, CELLS):
        high, low = ("qb", "q") if (pattern >> column) & 1 else ("q", "qb")
        node = f"xc{column}.{high}"
        lines.append(f"bseed{column} {node} 0 i=1e-3*v(seed)*(v({node})-v(vdda))")
        lines += [f"bmargin{column} 0 margin{column} i=v({node})-v(xc{column}.{low})",
                  f"rmargin{column} margin{column} 0 1"]

    # The transient stops once a cell has flipped or collapsed, because the
    # rest of the ramp in a lost row only costs time. That is long after the
    # loss that first_loss finds.
    storage = " ".join(f"v(xc{column}.q) v(xc{column}.qb)" for column in range(CELLS))
    margins = " ".join(f"v(margin{column})" for column in range(CELLS))
    lines += [f".save v(nz) v(vg) v(hs) {storage} {margins}",
              f".tran 1n {end:g} 0 {step:g} uic", ".control"]
    lines += [f"stop when time > {settle:g} when v(margin{column}) < {STOP_FRACTION * vdd:.4g}"
              for column in range(CELLS)]
    for stored in (1, 0):
        lines += [f"alter ipush dc={stored * 1e-3:g}", "run",
                  f"wrdata butterfly_{stored}.txt v(nz) v(vg) v(hs) {storage}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def push(corner, stored):
    """SNM (V) of one push from its table, the first cell lost (0 is the
    cell under test), VG and HS settled in hold."""
    scale = holdarray.time_scale(corner["temp"])
    rows = curves.read_wrdata(corner["dir"] / f"butterfly_{stored}.txt", 3 + 2 * CELLS)
    pattern = row_pattern(stored)
    times = [row[0] for row in rows]
    differences = []
    for column in range(CELLS):
        q = [row[4 + 2 * column] for row in rows]
        qb = [row[5 + 2 * column] for row in rows]
        sign = 1 if (pattern >> column) & 1 else -1
        differences.append([sign * (b - a) for a, b in zip(q, qb)])

    # VG's drift is taken between its means over two quarters of the settling,
    # because at ss_cold the time step alone moves VG by several mV. VG must
    # also have come within the drift limit in an eighth of the settling, so
    # that the ramp stays slow against VG's own time constant. With VG at a
    # seventh of the settling (fs_hot) VG lagged the ramp and the SNM read up
    # to 8 mV high.
    points, window = timeline(corner["vdd"], stored, scale)
    settle = window[0]
    early = curves.window_mean(rows, 2, settle / 4, settle / 2)
    late = curves.window_mean(rows, 2, 3 * settle / 4, settle)
    if abs(late - early) > DRIFT_LIMIT_V:
        raise spice.SimulationError(f"VG still moved {abs(late - early) * 1e3:.1f} mV late in hold")
    settled = curves.sample(rows, settle)[2]
    arrival = curves.settling_time(rows, 2, settle, DRIFT_LIMIT_V)
    if arrival > settle / ARRIVAL_SHARE:
        raise spice.SimulationError(f"VG took {arrival:.3g} s to settle, over 1/{ARRIVAL_SHARE} "
                                    f"of the {settle:.3g} s of hold")
    loss = snm.first_loss(times, differences, settle)
    if loss is None:
        raise spice.SimulationError(f"no cell flipped under {corner['vdd'] / 2:g} V of noise")
    time, cell = loss
    noise = snm.flip_snm(points, time, window)
    return noise, cell, settled, curves.sample(rows, settle)[3]


def main():
    corner = spice.corner()
    code = trimcodes.code_for(corner["name"])
    spice.run(deck(corner, code), "butterfly", corner["dir"])
    one, cell_one, vg_one, hs = push(corner, 1)
    zero, cell_zero, vg_zero, _ = push(corner, 0)
    print(f"trim_code = {code}")
    print(f"hs_hold_v = {hs:.4g}")
    print(f"vg_hold_v = {max(vg_one, vg_zero):.4g}")
    print(f"cell_supply_v = {corner['vdd'] - max(vg_one, vg_zero):.4g}")
    print(f"snm_one_mv = {one * 1e3:.4g}")
    print(f"snm_zero_mv = {zero * 1e3:.4g}")
    # 0 when the cell under test went first, else the neighbour's column
    print(f"first_lost_one = {cell_one}")
    print(f"first_lost_zero = {cell_zero}")
    print(f"snm_mv = {snm.cell_snm(one, zero) * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"butterfly: {error}", file=sys.stderr)
        sys.exit(1)
