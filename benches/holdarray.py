# ============================================================================
# holdarray.py    the array in hold, for the hold benches
# ============================================================================
"""Deck of the array with its tails and bitline periphery in hold.

The array holds a written pattern with every wordline off, both write
bitlines and RBL held at vdda, and HS from the hold-bias generator at a code
or from the bench. No operating point of the array converges at gmin 1e-17,
so a run starts from zero and ramps the supplies and controls up while a
seed holds the written state, and VG then settles in a Gear transient.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import stimulus, supply  # noqa: E402

ROWS = 16
COLUMNS = 16
GMIN = 1e-17
MAX_STEP_S = 5.0
RAMP_S = 2e-9
SEED_S = 10e-9
UPPER_LEVELS = ["netlist/critail_array.sp", "netlist/critail_column.sp", "netlist/critail_tail.sp"]

# ---------------------------------------------------------------- hold timing
# VG charges from the row's leakage alone. At code 2 it settles in up to 2 s
# at -40 C (ss_cold), 17 ms at 25 C (tt) and 1.4 ms at 105 C (fs_hot), so
# the slowest row doubles its speed about every 14 K. The hold benches size
# their timelines at -40 C and run them faster by time_scale at a warmer
# corner, doubling every 15 K so that the slowest process keeps its margin.
COLD_C = -40.0
DOUBLING_K = 15.0


CELL_NODES = ("q", "qb", "a")


def time_scale(temp):
    """Factor on a hold timeline sized at -40 C, for a corner at TEMP (C)."""
    return 2.0 ** (-max(temp - COLD_C, 0.0) / DOUBLING_K)


def cell(row, column, node):
    return f"xarr.xcol{column}.xbit{row}.{node}"


def held_nodes():
    """(label, node) of every cell's Q, QB and A and every row's VG."""
    nodes = [(f"{row}_{column}_{name}", cell(row, column, name))
             for row in range(ROWS) for column in range(COLUMNS) for name in CELL_NODES]
    return nodes + [(f"vg{row}", f"xarr.vg{row}") for row in range(ROWS)]


def array_line():
    """Instance line of the array."""
    wwl = " ".join(f"wwl{row}" for row in range(ROWS))
    rwl = " ".join(f"rwl{row}" for row in range(ROWS))
    din = " ".join(f"din{column}" for column in range(COLUMNS))
    dout = " ".join(f"dout{column}" for column in range(COLUMNS))
    return f"xarr {wwl} {rwl} hs {din} {dout} wden pchb le leb vdda vdd 0 critail_array"


def devices(corner, upper_levels=None):
    """(vector, kind, nodes) of every MOS of the array, or of a row cut, from flatten."""
    texts = [corner["netlist"].read_text()]
    texts += [(ROOT / p).read_text() for p in (upper_levels or UPPER_LEVELS)]
    return supply.flatten([array_line()], supply.read_subckts(texts))


def ties(code):
    """Level of every driven pin in hold: wordlines off, precharge on, latch shut.

    With CODE the generator is in place and its code and hold pins are driven too.
    """
    levels = {f"wwl{row}": 0 for row in range(ROWS)}
    levels.update({f"rwl{row}": 0 for row in range(ROWS)})
    levels.update({f"din{column}": 0 for column in range(COLUMNS)})
    levels.update({"wden": 0, "pchb": 0, "le": 0, "leb": 1})
    if code is not None:
        levels["hold"] = 1
        levels.update({f"code{bit}": (code >> bit) & 1 for bit in range(4)})
    return levels


def row_cut(row, folder):
    """The array's own netlists cut down to ROW, written into FOLDER.

    Every column keeps its cell of ROW and its sense stage, and the array
    keeps its columns, write drivers and the tail of ROW, wired as the
    netlists wire them. Returns the paths to include in place of
    UPPER_LEVELS. In hold the rows share only lines that the periphery
    holds, so one row stands for every row of a uniform pattern.
    """
    keep = {"critail_column": (f"xbit{row} ", "xsense"),
            "critail_array": ("xcol", "xwdrv", f"xmg{row} ")}
    paths = []
    for level in UPPER_LEVELS:
        text = (ROOT / level).read_text()
        name = Path(level).stem
        if name in keep:
            # instance lines are one line each, continuation lines come from ports only
            lines = []
            for line in text.splitlines():
                lowered = line.lower() + " "
                if lowered.startswith("x") and not lowered.startswith(keep[name]):
                    continue
                lines.append(line)
            text = "\n".join(lines) + "\n"
        path = Path(folder) / f"{name}_row{row}.sp"
        path.write_text(text)
        paths.append(path)
    return paths


def deck(corner, pattern, code=None, hs_points=None, end_s=100.0, gmin=GMIN, saves=(),
         measures=(), control=(), rows=range(ROWS), upper_levels=None, abstol=1e-18,
         reltol=None, max_step_s=MAX_STEP_S):
    """Transient of the array in hold to END_S seconds.

    HS comes from the generator at CODE, or from the bench as a PWL of
    (seconds, fraction of vdd) HS_POINTS. The node `lost` counts the cells
    of ROWS that no longer hold PATTERN. UPPER_LEVELS replaces the array's
    netlists, for a row cut. RELTOL, when given, replaces ngspice's own.
    MEASURES are lines that follow the analysis, measures and the sources
    that they read.
    """
    if (code is None) == (hs_points is None):
        raise ValueError("HS needs exactly one of a code and a bench waveform")
    vdd = corner["vdd"]
    ohms = stimulus.SOURCE_OHMS
    lines = ["* critail array in hold", f".include {corner['header']}",
             f".include {corner['netlist']}"]
    lines += [f".include {ROOT / p}" for p in (upper_levels or UPPER_LEVELS)]
    lines.append(f".option num_threads=1 klu method=gear gmin={gmin:g} abstol={abstol:g}"
                 + (f" reltol={reltol:g}" if reltol else ""))
    def ramp(value):
        return f"pwl(0 0 {RAMP_S:g} {value:.6g})"

    lines += [f"vvdda vdda 0 {ramp(vdd)}", f"vvdd vdd 0 {ramp(vdd)}"]

    # pins through the source resistance, as Norton sources for the reason
    # that measure/stimulus.py gives
    for name, level in ties(code).items():
        if level:
            lines.append(f"i{name} 0 {name} {ramp(level * vdd / ohms)}")
        lines.append(f"r{name} {name} 0 {ohms}")
    if code is not None:
        lines.append("xbias code0 code1 code2 code3 hold hs vdd 0 critail_holdbias")
    else:
        points = [(0.0, 0.0)] + [(max(t, RAMP_S), f) for t, f in hs_points]
        lines.append("ihs 0 hs pwl(" + " ".join(f"{t:.9g} {f * vdd / ohms:.6g}" for t, f in points) + ")")
        lines.append(f"rhs hs 0 {ohms}")

    lines.append(array_line())
    lines += [f"cdout{column} dout{column} 0 {stimulus.DOUT_LOAD_FF}f" for column in range(COLUMNS)]

    # written state, seeded through 1 mS from each high node and ramped away
    lines.append(f"vseed seed 0 pwl(0 1 {SEED_S * 0.7:g} 1 {SEED_S:g} 0)")
    lost = []
    for row in rows:
        for column in range(COLUMNS):
            high, low = ("qb", "q") if (pattern[row] >> column) & 1 else ("q", "qb")
            high, low = cell(row, column, high), cell(row, column, low)
            lines.append(f"bseed{row}_{column} {high} 0 "
                         f"i=1e-3*v(seed)*(v({high})-v(vdda))")
            lost.append(f"(v({low})>v({high}))")
    lines.append("blost lost 0 v=" + "+".join(lost[:8]))
    for start in range(8, len(lost), 8):
        lines[-1] += "\n+ +" + "+".join(lost[start:start + 8])
    lines.append("rlost lost 0 1meg")

    vgs = " ".join(f"v(xarr.vg{row})" for row in rows)
    lines.append(f".save v(hs) i(vvdda) i(vvdd) v(lost) {vgs} " + " ".join(saves))
    lines.append(f".tran 1n {end_s:g} 0 {max_step_s:g} uic")
    lines += list(measures)
    if control:
        # without quit, batch mode runs the analysis again after the block
        lines += [".control", "run"] + list(control) + ["quit", ".endc"]
    lines.append(".end")
    return "\n".join(lines) + "\n"
