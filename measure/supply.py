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

from measure import holdop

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


def flatten(lines, subckts, prefix="", nets=None):
    """(vector, kind, nodes) of every kit MOS below the instance LINES.

    VECTOR is the device's ngspice name, KIND 'n' or 'p' and NODES its drain,
    gate, source and bulk by their names at the level of LINES, as ngspice
    names them (an inner net gets its instance path).
    """
    nets = nets or {}
    found = []
    for line in lines:
        # nodes and model come before the first parameter, whose value may
        # be a quoted expression with spaces
        fields = re.sub(r"'[^']*'", "", line).split()
        fields = fields[:next((i for i, f in enumerate(fields) if "=" in f), len(fields))]
        instance, model = fields[0].lower(), fields[-1].lower()
        nodes = [node.lower() for node in fields[1:-1]]
        nodes = [nets.get(node, node if node == "0" else prefix + node) for node in nodes]
        path = prefix + instance
        kit = re.match(r"sky130_fd_pr__([np])fet_\w+$", model)
        if kit:
            if len(nodes) != 4:
                raise ValueError(f"{path}: a MOS needs four nodes")
            found.append((f"m.{path}.m{model}", kit.group(1), nodes))
            continue
        if model not in subckts:
            raise ValueError(f"{path}: subcircuit {model} is not in the netlists")
        ports, body = subckts[model]
        if len(ports) != len(nodes):
            raise ValueError(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
        found += flatten(body, subckts, path + ".", dict(zip(ports, nodes)))
    return found


def mos_on(net, devices):
    """(vector, kind, terminals) of the DEVICES (from flatten) with terminals on NET."""
    on_net = []
    for vector, kind, nodes in devices:
        terminals = "".join(t for t, node in zip(PORT_ORDER, nodes) if node == net)
        if terminals:
            on_net.append((vector, kind, terminals))
    return on_net


def print_lines(devices):
    """.control lines that print every parameter that static_current reads."""
    return holdop.device_lines([(vector, kind) for vector, kind, _ in devices], PARAMS)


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
