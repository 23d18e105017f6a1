# ============================================================================
# blocks.py    block runs that the hold model is fitted from
# ============================================================================
"""Decks of single blocks in hold, run at the sign-off command's corner.

Every run holds the hold currents at femtoamps where they are, so it sets
gmin 1e-17 and abstol 1e-18 as the array benches do. Device currents are
split into channel and junction parts from ngspice's own device quantities
(measure/supply.py gives the relations), which the balance at VG needs.

BSIM4 adds gmin times the junction voltage to every junction current it
reports (ibd, ibs). At -40 C that is as large as a cell's own current, so
the cell, tail and periphery runs take it out of their currents again and
send it where it would have flowed without gmin.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

from measure import holdop, snm, spice, supply  # noqa: E402

TAIL = ROOT / "netlist" / "critail_tail.sp"
GMIN = 1e-17
ABSTOL = 1e-18
# the junction voltage is vbs at the source and vbs - vds at the drain
PARAMS = supply.PARAMS + ("vbs",)
# nets of the periphery run that vdda feeds: its own and the held bitlines
PERIPHERY_VDDA_NETS = ("vdda", "wbl", "wblb", "rbl")
# a branch current this many times gmin is resolved and must match the device sum
BRANCH_RESOLVED_GMIN = 1e3
BRANCH_AGREEMENT = 0.05
# Gmin stepping at a point of the cell sweep restarts the cells, which then
# land in the metastable state, so the sweep goes without it and with more
# Newton iterations a point.
SWEEP_OPTIONS = ".option itl2=400 gminsteps=0"
VG_STEP = 0.005
# a stored state counts as held while its storage nodes stay this far apart
HELD_V = 0.05
SEGMENT_V = 0.1
CODES = range(16)
# noise ramp of the SNM run, slow against the cell's own time constant
SNM_SETTLE_S = 10.0
SNM_RAMP_S = 300.0
SNM_MAX_STEP_S = 2.5
SNM_SUPPLIES = (0.2, 0.3, 0.45, 0.6, 0.9, 1.2)
CAP_FREQUENCY = 1e3
CAP_POINTS = 8


# ---------------------------------------------------------------- reading
def read_table(path):
    """{vector name: array} of a wrdata file written with wr_vecnames and wr_singlescale."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2:
        raise spice.SimulationError(f"{path}: no data")
    names = [name.lower() for name in lines[0].split()]
    try:
        rows = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise spice.SimulationError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise spice.SimulationError(f"{path}: {len(names)} names for rows of another width")
    if not np.all(np.isfinite(rows)):
        raise spice.SimulationError(f"{path}: a value is not finite")
    return {name: rows[:, column] for column, name in enumerate(names)}


def subckts(corner):
    texts = [corner["netlist"].read_text(), TAIL.read_text()]
    return supply.read_subckts(texts)


def devices(line, corner):
    """(vector, kind, nodes) of every MOS below the instance LINE."""
    return supply.flatten([line], subckts(corner))


def device_vectors(found):
    return [f"@{vector}[{param}]" for vector, _, _ in found for param in PARAMS]


def _params(table, vector, names):
    try:
        return {name: table[f"@{vector}[{name}]".lower()] for name in names}
    except KeyError as missing:
        raise spice.SimulationError(f"no {missing} in the block run's table") from None


def split(table, vector, kind, terminal, gmin=None):
    """Channel and junction current into TERMINAL ('d' or 's') of one device, arrays in A.

    The junction part holds everything that flows to the bulk there: the
    junction diode, GIDL or GISL, and impact ionisation. With GMIN, the run's
    gmin, the current that BSIM4 adds across the junction is taken out of it.
    """
    p = _params(table, vector, supply.PARAMS)
    for gate in ("igs", "igd", "igb"):
        if np.any(p[gate] != 0.0):
            raise spice.SimulationError(f"{vector} carries a gate current")
    t = 1.0 if kind == "n" else -1.0
    m = np.where(p["vds"] >= 0, 1.0, -1.0)
    if terminal == "d":
        channel = t * m * p["id"]
        junction = t * (-p["ibd"] + p["igidl"] + np.where(m > 0, p["isub"], 0.0))
    else:
        channel = -t * m * p["id"]
        junction = t * (-p["ibs"] + p["igisl"] + np.where(m < 0, p["isub"], 0.0))
    if gmin is not None:
        junction = junction - gmin_share(table, vector, kind, terminal, gmin)
    return channel, junction


