#!/usr/bin/env python3
# ============================================================================
# trim_sweep.py    hold retention of the array at each code
# ============================================================================
"""Command bench: the array's settled hold state at each code.

Codes are tried from 15 downwards, as the start-up trim steps them, each in
a run of its own that enters hold from the written checkerboard with HS from
the generator and settles for 100 s. A code retains when every cell still
holds the pattern and VG has settled. Prints lowest_retaining and
trimmed_code (the lowest retaining code plus two, capped at 15), which
`make trim-codes` collects into benches/trim_codes.csv.

One run stepping the code down through all 16 codes was tried first. It
stopped with 'timestep too small' at a code edge at tt, and at a step of
5 s it once jumped to the collapsed state of the whole array at code 14.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import readback, spice, trim  # noqa: E402
import holdarray  # noqa: E402

ROWS = holdarray.ROWS
SETTLE_S = 100.0
# VG may move this much over the second half of the settling time
DRIFT_LIMIT_V = 0.005


def hold_state(corner, code, pattern):
    """Lost cells, highest VG (V) and VG drift (V) at CODE.

    The sweep judges retention only. The supply current is hold_leakage's
    figure, because the branch current of this transient is wrong by
    picoamps at -40 C (doc/notes/cold-supply-current.rst).
    """
    measures = [f".meas tran lost find v(lost) at={SETTLE_S:g}"]
    for row in range(ROWS):
        for label, at in (("vghalf", SETTLE_S / 2), ("vgend", SETTLE_S)):
            measures.append(f".meas tran {label}{row} find v(xarr.vg{row}) at={at:g}")
    text = holdarray.deck(corner, pattern, code=code, end_s=SETTLE_S)
    text = text.replace("\n.end\n", "\n" + "\n".join(measures) + "\n.end\n")
    values = spice.read_values(spice.run(text, f"sweep_code{code}", corner["dir"]))
    lost = spice.require(values, ["lost"])[0]
    half = spice.require(values, [f"vghalf{row}" for row in range(ROWS)])
    end = spice.require(values, [f"vgend{row}" for row in range(ROWS)])
    drift = max(abs(a - b) for a, b in zip(half, end))
    return round(lost), max(end), drift


def main():
    corner = spice.corner()
    pattern = [readback.checkerboard(row) for row in range(ROWS)]
    results = {}
    # stop at the first code that fails, as the start-up search does
    for code in range(trim.TOP_CODE, -1, -1):
        lost, vg, drift = hold_state(corner, code, pattern)
        print(f"code{code}_vg_v = {vg:.5g}")
        print(f"code{code}_vg_drift_mv = {drift * 1e3:.4g}")
        print(f"code{code}_lost = {lost}")
        # an unsettled VG counts as failing, which errs towards less gating
        results[code] = lost == 0 and drift <= DRIFT_LIMIT_V
        if not results[code]:
            break
    for code in range(trim.TOP_CODE + 1):
        results.setdefault(code, False)

    lowest = trim.lowest_retaining(results)
    if lowest is None:
        raise spice.SimulationError("code 15 does not retain the checkerboard")
    print(f"lowest_retaining = {lowest}")
    print(f"trimmed_code = {trim.trimmed_code(results)}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"trim_sweep: {error}", file=sys.stderr)
        sys.exit(1)
