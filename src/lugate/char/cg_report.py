"""reports/clockgates.md: lugate's clock gates and clock mux against the kit's sg13g2_lgcp_1 and
sg13g2_mux2_1, extracted against extracted (kpex 2.5D CC), on the benches of char/cg_bench.py.

    python -m lugate.char.cg_report [--corners default|all] [--report reports/clockgates.md]

(``make char-clockgates``: default corners tt 27 °C / 1.20 V and ss 125 °C / 1.08 V;
``make char-clockgates-corners`` adds ff -40 °C / 1.32 V.)
"""
from __future__ import annotations

import argparse
import math
import pickle
import time
from pathlib import Path

from lugate.cells.sequential import CLOCK_CELLS
from lugate.char import cg_bench as cb

SITE_W = 0.48


def _area(cell: cb.Cell, gds: Path | None) -> tuple:
    from lugate.char.seq_cells import area
    a = area(gds, cell.subckt)
    return a["sites"], a["um2"]


def _gds(name):
    from lugate import build
    from lugate.flows import extract as ex
    if name.startswith("sg13g2_"):
        return ex.kit_inputs(name, ex.BUILD)[0]
    return build.write_cell(cb.BUILD / "lib", "seq", name, {"cell": name})[0]


def icg_rows(corners):
    names = [n for n in CLOCK_CELLS if n.startswith("lu_icg")]
    cells = {n: cb.extracted(n) for n in names}
    cells["sg13g2_lgcp_1"] = cb.kit("sg13g2_lgcp_1")
    areas = {n: _area(c, _gds(n)) for n, c in cells.items()}   # before the long benches
    glitch, timing, energy, leak = [], {}, {}, {}
    jobs = []
    for n, c in cells.items():
        neg = n.startswith("lu_icgn")
        for corner in corners:
            jobs.append((n, c, corner, neg, "EN", {"SE": 0} if "icgs" in n else None))
            if "icgs" in n:
                jobs.append((n, c, corner, neg, "SE", {"EN": 0}))
    res = cb.pmap(lambda n, c, corner, neg, pin, held: (n, corner, pin, cb.icg_bench(
        c, corner, negedge=neg, pin=pin, held=held)), jobs)
    glitch = res

    def figures(n, c, corner):
        neg = n.startswith("lu_icgn")
        return (n, corner, cb.icg_timing(c, corner, negedge=neg, strict=False), cb.icg_energy(c, corner),
                cb.leakage(c, corner, negedge=neg))
    for n, corner, t, e, lk in cb.pmap(figures, [(n, c, corner) for n, c in cells.items()
                                                 for corner in corners], workers=2):
        timing[(n, corner)], energy[(n, corner)], leak[(n, corner)] = t, e, lk
    return cells, glitch, timing, energy, leak, areas


def mux_rows(corners, nswitch=4):
    """lu_gfmux2 extracted where it is laid out, else its schematic netlist (pre-layout)."""
    from lugate.cells import cg_designs
    names = [n for n in cg_designs.NAMES if n.startswith("lu_gfmux2")]
    cells = {n: cb.extracted(n) if n in CLOCK_CELLS else cb.schematic(n) for n in names}
    cells["sg13g2_mux2_1"] = cb.kit("sg13g2_mux2_1")
    areas = {n: _area(c, _gds(n)) if c.source != "schematic" else (math.nan, math.nan)
             for n, c in cells.items()}
    jobs = [(n, c, corner, case) for n, c in cells.items() for corner in corners
            for case in cb.MUX_CASES]
    res = cb.pmap(lambda n, c, corner, case: cb.mux_bench(c, corner, case, nswitch=nswitch), jobs,
                  workers=8)
    return cells, res, areas


def _ps(x):
    return "—" if x is None or (isinstance(x, float) and math.isnan(x)) else f"{x * 1e12:.0f}"