def gmin_share(table, vector, kind, terminal, gmin):
    """Current (A) that gmin alone carries from TERMINAL into the bulk.

    ibd and ibs carry gmin times vbd and vbs in the sense of the device
    type, so the share into the terminal is gmin times its voltage above
    the bulk, whichever the type.
    """
    p = _params(table, vector, ("vbs", "vds"))
    t = 1.0 if kind == "n" else -1.0
    bulk_to_terminal = p["vbs"] - p["vds"] if terminal == "d" else p["vbs"]
    return -t * gmin * bulk_to_terminal


def into(table, found, nets, gmin=None):
    """Channel and junction current that NETS deliver into the devices FOUND.

    With GMIN the junction part is the physical one (split).
    """
    channel = junction = 0.0
    for vector, kind, nodes in found:
        for terminal, node in zip("dgsb", nodes):
            if node not in nets:
                continue
            if terminal in "ds":
                c, j = split(table, vector, kind, terminal, gmin)
                channel, junction = channel + c, junction + j
            elif terminal == "b":
                d = split(table, vector, kind, "d", gmin)
                s = split(table, vector, kind, "s", gmin)
                junction = junction - (d[0] + d[1] + s[0] + s[1])
    return channel, junction


def delivered(table, found, groups, gmin=None):
    """Current that the nets of GROUPS deliver into the devices FOUND, in A.

    GROUPS maps each net to a mask (or a bool) of the points at which it
    belongs to the group. A device with both channel terminals inside the
    group adds its junctions only: its channel current enters and leaves
    at the same value, so an on device's current on paper cancels. With
    GMIN the junction parts are physical (split).
    """
    total = 0.0
    for vector, kind, nodes in found:
        d = sum(split(table, vector, kind, "d", gmin))
        s = sum(split(table, vector, kind, "s", gmin))
        for terminal, node in zip("dgsb", nodes):
            if node not in groups:
                continue
            current = {"d": d, "s": s, "g": 0.0, "b": -(d + s)}[terminal]
            total = total + np.where(groups[node], current, 0.0)
    return total


def agree(device_sum, branch, gmin, what):
    """Fail where a source's branch current resolves a current that DEVICE_SUM misses.

    See unbalanced() for the limits of a branch current.
    """
    device_sum, branch = np.broadcast_arrays(device_sum, branch)
    resolved = np.abs(branch) >= BRANCH_RESOLVED_GMIN * gmin
    apart = np.abs(device_sum - branch) > BRANCH_AGREEMENT * np.abs(branch)
    if np.any(resolved & apart):
        worst = np.max(np.where(resolved, np.abs(device_sum - branch) / np.abs(branch), 0.0))
        raise spice.SimulationError(f"{what}: the device sum and the branch current differ "
                                    f"by {100 * worst:.3g}%")


def inner_nodes(found, outer):
    """Nodes of the devices FOUND that are not among the nets OUTER or ground."""
    return sorted({node for _, _, nodes in found for node in nodes} - set(outer) - {"0"})


def header(corner, temp):
    lines = [f".include {corner['header']}", f".include {corner['netlist']}"]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    return lines


def options(gmin=GMIN):
    return f".option num_threads=1 gmin={gmin:g} abstol={ABSTOL:g}"


def run(corner, name, lines, fallback_ok=False):
    """Run a deck of LINES in the corner's folder and return its log."""
    text = "\n".join([f"* critail model block run: {name}"] + lines + [".end"]) + "\n"
    return spice.run(text, name, corner["dir"], fallback_ok)


