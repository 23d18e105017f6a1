#!/usr/bin/env python3
# ============================================================================
# butterfly.py    hold SNM of one cell in a live row
# ============================================================================
"""Command bench: Seevinck's series noise sources at the trimmed code.

The cell under test is the netlisted critail_bitcell with its cross-coupled
gates fed through two ganged noise sources; the row's tail, 15 other cells,
the hold-bias generator and the bitline periphery are the real ones. One DC
sweep runs from +vdd/2 down to -vdd/2 and one back up, so each stored state
is held by hysteresis and pushed until it flips, all in one run and so with
one mismatch draw. Prints snm_mv.
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import readback, snm, spice, stimulus, trimcodes  # noqa: E402

STEP_V = 0.002
CELLS = 16
ARRAY = ROOT / "netlist" / "critail_array.sp"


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
    for line in body.strip().splitlines():
        fields = line.split()
        if fields and fields[0].lower() in ("xm1", "xm3"):
            assert fields[2].lower() == "qb", line
            fields[2] = "QBN"
            changed += 1
        elif fields and fields[0].lower() in ("xm2", "xm4"):
            assert fields[2].lower() == "q", line
            fields[2] = "QN"
            changed += 1
        lines.append(" ".join(fields))
    if changed != 4:
        raise ValueError("critail_bitcell no longer has M1 to M4 on Q and QB")
    lines += ["enoise1 QBN QB NZ VSS 1", "enoise2 QN Q NZ VSS -1", ".ends critail_bitcell_snm"]
    return "\n".join(lines)


def row_tail():
    """The row tail exactly as the array draws it, on row 0's nets."""
    for line in ARRAY.read_text().splitlines():
        if line.lower().startswith("xmg0 "):
            fields = line.split()
            fields[1:5] = ["vg", "hs", "0", "0"]
            return " ".join(fields)
    raise ValueError("no row tail xmg0 in the array netlist")


def deck(corner, code, vmax):
    vdd = corner["vdd"]
    pattern = readback.checkerboard(0)
    lines = ["* critail hold SNM, live row", f".include {corner['header']}",
             f".include {corner['netlist']}", noisy_cell(corner["netlist"].read_text()),
             ".option num_threads=1 gmin=1e-17 abstol=1e-18",
             "vvdda vdda 0 {vdd}", "vvdd vdd 0 {vdd}", "vsweep nz 0 0"]

    # hold controls through the bench's source resistance
    levels = {"hold": 1, "pchb": 0, "wden": 0, "le": 0, "leb": 1, "din": 0,
              "pa": 0, "pb": 0, "wen": 0, "ren": 0, "holdb": 0}
    for bit in range(4):
        levels[f"code{bit}"] = (code >> bit) & 1
    for name, level in levels.items():
        lines.append(f"v{name} {name}_src 0 {level * vdd:.4g}")
        lines.append(f"r{name} {name}_src {name} {stimulus.SOURCE_OHMS}")

    lines += ["xbias code0 code1 code2 code3 hold hs vdd 0 critail_holdbias",
              "xrow pa pb wen ren holdb wwl rwl vdd 0 critail_rowdrv", row_tail()]
    for column in range(CELLS):
        cell = "critail_bitcell_snm" if column == 0 else "critail_bitcell"
        extra = " nz" if column == 0 else ""
        lines.append(f"xc{column} wwl rwl wbl{column} wblb{column} rbl{column} vg vdda 0"
                     f"{extra} {cell}")
        lines.append(f"xw{column} din wden wbl{column} wblb{column} vdda vdd 0 critail_wdrv")
        lines.append(f"xs{column} rbl{column} pchb le leb dout{column} vdda vdd 0 critail_sense")
        lines.append(f"cd{column} dout{column} 0 {stimulus.DOUT_LOAD_FF}f")
    seeds = []
    for column in range(1, CELLS):
        bit = (pattern >> column) & 1
        seeds.append(f"v(xc{column}.qb)={vdd if bit else 0:.3g} v(xc{column}.q)={0 if bit else vdd:.3g}")
    lines.append(".nodeset " + " ".join(seeds))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vsweep {vmax:.4g} {-vmax:.4g} {-STEP_V:g}",
              "wrdata sweep_down.txt v(xc0.q) v(xc0.qb)",
              f"dc vsweep {-vmax:.4g} {vmax:.4g} {STEP_V:g}",
              "wrdata sweep_up.txt v(xc0.q) v(xc0.qb)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    """(vn, q, qb) columns of a wrdata file."""
    rows = path.read_text().split("\n")
    header = rows[0].split()
    if len(header) != 3:
        raise ValueError(f"{path.name}: unexpected columns {header}")
    data = [[float(value) for value in row.split()] for row in rows[1:] if row.strip()]
    if not data or any(len(row) != 3 for row in data):
        raise ValueError(f"{path.name}: empty or ragged")
    return [row[0] for row in data], [row[1] for row in data], [row[2] for row in data]


def main():
    corner = spice.corner()
    code = trimcodes.code_for(corner["name"])
    spice.run(deck(corner, code, corner["vdd"] / 2), "butterfly", corner["dir"])

    # down from +vdd/2: a stored 1 (QB high), pushed by negative vn
    vn, q, qb = read_sweep(corner["dir"] / "sweep_down.txt")
    half = [(-v, b, a) for v, a, b in zip(vn, q, qb) if v <= 1e-9]
    one = snm.state_snm(*map(list, zip(*half)))
    one_flips = snm.flipped(*map(list, zip(*half)))

    # up from -vdd/2: a stored 0 (Q high), pushed by positive vn
    vn, q, qb = read_sweep(corner["dir"] / "sweep_up.txt")
    half = [(v, a, b) for v, a, b in zip(vn, q, qb) if v >= -1e-9]
    zero = snm.state_snm(*map(list, zip(*half)))
    zero_flips = snm.flipped(*map(list, zip(*half)))

    if not (one_flips and zero_flips):
        raise spice.SimulationError("a sweep never flipped the cell")
    print(f"trim_code = {code}")
    print(f"snm_one_mv = {one * 1e3:.4g}")
    print(f"snm_zero_mv = {zero * 1e3:.4g}")
    print(f"snm_mv = {min(one, zero) * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"butterfly: {error}", file=sys.stderr)
        sys.exit(1)
