#!/usr/bin/env python3
# ============================================================================
# macro.py    whole-macro write, trimmed hold and read-back
# ============================================================================
"""Command bench: prints bit_errors and the hold operating point's checks."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import readback, spice, stimulus, trimcodes  # noqa: E402
from measure.holdop import floor_lines, read_floor  # noqa: E402
from measure.stimulus import Cycle, Schedule  # noqa: E402

ROWS = 16
HOLD_NS = 1000.0
GMIN = 1e-17
STEP_NS = 0.02
MAX_STEP_NS = 0.2
UPPER_LEVELS = ["netlist/critail.sp", "netlist/critail_decoder.sp", "netlist/critail_array.sp",
                "netlist/critail_column.sp"]


# ---------------------------------------------------------------- deck
def deck(corner, title, schedule, stored, hold, gmin=GMIN, analysis="tran"):
    """A run of the whole macro that starts from the DC solution seeded by STORED.

    STORED holds each row's word. In hold the low node is seeded at mid-supply,
    because VG sits hundreds of mV up and a seed at 0 V can pull the operating
    point into the other state.
    """
    vdd = corner["vdd"]
    low = 0.4 * vdd if hold else 0.0
    lines = [f"* {title}", f".include {corner['header']}", f".include {corner['netlist']}"]
    lines += [f".include {ROOT / path}" for path in UPPER_LEVELS]
    lines.append(f".option num_threads=1 gmin={gmin:g} abstol=1e-18")
    lines += stimulus.dut_lines()
    lines += schedule.sources(vdd)

    seeds = []
    for row in range(ROWS):
        for column in range(stimulus.WIDTH):
            bit = (stored[row] >> column) & 1
            seeds.append(f"v({stimulus.cell_node(row, column, 'qb')})={vdd if bit else low:.3g}")
            seeds.append(f"v({stimulus.cell_node(row, column, 'q')})={low if bit else vdd:.3g}")
    for index in range(0, len(seeds), 8):
        lines.append(".nodeset " + " ".join(seeds[index:index + 8]))

    saved = [f"v(dout{bit})" for bit in range(stimulus.WIDTH)]
    saved += [f"v({stimulus.cell_node(row, column, node)})"
              for row in range(ROWS) for column in range(stimulus.WIDTH) for node in ("q", "qb")]
    if analysis == "tran":
        stop = schedule.time_ns
        lines.append(".save " + " ".join(saved))
        lines.append(f".tran {STEP_NS}n {stop:.6g}n 0 {MAX_STEP_NS}n")
        for index, (row, time_ns) in enumerate(schedule.reads):
            for bit in range(stimulus.WIDTH):
                lines.append(f".meas tran r{index}_b{bit} find v(dout{bit}) at={time_ns:.6g}n")
        for row in range(ROWS):
            for column in range(stimulus.WIDTH):
                for node in ("q", "qb"):
                    lines.append(f".meas tran s{row}_{column}_{node} find "
                                 f"v({stimulus.cell_node(row, column, node)}) at={stop - 1:.6g}n")
    else:
        lines += [".control", "op", "print -i(vvdda)"] + floor_lines() + [".endc"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- results
def reads_of(values, schedule):
    """dout voltages of every read, keyed by read index."""
    measured = {}
    for index in range(len(schedule.reads)):
        names = [f"r{index}_b{bit}" for bit in range(stimulus.WIDTH)]
        measured[index] = spice.require(values, names)
    return measured


def stored_of(values):
    """Each row's stored word at the end of a run."""
    words = []
    for row in range(ROWS):
        q = spice.require(values, [f"s{row}_{c}_q" for c in range(stimulus.WIDTH)])
        qb = spice.require(values, [f"s{row}_{c}_qb" for c in range(stimulus.WIDTH)])
        words.append(readback.stored_word(q, qb))
    return words


def read_errors(values, schedule, expected, vdd):
    measured = reads_of(values, schedule)
    wanted = {index: expected[row] for index, (row, _) in enumerate(schedule.reads)}
    return readback.count_errors(wanted, measured, vdd)


# ---------------------------------------------------------------- runs
def write_run(corner, code, name, pattern, start, interleaved):
    """Writes PATTERN over START, with reads before hold; returns errors and state."""
    schedule = Schedule(hold=0, code=code)
    if interleaved:
        for row in range(ROWS):
            schedule.cycle(Cycle("write", row, pattern[row]))
            schedule.cycle(Cycle("read", row))
    else:
        for row in range(ROWS):
            schedule.cycle(Cycle("write", row, pattern[row]))
        for row in range(ROWS):
            schedule.cycle(Cycle("read", row))
    schedule.cycle(Cycle("idle"))
    text = spice.run(deck(corner, name, schedule, start, hold=False), name, corner["dir"])
    values = spice.read_values(text)
    return read_errors(values, schedule, pattern, corner["vdd"]), stored_of(values)


def hold_schedule(code):
    schedule = Schedule(hold=1, code=code)
    schedule.wait(HOLD_NS)
    schedule.set_hold(0)
    schedule.cycle(Cycle("idle"))
    for row in range(ROWS):
        schedule.cycle(Cycle("read", row))
    schedule.cycle(Cycle("idle"))
    return schedule


def hold_run(corner, code, name, pattern, stored):
    """Holds the written state for 1 us with the clock stopped, wakes and reads."""
    schedule = hold_schedule(code)
    text = spice.run(deck(corner, name, schedule, stored, hold=True), name, corner["dir"])
    values = spice.read_values(text)
    return read_errors(values, schedule, pattern, corner["vdd"]), stored_of(values)


def gmin_check(corner, code, stored):
    """The hold operating point at gmin and gmin/10: current change and floor."""
    results = []
    for gmin in (GMIN, GMIN / 10):
        name = f"hold_op_gmin{gmin:g}"
        text = spice.run(deck(corner, name, hold_schedule(code), stored, hold=True,
                              gmin=gmin, analysis="op"), name, corner["dir"])
        values = spice.read_values(text)
        current = spice.require(values, ["-i(vvdda)"])[0]
        results.append((current, read_floor(text, gmin)))
    (current, floor), (current_tenth, _) = results
    return current, floor, 100 * abs(current_tenth - current) / abs(current)


def main():
    corner = spice.corner()
    code = trimcodes.code_for(corner["name"])
    checkerboard = [readback.checkerboard(row) for row in range(ROWS)]
    inverse = [readback.checkerboard(row, inverse=True) for row in range(ROWS)]

    # checkerboard over its inverse, every row read in the cycle after its write
    before_1, written_1 = write_run(corner, code, "write_checkerboard", checkerboard, inverse, True)
    current, floor, change = gmin_check(corner, code, written_1)
    after_1, held_1 = hold_run(corner, code, "hold_checkerboard", checkerboard, written_1)

    # inverse over the checkerboard, written back to back, then read
    before_2, written_2 = write_run(corner, code, "write_inverse", inverse, held_1, False)
    after_2, _ = hold_run(corner, code, "hold_inverse", inverse, written_2)

    print(f"trim_code = {code}")
    print(f"write_read_errors = {before_1 + before_2}")
    print(f"hold_read_errors = {after_1 + after_2}")
    print(f"hold_current_na = {current * 1e9:.6g}")
    print(f"gmin_floor_na = {floor * 1e9:.6g}")
    print(f"gmin_change_pct = {change:.4g}")
    print(f"bit_errors = {before_1 + before_2 + after_1 + after_2}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"macro: {error}", file=sys.stderr)
        sys.exit(1)
