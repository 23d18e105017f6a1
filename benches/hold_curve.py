#!/usr/bin/env python3
# ============================================================================
# hold_curve.py    array hold state against a continuous HS
# ============================================================================
"""Command bench, outside CI: VG, supply current and lost bits against HS.

The array with its tails and bitline periphery holds the checkerboard while
HS steps down a staircase from the bench, each stair long enough for VG to
settle, as the trim steps the code down. HS comes from the bench here, not
from the generator, so that the taps can be placed from the curve.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import curves, readback, spice  # noqa: E402
import holdarray  # noqa: E402

ROWS = holdarray.ROWS
COLUMNS = holdarray.COLUMNS
STAIR_S = 100.0
SAMPLE_BEFORE_S = 1.2 * holdarray.MAX_STEP_S
# HS from 0.25 vdd down to 0 in steps of vdd/400
TOP_FRACTION = 0.25
STEPS = 100


def fractions():
    """HS as fractions of vdd, one a stair, from the top down to 0."""
    return [TOP_FRACTION * (STEPS - k) / STEPS for k in range(STEPS + 1)]


def staircase(steps):
    """(seconds, fraction) points of HS, each stair STAIR_S long."""
    points = [(0.0, steps[0])]
    for index, fraction in enumerate(steps[1:], start=1):
        start = index * STAIR_S
        points += [(start, steps[index - 1]), (start + 1e-3, fraction)]
    return points


def main():
    corner = spice.corner()
    pattern = [readback.checkerboard(row) for row in range(ROWS)]
    steps = fractions()
    vgs = " ".join(f"v(xarr.vg{row})" for row in range(ROWS))
    text = holdarray.deck(corner, pattern, hs_points=staircase(steps), end_s=len(steps) * STAIR_S,
                          control=[f"wrdata hold_curve.txt v(hs) i(vvdda) i(vvdd) v(lost) {vgs}"])
    spice.run(text, "hold_curve", corner["dir"])
    table = curves.read_wrdata(corner["dir"] / "hold_curve.txt", 4 + ROWS)
    points = curves.stair_ends(table, STAIR_S, len(steps), SAMPLE_BEFORE_S)
    edge = None
    for index, (fraction, row) in enumerate(zip(steps, points)):
        hs, idda, idd, lost = row[1:5]
        vg = row[5:]
        drift = curves.stair_drift(table, STAIR_S, index, 5, SAMPLE_BEFORE_S)
        print(f"hs{index}_v = {hs:.6g}")
        print(f"vg{index}_v = {max(vg):.6g}")
        print(f"vg{index}_spread_mv = {(max(vg) - min(vg)) * 1e3:.4g}")
        print(f"vg{index}_drift_mv = {drift * 1e3:.4g}")
        print(f"ivdda{index}_pa_per_bit = {-idda / (ROWS * COLUMNS) * 1e12:.6g}")
        print(f"ivdd{index}_pa = {-idd * 1e12:.6g}")
        print(f"lost{index} = {lost:.3g}")
        if lost > 0.5 and edge is None:
            edge = index
    if edge is None:
        print("edge_hs_v = 0")
    else:
        # the edge lies between the last retaining stair and the first losing one
        print(f"edge_hs_v = {points[edge - 1][1] if edge else points[0][1]:.6g}")
    print(f"stairs = {len(steps)}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"hold_curve: {error}", file=sys.stderr)
        sys.exit(1)