# ---------------------------------------------------------------- cells
def cells(corner, temp=None, vdd=None, gmin=GMIN, raw=False):
    """One cell storing 1 and one storing 0, VG swept from 0 to vdda.

    The bitlines sit at vdda and both wordlines at 0, as in hold. Returns
    {'vg': array, 1: {...}, 0: {...}} where each state holds 'into_vg' (the
    channel current that the cell sends into VG), 'junction_vg' (the current
    that its VG diffusions pass to the substrate), 'supply' (the current
    drawn from vdda and the bitlines) and 'held' (the state still stands).
    The sweep runs at GMIN, whose junction current is taken out unless RAW.

    The currents are summed over the devices. Each inner node belongs to
    the rail that it sits nearer to, VG or vdda, because an on device holds
    it there (the low storage node through its pull-down, node A through M8
    or its own leakage, the high storage node through its pull-up). The
    rail's current is then what the devices draw across the edge of that
    group, and an on device inside it, whose current on paper is nanoamps
    off with a few microvolts of convergence error across it, drops out.
    gmin's current on an inner node's junctions would otherwise have gone
    to that rail, so taking it out of the junctions sends it there.
    """
    name = f"model_cells_{_tag(temp, vdd, gmin)}"
    vdd = vdd or corner["vdd"]
    found, inner, saves = {}, {}, {}
    for state in (1, 0):
        outer = ("wl", f"bl{state}", f"vg{state}", f"vdda{state}")
        found[state] = devices(f"x{state} wl wl bl{state} bl{state} bl{state} vg{state} "
                               f"vdda{state} 0 critail_bitcell", corner)
        inner[state] = inner_nodes(found[state], outer)
        saves[state] = ([f"v({node})" for node in inner[state]]
                        + [f"i(vvg{state})", f"i(vvdda{state})", f"i(vbl{state})"]
                        + device_vectors(found[state]))
    # a stored 1 has QB high; every other inner node starts at VG
    high = {1: "x1.qb", 0: "x0.q"}
    nodesets = [f"v({node})=" + (f"{vdd:g}" if node == high[state] else "{vg_start}")
                for state in (1, 0) for node in inner[state]]
    lines = header(corner, temp) + [
        options(gmin), SWEEP_OPTIONS, ".param vg_start=0", "vwl wl 0 0",
        *[f"vvg{state} vg{state} 0 0" for state in (1, 0)],
        *[f"vvdda{state} vdda{state} 0 {vdd:g}" for state in (1, 0)],
        *[f"vbl{state} bl{state} 0 {vdd:g}" for state in (1, 0)],
        "x1 wl wl bl1 bl1 bl1 vg1 vdda1 0 critail_bitcell",
        "x0 wl wl bl0 bl0 bl0 vg0 vdda0 0 critail_bitcell",
        ".nodeset " + " ".join(nodesets),
        ".control", "set wr_vecnames", "set wr_singlescale"]
    # The sweep goes in segments, each starting from the nodesets, because at
    # -40 C one long sweep carried a cell into its other state at a VG far
    # from any loss and kept it there. Each cell has its own VG source, so
    # that the source carries that cell alone. The nodesets follow the start
    # of each segment, so that its first point converges without source
    # stepping: ngspice keeps gmin on every node's diagonal after source
    # stepping, which added about 2.5e-16 A to a cell's branch currents at
    # gmin 1e-17.
    starts = np.round(np.arange(0.0, vdd, SEGMENT_V), 6)
    for state in (1, 0):
        for index, start in enumerate(starts):
            stop = vdd if index == len(starts) - 1 else start + SEGMENT_V - VG_STEP
            lines += [f"alterparam vg_start={start:g}", "reset",
                      "save " + " ".join(saves[state]),
                      f"dc vvg{state} {start:g} {stop:g} {VG_STEP:g}",
                      f"wrdata {name}_{state}_{index}.txt " + " ".join(saves[state])]
    lines += ["quit", ".endc"]
    # An odd point needs ngspice's transient fallback, which can land on the
    # metastable state; such a point is dropped.
    run(corner, name, lines, fallback_ok=True)
    result = {}
    for state in (1, 0):
        parts = [read_table(corner["dir"] / f"{name}_{state}_{index}.txt")
                 for index in range(len(starts))]
        table = {key: np.concatenate([part[key] for part in parts]) for key in parts[0]}
        groups = grouped(table, inner[state], state, vdd)
        table, held = dropped(table, state, unbalanced(table, found[state], groups, state, gmin))
        groups = grouped(table, inner[state], state, vdd)
        result["vg"] = table["v-sweep"]

        physical = None if raw else gmin
        _, junction_vg = into(table, found[state], {f"vg{state}"}, physical)
        into_vg = junction_vg - delivered(table, found[state], groups["vg"], physical)
        drawn = delivered(table, found[state], groups["vdda"], physical)
        result[state] = {"into_vg": into_vg, "junction_vg": junction_vg,
                         "supply": drawn, "held": held}
    return result


