#!/usr/bin/env python3
# ============================================================================
# window_codes.py    writes benches/window_codes.csv from the trim controller
# ============================================================================
import argparse
import re
import sys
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
EDGE = re.compile(r"^edge_hs_mv = (\S+)\s*$", re.MULTILINE)
COLUMNS = "kind,corner,temp_c,code,status,lowest_retaining,edge_hs_mv,cell_supply_v"

HEADER = """\
# Window code of each corner's process, written by `make trim-codes` (benches/window_codes.py,
# which fits the hold model through benches/window_fit.toml at the corner's own supply, res
# and cap, moved to temp_c). A trim row gives the code and status that the trim controller
# (rtl/critail_trim.sv in Icarus) keeps against the model at temp_c, each code held for
# HOLD_CYCLES against the model's failure time. The lowest of those codes is the window
# code. A held row gives the window code held at temp_c, and a window row repeats it at the
# hold temperature: where the window code leaves the least supply across the cells.
# Their status says whether the model retains the code there. lowest_retaining, edge_hs_mv
# (0: code 0 retains) and cell_supply_v (vdd minus the settled VG at the row's code) are the
# model's at temp_c for a settled hold.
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
    return ",".join([kind, corner, f"{temp:g}", str(code), status,
                     "" if lowest is None else str(lowest), f"{edge:.4g}",
                     cell_supply(model, code)])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=FOLDER, help="folder of the fits and picks")
    folder = parser.parse_args().out.resolve()

    names = corners.corner_names()
    runs = trim_cases.fit_all(names, TEMPS, folder / "fits")
    models, edges = {}, {}
    for (corner, temp), run in runs.items():
        model = corners.load(run / corners.FILE)
        model.name = f"{corner} at {temp:g} C"
        models[(corner, temp)] = model
        edges[(corner, temp)] = edge_mv(run)

    keys = list(models)
    kept = dict(zip(keys, trim_pick.picks([models[key] for key in keys], folder)))

    lines = [COLUMNS]
    for corner in names:
        for temp in TEMPS:
            code, status = kept[(corner, temp)]
            lines.append(row("trim", corner, temp, code, status, models[(corner, temp)],
                             edges[(corner, temp)]))
    windows = {corner: min(kept[(corner, temp)][0] for temp in TEMPS) for corner in names}
    for corner in names:
        for temp in TEMPS:
            model = models[(corner, temp)]
            lines.append(row("held", corner, temp, windows[corner], retention(model, windows[corner]),
                             model, edges[(corner, temp)]))
    for corner in names:
        held = hold_temp({temp: models[(corner, temp)] for temp in TEMPS}, windows[corner])
        model = models[(corner, held)]
        lines.append(row("window", corner, held, windows[corner], retention(model, windows[corner]),
                         model, edges[(corner, held)]))
    TABLE.write_text(HEADER + "\n".join(lines) + "\n")
    print(TABLE.read_text())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"window_codes: {error}", file=sys.stderr)
        sys.exit(1)
