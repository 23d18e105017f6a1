# ============================================================================
# holdop.py    device currents and gmin floor of a hold operating point
# ============================================================================
"""Reads device quantities after an op.

BSIM4 adds gmin across each junction, so a hold current below gmin times the
sum of junction voltages is an artefact of the simulator.
"""


def floor_lines():
    """.control line that prints vbs and vds of every MOS after an op."""
    return ["show m : vbs : vds"]


def show_blocks(text, params):
    """Column lists of PARAMS from each block of a `show m` table.

    ngspice cuts device names in that table short, so blocks are read by
    position only.
    """
    blocks = []
    current = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "device":
            current = {"width": len(fields) - 1}
            blocks.append(current)
        elif current is not None and fields[0] in params:
            values = [float(value) for value in fields[1:]]
            if len(values) != current["width"]:
                raise ValueError(f"show output: {fields[0]} row does not match its devices")
            current[fields[0]] = values
    blocks = [block for block in blocks if len(block) > 1]
    if not blocks or any(not all(p in block for p in params) for block in blocks):
        raise ValueError("show output: no devices, or a block without every parameter")
    return blocks


def junction_volts(text):
    """Sum of |vbs| + |vbd| over every MOS in the table."""
    total = 0.0
    for block in show_blocks(text, ("vbs", "vds")):
        for source, drain in zip(block["vbs"], block["vds"]):
            total += abs(source) + abs(source - drain)
    return total


def read_floor(text, gmin):
    """The gmin floor current in amperes."""
    return gmin * junction_volts(text)


def device_lines(devices, params=("id", "vgs", "vds")):
    """print lines for PARAMS of each (vector name, kind) in DEVICES."""
    return [f"print @{name}[{param}]" for name, _ in devices for param in params]


def off_shares(values, devices, vdd):
    """Channel currents of the off devices among DEVICES, pfets and nfets apart.

    DEVICES lists (vector name, 'p' or 'n'); VALUES holds what device_lines
    printed. A MOS is off when its gate is within a third of vdd of the
    terminal that acts as its source, the lower one for an nfet and the
    higher one for a pfet. An extracted netlist names either terminal first,
    so vgs alone does not tell. ngspice prints a pfet's vgs and vds with the
    sign of its type, positive where it conducts, so one rule serves both.
    """
    pmos = nmos = 0.0
    for name, kind in devices:
        try:
            current = values[f"@{name}[id]".lower()]
            gate_source = values[f"@{name}[vgs]".lower()]
            drain_source = values[f"@{name}[vds]".lower()]
        except KeyError:
            raise ValueError(f"no operating point printed for {name}") from None
        gate_drain = gate_source - drain_source
        if max(gate_source, gate_drain) >= vdd / 3:
            continue
        if kind == "p":
            pmos += abs(current)
        else:
            nmos += abs(current)
    return pmos, nmos