def grouped(table, inner, state, vdd):
    """The nets of one cell's rails, VG and vdda, each with its inner nodes.

    Returns {'vg': groups, 'vdda': groups} for delivered(); an inner node
    joins the rail that it sits nearer to at each point.
    """
    vg = table["v-sweep"]
    every = np.ones(len(vg), dtype=bool)
    groups = {"vg": {f"vg{state}": every},
              "vdda": {f"vdda{state}": every, f"bl{state}": every}}
    for node in inner:
        level = table[f"v({node})"]
        near_vg = np.abs(level - vg) < np.abs(vdd - level)
        groups["vg"][node], groups["vdda"][node] = near_vg, ~near_vg
    return groups


def unbalanced(table, found, groups, state, gmin):
    """Points of one cell's sweep whose device currents miss its sources' branch currents.

    A source's branch current carries rounding of about 1e-17 A from the
    large conductances of the devices' series resistances, and after source
    stepping ngspice leaves gmin on the diagonal of every node, which adds
    gmin times every node voltage. Where the branch current is large,
    though, the devices must draw it, and a point where they do not is no
    DC solution (the transient fallback leaves such points).
    """
    branches = {"vg": -table[f"i(vvg{state})"],
                "vdda": -(table[f"i(vvdda{state})"] + table[f"i(vbl{state})"])}
    missed = np.zeros(len(table["v-sweep"]), dtype=bool)
    for rail, branch in branches.items():
        device_sum = delivered(table, found, groups[rail])
        resolved = np.abs(branch) >= BRANCH_RESOLVED_GMIN * gmin
        missed |= resolved & (np.abs(device_sum - branch) > BRANCH_AGREEMENT * np.abs(branch))
    return missed


def dropped(table, state, unbalanced_points):
    """TABLE with the points where ngspice lost the state by mistake mended, and the held mask.

    A cell that really loses its state never gets it back at a higher VG,
    and every segment of the sweep starts afresh, so a point that lost the
    state before the last point that holds it is a failed solution. So is a
    held point whose VG current is ten times both its neighbours', and one
    of UNBALANCED_POINTS. Each failed point is interpolated from the good
    ones; beyond the last good held point the state is lost.
    """
    high, low = ("qb", "q") if state else ("q", "qb")
    held = (table[f"v(x{state}.{high})"] - table[f"v(x{state}.{low})"]) > HELD_V
    good = held & ~unbalanced_points
    if not good[0]:
        raise spice.SimulationError(f"the cell storing {state} does not hold it with VG at 0")
    end = int(np.nonzero(good)[0][-1]) + 1
    bad = np.zeros(len(held), dtype=bool)
    bad[:end] = ~good[:end]
    drawn = np.abs(table[f"i(vvg{state})"])
    for i in range(1, end - 1):
        if held[i] and drawn[i] > 10 * max(drawn[i - 1], drawn[i + 1]):
            bad[i] = True
    if bad.sum() > end // 5:
        raise spice.SimulationError(f"{bad.sum()} of {end} points of the cell sweep failed")
    sweep = table["v-sweep"]
    for name, values in table.items():
        if name != "v-sweep" and bad.any():
            values[bad] = np.interp(sweep[bad], sweep[~bad], values[~bad])
    return table, np.arange(len(held)) < end


