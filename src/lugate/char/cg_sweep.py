"""Fine sweep of a clock gate's enable edge across the active clock edge (the metastable window).

    python -m lugate.char.cg_sweep lu_icgs_x1 --corner ss125 --pin SE --edge fall \\
        --range=-140:-130:1 [--schematic]

One clock edge per run (cg_bench._edge_run, 10 fF on GCLK): the enable pin moves 1->0 (fall) or
0->1 (rise) dt after the clock's active edge (dt < 0: before; 50 % points); the other enable of
lu_icgs is held 0.  Prints, per dt, GCLK's pulse (delay from the clock edge and width, or none)
and its peak / VDD.  A runt would show as a short width; a closed gate as none with a low peak.
The cell is extracted as in the clock-gate tests (kpex 2.5D CC), or ``--schematic``.
"""
from __future__ import annotations

import argparse

import numpy as np

from . import cg_bench as cb


def sweep(cell: cb.Cell, corner: str, pin: str, edge: str, dts) -> list:
    frm, to = (1, 0) if edge == "fall" else (0, 1)
    held = ({"SE": 0} if pin == "EN" else {"EN": 0}) if "SE" in cell.pins else None
    return cb.pmap(lambda dt: cb._edge_run(cell, corner, frm, to, dt, tag=f"sweep{pin}{edge}",
                                           role_en=pin, held=held), [(dt,) for dt in dts])


def main(argv=None) -> None:
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawTextHelpFormatter)
    ap.add_argument("cell")
    ap.add_argument("--corner", default="ss125", choices=sorted(cb.CORNERS))
    ap.add_argument("--pin", default="EN")
    ap.add_argument("--edge", default="fall", choices=("fall", "rise"))
    ap.add_argument("--range", default="-200:100:10", help="lo:hi:step in ps")
    ap.add_argument("--schematic", action="store_true")
    a = ap.parse_args(argv)
    try:
        lo, hi, step = (float(v) * 1e-12 for v in a.range.split(":"))
    except ValueError:
        ap.error(f"--range {a.range!r}: expected lo:hi:step in ps")
    if step <= 0 or hi < lo:
        ap.error(f"--range {a.range!r}: step must be > 0 and hi >= lo")
    cell = cb.schematic(a.cell) if a.schematic else cb.extracted(a.cell)
    if a.pin not in cell.pins:
        ap.error(f"--pin {a.pin}: {a.cell} has pins {cell.pins}")
    dts = np.arange(lo, hi + step / 2, step)
    for dt, (d, w, pk) in zip(dts, sweep(cell, a.corner, a.pin, a.edge, dts)):
        print(f"{a.cell} {'schematic' if a.schematic else 'extracted'} {a.corner} {a.pin} "
              f"{a.edge} dt {dt * 1e12:+.0f} ps: GCLK pulse "
              + ("none" if d is None else f"delay {d * 1e12:.0f} ps width {w * 1e12:.0f} ps")
              + f", peak {pk:.3f} x VDD", flush=True)


if __name__ == "__main__":
    main()
