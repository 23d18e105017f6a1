#!/usr/bin/env python3
# ============================================================================
# macro.py    whole-macro write, trimmed hold and read-back
# ============================================================================
"""Command bench: prints bit_errors and the checks of the hold state."""
import os
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import readback, spice, stimulus, trimcodes  # noqa: E402
from measure.stimulus import Cycle, Schedule  # noqa: E402
import holdarray  # noqa: E402

ROWS = 16
GMIN = 1e-17
STEP_NS = 0.1
MAX_STEP_NS = 1.0
# The clock's edges and the truncation error set the steps of a write or a
# restart; the maximum step only adds points in the quiet halves of a cycle.
# A restart spends most of its time in 1 us of hold with nothing moving.
WRITE_MAX_STEP_NS = 5.0
RESTART_MAX_STEP_NS = 20.0
# VG charges from the row's leakage alone: the settling time at -40 C, run
# faster at a warmer corner by holdarray.time_scale. VG settles in about 2 s
# at -40 C; steps of seconds there fail Newton again and again, and 30 s of
# settling cost three times 10 s for a state within 0.4 mV of it.
SETTLE_NS = 10e9
SETTLE_MAX_STEP_NS = 0.75e9
HOLD_NS = 1000.0
# a hold run powers up instead of solving an operating point (see deck)
RAMP_NS = 2.0
SEED_END_NS = 7.0
# VG may move this much over the second half of the settling time
DRIFT_LIMIT_V = 0.005
# the restart's operating point must put every held node this close to its settled value
RESTART_LIMIT_V = 0.001
CELL_NODES = holdarray.CELL_NODES
RANDOM_SEED = 20240601
UPPER_LEVELS = ["netlist/critail.sp", "netlist/critail_decoder.sp", "netlist/critail_array.sp",
                "netlist/critail_column.sp", "netlist/critail_tail.sp"]


# ---------------------------------------------------------------- data patterns
def patterns(choice):
    """The two words of every row that a run writes, the second the inverse of the first.

    Pattern 0 is the checkerboard. Pattern 1 is a pseudo-random word per row
    from a fixed seed, so that rows hold different numbers of ones.
    """
    if choice == 0:
        first = [readback.checkerboard(row) for row in range(ROWS)]
    elif choice == 1:
        draw = random.Random(RANDOM_SEED)
        first = [draw.getrandbits(stimulus.WIDTH) for _ in range(ROWS)]
    else:
        raise ValueError(f"data pattern {choice} does not exist (0 or 1)")
    mask = (1 << stimulus.WIDTH) - 1
    return first, [word ^ mask for word in first]


def pattern_choice(environ=os.environ):
    """The pattern that `--at pattern=N` sets, the checkerboard without it."""
    return int(float(environ.get("SIGNOFF_PATTERN", "0")))


def run_names(choice):
    """Names of the runs of each pattern's two words."""
    return [("checkerboard", "inverse"), ("random", "random_inverse")][choice]


# ---------------------------------------------------------------- deck
# Seeds and clamps pull a node towards its value through this conductance (S)
# while their control is 1 and let go as it ramps to 0. In the right state
# they carry next to nothing.
PULL_S = 1e-3


def pull_lines(name, pulls, end_ns, ramp_ns):
    """The control source NAME and a pull for each (label, node, value) of PULLS.

    Each pull is a current PULL_S times the node's distance from VALUE (volts
    or an expression), times v(NAME), which falls from 1 to 0 over the
    RAMP_NS before END_NS.
    """
    lines = [f"v{name} {name} 0 pwl(0 1 {end_ns - ramp_ns:g}n 1 {end_ns:g}n 0)"]
    return lines + [f"b{name}{label} {node} 0 i={PULL_S:g}*v({name})*(v({node})-{value})"
                    for label, node, value in pulls]


def seed_lines(stored, power_up, flat=False):
    """Start from the state STORED holds, one word a row.

    Each cell's high node is pulled to vdda and the seed is ramped away
    before any pin moves. A .nodeset on all 512 storage nodes was tried
    instead: it costs ngspice about a second per Newton iteration, and in
    hold it converged to the metastable solution unless VG was guessed
    within a few hundred mV. With POWER_UP the supplies ramp up first and the
    seed lasts until they are up. FLAT names the cells as in a drawn column.
    """
    pulls = []
    for row in range(ROWS):
        for column in range(stimulus.WIDTH):
            node = "qb" if (stored[row] >> column) & 1 else "q"
            pulls.append((f"{row}_{column}", stimulus.cell_node(row, column, node, flat=flat),
                          "v(vdda)"))
    return pull_lines("seed", pulls, SEED_END_NS if power_up else 3.0, 2.0)


