"""reports/primitives.md: each fixed primitive's sites and area next to the kit's nearest cell.

Run: ``make report-primitives`` (= ``python -m lugate.reports.primitives``). Kit figures are read
from the kit's LEF (SIZE) and CDL (device widths) at run time.
"""
from __future__ import annotations

import re
from pathlib import Path

from ..build import fixed_cells, plan_of
from ..cells.primitives import SPECS
from ..geom.draw import realize
from ..tech.rules import kit_root
from ..tech.template import template

OUT = Path("reports/primitives.md")
# the kit cell each sequential cell is compared with (issue 4): latches with dlhq_1 (dlhrq_1 for
# the reset latch), flip-flops with dfrbp_1
SEQ_PEERS = {"lu_dff_sg_x1": "sg13g2_dfrbp_1", "lu_dff_tg_x1": "sg13g2_dfrbp_1",
             "lu_dlatr_sg_x1": "sg13g2_dlhrq_1"}


def kit_sizes() -> dict[str, tuple[float, float]]:
    lef = (kit_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef").read_text()
    return {m: (float(w), float(h)) for m, w, h in
            re.findall(r"MACRO (\S+).*?SIZE ([0-9.]+) BY ([0-9.]+)", lef, re.S)}


def kit_widths(cell: str) -> str:
    cdl = (kit_root() / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl").read_text()
    m = re.search(rf"\.SUBCKT {re.escape(cell)}\b(.*?)\.ENDS", cdl, re.S | re.I)
    if not m:
        return ""
    ws = {"n": [], "p": []}
    for line in m.group(1).splitlines():
        d = re.match(r"\s*M\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_([np])mos\s+.*?w=([0-9.]+)(u|n)?", line, re.I)
        if d:
            v = float(d.group(2)) * (1000 if d.group(3) == "u" else 1)
            ws[d.group(1)].append(v / 1000 if v > 10 else v)
    return " ".join(f"{k}:{'/'.join(f'{w:g}' for w in sorted(set(v)))}" for k, v in ws.items() if v)


def rows():
    site = template()["site"]["width"]
    H = template()["site"]["height"]
    kit = kit_sizes()
    for family, cell, params in fixed_cells(sequential=True):
        d = realize(plan_of(family, cell, params))
        devs = {"n": sorted({x.w for x in d.devices if x.model.endswith("nmos")}),
                "p": sorted({x.w for x in d.devices if x.model.endswith("pmos")})}
        ours = " ".join(f"{k}:{'/'.join(f'{w / 1000:g}' for w in v)}" for k, v in devs.items() if v)
        if family == "seq":
            peer = SEQ_PEERS.get(cell, "sg13g2_dlhq_1")
        else:
            peer = SPECS[family][0].kit_peer if cell.endswith("_x1") else ""
        if family == "lu_inv" and cell != "lu_inv_x1":
            peer = {"lu_inv_x2": "sg13g2_inv_2", "lu_inv_x4": "sg13g2_inv_4"}[cell]
        kw = kit.get(peer, (0, 0))[0]
        yield (cell, d.width // site, d.width * H / 1e6, len(d.devices), ours,
               peer, round(kw * 1000) // site if peer else "", kw * H / 1000 if peer else "",
               kit_widths(peer) if peer else "")


def main() -> None:
    lines = ["# Cells: sites and area against the kit", "",
             "Made by `make report-primitives` (`python -m lugate.reports.primitives`); kit sizes from "
             "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef, kit device widths from its CDL. "
             "Row height 3.78 µm, site 0.48 µm.", "",
             "| cell | sites | area µm² | devices | W µm (n/p) | kit cell | kit sites | kit area µm² | kit W µm |",
             "|---|---|---|---|---|---|---|---|---|"]
    for r in rows():
        cell, s, a, nd, w, peer, ks, ka, kw = r
        ka_s = f"{ka:.2f}" if peer else "—"
        lines.append(f"| {cell} | {s} | {a:.2f} | {nd} | {w} | {peer or '—'} | {ks if peer else '—'} | {ka_s} | {kw or '—'} |")
    lines += ["", "Total device width (drive) is what compares across rows: the kit writes a folded device "
              "as one width (inv_2: n 1.48), lugate as fingers (lu_inv_x2: 2 × 0.74). lu_cinv_x1 is a "
              "C2MOS inverter clocked by CLK/CLKB at drive 1 with no internal enable inverter; "
              "sg13g2_einvn_2 (drive 2, own TE_B inverter) is the kit's nearest cell, not an equal one.",
              "", "Sequential cells: sg13g2_dfrbp_1 also has an active-low reset and a Q_N output, which "
              "lu_dff_sg_x1 (the thesis CS2FF: Q only, no reset) does not; the comparison is the issue's, "
              "not a like-for-like one. lu_dlat_sg_x2 differs from _x1 in sizes only (same sites)."]
    OUT.parent.mkdir(exist_ok=True)
    OUT.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
