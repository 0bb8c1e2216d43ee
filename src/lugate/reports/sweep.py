"""reports/sweep.md: the primitive sweep through the kit DRC and LVS, with counts and timing.

Run: ``make report-sweep`` (= ``python -m lugate.reports.sweep``).
"""
from __future__ import annotations

import os
from collections import Counter
from pathlib import Path

from .. import signoff
from ..sweep import grid

OUT = Path("reports/sweep.md")


def main() -> None:
    b = signoff.draw(grid())
    bad_drc, stray = signoff.drc(b, Path("build/report_sweep/drc"))
    bad_lvs = signoff.lvs(b, Path("build/report_sweep/lvs"))
    fams = Counter(f for f, _ in b.meta.values())
    lines = ["# Primitive sweep: kit DRC and LVS", "",
             f"Made by `make report-sweep` (`python -m lugate.reports.sweep`) on {os.cpu_count()} cores. "
             "DRC: kit run_drc.py, full deck, `--no_density` only; LVS: kit run_lvs.py `--run_mode=deep`, "
             "verdict from the .lvsdb, against each instance's schematic (views/cdl.schematic, written from "
             "the family's gate table, not from the plan), every pin paired by name and the .SUBCKT port "
             "order held to the library's (flows/lvs.py).", "",
             "| family | instances | DRC-dirty | LVS mismatches |", "|---|---|---|---|"]
    for f, n in sorted(fams.items()):
        nd = sum(1 for c in bad_drc if b.meta[c][0] == f)
        nl = sum(1 for c in bad_lvs if b.meta[c][0] == f)
        lines.append(f"| {f} | {n} | {nd} | {nl} |")
    lines += [f"| **all** | {len(b.meta)} | {len(bad_drc)} | {len(bad_lvs)} |", "",
              f"Unassigned DRC markers: {len(stray)}.", "",
              "| step | seconds |", "|---|---|",
              f"| draw {len(b.meta)} instances | {b.seconds['draw']:.1f} |",
              f"| DRC ({b.seconds['drc_batches']} batches side by side) | {b.seconds['drc']:.1f} |",
              f"| LVS (one batch) | {b.seconds['lvs']:.1f} |"]
    OUT.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