# ---------------------------------------------------------------- tail
def tail_sweeps(corner, name, sweeps, temp=None, gmin=GMIN, raw=False):
    """The row tail alone, with VG and HS from sources, for each of SWEEPS.

    A sweep is (alter lines, dc line). Returns a list of (sweep values,
    channel current, junction current) into its drain, one per sweep, where
    the junction part holds GIDL, which HS moves, and not gmin's current
    unless RAW. Both come from the device, whose terminals the sources hold.
    """
    found = devices("xmg vg hs 0 critail_tail", corner)
    saves = ["i(vvg)"] + device_vectors(found)
    lines = header(corner, temp) + [
        f".include {TAIL}", options(gmin), "vvg vg 0 0", "vhs hs 0 0", "xmg vg hs 0 critail_tail",
        ".control", "set wr_vecnames", "set wr_singlescale", "save " + " ".join(saves)]
    for index, (alters, sweep) in enumerate(sweeps):
        lines += list(alters) + [sweep, f"wrdata {name}_{index}.txt " + " ".join(saves)]
    lines += ["quit", ".endc"]
    run(corner, name, lines)
    results = []
    for index in range(len(sweeps)):
        table = read_table(corner["dir"] / f"{name}_{index}.txt")
        agree(sum(into(table, found, {"vg"})), -table["i(vvg)"], gmin, f"{name}: VG of the tail")
        channel, junction = into(table, found, {"vg"}, None if raw else gmin)
        results.append((table["v-sweep"], channel, junction))
    return results


def tail(corner, hs_values, temp=None, vdd=None, gmin=GMIN, raw=False):
    """The row tail's drain current against VG at each HS of HS_VALUES.

    Returns {'vg': array, 'channel': [array per HS], 'junction': [array per HS]}.
    """
    name = f"model_tail_{_tag(temp, vdd, gmin)}"
    vdd = vdd or corner["vdd"]
    sweeps = [([f"alter vhs dc = {hs:.6g}"], f"dc vvg 0 {vdd:g} {VG_STEP:g}") for hs in hs_values]
    results = tail_sweeps(corner, name, sweeps, temp, gmin, raw)
    return {"vg": results[0][0], "channel": [r[1] for r in results],
            "junction": [r[2] for r in results]}