def held_nodes():
    """(label, node) of every cell's Q, QB and A and every row's VG, in the macro."""
    return [(label, f"xdut.{node}") for label, node in holdarray.held_nodes()]


def vg_node(row):
    return f"xdut.xarr.vg{row}"


# A restart's held nodes are clamped until CLAMP_END_NS. The clamps put each
# node within microvolts of its value in the operating point.
CLAMP_END_NS = 2.0


def clamp_lines(state):
    """Clamps that hold every node of STATE (label to volts) during the operating point.

    Each is a pull towards the node's value, let go over the second
    nanosecond. `.ic` held the same nodes, but ngspice clears a `.ic` node's
    matrix row by looking up every node of the circuit, which made each
    Newton iteration of the operating point about a hundred times slower.
    """
    names = dict(held_nodes())
    pulls = [(index, names[label], f"{volts:.10g}")
             for index, (label, volts) in enumerate(state.items())]
    return pull_lines("clamp", pulls, CLAMP_END_NS, 1.0)


def state_measures(prefix, at_ns, nodes=("q", "qb")):
    """Measures of every cell's NODES at AT_NS, named PREFIX{row}_{column}_{node}."""
    lines = []
    for row in range(ROWS):
        for column in range(stimulus.WIDTH):
            for node in nodes:
                lines.append(f".meas tran {prefix}{row}_{column}_{node} find "
                             f"v({stimulus.cell_node(row, column, node)}) at={at_ns:.15g}n")
    return lines


def netlist_lines(corner, drawn=False):
    """Includes of the corner's header, the sign-off's netlist and the upper levels.

    With DRAWN the sign-off's netlist holds the drawn column, which takes
    the place of netlist/critail_column.sp.
    """
    lines = [f".include {corner['header']}", f".include {corner['netlist']}"]
    return lines + [f".include {ROOT / path}" for path in UPPER_LEVELS
                    if not (drawn and path.endswith("critail_column.sp"))]


def strobe_lines(schedule):
    """DOUT of every read at its strobe, measured as r{index}_b{bit}."""
    return [f".meas tran r{index}_b{bit} find v(dout{bit}) at={time_ns:.15g}n"
            for index, (row, time_ns) in enumerate(schedule.reads)
            for bit in range(stimulus.WIDTH)]


def write_plain_inputs(corner, schedule, stored, times_ns, drawn=False, aliases=()):
    """The files that a plain macro deck includes, written into the corner's folder.

    netlist.spice holds the corner's header, the sign-off's netlist, the
    upper levels and ALIASES, lines that give inner nets names of the top
    level. cycles.spice holds tstop and TIMES_NS (name to ns) as parameters,
    the pins' sources at the corner's vdd, the seeds of the words STORED
    holds and the strobes of DOUT.
    """
    folder = corner["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "netlist.spice").write_text("\n".join(
        ["* written by its bench: the netlist of this run"] + netlist_lines(corner, drawn)
        + list(aliases)) + "\n")
    times = {"tstop": schedule.time_ns, **times_ns}
    params = " ".join(f"{name}={value:.15g}n" for name, value in times.items())
    (folder / "cycles.spice").write_text("\n".join(
        ["* written by its bench: the cycles of this run", f".param {params}"]
        + schedule.sources(corner["vdd"]) + seed_lines(stored, False, drawn)
        + strobe_lines(schedule)) + "\n")


