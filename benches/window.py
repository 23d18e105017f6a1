#!/usr/bin/env python3
# ============================================================================
# window.py    the trim window of every corner, from the hold model
# ============================================================================
"""Runs the model_window bench at every locked corner through the sign-off
command and writes doc/window.csv: the lowest retaining code and the edge in
HS against temperature and supply, each corner's process."""
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import corners  # noqa: E402

CONFIG = "benches/model_window.toml"
TABLE = ROOT / "doc" / "window.csv"
FIGURE = re.compile(r"^edge_(hs_mv|code)_([tv])(m?[0-9p.]+) = (\S+)$", re.MULTILINE)


def run(corner):
    out = ROOT / "build" / "signoff" / f"window_{corner}"
    done = subprocess.run(["signoff", "sim", CONFIG, "model_window", "--corner", corner,
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise RuntimeError(f"model_window at {corner} failed: {' / '.join(tail)}")
    log = out / "spec" / "model_window" / corner / "command.log"
    if not log.exists():
        raise RuntimeError(f"model_window at {corner} left no log in {log.parent}")
    found = FIGURE.findall(log.read_text())
    if not found:
        raise RuntimeError(f"model_window at {corner} printed no edge: {log}")
    return corner, found


def condition(kind, text):
    value = text.replace("m", "-").replace("p", ".")
    return ("temp_c", value, "") if kind == "t" else ("vdd_v", "", value)


def main():
    with ThreadPoolExecutor(5) as pool:
        results = list(pool.map(run, corners.corner_names()))
    rows = {}
    for corner, found in results:
        for quantity, kind, at, value in found:
            _, temp, vdd = condition(kind, at)
            rows.setdefault((corner, temp, vdd), {})[quantity] = value
    lines = ["# made by: make window (benches/window.py running benches/model_window.toml)",
             "# hold model, each corner's process; temp_c alone keeps the corner's supply,",
             "# vdd_v alone its temperature; edge_hs_mv 0 means that code 0 retains",
             "corner,temp_c,vdd_v,lowest_retaining_code,edge_hs_mv"]
    for (corner, temp, vdd), values in rows.items():
        lines.append(f"{corner},{temp},{vdd},{values.get('code', '')},{values.get('hs_mv', '')}")
    TABLE.write_text("\n".join(lines) + "\n")
    print(TABLE.read_text())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError, ValueError) as error:
        print(f"window: {error}", file=sys.stderr)
        sys.exit(1)
