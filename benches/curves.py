#!/usr/bin/env python3
# ============================================================================
# curves.py    hold curves of every corner into doc/curves
# ============================================================================
"""Runs the benches of benches/curves.toml at every corner and writes
doc/curves/hold_CORNER.csv (VG, supply current and lost bits against a
continuous HS) and doc/curves/snm_CORNER.csv (nominal hold SNM against HS
and the cell supply it leaves). Each file names the run that made it."""
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/curves.toml"
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
OUT = ROOT / "doc" / "curves"
# HS of the SNM points, as fractions of vdd
SNM_FRACTIONS = [0.0, 0.02, 0.04, 0.06, 0.08, 0.10, 0.12, 0.15, 0.18]
FIGURE = re.compile(r"^(\S+) = (\S+)$", re.MULTILINE)


def run(bench, corner, extra, folder):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1",
               "--out", folder] + extra
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return " ".join(command), done


def logs(folder, bench):
    """name = value figures of every command log of BENCH under FOLDER, by run folder."""
    found = {}
    for log in sorted((ROOT / folder / "spec" / bench).glob("*/command.log")):
        found[log.parent.name] = {name: float(value) for name, value in FIGURE.findall(log.read_text())
                                  if re.fullmatch(r"[-+0-9.eE]+", value)}
    return found


def hold_table(corner):
    folder = f"build/signoff/curves_hold_{corner}"
    command, done = run("hold_curve", corner, [], folder)
    figures = logs(folder, "hold_curve").get(corner, {})
    if "stairs" not in figures:
        return corner, None, done.stdout.strip()[-400:]
    rows = [f"# made by: {command}",
            "# HS from the bench, checkerboard, 100 s a stair; supply current is I(vdda)/256",
            "hs_v,vg_v,vg_drift_mv,ivdda_pa_per_bit,lost_bits"]
    for index in range(int(figures["stairs"])):
        rows.append(f"{figures[f'hs{index}_v']:.5g},{figures[f'vg{index}_v']:.5g},"
                    f"{figures[f'vg{index}_drift_mv']:.3g},"
                    f"{figures[f'ivdda{index}_pa_per_bit']:.5g},{figures[f'lost{index}']:.0f}")
    (OUT / f"hold_{corner}.csv").write_text("\n".join(rows) + "\n")
    return corner, figures, ""


def snm_table(corner):
    folder = f"build/signoff/curves_snm_{corner}"
    points = ",".join(f"{fraction:g}" for fraction in SNM_FRACTIONS)
    command, done = run("butterfly", corner, ["--samples", "0", "--at", f"hs_fraction={points}"],
                        folder)
    found = logs(folder, "butterfly")
    rows = [f"# made by: {command}",
            "# nominal devices; SNM of the weaker push, first_lost 0 is the cell under test",
            "hs_fraction,hs_v,vg_v,cell_supply_v,snm_mv,first_lost_one,first_lost_zero"]
    missing = []
    for fraction in SNM_FRACTIONS:
        figures = found.get(f"{corner}_hs_fraction_{fraction:g}", {})
        if "snm_mv" not in figures:
            missing.append(f"{fraction:g}")
            continue
        rows.append(f"{fraction:g},{figures['hs_hold_v']:.4g},{figures['vg_hold_v']:.4g},"
                    f"{figures['cell_supply_v']:.4g},{figures['snm_mv']:.4g},"
                    f"{figures['first_lost_one']:.0f},{figures['first_lost_zero']:.0f}")
    if missing:
        rows.append(f"# no figure at hs_fraction {', '.join(missing)}")
    (OUT / f"snm_{corner}.csv").write_text("\n".join(rows) + "\n")
    return corner, missing


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    # the hold curves take longest, so the SNM points share one worker
    with ThreadPoolExecutor(len(CORNERS) + 1) as pool:
        hold_jobs = [pool.submit(hold_table, corner) for corner in CORNERS]
        snm_jobs = [pool.submit(snm_table, corner) for corner in CORNERS]
        holds = [job.result() for job in hold_jobs]
        snms = [job.result() for job in snm_jobs]
    failed = False
    for corner, figures, why in holds:
        if figures is None:
            print(f"curves: no hold curve at {corner}: {why}", file=sys.stderr)
            failed = True
        else:
            print(f"{corner}: retention edge at HS {figures['edge_hs_v']:.4g} V")
    for corner, missing in snms:
        if missing:
            print(f"curves: no SNM at {corner} for hs_fraction {', '.join(missing)}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
