# ============================================================================
# trim_pick.py    the trim controller's pick against fitted hold models
# ============================================================================
"""Runs rtl/critail_trim.sv in Icarus against fitted hold models, with the
product's hold (HOLD_CYCLES of the RTL) against each model's failure time."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import trim_logic  # noqa: E402
import trim_cases  # noqa: E402
from model import corners  # noqa: E402


def picks(models, folder=None):
    """(code, status) that the controller keeps against each of MODELS, in one run."""
    if not models:
        raise ValueError("no model to trim against")
    if folder is None:
        folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "trim_logic"))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for index, model in enumerate(models):
        path = folder / f"pick_model_{index}.json"
        corners.save(model, path)
        paths.append(str(path))
    os.environ[trim_cases.PICK_VARIABLE] = os.pathsep.join(paths)
    names = [f"pick_{index}" for index in range(len(models))]
    try:
        records = trim_logic.run_cases(names, "pick", folder)
    except trim_logic.BenchError as error:
        raise RuntimeError(f"the controller's pick: {error}") from None
    finally:
        del os.environ[trim_cases.PICK_VARIABLE]
    results = []
    for model, record in zip(models, records):
        if record["problems"] or record["violations"] or record["actual"] is None:
            raise RuntimeError(f"the controller's pick against {model.name}: "
                               f"{record['problems']} {record['violations']}")
        code, status = record["actual"]
        if code is None:
            raise RuntimeError(f"the controller's pick against {model.name}: {status}")
        results.append((code, status))
    return results


def pick(model, folder=None):
    """(code, status) that the controller keeps against MODEL."""
    return picks([model], folder)[0]