def write(path, corners, cmd, seconds, icg, mux):
    cells, glitch, timing, energy, leak, areas = icg
    L = ["# Clock gates and clock muxes (issue 5)", "",
         f"Made by `{cmd}` in {seconds / 60:.1f} min on this machine.  Every cell extracted with "
         "kpex 2.5D CC (kpex's LVS verdict checked), kit cells cut from the kit GDS the same way; "
         "benches and criteria in `src/lugate/char/cg_bench.py`.  Ideal 60 ps (0–100 %) ramps, "
         f"{cb.LOAD * 1e15:.0f} fF on GCLK / CLK_OUT.", "",
         "## Glitch bench (clock gates)", "",
         "EN (or SE) set in the inactive phase and toggled once per test cycle at 10/30/50/70/90 % "
         "of the active phase and at ±0/10/30/60 ps around both clock edges, with v0 = 0 and 1 "
         "(34 test cycles, 2 ns period).  Pass = every cycle has no GCLK 50 % crossing or exactly "
         "one full pulse (≥ 0.5× the steady width), as expected where EN is clear of the edge.",
         "", "| cell | corner | pin | verdict | steady pulse ps | narrowest pulse ps (at δ, v0) "
         "| highest closed-cycle peak V (at δ, v0) |", "|---|---|---|---|---|---|---|"]
    for n, corner, pin, r in glitch:
        at = lambda a: "" if a is None else f" ({a[0] * 1e12:+.0f} ps, {a[1]})" if a[0] != "ref" else " (ref)"
        L.append(f"| {n} | {corner} | {pin} | {'pass' if r['ok'] else 'FAIL: ' + str(r['errors'][:2])} "
                 f"| {_ps(r['ref_width'])} | {_ps(r['min_width'])}{at(r['min_width_at'])} "
                 f"| {r['peak_closed']:.3f}{at(r['peak_closed_at'])} |")
    L += ["", "## Clock gates against sg13g2_lgcp_1", "",
          "Delay = active CLK edge (50 %) to GCLK's opening edge (50 %), EN = 1.  EN setup/hold: "
          "the smallest margin at which the cycle still behaves, to 2 ps (serial decks, one per "
          "round of the four searches, even splits and a delay-excess estimate: "
          "`cg_bench.icg_timing`): gate opening = a full pulse with delay within +10 % (the harness's push-out "
          "criterion) and width within −10 %; gate closing = GCLK below 10 % VDD.  Energy per "
          "cycle from VDD at 500 MHz, EN = 1 (open) and EN = 0 (closed, idle clock).  Leakage = "
          "mean of EN = 0 and 1 with CLK in the latch's transparent phase (.op, state forced and "
          "GCLK checked: `cg_bench.leakage`, as the Liberty view).", "",
          "| cell | sites | µm² | corner | CLK→GCLK ps | setup EN↑ ps | setup EN↓ ps | hold EN↓ ps "
          "| hold EN↑ ps | energy open fJ | energy closed fJ | leakage pW |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for n in cells:
        for corner in corners:
            t, e = timing[(n, corner)], energy[(n, corner)]
            lk = sum(v for _, v in leak[(n, corner)]) / len(leak[(n, corner)])
            L.append(f"| {n} | {areas[n][0]:.0f} | {areas[n][1]:.2f} | {corner} | {_ps(t['delay'])} "
                     f"| {_ps(t['setup_rise'])} | {_ps(t['setup_fall'])} | {_ps(t['hold_fall'])} "
                     f"| {_ps(t['hold_rise'])} | {e['open'] * 1e15:.1f} | {e['closed'] * 1e15:.1f} "
                     f"| {lk * 1e12:.0f} |")
    for n in cells:
        for corner in corners:
            for msg in timing[(n, corner)].get("errors", []):
                L.append(f"\n- {n} {corner}: a setup/hold search gave no figure (—): {msg}")
    L += ["", "Targets (issue 5): lu_icg_x1 ≤ 15 sites (lgcp_1's size) and CLK→GCLK no slower "
          "than lgcp_1 at every corner:", ""]
    for corner in corners:
        a, b = timing[("lu_icg_x1", corner)]["delay"], timing[("sg13g2_lgcp_1", corner)]["delay"]
        L.append(f"- {corner}: lu_icg_x1 {a * 1e12:.0f} ps vs lgcp_1 {b * 1e12:.0f} ps "
                 f"({(a / b - 1) * 100:+.1f} %){' — met' if a <= b else ' — MISSED'}")
    L.append(f"- area: lu_icg_x1 {areas['lu_icg_x1'][0]:.0f} sites vs lgcp_1 "
             f"{areas['sg13g2_lgcp_1'][0]:.0f}{' — met' if areas['lu_icg_x1'][0] <= 15 else ' — MISSED'}")
    mcells, mres, mareas = mux
    L += ["", "## Clock mux bench", "",
          "S switches at mid-cycle points (4 switches per case), both clocks running.  Pass = no "
          "CLK_OUT pulse (high or low) narrower than the narrower input half-period less the "
          "duty-cycle distortion measured on the settled stretch and 20 ps, and CLK_OUT following "
          "the selected clock (every rising edge within 0.5 ns of one of its rising edges, none "
          "missing) from 2 old + 3 new periods after each switch.  The kit's sg13g2_mux2_1 (A0 = "
          "CLK0, A1 = CLK1, S) on the same bench, for contrast.", "",
          "| cell | sites | corner | case | verdict | narrowest pulse ps | limit ps | pulses below "
          "limit | settling errors |", "|---|---|---|---|---|---|---|---|---|"]
    for r in mres:
        n = r["cell"]
        src = " (pre-layout)" if mcells[n].source == "schematic" else ""
        L.append(f"| {n}{src} | {mareas[n][0]:.0f} | {r['corner']} | {r['case']} | "
                 f"{'pass' if r['ok'] else 'FAIL'} | {_ps(r['min_pulse'])} | {_ps(r['limit'])} "
                 f"| {len(r['narrow'])} | {len(r['settle_errors'])} |")
    Path(path).write_text("\n".join(L) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", choices=("default", "all"), default="default")
    ap.add_argument("--report", default="reports/clockgates.md")
    ap.add_argument("--rewrite", action="store_true",
                    help="rewrite the report from the last run's pickled results (no simulation)")
    a = ap.parse_args(argv)
    corners = cb.DEFAULT_CORNERS if a.corners == "default" else tuple(cb.CORNERS)
    t = time.time()
    keep = cb.BUILD / f"cg_report_{a.corners}.pkl"      # the benches' results, for --rewrite
    if a.rewrite:
        icg, mux, seconds = pickle.loads(keep.read_bytes())
    else:
        icg = icg_rows(corners)
        mux = mux_rows(corners)
        keep.parent.mkdir(parents=True, exist_ok=True)
        seconds = time.time() - t
        keep.write_bytes(pickle.dumps((icg, mux, seconds)))
    cmd = "make char-clockgates" + ("-corners" if a.corners == "all" else "")
    write(a.report, corners, cmd, seconds, icg, mux)
    print(Path(a.report).read_text())


if __name__ == "__main__":
    main()
