# ============================================================================
# trim_cases.py    cases and hold models of the trim bench
# ============================================================================
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
RTL = ROOT / "rtl" / "critail_trim.sv"

PICK_VARIABLE = "TRIM_LOGIC_PICK"
CLOCK_NS = 20
SIM_HOLD_CYCLES = 40
CODES = 16
TOP_CODE = CODES - 1
MARGIN = 2

STATUS_CODES = {"none": 0, "gated": 1, "ended": 2, "failed": 3}
STATUS_NAMES = {number: name for name, number in STATUS_CODES.items()}

# a trim too short for VG to settle, against a model that settles in a second
SHORT_HOLD_S = 1e-3
SETTLE_S = 1.0

# failure times of the slow cases, a cold loss that comes only after the
# product's hold and a warm one well within it
SLOW_LOSS_S = 10.0
FAST_LOSS_S = 0.5e-3

# each process fitted at the ends of the range, where a trim can run
WINDOW_CONFIG = "benches/window_fit.toml"
WINDOW_BENCH = "window_fit"
WINDOW_VARIABLE = "CRITAIL_WINDOW_DIR"
TRIM_TEMPS = (-40.0, 105.0)
# two fits at a time, each one ngspice run
FIT_WORKERS = 2


# ---------------------------------------------------------------- product setting
def product_hold_cycles(path=RTL):
    """Default of HOLD_CYCLES in the RTL, as N or A ** B."""
    text = Path(path).read_text()
    found = re.search(r"\bparameter\b[^;=]*\bHOLD_CYCLES\s*=\s*([0-9_]+)(?:\s*\*\*\s*([0-9_]+))?\s*[,)\n]",
                      text)
    if not found:
        raise ValueError(f"{path}: no default of HOLD_CYCLES in a form N or A ** B")
    base = int(found.group(1).replace("_", ""))
    if found.group(2) is None:
        return base
    return base ** int(found.group(2).replace("_", ""))


def product_hold_s(path=RTL):
    return product_hold_cycles(path) * CLOCK_NS * 1e-9


# ---------------------------------------------------------------- reference search
def expected_result(lowest):
    """(code, status) that a trim must give for a settled edge LOWEST (None: code 15 fails)."""
    if lowest is None:
        return TOP_CODE, "failed"
    code = min(lowest + MARGIN, TOP_CODE)
    return code, "gated" if code < TOP_CODE else "ended"


def searched_result(model, hold_s):
    """(code, status) of a search from 15 down that stops at the first failing code."""
    lowest = None
    for code in range(TOP_CODE, -1, -1):
        if not model.retains(code, hold_s):
            break
        lowest = code
    return expected_result(lowest)


# ---------------------------------------------------------------- hold models
class EdgeModel:
    """Retains at EDGE and above whatever the hold; EDGE None retains nowhere."""

    def __init__(self, name, edge):
        self.name = name
        self.edge = edge

    def retains(self, code, hold_s):
        return self.edge is not None and code >= self.edge

    def lowest_retaining(self):
        return self.edge


class TableModel:
    """Retains at the listed codes only, so the settled edge is the end of the run from 15."""

    def __init__(self, name, retaining):
        self.name = name
        self.retaining = frozenset(retaining)

    def retains(self, code, hold_s):
        return code in self.retaining

    def lowest_retaining(self):
        lowest = None
        for code in range(TOP_CODE, -1, -1):
            if code not in self.retaining:
                break
            lowest = code
        return lowest


class SettlingModel:
    """Data below EDGE is lost only once VG has settled, after SETTLE seconds of hold."""

    def __init__(self, name, edge, settle_s):
        self.name = name
        self.edge = edge
        self.settle_s = settle_s

    def retains(self, code, hold_s):
        return code >= self.edge or hold_s < self.settle_s

    def lowest_retaining(self):
        return self.edge


class FailureTimeModel:
    """Loses the data at a listed code once the hold reaches that code's failure time."""

    def __init__(self, name, failure_s):
        self.name = name
        self.failure_s = dict(failure_s)

    def retains(self, code, hold_s):
        return code not in self.failure_s or hold_s < self.failure_s[code]

    def lowest_retaining(self):
        lowest = None
        for code in range(TOP_CODE, -1, -1):
            if not self.retains(code, math.inf):
                break
            lowest = code
        return lowest


# ---------------------------------------------------------------- window fits
def temp_tag(temp):
    return f"t{temp:g}".replace("-", "m")


def fitted(out, bench=WINDOW_BENCH):
    """Run folder of the one fit under OUT, which holds its model and log."""
    from model import corners
    found = sorted((Path(out) / "spec" / bench).glob(f"*/{corners.FILE}"))
    if len(found) != 1:
        raise RuntimeError(f"{out}: {len(found)} fitted models, expected one")
    return found[0].parent


