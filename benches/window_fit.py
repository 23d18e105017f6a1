#!/usr/bin/env python3
# ============================================================================
# window_fit.py    hold model and retention edge at one temperature
# ============================================================================
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import spice  # noqa: E402
from model import corners  # noqa: E402
import hold_model  # noqa: E402


def main():
    corner = spice.corner()
    edge, model = hold_model.edge(corner)
    if edge is None:
        raise spice.SimulationError(f"the tail does not carry the row's current with HS "
                                    f"below vdd/2 at {corner['temp']:g} C")
    corners.save(model, corner["dir"] / corners.FILE)
    print(f"edge_hs_mv = {edge * 1e3:.4g}")
    print(f"vg_lost_v = {model.vg_lost:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError, RuntimeError) as error:
        print(f"window_fit: {error}", file=sys.stderr)
        sys.exit(1)
