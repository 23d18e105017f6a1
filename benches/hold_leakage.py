#!/usr/bin/env python3
# ============================================================================
# hold_leakage.py    array hold leakage at the trimmed code and code 15
# ============================================================================
"""Command bench: prints ratio, trimmed_na and the ungated leakage's shares.

The array holds the checkerboard at the trimmed code and at code 15, each
entered from the written state and settled as in the macro bench. Leakage
per bit is I(vdda) over 256 once VG has settled, so it includes every device
that holds a bitline high. A cell that lost its state voids the figure.
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import holdop, readback, spice, stimulus, trimcodes  # noqa: E402
import macro  # noqa: E402

ROWS = 16
BITS = 256


def cell_devices(netlist_text):
    """(instance, model, kind) of every MOS in the netlisted bit cell."""
    match = re.search(r"^\.subckt critail_bitcell .*?^\.ends", netlist_text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError("critail_bitcell is not in the netlist")
    devices = []
    for line in match.group(0).splitlines():
        found = re.match(r"^(x\w+)\s+(?:\S+\s+){4}sky130_fd_pr__(\w+)", line, re.IGNORECASE)
        if found:
            model = found.group(2).lower()
            devices.append((found.group(1).lower(), model, "p" if model.startswith("pfet") else "n"))
    if not devices:
        raise ValueError("no MOS found in critail_bitcell")
    return devices


def array_devices(netlist_text):
    devices = []
    for instance, model, kind in cell_devices(netlist_text):
        for row in range(ROWS):
            for column in range(stimulus.WIDTH):
                path = f"xdut.xarr.xcol{column}.xbit{row}.{instance}"
                devices.append((f"m.{path}.msky130_fd_pr__{model}", kind))
    return devices


def leakage(corner, code, pattern, name, gmin=macro.GMIN, control=()):
    """Settled hold leakage per bit (A), pattern errors, values and log."""
    current, words, _, values, log = macro.settle_run(corner, code, name, pattern, gmin=gmin,
                                                      control=control)
    return current / BITS, macro.bit_difference(words, pattern), values, log


def main():
    corner = spice.corner()
    code = trimcodes.code_for(corner["name"])
    pattern = [readback.checkerboard(row) for row in range(ROWS)]
    devices = array_devices(corner["netlist"].read_text())

    trimmed, errors_trimmed, _, trimmed_log = leakage(
        corner, code, pattern, "hold_trimmed", control=holdop.floor_lines())
    ungated, errors_ungated, values, _ = leakage(
        corner, 15, pattern, "hold_ungated", control=holdop.device_lines(devices))
    tenth, errors_tenth, _, _ = leakage(corner, code, pattern, "hold_trimmed_tenth_gmin",
                                        gmin=macro.GMIN / 10)

    errors = errors_trimmed + errors_ungated + errors_tenth
    print(f"pattern_errors = {errors}")
    if errors:
        # a flipped cell leaks differently, so the figure would mean nothing
        raise spice.SimulationError(f"{errors} cells lost the checkerboard in hold")

    pmos, nmos = holdop.off_shares(values, devices, corner["vdd"])
    floor = holdop.read_floor(trimmed_log, macro.GMIN) / BITS
    print(f"trim_code = {code}")
    print(f"ungated_na = {ungated * 1e9:.6g}")
    print(f"pmos_share_pct = {100 * pmos / (ungated * BITS):.4g}")
    print(f"nmos_share_pct = {100 * nmos / (ungated * BITS):.4g}")
    print(f"gmin_floor_na = {floor * 1e9:.6g}")
    print(f"gmin_change_pct = {100 * abs(tenth - trimmed) / abs(trimmed):.4g}")
    print(f"trimmed_na = {trimmed * 1e9:.6g}")
    print(f"ratio = {ungated / trimmed:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"hold_leakage: {error}", file=sys.stderr)
        sys.exit(1)
