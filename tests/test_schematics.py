# ============================================================================
# test_schematics.py    generated leaf-cell schematics match their generators
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["critail_predec", "critail_rowdrv", "critail_wdrv", "critail_holdbias", "critail_ctrl"]


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_matches_generator(cell, tmp_path):
    fresh = tmp_path / ("%s.sch" % cell)
    subprocess.run([sys.executable, str(ROOT / "cells" / "gen" / ("%s.py" % cell)), str(fresh)],
                   check=True)
    committed = ROOT / "cells" / ("%s.sch" % cell)
    assert committed.read_text() == fresh.read_text(), (
        "%s differs from cells/gen/%s.py, edit the generator and run make schematics" % (committed.name, cell))