def deck(corner, title, schedule, stored=None, hold=False, gmin=GMIN, probes=(), measures=(),
         control=(), power_up=False, state=None, max_step_ns=None, bypass=False):
    """A transient of the whole macro over SCHEDULE.

    It starts from the words STORED holds, seeded, or from the node voltages
    of STATE, clamped while the operating point is solved. Reads are
    measured as r{index}_b{bit} and the state at the end as
    s{row}_{column}_{node}. A run with HOLD settles hold, so it takes the
    tiny gmin and abstol that hold currents need, and long steps. BYPASS
    turns on ngspice's device bypass.
    """
    vdd = corner["vdd"]
    lines = [f"* {title}"] + netlist_lines(corner)
    # KLU halves the time of a run of the whole macro
    if hold:
        # gear, because trapezoidal steps of a second ring in the supply current
        lines.append(f".option num_threads=1 klu method=gear gmin={gmin:g} abstol=1e-18")
    elif state is not None:
        # The operating point under the clamps: at KLU's default pivot
        # tolerance it took 220 Newton iterations, at pivrel 0.1 with gmin
        # steps of a factor 100 (noopiter) 95, in 4 s at tt.
        lines.append(".option num_threads=1 klu pivrel=0.1 noopiter gminfactor=100")
    else:
        lines.append(".option num_threads=1 klu")
    # Bypass reuses a device's last evaluation while its terminals stay within
    # the tolerances. Most of the array sits still in a write, which took
    # three quarters of the time on the same time points. A restart is run
    # without it, because bypass moved its hold drift from 0.45 to 0.71 mV.
    if bypass:
        lines[-1] += " bypass=1"
    lines += stimulus.dut_lines()
    lines += schedule.sources(vdd, RAMP_NS if power_up else None)
    if state is not None:
        lines += clamp_lines(state)
    else:
        lines += seed_lines(stored, power_up)
    if power_up:
        lines = [line for line in lines if not line.startswith(("vvdda ", "vvdd "))]
        lines += [f"vvdda vdda 0 pwl(0 0 {RAMP_NS:g}n {vdd})",
                  f"vvdd vdd 0 pwl(0 0 {RAMP_NS:g}n {vdd})"]

    stop = schedule.time_ns
    saved = [f"v(dout{bit})" for bit in range(stimulus.WIDTH)] + ["i(vvdda)"] + list(probes)
    saved += [f"v({stimulus.cell_node(row, column, node)})"
              for row in range(ROWS) for column in range(stimulus.WIDTH) for node in ("q", "qb")]
    lines.append(".save " + " ".join(dict.fromkeys(saved)))
    if max_step_ns is None:
        max_step_ns = SETTLE_MAX_STEP_NS if hold else RESTART_MAX_STEP_NS if state else MAX_STEP_NS
    start = " uic" if power_up else ""
    lines.append(f".tran {STEP_NS}n {stop:.15g}n 0 {max_step_ns:g}n{start}")
    lines += strobe_lines(schedule)
    lines += state_measures("s", stop - 1)
    lines += list(measures)
    if control:
        # In batch mode ngspice runs the analysis once more after a control
        # block unless the block quits, which doubled the time of such a run.
        lines += [".control", "run"] + list(control) + ["quit", ".endc"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- hold entry
OP_FAILED = "operating point could not be simulated"
# Corners where no operating point of the whole macro converges at gmin 1e-17,
# so that every hold run powers up from zero (run_hold). Trying the operating
# point first cost 2 minutes a run there.
POWER_UP_CORNERS = ("ss_cold",)
# hold runs of this process that had to power up, printed by the benches
POWER_UPS = [0]


def run_hold(corner, name, build):
    """Run the deck that BUILD(power_up) writes, from an operating point if one converges.

    At ss_cold no operating point of the whole macro converges at gmin 1e-17
    (gmin and source stepping both fail, in the decoder's stacks), while a
    transient does. There the run starts from zero instead and ramps the
    supplies and pins up while the seed holds the state. Starting that way
    everywhere failed at ff_hot and sf_cold, with 'timestep too small' at
    the hold edge.
    """
    if corner["name"] not in POWER_UP_CORNERS:
        try:
            return spice.run(build(False), name, corner["dir"]), 0
        except spice.SimulationError:
            log = (corner["dir"] / f"{name}.log").read_text()
            if OP_FAILED not in log:
                raise
    return spice.run(build(True), name, corner["dir"]), 1


def enter_hold(schedule, scale=1.0):
    """Raise hold with the clock stopped and let VG settle; returns the settled time.

    The state at the end of the settling time is the DC hold solution reached
    from the written state, as the trim's own hold at each code reaches it.
    SCALE is the corner's factor on the settling time.
    """
    # the array settles for a cycle after the seed before hold rises; a hold
    # edge 8 ns after the seed ended gave "timestep too small" at sf_cold
    schedule.wait(SEED_END_NS + 13.0)
    schedule.set_hold(1)
    schedule.wait(SETTLE_NS * scale)
    return schedule.time_ns


def settle_measures(settled_ns):
    """Held nodes and VG drift of the settled hold state.

    The macro's supply current in hold is not measured here. hold_leakage
    measures the array's, summed over the devices on vdda.
    """
    lines = state_measures("h", settled_ns, CELL_NODES)
    for row in range(ROWS):
        for name, at in (("vghalf", settled_ns / 2), ("vgend", settled_ns)):
            lines.append(f".meas tran {name}{row} find v({vg_node(row)}) at={at:.15g}n")
    return lines


def probes_for_hold():
    """VG of every row and every cell's read node A."""
    probes = [f"v({vg_node(row)})" for row in range(ROWS)]
    probes += [f"v({stimulus.cell_node(row, column, 'a')})"
               for row in range(ROWS) for column in range(stimulus.WIDTH)]
    return probes


def settled(values, strict=True):
    """Stored words and VG drift (V) of a settled hold state.

    With STRICT a VG that still moves fails the run, because its figures
    would not be those of the hold state.
    """
    words = stored_of(values, "h")
    drift = max(abs(a - b) for a, b in zip(
        spice.require(values, [f"vghalf{row}" for row in range(ROWS)]),
        spice.require(values, [f"vgend{row}" for row in range(ROWS)])))
    if strict and drift > DRIFT_LIMIT_V:
        raise spice.SimulationError(f"VG still moved {drift * 1e3:.1f} mV late in hold")
    return words, drift


def settled_state(values):
    """Volts of every held node at the end of a settling run, by the labels of held_nodes."""
    labels = [label for label, _ in held_nodes()]
    names = [f"vgend{label[2:]}" if label.startswith("vg") else f"h{label}" for label in labels]
    return dict(zip(labels, spice.require(values, names)))


# ---------------------------------------------------------------- restart
def restart_measures(hold_ns):
    """Each held node at the operating point, as o{label}, and its range over the hold."""
    lines = []
    for label, node in held_nodes():
        lines.append(f".meas tran o{label} find v({node}) at=0")
        for name, kind in (("hi", "max"), ("lo", "min")):
            lines.append(f".meas tran {name}{label} {kind} v({node}) from=0 to={hold_ns:.15g}n")
    return lines


def restart_error(values, state):
    """Worst distance (V) of a held node at the restart's operating point from STATE."""
    labels = list(state)
    start = spice.require(values, [f"o{label}" for label in labels])
    return max(abs(volts - state[label]) for label, volts in zip(labels, start))


def hold_drift(values, state):
    """Worst move (V) of a held node over the hold, from its value at the operating point."""
    labels = list(state)
    start = spice.require(values, [f"o{label}" for label in labels])
    high = spice.require(values, [f"hi{label}" for label in labels])
    low = spice.require(values, [f"lo{label}" for label in labels])
    return max(max(top - volts, volts - bottom) for volts, top, bottom in zip(start, high, low))


# ---------------------------------------------------------------- results
def reads_of(values, schedule):
    """dout voltages of every read, keyed by read index."""
    measured = {}
    for index in range(len(schedule.reads)):
        names = [f"r{index}_b{bit}" for bit in range(stimulus.WIDTH)]
        measured[index] = spice.require(values, names)
    return measured


def stored_of(values, prefix="s"):
    """Each row's stored word from the measures named PREFIX{row}_{column}_{node}."""
    words = []
    for row in range(ROWS):
        q = spice.require(values, [f"{prefix}{row}_{c}_q" for c in range(stimulus.WIDTH)])
        qb = spice.require(values, [f"{prefix}{row}_{c}_qb" for c in range(stimulus.WIDTH)])
        words.append(readback.stored_word(q, qb))
    return words


def read_errors(values, schedule, expected, vdd):
    measured = reads_of(values, schedule)
    wanted = {index: expected[row] for index, (row, _) in enumerate(schedule.reads)}
    return readback.count_errors(wanted, measured, vdd)


def bit_difference(words, others):
    return sum(bin(a ^ b).count("1") for a, b in zip(words, others))


# ---------------------------------------------------------------- runs
def write_run(corner, code, name, pattern, start, read_each):
    """Writes PATTERN over START; returns read errors and the state at the end.

    With READ_EACH every row is read in the cycle after its write. Otherwise
    the rows are written back to back and not read before hold.
    """
    schedule = Schedule(hold=0, code=code)
    for row in range(ROWS):
        schedule.cycle(Cycle("write", row, pattern[row]))
        if read_each:
            schedule.cycle(Cycle("read", row))
    schedule.cycle(Cycle("idle"))
    text = spice.run(deck(corner, name, schedule, start, max_step_ns=WRITE_MAX_STEP_NS, bypass=True),
                     name, corner["dir"])
    values = spice.read_values(text)
    return read_errors(values, schedule, pattern, corner["vdd"]), stored_of(values)


def settle_run(corner, code, name, stored, gmin=GMIN, control=(), strict=True):
    """Hold entry alone; returns words, drift, values and log."""
    scale = holdarray.time_scale(corner["temp"])
    schedule = Schedule(hold=0, code=code)
    settled_ns = enter_hold(schedule, scale)
    schedule.wait(1.0)
    log, started = run_hold(corner, name, lambda power_up: deck(
        corner, name, schedule, stored, hold=True, gmin=gmin, probes=probes_for_hold(),
        measures=settle_measures(settled_ns), control=control, power_up=power_up,
        max_step_ns=SETTLE_MAX_STEP_NS * scale))
    POWER_UPS[0] += started
    values = spice.read_values(log)
    return settled(values, strict) + (values, log)


def restart_run(corner, code, name, pattern, state):
    """From the settled STATE: 1 us more in hold with the clock stopped, wake, read every row.

    The run starts in hold at the corner's ordinary tolerances, with every
    held node clamped to its settled value while the rest of the macro is
    solved. Returns read errors, the end state, the restart error and the
    hold drift (V).
    """
    schedule = Schedule(hold=1, code=code)
    schedule.wait(HOLD_NS)
    schedule.set_hold(0)
    schedule.cycle(Cycle("idle"))
    for row in range(ROWS):
        schedule.cycle(Cycle("read", row))
    schedule.cycle(Cycle("idle"))
    probes = ["v(hold)"] + [f"v({node})" for _, node in held_nodes()]
    wave = ["v(hold)", f"v({vg_node(0)})", f"v({stimulus.cell_node(0, 0, 'q')})",
            f"v({stimulus.cell_node(0, 0, 'qb')})", f"v({stimulus.cell_node(0, 0, 'a')})", "v(dout0)"]
    text = spice.run(deck(corner, name, schedule, state=state, probes=probes,
                          measures=restart_measures(HOLD_NS),
                          control=[f"write {name}.raw {' '.join(wave)}"]), name, corner["dir"])
    values = spice.read_values(text)
    error = restart_error(values, state)
    if error > RESTART_LIMIT_V:
        raise spice.SimulationError(f"{name}: the operating point left a held node "
                                    f"{error * 1e3:.3g} mV from its settled value")
    errors = read_errors(values, schedule, pattern, corner["vdd"])
    return errors, stored_of(values), error, hold_drift(values, state)


def main():
    corner = spice.corner()
    code = trimcodes.code_for(corner["name"])
    choice = pattern_choice()
    first, second = patterns(choice)
    one, two = run_names(choice)

    def chain(name, pattern, start, read_each):
        """Write PATTERN over START, settle hold, restart and read every row."""
        errors, written = write_run(corner, code, f"write_{name}", pattern, start, read_each)
        in_hold, drift, values, _ = settle_run(corner, code, f"settle_{name}", written)
        after, _, error, moved = restart_run(corner, code, f"restart_{name}", pattern,
                                             settled_state(values))
        return errors, in_hold, drift, after, error, moved

    # The first pattern is written over its inverse, every row read in the
    # cycle after its write; the inverse is written over the first pattern,
    # adjacent rows back to back. The two chains share nothing, but they run
    # one after the other, because the sign-off runs six or more whole-macro
    # simulations at once and each holds 2.6 GB.
    before, in_hold, drift_1, after_1, error_1, moved_1 = chain(one, first, second, True)
    _, in_hold_2, drift_2, after_2, error_2, moved_2 = chain(two, second, first, False)

    # a cell lost in a settling run counts as read wrong even where the restart read it right
    lost_1 = bit_difference(in_hold, first)
    lost_2 = bit_difference(in_hold_2, second)
    errors = before + max(after_1, lost_1) + max(after_2, lost_2)
    print(f"trim_code = {code}")
    print(f"data_pattern = {choice}")
    print(f"write_read_errors = {before}")
    print(f"hold_state_errors = {lost_1 + lost_2}")
    print(f"hold_read_errors = {after_1 + after_2}")
    print(f"vg_drift_mv = {max(drift_1, drift_2) * 1e3:.4g}")
    print(f"restart_error_mv = {max(error_1, error_2) * 1e3:.4g}")
    print(f"hold_drift_mv = {max(moved_1, moved_2) * 1e3:.4g}")
    print(f"power_up_runs = {POWER_UPS[0]}")
    print(f"bit_errors = {errors}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"macro: {error}", file=sys.stderr)
        sys.exit(1)
