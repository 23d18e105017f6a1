#!/usr/bin/env python3
# ============================================================================
# trim_codes.py    writes benches/trim_codes.csv from the trim sweeps
# ============================================================================
"""Runs the trim_sweep bench at every corner through the sign-off command and
writes each corner's trimmed code. A corner whose sweep fails gets no row,
so every bench at the trimmed code fails there until it has one."""
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/trim_sweep.toml"
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
TABLE = ROOT / "benches" / "trim_codes.csv"

HEADER = """\
# Hold code of each corner, written by `make trim-codes` (benches/trim_codes.py
# running benches/trim_sweep.py). The array enters hold from the written
# checkerboard at each code from 15 down and settles; the lowest code at which
# every cell still holds it, plus two, capped at 15, is kept. The model and the
# trim controller do not exist yet, so these codes come from transistors.
"""


def sweep(corner):
    """Run the sweep at CORNER; its figures are read from the run's own log."""
    subprocess.run(["signoff", "sim", CONFIG, "trim_sweep", "--corner", corner,
                    "--out", f"build/signoff/sweep_{corner}"],
                   cwd=ROOT, capture_output=True, text=True)
    return collected(corner)


def collected(corner):
    """The figures of the last sweep at CORNER, from its run folder."""
    log = ROOT / "build" / "signoff" / f"sweep_{corner}" / "spec" / "trim_sweep" / corner / "command.log"
    if not log.exists():
        return corner, None, f"no run in {log.parent}"
    figures = dict(re.findall(r"^(\w+) = ([-\d.e+]+)$", log.read_text(), re.MULTILINE))
    if "trimmed_code" not in figures:
        return corner, None, log.read_text().strip()[-300:]
    return corner, figures, ""


def main():
    # --collect writes the table from the last sweeps instead of running them
    job = collected if sys.argv[1:] == ["--collect"] else sweep
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        results = list(pool.map(job, CORNERS))
    rows = ["corner,code,lowest_retaining"]
    failed = False
    for corner, figures, why in results:
        if figures is None:
            print(f"trim_codes: {corner} has no code: {why}", file=sys.stderr)
            failed = True
            continue
        rows.append(f"{corner},{int(float(figures['trimmed_code']))},"
                    f"{int(float(figures['lowest_retaining']))}")
    TABLE.write_text(HEADER + "\n".join(rows) + "\n")
    print(TABLE.read_text())
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
