#!/usr/bin/env python3
# ============================================================================
# column_read.py    read access of the critical column
# ============================================================================
"""Command bench: prints access_ns, the read-zero margin and VG of the reads.

The deck is benches/column_read.sp; this script writes the cycles and the
netlist that it includes, runs it, reads the sense stage's trip point from a
DC sweep and counts the read errors. Where the sign-off netlist holds the
drawn column (its extraction, flat), that replaces netlist/critail_column.sp
in all 16 columns, and the cells' nets and column 15's are named flat.
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import spice  # noqa: E402
from measure.stimulus import PERIOD_NS, Cycle, Schedule  # noqa: E402
import macro  # noqa: E402

DECK = ROOT / "benches" / "column_read.sp"
TRIP_DECK = ROOT / "benches" / "sense_trip.sp"
ROW = 15
ZERO_ROW = 14
COLUMN = 15
SENSE = ROOT / "build" / "cells" / "critail_sense.spice"


def drawn_column(netlist_text):
    return re.search(r"^\.subckt\s+critail_column\s", netlist_text,
                     re.IGNORECASE | re.MULTILINE) is not None


def column_net(net, drawn):
    """A net inside the critical column, hierarchical or flat."""
    prefix = f"xdut.xarr.xcol{COLUMN}"
    if net == "rbl":
        return f"{prefix}.rbl"
    return f"{prefix}.xsense_{net}" if drawn else f"{prefix}.xsense.{net}"


def trip_point(corner):
    """RBL at which the skewed inverter's output crosses vdd/2, from benches/sense_trip.sp."""
    (corner["dir"] / "sense_netlist.spice").write_text("\n".join([
        "* written by benches/column_read.py: the netlist of this run",
        f".include {corner['header']}", f".include {SENSE}", ""]))
    values = spice.read_values(spice.run_deck(TRIP_DECK, corner["dir"]))
    return spice.require(values, ["trip"])[0]


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    drawn = drawn_column(corner["netlist"].read_text())
    stored = [0] * 16
    stored[ROW] = 0xFFFF
    stored[ZERO_ROW] = 0xFFFF & ~(1 << COLUMN)

    schedule = Schedule(hold=0, code=15, start=Cycle("read", ROW))
    schedule.cycle(Cycle("read", ROW))
    second = schedule.time_ns
    schedule.cycle(Cycle("read", ROW))
    zero = schedule.time_ns
    schedule.cycle(Cycle("read", ZERO_ROW))
    schedule.cycle(Cycle("idle"))
    # the measured reads start where the clock falls, half a period into the cycle
    times = {"second_fall": second + PERIOD_NS / 2, "zero_fall": zero + PERIOD_NS / 2}
    aliases = [f"ecrit_rbl crit_rbl 0 {column_net('rbl', drawn)} 0 1",
               f"ecrit_sense_out crit_sense_out 0 {column_net('sense_out', drawn)} 0 1"]
    macro.write_plain_inputs(corner, schedule, stored, times, drawn, aliases)
    values = spice.read_values(spice.run_deck(DECK, corner["dir"]))
    access, vg, rbl_min, vg_zero = spice.require(values, ["access", "vg_max", "rbl_zero_min",
                                                          "vg_zero_max"])
    errors = macro.read_errors(values, schedule, stored, vdd)
    trip = trip_point(corner)
    print(f"read_errors = {errors}")
    print(f"vg_access_v = {vg:.4g}")
    print(f"vg_read_zero_v = {vg_zero:.4g}")
    print(f"rbl_zero_min_v = {rbl_min:.4g}")
    print(f"sense_trip_v = {trip:.4g}")
    print(f"read_zero_margin_mv = {(rbl_min - trip) * 1e3:.4g}")
    print(f"access_ns = {access * 1e9:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"column_read: {error}", file=sys.stderr)
        sys.exit(1)
