# ============================================================================
# supply.py    a supply's static current as the sum of its devices' currents
# ============================================================================
"""Static current that a net delivers, summed over the MOS terminals on it.

After a transient ngspice's `print @m...[param]` gives each device's static
currents at the last time point: the channel current id (a magnitude; its
direction follows the sign of vds, which ngspice prints with the sign of the
device type), the junction currents ibd and ibs (from bulk into drain or
source, in the sense of the device type), GIDL at the drain and GISL at the
source, and the impact-ionisation current isub. With t = +1 for an nfet and
-1 for a pfet and m = +1 when vds >= 0, the currents into the terminals are

    into drain  = t (  m id - ibd + igidl) [+ t isub when m = +1]
    into source = t (- m id - ibs + igisl) [+ t isub when m = -1]
    into bulk   = - (into drain + into source)

because the kit's models carry no gate current, which is checked. These
were fitted by reading the source currents around single devices of both
types in both orientations. A net's static current is the sum over every
terminal on it, so it carries no charging current of the time step, which
the branch current of the net's source does.
"""
import re

PARAMS = ("id", "vds", "ibd", "ibs", "igidl", "igisl", "isub", "igs", "igd", "igb")
PORT_ORDER = ("d", "g", "s", "b")


def read_subckts(texts):
    """{name: (ports, [instance lines])} of every .subckt in TEXTS."""
    subckts = {}
    for text in texts:
        joined = re.sub(r"\n\+", " ", text)
        for match in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", joined,
                                 re.IGNORECASE | re.MULTILINE | re.DOTALL):
            ports = [p.lower() for p in match.group(2).split() if "=" not in p]
            body = [line.strip() for line in match.group(3).splitlines()
                    if line.strip().lower().startswith("x")]
            subckts[match.group(1).lower()] = (ports, body)
    return subckts


def mos_on(net, top_lines, subckts, prefix=""):
    """(vector, kind, terminals) of every kit MOS with a terminal on NET.

    TOP_LINES are instance lines at the level whose nets NET names; VECTOR
    is the device's ngspice name, KIND 'n' or 'p', TERMINALS the letters of
    its terminals on NET.
    """
    found = []
    for line in top_lines:
        # nodes and model come before the first parameter, whose value may
        # be a quoted expression with spaces
        fields = re.sub(r"'[^']*'", "", line).split()
        fields = fields[:next((i for i, f in enumerate(fields) if "=" in f), len(fields))]
        instance, nodes, model = fields[0].lower(), [n.lower() for n in fields[1:-1]], fields[-1].lower()
        path = prefix + instance
        kit = re.match(r"sky130_fd_pr__([np])fet_\w+$", model)
        if kit:
            if len(nodes) != 4:
                raise ValueError(f"{path}: a MOS needs four nodes")
            terminals = "".join(t for t, n in zip(PORT_ORDER, nodes) if n == net)
            if terminals:
                found.append((f"m.{path}.m{model}", kit.group(1), terminals))
            continue
        if model not in subckts:
            raise ValueError(f"{path}: subcircuit {model} is not in the netlists")
        ports, body = subckts[model]
        if len(ports) != len(nodes):
            raise ValueError(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
        # a net reaches inside only through the ports that it is wired to
        for port in {port for port, node in zip(ports, nodes) if node == net}:
            found += mos_on(port, body, subckts, path + ".")
    return _unique(found)


def _unique(found):
    merged = {}
    for vector, kind, terminals in found:
        old = merged.get(vector, (kind, ""))
        merged[vector] = (kind, "".join(sorted(set(old[1] + terminals))))
    return [(vector, kind, terminals) for vector, (kind, terminals) in merged.items()]


def print_lines(devices):
    """.control lines that print every parameter that static_current reads."""
    return [f"print @{vector}[{param}]" for vector, _, _ in devices for param in PARAMS]


def terminal_currents(values, vector, kind):
    """Static currents into drain, source, gate and bulk of one device, in A."""
    try:
        p = {param: values[f"@{vector}[{param}]".lower()] for param in PARAMS}
    except KeyError as missing:
        raise ValueError(f"no {missing} printed for {vector}") from None
    if any(p[gate] != 0.0 for gate in ("igs", "igd", "igb")):
        raise ValueError(f"{vector} carries a gate current, which the sum leaves out")
    t = 1.0 if kind == "n" else -1.0
    m = 1.0 if p["vds"] >= 0 else -1.0
    drain = t * (m * p["id"] - p["ibd"] + p["igidl"] + (p["isub"] if m > 0 else 0.0))
    source = t * (-m * p["id"] - p["ibs"] + p["igisl"] + (p["isub"] if m < 0 else 0.0))
    return {"d": drain, "s": source, "g": 0.0, "b": -(drain + source)}


def static_current(values, devices):
    """Current that the net delivers into DEVICES (from mos_on), in A."""
    total = 0.0
    for vector, kind, terminals in devices:
        currents = terminal_currents(values, vector, kind)
        total += sum(currents[t] for t in terminals)
    return total