# ---------------------------------------------------------------- generator
def generator(corner, temp=None, vdd=None):
    """HS (V) of the hold-bias generator at every code, with HOLD high."""
    name_tag = _tag(temp, vdd)
    vdd = vdd or corner["vdd"]
    name = f"model_bias_{name_tag}"
    lines = header(corner, temp) + [
        options(), f"vvdd vdd 0 {vdd:g}", f"vhold hold 0 {vdd:g}",
        *[f"vcode{bit} code{bit} 0 0" for bit in range(4)],
        "xbias code0 code1 code2 code3 hold hs vdd 0 critail_holdbias",
        ".control"]
    for code in CODES:
        lines += [f"alter vcode{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(4)]
        lines += ["op", f"print v(hs) > {name}_{code}.txt"]
    lines += ["quit", ".endc"]
    run(corner, name, lines)
    values = []
    for code in CODES:
        text = (corner["dir"] / f"{name}_{code}.txt").read_text()
        found = spice.read_values(text)
        if "v(hs)" not in found:
            raise spice.SimulationError(f"{name}: no HS at code {code}")
        values.append(found["v(hs)"])
    return np.array(values)


# ---------------------------------------------------------------- periphery
def periphery(corner, temp=None, vdd=None, gmin=GMIN, raw=False):
    """Current that one column's bitline periphery draws from vdda in hold (A).

    The write driver and the sense stage hold their bitlines at vdda by
    themselves, with no cells on them; the cells' own bitline currents are
    counted with the cells. The current is summed over the devices on vdda
    and the bitlines, as the cells' is, and gmin's current on their
    junctions is taken out unless RAW.
    """
    name = f"model_periphery_{_tag(temp, vdd, gmin)}"
    vdd = vdd or corner["vdd"]
    parts = ["xw 0 0 wbl wblb vdda vdd 0 critail_wdrv",
             "xs rbl 0 0 leb dout vdda vdd 0 critail_sense"]
    found = supply.flatten(parts, subckts(corner))
    on_vdda = [device for device in found if set(device[2]) & set(PERIPHERY_VDDA_NETS)]
    fed = {net: True for net in PERIPHERY_VDDA_NETS}
    lines = header(corner, temp) + [
        options(gmin), f"vvdda vdda 0 {vdd:g}", f"vvdd vdd 0 {vdd:g}", f"vleb leb 0 {vdd:g}",
        *parts, "cdout dout 0 10f",
        ".control", "op", "print i(vvdda)",
        *holdop.device_lines([(vector, kind) for vector, kind, _ in on_vdda], PARAMS),
        "quit", ".endc"]
    values = spice.read_values(run(corner, name, lines))
    branch = -spice.require(values, ["i(vvdda)"])[0]
    agree(delivered(values, on_vdda, fed), branch, gmin, f"{name}: vdda")
    return float(delivered(values, on_vdda, fed, None if raw else gmin))


# ---------------------------------------------------------------- capacitance
def capacitance(corner, vg_values, temp=None, vdd=None):
    """Capacitance at VG (F) of a cell storing 1, one storing 0 and the tail.

    Each is driven alone by a source of 1 V AC at CAP_FREQUENCY on top of
    each VG of VG_VALUES, with HS at 0. Returns {1: array, 0: array, 'tail': array}.
    """
    name_tag = _tag(temp, vdd)
    vdd = vdd or corner["vdd"]
    name = f"model_cap_{name_tag}"
    # a capacitance is not a hold current, so this run keeps ngspice's own
    # gmin, with which its operating point converges at -40 C
    lines = header(corner, temp) + [
        f".include {TAIL}", ".option num_threads=1",
        f"vvdda vdda 0 {vdd:g}", f"vbl bl 0 {vdd:g}", "vwl wl 0 0",
        "vvg1 vg1 0 dc 0 ac 1", "vvg0 vg0 0 dc 0 ac 1", "vvgt vgt 0 dc 0 ac 1",
        "x1 wl wl bl bl bl vg1 vdda 0 critail_bitcell",
        "x0 wl wl bl bl bl vg0 vdda 0 critail_bitcell",
        "xmg vgt 0 0 critail_tail",
        f".nodeset v(x1.q)=0 v(x1.qb)={vdd:g} v(x0.q)={vdd:g} v(x0.qb)=0",
        ".control", "set wr_vecnames", "set wr_singlescale"]
    for index, vg in enumerate(vg_values):
        lines += [f"alter vvg1 dc = {vg:.6g}", f"alter vvg0 dc = {vg:.6g}",
                  f"alter vvgt dc = {vg:.6g}",
                  f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
                  f"let c1_{index} = -imag(i(vvg1))/(2*pi*{CAP_FREQUENCY:g})",
                  f"let c0_{index} = -imag(i(vvg0))/(2*pi*{CAP_FREQUENCY:g})",
                  f"let ct_{index} = -imag(i(vvgt))/(2*pi*{CAP_FREQUENCY:g})",
                  f"print c1_{index} c0_{index} ct_{index}"]
    lines += ["quit", ".endc"]
    values = spice.read_values(run(corner, name, lines))
    result = {}
    for key, label in ((1, "c1"), (0, "c0"), ("tail", "ct")):
        result[key] = np.array(spice.require(values, [f"{label}_{i}" for i in range(len(vg_values))]))
        if np.any(result[key] <= 0):
            raise spice.SimulationError(f"{name}: a capacitance at VG is not positive")
    return result


# ---------------------------------------------------------------- hold SNM
def snm_curve(corner, supplies=SNM_SUPPLIES, temp=None, vdd=None):
    """Nominal hold SNM (V) of a cell against the supply across it, vdda - VG.

    Seevinck's series noise sources (the butterfly bench's noisy cell) push
    each stored state of a cell whose VG is held by a source, slowly enough
    that the cell follows. Returns (supplies, SNM of the weaker state); a
    supply at which a state does not stand at all gives 0.
    """
    import butterfly  # noqa: E402  (bench module with the noisy cell)

    name_tag = _tag(temp, vdd)
    vdd = vdd or corner["vdd"]
    name = f"model_snm_{name_tag}"
    supplies = [s for s in supplies if s < vdd]
    vmax = 0.3 * vdd
    end = SNM_SETTLE_S + SNM_RAMP_S
    ramp = {1: [(0.0, 0.0), (SNM_SETTLE_S, 0.0), (end, -vmax)],
            0: [(0.0, 0.0), (SNM_SETTLE_S, 0.0), (end, vmax)]}
    lines = header(corner, temp) + [
        butterfly.noisy_cell(corner["netlist"].read_text()),
        ".option num_threads=1 klu method=gear gmin=1e-17 abstol=1e-18",
        f"vvdda vdda 0 pwl(0 0 2n {vdd:g})", f"vbl bl 0 pwl(0 0 2n {vdd:g})", "vwl wl 0 0",
        "vseed seed 0 pwl(0 1 5n 1 7n 0)"]
    for state in (1, 0):
        points = " ".join(f"{t:g} {v / 1e3:.6g}" for t, v in ramp[state])
        lines += [f"inz{state} 0 nz{state} pwl({points})", f"rnz{state} nz{state} 0 1e3"]
    storage = []
    for index, cell_supply in enumerate(supplies):
        # VG behind 1 kOhm as a Norton pair: a voltage source here stopped the
        # transient with 'timestep too small' on its branch current
        lines.append(f"ivg{index} 0 vg{index} pwl(0 0 2n {(vdd - cell_supply) / 1e3:.6g})")
        lines.append(f"rvg{index} vg{index} 0 1e3")
        for state in (1, 0):
            cell = f"x{state}_{index}"
            lines.append(f"{cell} wl wl bl bl bl vg{index} vdda 0 nz{state} critail_bitcell_snm")
            high = f"{cell}.qb" if state else f"{cell}.q"
            lines.append(f"bseed{state}_{index} {high} 0 i=1e-3*v(seed)*(v({high})-v(vdda))")
            storage.append((state, index, f"v({cell}.q)", f"v({cell}.qb)"))
    vectors = [v for _, _, q, qb in storage for v in (q, qb)]
    lines += [f".tran 1n {end:g} 0 {SNM_MAX_STEP_S:g} uic", ".control", "set wr_vecnames",
              "set wr_singlescale", "run", f"wrdata {name}.txt " + " ".join(vectors),
              "quit", ".endc"]
    run(corner, name, lines)
    table = read_table(corner["dir"] / f"{name}.txt")
    times = table["time"]
    margins = {}
    for state, index, q, qb in storage:
        difference = table[qb.lower()] - table[q.lower()]
        if not state:
            difference = -difference
        at_start = np.interp(SNM_SETTLE_S, times, difference)
        if at_start <= HELD_V:
            margin = 0.0
        else:
            loss = snm.first_loss(list(times), [list(difference)], SNM_SETTLE_S)
            if loss is None:
                raise spice.SimulationError(f"{name}: no flip under {vmax:g} V of noise")
            margin = snm.flip_snm(ramp[state], loss[0], (SNM_SETTLE_S, end))
        margins[(state, index)] = margin
    weaker = [min(margins[(1, i)], margins[(0, i)]) for i in range(len(supplies))]
    return np.array(supplies), np.array(weaker)


def _tag(temp, vdd, gmin=GMIN):
    parts = []
    if temp is not None:
        parts.append(f"t{temp:g}".replace("-", "m"))
    if vdd is not None:
        parts.append(f"v{vdd:g}".replace(".", "p"))
    if gmin != GMIN:
        parts.append(f"g{gmin:.0e}".replace("-", "m"))
    return "_".join(parts) or "corner"


# ---------------------------------------------------------------- retention edge
def tail_at(corner, vg, temp=None, vdd=None, gmin=GMIN):
    """The tail's drain current against HS, with VG held at VG.

    Returns (hs array, channel array, junction array); the retention edge in
    HS is where this equals what the cells send in at the VG that loses them.
    """
    name = f"model_tail_edge_{_tag(temp, vdd, gmin)}"
    vdd = vdd or corner["vdd"]
    sweep = ([f"alter vvg dc = {vg:.6g}"], f"dc vhs 0 {vdd / 2:g} {VG_STEP / 5:g}")
    return tail_sweeps(corner, name, [sweep], temp, gmin)[0]
