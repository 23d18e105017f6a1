#!/usr/bin/env python3
# ============================================================================
# trim_sweep.py    retention of the array's DC hold state per code
# ============================================================================
"""Command bench: the macro's DC hold operating point at every code.

Codes are solved from 15 downwards, each seeded with the checkerboard, and a
code retains when every cell's state matches it. Prints lowest_retaining and
trimmed_code (the lowest retaining code plus two, capped at 15), which
`make trim-codes` collects into benches/trim_codes.csv.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import readback, spice, stimulus, trim  # noqa: E402
from measure.stimulus import Schedule  # noqa: E402
import macro  # noqa: E402

ROWS = 16
# a cell retains when its stored node is this far above its partner
MARGIN_V = 0.01


def state_lines():
    lines = []
    for row in range(ROWS):
        for column in range(stimulus.WIDTH):
            for node in ("q", "qb"):
                lines.append(f"print v({stimulus.cell_node(row, column, node)})")
    return lines


def retains(corner, code, pattern):
    name = f"sweep_code{code}"
    text = macro.deck(corner, name, Schedule(hold=1, code=code), pattern, hold=True,
                      analysis="op")
    text = text.replace("print -i(vvdda)", "\n".join(["print -i(vvdda)", "print v(xdut.hs)"]
                                                      + state_lines()))
    values = spice.read_values(spice.run(text, name, corner["dir"]))
    errors = 0
    for row in range(ROWS):
        for column in range(stimulus.WIDTH):
            q, qb = spice.require(values, [f"v({stimulus.cell_node(row, column, node)})"
                                           for node in ("q", "qb")])
            bit = (pattern[row] >> column) & 1
            held = (qb - q > MARGIN_V) if bit else (q - qb > MARGIN_V)
            errors += not held
    current = spice.require(values, ["-i(vvdda)"])[0]
    return errors == 0, current


def main():
    corner = spice.corner()
    pattern = [readback.checkerboard(row) for row in range(ROWS)]
    results = {}
    # stop at the first code that fails, as the start-up search does
    for code in range(trim.TOP_CODE, -1, -1):
        held, current = retains(corner, code, pattern)
        print(f"code{code}_current_na = {current * 1e9:.6g}")
        results[code] = held
        if not held:
            break
    for code in range(trim.TOP_CODE + 1):
        results.setdefault(code, False)
    lowest = trim.lowest_retaining(results)
    chosen = trim.trimmed_code(results)
    if lowest is None:
        raise spice.SimulationError("code 15 does not retain the checkerboard")
    print(f"lowest_retaining = {lowest}")
    print(f"trimmed_code = {chosen}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"trim_sweep: {error}", file=sys.stderr)
        sys.exit(1)
