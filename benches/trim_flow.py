#!/usr/bin/env python3
# ============================================================================
# trim_flow.py    routes the trim controller and prints its figures
# ============================================================================
"""Command bench: prints violations, slack_slow_ns and slack_fast_ns of the
trim controller, routed by the OpenROAD flow.

violations counts the detailed router's DRC violations, the nets that break
the antenna rules, and the max slew, max capacitance and max fanout
violations at both corners. Each slack is the worst of setup and hold
(recovery and removal included) at one corner, with the SDC's derates and
parasitics extracted from the routed layout."""
import json
import math
import os
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.command import run_logged  # noqa: E402

FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "critail_trim.sdc"
CORNER_SCRIPT = FLOW / "corner_timing.tcl"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
RULES = PDK_ROOT / "sky130A" / "libs.tech" / "openlane"
STAGE = Path("sky130hd") / "critail_trim" / "base"
# No time-out of its own: the sign-off's time for this bench stops a flow
# that hangs, and the flow's own length depends on the machine's load.

# name, Liberty, extraction rules
CORNERS = [
    ("slow", LIBS / "sky130_fd_sc_hd__ss_100C_1v60.lib", RULES / "rules.openrcx.sky130A.max.calibre"),
    ("fast", LIBS / "sky130_fd_sc_hd__ff_n40C_1v95.lib", RULES / "rules.openrcx.sky130A.min.calibre"),
]
CORNER_FIGURES = ["max_slew_violations", "max_capacitance_violations", "max_fanout_violations",
                  "setup_slack", "hold_slack"]

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.MULTILINE)


class FlowError(RuntimeError):
    """A flow step or a report that failed."""


def run(command, folder, log, env=None):
    """Run COMMAND in FOLDER with its output in LOG; the log's text."""
    return run_logged(command, folder, log, None, env, FlowError)


def required(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path


# ---------------------------------------------------------------- flow
def route(work):
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    required(FLOW_HOME / "Makefile")
    required(ROOT / "rtl" / "critail_trim.sv")
    # A make that calls this bench must not hand its job server to the flow.
    env = {name: value for name, value in os.environ.items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env["FLOW_HOME"] = str(FLOW_HOME)
    env["PDK_ROOT"] = str(PDK_ROOT)
    run(["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
         f"WORK_HOME={work}", f"FLOW_HOME={FLOW_HOME}"],
        work, work / "flow.log", env)
    return required(work / "results" / STAGE / "6_final.odb")


def drc_violations(work):
    """Entries of the router's last DRC report, checked against its metrics."""
    report = required(work / "reports" / STAGE / "5_route_drc.rpt").read_text(errors="replace")
    count = len(DRC_ENTRY.findall(report))
    metrics = json.loads(required(work / "logs" / STAGE / "5_2_route.json").read_text())
    if "detailedroute__route__drc_errors" not in metrics:
        raise FlowError("the router's metrics hold no DRC count")
    if int(metrics["detailedroute__route__drc_errors"]) != count:
        raise FlowError(f"the DRC report lists {count} violations and the router's metrics "
                        f"{metrics['detailedroute__route__drc_errors']}")
    return count


# ---------------------------------------------------------------- corners
def corner(work, odb, name, liberty, rules):
    env = dict(os.environ, TRIM_ODB=str(odb), TRIM_LIB=str(required(liberty)),
               TRIM_RULES=str(required(rules)), TRIM_SDC_FILE=str(required(SDC)),
               TRIM_SPEF=str(work / f"{name}.spef"))
    text = run(["openroad", "-no_init", "-threads", "2", "-exit", str(required(CORNER_SCRIPT))],
               work, work / f"{name}.log", env)
    found = {}
    for key, value in FIGURE.findall(text):
        if key in found:
            raise FlowError(f"{name}: {key} printed twice")
        found[key] = value
    figures = {}
    for key in CORNER_FIGURES:
        if key not in found:
            raise FlowError(f"{name}: no {key} in {work / f'{name}.log'}")
        try:
            figures[key] = float(found[key])
        except ValueError:
            raise FlowError(f"{name}: {key} = {found[key]} is not a number") from None
        # OpenSTA gives 1e30 where nothing is constrained
        if not math.isfinite(figures[key]) or abs(figures[key]) > 1e20:
            raise FlowError(f"{name}: {key} = {found[key]}, so no path is constrained")
    antenna = ANTENNA_NETS.findall(text)
    if len(antenna) != 1:
        raise FlowError(f"{name}: {len(antenna)} antenna summaries in {work / f'{name}.log'}")
    figures["antenna_violations"] = int(antenna[0])
    return figures


def main():
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "trim_flow"
    work = base / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    odb = route(work)
    drc = drc_violations(work)
    corners = {name: corner(work, odb, name, liberty, rules) for name, liberty, rules in CORNERS}

    antenna = corners["slow"]["antenna_violations"]
    if corners["fast"]["antenna_violations"] != antenna:
        raise FlowError("the two sessions count different antenna violations on one layout")
    electrical = {name: int(figures["max_slew_violations"] + figures["max_capacitance_violations"]
                            + figures["max_fanout_violations"])
                  for name, figures in corners.items()}
    violations = drc + antenna + sum(electrical.values())

    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    for name, figures in corners.items():
        print(f"electrical_violations_{name} = {electrical[name]}")
        print(f"setup_slack_{name}_ns = {figures['setup_slack']:.4f}")
        print(f"hold_slack_{name}_ns = {figures['hold_slack']:.4f}")
    print(f"violations = {violations}")
    for name, figures in corners.items():
        print(f"slack_{name}_ns = {min(figures['setup_slack'], figures['hold_slack']):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"trim_flow: {error}", file=sys.stderr)
        sys.exit(1)
