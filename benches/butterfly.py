#!/usr/bin/env python3
# ============================================================================
# butterfly.py    hold SNM of one cell in a live row
# ============================================================================
"""Command bench: Seevinck's series noise sources at the trimmed code.

The cell under test is the netlisted critail_bitcell with its cross-coupled
gates fed through two ganged noise sources; the row's tail, 15 other cells,
the hold-bias generator and the bitline periphery are the real ones. The row
settles in hold, then the noise ramps slowly against the stored 1 until the
cell flips, and on through zero against the stored 0 until it flips back,
all in one transient and so with one mismatch draw. Prints snm_mv.

A DC sweep of the noise was tried first: at gmin 1e-17 most of its points
needed gmin stepping, which throws the tracked state away.
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import readback, snm, spice, stimulus, trimcodes  # noqa: E402

CELLS = 16
# VG settles in seconds at the cold corners; the noise then ramps at vdd/200
# per second, slow against the cell's own time constant
SETTLE_S = 100.0
RAMP_S = 100.0
MAX_STEP_S = 0.5
DRIFT_LIMIT_V = 0.005
RAMP = "2n"
TAIL = ROOT / "netlist" / "critail_tail.sp"


def noisy_cell(netlist_text):
    """critail_bitcell with the gates of M1 to M4 behind the noise sources.

    M1 and M3 read QB through QBN = QB + vn, M2 and M4 read Q through
    QN = Q - vn, so a positive vn pushes a stored 0 (Q high) towards a flip
    and a negative one pushes a stored 1.
    """
    match = re.search(r"^\.subckt critail_bitcell (.*?)$(.*?)^\.ends.*?$", netlist_text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError("critail_bitcell is not in the netlist")
    ports, body = match.group(1).split(), match.group(2)
    lines = [f".subckt critail_bitcell_snm {' '.join(ports)} NZ"]
    changed = 0
    gates = {"xm1": ("qb", "QBN"), "xm3": ("qb", "QBN"), "xm2": ("q", "QN"), "xm4": ("q", "QN")}
    for line in body.strip().splitlines():
        fields = line.split()
        if fields and fields[0].lower() in gates:
            gate, noisy = gates[fields[0].lower()]
            if fields[2].lower() != gate:
                raise ValueError(f"unexpected gate net in: {line}")
            fields[2] = noisy
            changed += 1
        lines.append(" ".join(fields))
    if changed != 4:
        raise ValueError("critail_bitcell no longer has M1 to M4 on Q and QB")
    # Each noise source is a Norton pair: a current of vn/1 MOhm across
    # 1 MOhm, because a voltage source's branch current into a gate never
    # converged at abstol 1e-18.
    lines += ["bnoise1 QB QBN i=1e-6*v(NZ)", "rnoise1 QBN QB 1e6",
              "bnoise2 Q QN i=-1e-6*v(NZ)", "rnoise2 QN Q 1e6", ".ends critail_bitcell_snm"]
    return "\n".join(lines)


def timeline(vdd):
    """The noise ramp as PWL points (s, V), and the two push windows."""
    vmax = vdd / 2
    first = SETTLE_S + RAMP_S
    points = [(0.0, 0.0), (SETTLE_S, 0.0), (first, -vmax), (first + 2 * RAMP_S, vmax)]
    return points, (SETTLE_S, first), (first + RAMP_S, first + 2 * RAMP_S)


def deck(corner, code):
    vdd = corner["vdd"]
    pattern = readback.checkerboard(0) | 1
    points, _, push_zero = timeline(vdd)
    lines = ["* critail hold SNM, live row", f".include {corner['header']}",
             f".include {corner['netlist']}", f".include {TAIL}", noisy_cell(corner["netlist"].read_text()),
             ".option num_threads=1 klu method=gear gmin=1e-17 abstol=1e-18",
             # the row's operating point does not converge at gmin 1e-17, so the
             # run starts from zero and ramps the supplies and controls up
             f"vvdda vdda 0 pwl(0 0 {RAMP} {vdd})", f"vvdd vdd 0 pwl(0 0 {RAMP} {vdd})",
             "inoise 0 nz pwl(" + " ".join(f"{t:g} {v / 1e3:.6g}" for t, v in points) + ")",
             "rnoise nz 0 1e3"]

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

    lines += ["xbias code0 code1 code2 code3 hold hs vdd 0 critail_holdbias",
              "xrow pa pb wen ren holdb wwl rwl vdd 0 critail_rowdrv",
              "xtail vg hs 0 critail_tail"]
    for column in range(CELLS):
        cell = "critail_bitcell_snm" if column == 0 else "critail_bitcell"
        extra = " nz" if column == 0 else ""
        lines.append(f"xc{column} wwl rwl wbl{column} wblb{column} rbl{column} vg vdda 0"
                     f"{extra} {cell}")
        lines.append(f"xw{column} din wden wbl{column} wblb{column} vdda vdd 0 critail_wdrv")
        lines.append(f"xs{column} rbl{column} pchb le leb dout{column} vdda vdd 0 critail_sense")
        lines.append(f"cd{column} dout{column} 0 {stimulus.DOUT_LOAD_FF}f")

    # the stored state, seeded through 1 mS from each high node and ramped away
    lines.append("vseed seed 0 pwl(0 1 5n 1 7n 0)")
    for column in range(CELLS):
        node = f"xc{column}.qb" if (pattern >> column) & 1 else f"xc{column}.q"
        lines.append(f"bseed{column} {node} 0 i=1e-3*v(seed)*(v({node})-v(vdda))")

    end = points[-1][0]
    lines += [".save v(xc0.q) v(xc0.qb) v(vg)",
              f".tran 1n {end:g} 0 {MAX_STEP_S:g} uic",
              f".meas tran vg_half find v(vg) at={SETTLE_S / 2:g}",
              f".meas tran vg_settled find v(vg) at={SETTLE_S:g}",
              f".meas tran held_qb find v(xc0.qb) at={SETTLE_S:g}",
              f".meas tran held_q find v(xc0.q) at={SETTLE_S:g}",
              f".meas tran cross_one when v(xc0.qb)=v(xc0.q) td={SETTLE_S:g} cross=1",
              f".meas tran flipped_qb find v(xc0.qb) at={push_zero[0]:g}",
              f".meas tran flipped_q find v(xc0.q) at={push_zero[0]:g}",
              # the flip back is looked for inside its own push only, because a
              # cell can cross twice while it flips
              f".meas tran cross_zero when v(xc0.qb)=v(xc0.q) td={push_zero[0]:g} cross=1",
              ".end"]
    return "\n".join(lines) + "\n"


def main():
    corner = spice.corner()
    code = trimcodes.code_for(corner["name"])
    log = spice.run(deck(corner, code), "butterfly", corner["dir"])
    values = spice.read_values(log)
    half, settled, high, low = spice.require(values, ["vg_half", "vg_settled", "held_qb",
                                                      "held_q"])
    if abs(settled - half) > DRIFT_LIMIT_V:
        raise spice.SimulationError(f"VG still moved {abs(settled - half) * 1e3:.1f} mV late in hold")
    if high <= low:
        raise spice.SimulationError("the cell under test lost its stored 1 before the noise rose")
    cross_one, cross_zero, qb, q = spice.require(
        values, ["cross_one", "cross_zero", "flipped_qb", "flipped_q"])
    if qb >= q:
        raise spice.SimulationError("the cell under test does not store 0 before the second push")
    points, push_one, push_zero = timeline(corner["vdd"])
    one = snm.flip_snm(points, cross_one, push_one)
    zero = snm.flip_snm(points, cross_zero, push_zero)
    print(f"trim_code = {code}")
    print(f"vg_hold_v = {settled:.4g}")
    print(f"snm_one_mv = {one * 1e3:.4g}")
    print(f"snm_zero_mv = {zero * 1e3:.4g}")
    print(f"snm_mv = {snm.cell_snm(one, zero) * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"butterfly: {error}", file=sys.stderr)
        sys.exit(1)
