#!/usr/bin/env python3
# ============================================================================
# window_codes.py    writes benches/window_codes.csv from the trim controller
# ============================================================================
import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "trim_logic"))

import trim_cases  # noqa: E402
import trim_pick  # noqa: E402
from model import corners  # noqa: E402

TABLE = ROOT / "benches" / "window_codes.csv"
FOLDER = ROOT / "build" / "window_codes"
# trim temperatures, which also locate the highest edge
TEMPS = (-40.0, 0.0, 25.0, 50.0, 75.0, 105.0)
# ends of the supply range, where a trim can also run
SUPPLIES = (1.62, 1.98)
EDGE = re.compile(r"^edge_hs_mv = (\S+)\s*$", re.MULTILINE)
COLUMNS = "kind,corner,temp_c,vdd_v,code,status,lowest_retaining,edge_hs_mv,cell_supply_v"
FIT_WORKERS = 4

HEADER = """\
# Window code of each corner's process, written by `make trim-codes` (benches/window_codes.py,
# which fits the hold model through benches/window_fit.toml with the corner's res and cap,
# moved to temp_c and vdd_v). A trim row gives the code and status that the trim controller
# (rtl/critail_trim.sv in Icarus) keeps against the model at temp_c and vdd_v, each code held
# for HOLD_CYCLES against the model's failure time; trims run at the corner's own supply and
# at both ends of the supply range. The lowest of those codes is the window code. A held row
# gives the window code held at temp_c and the corner's own supply, and a window row repeats
# it at the hold temperature: where the window code leaves the least supply across the cells.
# Their status says whether the model retains the code there. lowest_retaining, edge_hs_mv
# (0: code 0 retains) and cell_supply_v (vdd minus the settled VG at the row's code) are the
# model's at temp_c and vdd_v for a settled hold.
"""


# ---------------------------------------------------------------- fits
def edge_mv(run):
    """The retention edge (mV of HS) that the fit in RUN printed."""
    log = run / "command.log"
    found = EDGE.findall(log.read_text()) if log.exists() else []
    if len(found) != 1:
        raise RuntimeError(f"{log}: the fit printed edge_hs_mv {len(found)} times")
    return float(found[0])


def hold_temp(models, code):
    """The temperature at which CODE leaves the least supply across the cells.

    The hold SNM follows that supply, so this is where a held code is
    weakest, which need not be where the edge is highest. A temperature at
    which the code loses the data comes first; ties go to the hotter one.
    """
    def left(temp):
        vg = models[temp].settled_vg(code)
        return -1.0 if vg is None else models[temp].vdd - vg

    return min(sorted(models, reverse=True), key=left)


# ---------------------------------------------------------------- table
def cell_supply(model, code):
    vg = model.settled_vg(code)
    return "" if vg is None else f"{model.vdd - vg:.3f}"


def retention(model, code):
    return "retains" if model.settled_vg(code) is not None else "lost"


def row(kind, corner, temp, code, status, model, edge):
    lowest = model.lowest_retaining()
    return ",".join([kind, corner, f"{temp:g}", f"{model.vdd:g}", str(code), status,
                     "" if lowest is None else str(lowest), f"{edge:.4g}",
                     cell_supply(model, code)])


def own_supplies():
    """Each locked corner's supply (V), from the limits."""
    with open(corners.LIMITS, "rb") as handle:
        return {corner["name"]: float(corner["vdd"]) for corner in tomllib.load(handle)["corner"]}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=FOLDER, help="folder of the fits and picks")
    folder = parser.parse_args().out.resolve()

    names = corners.corner_names()
    own = own_supplies()
    supplies = {corner: sorted({own[corner], *SUPPLIES}) for corner in names}
    jobs = [(corner, vdd) for corner in names for vdd in supplies[corner]]
    runs = trim_cases.fit_all(jobs, TEMPS, folder / "fits", workers=FIT_WORKERS)
    models, edges = {}, {}
    for (corner, temp, vdd), run in runs.items():
        model = corners.load(run / corners.FILE)
        model.name = f"{corner} at {temp:g} C and {vdd:g} V"
        models[(corner, temp, vdd)] = model
        edges[(corner, temp, vdd)] = edge_mv(run)

    keys = list(models)
    kept = dict(zip(keys, trim_pick.picks([models[key] for key in keys], folder)))

    lines = [COLUMNS]
    for corner in names:
        for vdd in supplies[corner]:
            for temp in TEMPS:
                key = (corner, temp, vdd)
                code, status = kept[key]
                lines.append(row("trim", corner, temp, code, status, models[key], edges[key]))
    windows = {corner: min(kept[key][0] for key in keys if key[0] == corner) for corner in names}
    for corner in names:
        for temp in TEMPS:
            key = (corner, temp, own[corner])
            lines.append(row("held", corner, temp, windows[corner],
                             retention(models[key], windows[corner]), models[key], edges[key]))
    for corner in names:
        held = hold_temp({temp: models[(corner, temp, own[corner])] for temp in TEMPS}, windows[corner])
        key = (corner, held, own[corner])
        lines.append(row("window", corner, held, windows[corner],
                         retention(models[key], windows[corner]), models[key], edges[key]))
    TABLE.write_text(HEADER + "\n".join(lines) + "\n")
    print(TABLE.read_text())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"window_codes: {error}", file=sys.stderr)
        sys.exit(1)
