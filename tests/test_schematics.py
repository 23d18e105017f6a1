# ============================================================================
# test_schematics.py    the typed-out string schematic matches its script
# ============================================================================
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_string_schematic_matches_its_script(tmp_path):
    fresh = tmp_path / "critail_holdbias_string.sch"
    subprocess.run([sys.executable, str(ROOT / "cells" / "critail_holdbias_string.py"), str(fresh)],
                   check=True)
    committed = ROOT / "cells" / "critail_holdbias_string.sch"
    assert committed.read_text() == fresh.read_text(), (
        "critail_holdbias_string.sch differs from its script, run make schematics")
