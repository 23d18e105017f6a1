#!/usr/bin/env python3
# ============================================================================
# column_read.py    read access of the critical column
# ============================================================================
"""Command bench: RWL rising 50% to sense output 50%, prints access_ns.

The whole macro runs, so the critical column sees its RWL driver, the phases
of critail_ctrl and the other 15 columns on RWL and VG. Row 15 stores all
ones, so every column discharges its RBL at once. The second of two reads is
measured, because it follows a real precharge pulse. Column 15 is taken as
the critical one, although the wordline wire is lumped until the column is
drawn.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import spice  # noqa: E402
from measure.stimulus import Cycle, Schedule  # noqa: E402
import macro  # noqa: E402

ROW = 15
COLUMN = 15


def main():
    corner = spice.corner()
    stored = [0xFFFF if row == ROW else 0 for row in range(16)]
    schedule = Schedule(hold=0, code=15, start=Cycle("read", ROW))
    schedule.cycle(Cycle("read", ROW))
    second = schedule.time_ns
    schedule.cycle(Cycle("read", ROW))
    schedule.cycle(Cycle("idle"))
    fall = second + 10
    probes = [f"v(xdut.rwl{ROW})", f"v(xdut.xarr.xcol{COLUMN}.xsense.sense_out)",
              f"v(xdut.xarr.vg{ROW})"]
    text = macro.deck(corner, "column_read", schedule, stored, hold=False, probes=probes)
    text = text.replace(".end\n", "\n".join([
        f".meas tran access trig v(xdut.rwl{ROW}) val={corner['vdd'] / 2:.4g} td={fall - 1:.6g}n rise=1"
        f" targ v(xdut.xarr.xcol{COLUMN}.xsense.sense_out) val={corner['vdd'] / 2:.4g} td={fall - 1:.6g}n rise=1",
        f".meas tran vg_max max v(xdut.xarr.vg{ROW}) from={fall:.6g}n to={fall + 10:.6g}n",
        ".end", ""]))
    values = spice.read_values(spice.run(text, "column_read", corner["dir"]))
    access, vg = spice.require(values, ["access", "vg_max"])
    reads = macro.reads_of(values, schedule)
    errors = sum(volts < corner["vdd"] / 2 for word in reads.values() for volts in word)
    print(f"read_errors = {errors}")
    print(f"vg_access_v = {vg:.4g}")
    print(f"access_ns = {access * 1e9:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"column_read: {error}", file=sys.stderr)
        sys.exit(1)
