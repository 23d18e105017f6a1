#!/usr/bin/env python3
# ============================================================================
# trim_logic.py    cocotb trim bench and reset test on Icarus
# ============================================================================
import json
import os
import re
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "trim_logic"
RTL = ROOT / "rtl" / "critail_trim.sv"
RESET_TB = BENCH / "reset_tb.sv"
TOP = "critail_trim"
RESET_TOP = "critail_trim_reset_tb"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BENCH))

import trim_cases  # noqa: E402
from measure.command import run_logged  # noqa: E402

RESET_FIGURE = re.compile(r"^reset_unknowns = (\d+)\s*$", re.MULTILINE)
RESET_END = re.compile(r"^reset test ends with .*$", re.MULTILINE)


class BenchError(RuntimeError):
    """A simulation that could not run or did not report."""


# ---------------------------------------------------------------- tools and folders
def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def fresh_folder(name, base=None):
    if base is None:
        base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "trim_logic"
    folder = Path(base) / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def run(command, folder, log_name, env=None):
    """Run COMMAND in FOLDER with its output in LOG_NAME; the log's text.

    The sign-off's time for this bench stops a simulation that hangs.
    """
    return run_logged(command, folder, folder / log_name, None, env, BenchError)


def compile_rtl(folder, top, sources, parameters=()):
    (folder / "cmds.f").write_text("+timescale+1ns/1ps\n")
    command = [tool("iverilog"), "-g2012", "-c", "cmds.f", "-s", top, "-o", "sim.vvp"]
    command += [f"-P{top}.{name}={value}" for name, value in parameters]
    run(command + [str(source) for source in sources], folder, "iverilog.log")


# ---------------------------------------------------------------- cocotb cases
def cocotb_libraries():
    """Folder of cocotb's simulator libraries and the libpython that they embed."""
    try:
        import cocotb
        from find_libpython import find_libpython
    except ImportError as missing:
        raise BenchError(f"cocotb is not installed for {sys.executable}: {missing}") from None
    libpython = find_libpython()
    if not libpython:
        raise BenchError(f"no shared libpython for {sys.executable}, which cocotb needs")
    return Path(cocotb.__file__).parent / "libs", libpython


def run_cases(expected_names, folder_name="cocotb", base=None):
    """Records of every case, in the order of EXPECTED_NAMES."""
    folder = fresh_folder(folder_name, base)
    libraries, libpython = cocotb_libraries()
    compile_rtl(folder, TOP, [RTL], [("HOLD_CYCLES", trim_cases.SIM_HOLD_CYCLES)])

    records_path = folder / "records.jsonl"
    results_path = folder / "results.xml"
    env = dict(os.environ)
    env.update({
        "MODULE": "trim_tests",
        "TOPLEVEL": TOP,
        "TOPLEVEL_LANG": "verilog",
        "LIBPYTHON_LOC": str(libpython),
        "COCOTB_RESULTS_FILE": str(results_path),
        "TRIM_LOGIC_RECORDS": str(records_path),
        "PYTHONPATH": os.pathsep.join([str(BENCH), str(ROOT)] + [p for p in sys.path if p]),
    })
    run([tool("vvp"), "-M", str(libraries), "-m", "libcocotbvpi_icarus", "sim.vvp"],
        folder, "vvp.log", env)

    if not results_path.exists():
        raise BenchError(f"cocotb wrote no {results_path.name}, see {folder / 'vvp.log'}")
    tests = ElementTree.parse(results_path).getroot().iter("testcase")
    ran = {test.get("name") for test in tests}
    missing = [name for name in expected_names if f"case_{name}" not in ran]
    if missing:
        raise BenchError(f"cases that did not run: {', '.join(missing)}")

    records = {}
    if records_path.exists():
        for line in records_path.read_text().splitlines():
            record = json.loads(line)
            if record["name"] in records:
                raise BenchError(f"case {record['name']} reported twice")
            records[record["name"]] = record
    silent = [name for name in expected_names if name not in records]
    if silent:
        raise BenchError(f"cases that did not report: {', '.join(silent)}, see {folder / 'vvp.log'}")
    return [records[name] for name in expected_names]


# ---------------------------------------------------------------- reset test
def run_reset():
    """Unknown output bits around reset, and the line that ends the test."""
    folder = fresh_folder("reset")
    compile_rtl(folder, RESET_TOP, [RTL, RESET_TB])
    text = run([tool("vvp"), "-n", "sim.vvp"], folder, "vvp.log")
    figures = RESET_FIGURE.findall(text)
    if len(figures) != 1:
        raise BenchError(f"the reset test printed reset_unknowns {len(figures)} times, see {folder / 'vvp.log'}")
    end = RESET_END.search(text)
    return int(figures[0]), end.group(0) if end else "reset test printed no end state"


# ---------------------------------------------------------------- report
def shown(result):
    if result is None:
        return "none"
    code, status = result
    return f"{status}" if code is None else f"{code:2d} {status}"


def listing(record):
    expected, actual = shown(record["expected"]), shown(record["actual"])
    if record["expected_then"] is not None:
        expected += ", " + shown(record["expected_then"])
        actual += ", " + shown(record["actual_then"])
    breaches = sum(record["violations"].values())
    if not record["ok"] and record["flagged"]:
        searched = record["searched"]
        verdict = ("FAIL, the short hold went unnoticed" if record["actual"] == searched
                   else f"FAIL, the short hold gives {shown(searched)}")
    elif not record["ok"]:
        verdict = "FAIL"
    elif breaches:
        verdict = "FAIL, protocol"
    elif record["flagged"]:
        verdict = "pass, flagged against the settled edge"
    elif record.get("settled") not in (None, record["expected"]):
        verdict = f"pass, the settled edge would give {shown(record['settled'])}"
    else:
        verdict = "pass"
    line = (f"{record['name']:<20} {record['model']:<24} {record['hold_s']:8.3g} s"
            f"   expected {expected:<18} actual {actual:<18} {verdict}")
    notes = list(record["problems"])
    notes += [f"{kind} x{count}" for kind, count in sorted(record["violations"].items())]
    return line + (f" ({'; '.join(notes)})" if notes else "")


def failures(records):
    """A failed case counts once, and so does every breach of the macro's protocol."""
    return sum(not record["ok"] for record in records) + sum(
        sum(record["violations"].values()) for record in records)


def main():
    try:
        try:
            expected_names = [case.name for case in trim_cases.all_cases()]
        except ImportError as missing:
            raise BenchError(f"the corner models can't be loaded (model/corners.py): {missing}") from None
        records = run_cases(expected_names)
        unknowns, reset_end = run_reset()
    except (BenchError, OSError, ValueError, RuntimeError) as error:
        print(f"trim_logic: {error}", file=sys.stderr)
        return 1

    for record in records:
        print(listing(record))
    violations = sum(sum(record["violations"].values()) for record in records)
    print(f"protocol breaches in all cases: {violations}")
    print(reset_end)
    print(f"failures = {failures(records)}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