def fit_at(corner, temp, folder, vdd=None):
    """Fit the hold model of CORNER's process at TEMP (and VDD); the fit's run folder."""
    tag = temp_tag(temp) if vdd is None else f"{temp_tag(temp)}_v{vdd:g}"
    out = Path(folder) / f"{corner}_{tag}"
    command = ["signoff", "sim", WINDOW_CONFIG, WINDOW_BENCH, "--corner", corner,
               "--at", f"temp={temp:g}", "--out", str(out)]
    if vdd is not None:
        command += ["--at", f"vdd={vdd:g}"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        where = f"{temp:g} C" if vdd is None else f"{temp:g} C and {vdd:g} V"
        raise RuntimeError(f"the fit of {corner} at {where} failed: {' / '.join(tail)}")
    return fitted(out)


def fit_all(corners, temps, folder, workers=FIT_WORKERS):
    """Run folder of every corner's fit at every temperature, keyed (corner, temp).

    CORNERS may also name (corner, vdd) pairs; their keys are (corner, temp, vdd).
    """
    jobs = [(corner, temp) if isinstance(corner, str) else (corner[0], temp, corner[1])
            for corner in corners for temp in temps]
    with ThreadPoolExecutor(workers) as pool:
        folders = list(pool.map(lambda job: fit_at(job[0], job[1], folder, *job[2:]), jobs))
    return dict(zip(jobs, folders))


def window_models():
    """(corner, temp, model) of every corner's process at both ends of the range.

    The first call in a bench run fits them and points CRITAIL_WINDOW_DIR at
    the folder, so that the simulator's Python reads the same fits.
    """
    from model import corners
    names = corners.corner_names()
    folder = os.environ.get(WINDOW_VARIABLE)
    if folder:
        runs = {(corner, temp): fitted(Path(folder) / f"{corner}_{temp_tag(temp)}")
                for corner in names for temp in TRIM_TEMPS}
    else:
        base = os.environ.get("SIGNOFF_DIR")
        folder = (Path(base) if base else ROOT / "build" / "trim_logic") / "window_models"
        runs = fit_all(names, TRIM_TEMPS, folder)
        os.environ[WINDOW_VARIABLE] = str(folder)
    models = []
    for (corner, temp), run in runs.items():
        model = corners.load(run / corners.FILE)
        model.name = f"{corner} at {temp:g} C"
        models.append((corner, temp, model))
    return models


# ---------------------------------------------------------------- cases
@dataclass
class Case:
    """One trim against MODEL, holding for HOLD_S seconds of the product.

    A case with FLAGGED set holds too briefly for the model to settle. It
    passes only when the controller picks what the short hold shows and the
    check against the settled edge flags that pick as wrong. A case with a
    RESULT expects that (code, status) in place of the settled edge's.
    """
    name: str
    model: object
    hold_s: float
    flagged: bool = False
    # a second trim, without reset, against this model
    then: object = None
    result: tuple = None

    def expected(self):
        if self.result is not None:
            return tuple(self.result)
        return expected_result(self.model.lowest_retaining())

    def expected_then(self):
        return expected_result(self.then.lowest_retaining())


def corner_models():
    """Each corner's model, from model/corners.py."""
    from model import corners
    return corners.corner_models()


def all_cases(product_s=None, corners=None, window=None):
    product_s = product_hold_s() if product_s is None else product_s
    # the model bench and the table generators ask for the controller's pick
    # against fitted models, one case each
    if os.environ.get(PICK_VARIABLE):
        from model import corners as saved
        paths = os.environ[PICK_VARIABLE].split(os.pathsep)
        models = [saved.load(path) for path in paths]
        return [Case(f"pick_{index}", model, product_s, result=searched_result(model, product_s))
                for index, model in enumerate(models)]
    corners = corner_models() if corners is None else corners
    window = window_models() if window is None else window
    listed = [
        Case("lowest_0", EdgeModel("edge 0", 0), product_s),
        Case("lowest_12", EdgeModel("edge 12", 12), product_s),
        Case("lowest_13", EdgeModel("edge 13", 13), product_s),
        Case("lowest_14", EdgeModel("edge 14", 14), product_s),
        Case("none", EdgeModel("no edge", None), product_s),
        Case("non_monotonic", TableModel("15 to 10 and 8 to 0", set(range(10, 16)) | set(range(9))),
             product_s),
        Case("short_hold", SettlingModel("edge 6, settles in 1 s", 6, SETTLE_S), SHORT_HOLD_S,
             flagged=True),
        Case("repeat", EdgeModel("edge 12", 12), product_s, then=EdgeModel("edge 0", 0)),
        Case("slow_edge", FailureTimeModel(
            "edge 6, lost after 10 s", {**{code: FAST_LOSS_S for code in range(6)}, 6: SLOW_LOSS_S}),
            product_s, result=(8, "gated")),
        Case("slow_floor", FailureTimeModel(
            "0 and 1 lost after 10 s", {0: SLOW_LOSS_S, 1: SLOW_LOSS_S}),
            product_s, result=(2, "gated")),
    ]
    listed += [Case(f"corner_{model.name}", model, product_s) for model in corners]
    listed += [Case(f"window_{corner}_{temp_tag(temp)}", model, product_s,
                    result=searched_result(model, product_s)) for corner, temp, model in window]
    names = [case.name for case in listed]
    if len(set(names)) != len(names):
        raise ValueError(f"case names repeat: {names}")
    return listed


def judge(case, actual, actual_then=None):
    """True when the pick and status are what CASE expects."""
    if case.flagged:
        searched = searched_result(case.model, case.hold_s)
        return tuple(actual) == searched and searched != case.expected()
    matches = tuple(actual) == case.expected()
    if case.then is not None:
        matches = matches and actual_then is not None and tuple(actual_then) == case.expected_then()
    return matches
