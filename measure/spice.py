# ============================================================================
# spice.py    runs ngspice and reads what it prints
# ============================================================================
"""ngspice runner and output reader shared by the command benches."""
import math
import os
import re
import subprocess
from pathlib import Path

# ngspice prints some measures' values followed by their times (targ=, at=)
VALUE = re.compile(r"^\s*([-@A-Za-z_][\w.\[\]()#:+\-]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)"
                   r"(\s+(targ|at|from)=.*)?\s*$")
FATAL = re.compile(r"(^|\s)(error|fatal|aborted|timestep too small|singular matrix|"
                   r"failed|could not find|no such|unknown)", re.IGNORECASE)
# ngspice falls back to a transient when gmin and source stepping fail, and
# its end state need not be a DC solution, so a bench treats it as a failure
TRANSIENT_OP = re.compile(r"transient op started", re.IGNORECASE)


class SimulationError(RuntimeError):
    """ngspice failed, or printed something that can't be read as the bench expects."""


def corner():
    """The corner that the sign-off command runs, from its environment."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "seed": os.environ.get("SIGNOFF_SEED", ""),
        }
    except KeyError as missing:
        raise SimulationError(f"not run by the sign-off command: {missing} is not set") from None


def read_values(text):
    """Every `name = number` line of an ngspice log, names in lower case.

    A name printed twice keeps its last value. A value that is not finite is
    an error, because a figure computed from it would mean nothing.
    """
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        name, number = match.group(1).lower(), float(match.group(2))
        if not math.isfinite(number):
            raise SimulationError(f"{name} is {number}")
        values[name] = number
    return values


def check_log(text, fallback_ok=False):
    """Raise on a line of the log that says the simulation went wrong.

    FALLBACK_OK lets a DC sweep through whose odd point ngspice fell back to
    a transient; the bench must then find and drop that point itself.
    """
    for line in text.splitlines():
        stripped = line.strip()
        if TRANSIENT_OP.search(stripped) and not fallback_ok:
            raise SimulationError("the operating point failed and fell back to a transient")
        # the kit's models print parameter warnings that are harmless
        if stripped.lower().startswith("warning"):
            continue
        if FATAL.search(stripped) and "=" not in stripped:
            raise SimulationError(f"ngspice: {stripped}")


def run(deck_text, name, workdir, fallback_ok=False):
    """Write DECK_TEXT as NAME.sp in WORKDIR, run ngspice in batch mode, return the log.

    A non-zero exit or a fatal line fails the run; the sign-off command
    bounds the bench's time.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / f"{name}.sp").write_text(deck_text)
    return run_in(name, workdir, fallback_ok)


def run_deck(deck, workdir, fallback_ok=False):
    """Copy the plain deck DECK into WORKDIR and run it there, as `run` does.

    The deck includes the files that change between runs by their names in
    WORKDIR, where its bench has written them.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = Path(deck)
    (workdir / deck.name).write_text(deck.read_text())
    return run_in(deck.stem, workdir, fallback_ok)


def run_in(name, workdir, fallback_ok):
    """Run NAME.sp of WORKDIR in batch mode there; the log, written to NAME.log."""
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", str(deck.name)], cwd=workdir,
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {done.returncode}, see {log}")
    check_log(text, fallback_ok)
    return text


def require(values, names):
    """The values of NAMES, or an error that names the first one missing."""
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise SimulationError(f"missing from the log: {', '.join(missing[:5])}")
    return [values[name.lower()] for name in names]
