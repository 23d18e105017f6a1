#!/usr/bin/env python3
# ============================================================================
# power.py    supply power, alternating reads and writes
# ============================================================================
"""Command bench: prints supply_mw, the average power from vdda and vdd.

The deck is benches/power.sp; this script writes the cycles and the netlist
that it includes, runs it and counts the read errors.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import readback, spice  # noqa: E402
from measure.stimulus import Cycle, Schedule  # noqa: E402
import macro  # noqa: E402

DECK = ROOT / "benches" / "power.sp"
ROWS = 16
PAIRS = 8


def words(count, seed=0xACE1):
    """Changing data: a 16-bit Galois LFSR with a fixed seed."""
    state = seed
    for _ in range(count):
        state = (state >> 1) ^ (0xB400 if state & 1 else 0)
        yield state


def main():
    corner = spice.corner()
    start = [readback.checkerboard(row) for row in range(ROWS)]
    schedule = Schedule(hold=0, code=15)
    schedule.cycle(Cycle("idle"))
    first = schedule.time_ns
    expected = {}
    for index, word in enumerate(words(PAIRS)):
        row = (5 * index + 3) % ROWS
        schedule.cycle(Cycle("write", row, word))
        schedule.cycle(Cycle("read", row))
        expected[len(schedule.reads) - 1] = word
    last = schedule.time_ns
    schedule.cycle(Cycle("idle"))

    macro.write_plain_inputs(corner, schedule, start, {"pairs_start": first, "pairs_end": last})
    values = spice.read_values(spice.run_deck(DECK, corner["dir"]))
    measured = macro.reads_of(values, schedule)
    errors = readback.count_errors(expected, measured, corner["vdd"])
    supply_a, core_a = spice.require(values, ["ivdda", "ivdd"])
    power_mw = -(supply_a + core_a) * corner["vdd"] * 1e3
    print(f"read_errors = {errors}")
    print(f"vdda_mw = {-supply_a * corner['vdd'] * 1e3:.5g}")
    print(f"vdd_mw = {-core_a * corner['vdd'] * 1e3:.5g}")
    print(f"supply_mw = {power_mw:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
