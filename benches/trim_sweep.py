#!/usr/bin/env python3
# ============================================================================
# trim_sweep.py    hold retention of the array at each code
# ============================================================================
"""Command bench: the macro's settled hold state at every code.

Codes are tried from 15 downwards, each entering hold from the written
checkerboard, and a code retains when every cell still holds it once VG has
settled. Prints lowest_retaining and trimmed_code (the lowest retaining code
plus two, capped at 15), which `make trim-codes` collects into
benches/trim_codes.csv.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import readback, spice, trim  # noqa: E402
import macro  # noqa: E402

ROWS = 16


def retains(corner, code, pattern):
    """Whether the settled hold state at CODE still holds PATTERN, and its current.

    A code whose VG still moves at the end of the settling time counts as
    failing, which errs towards a higher code and less gating.
    """
    current, words, drift, _, _ = macro.settle_run(corner, code, f"sweep_code{code}", pattern,
                                                   strict=False)
    if drift > macro.DRIFT_LIMIT_V:
        print(f"code{code}_drift_mv = {drift * 1e3:.4g}")
    return words == pattern and drift <= macro.DRIFT_LIMIT_V, current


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
