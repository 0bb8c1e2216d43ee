"""Side-by-side benchmark of the clock-gate EN setup/hold searches (cg_bench.icg_timing): the
legacy path (one deck per offset, ``legacy=True``) and the serial one, on the same extracted cell
under the Liberty's conditions (bench.CONSTRAINT_LOAD on GCLK, 20-80 % slews given in ns, the
bench's ramps 1/0.6 of them, as views.liberty_char.icg_constraints).

    python -m lugate.char.icg_speed [--cell lu_icg_x1] [--corner tt27] [--en-slew 0.0186]
        [--ck-slew 0.0186] [--paths legacy,serial] [--repeat 1]

Prints per path and repeat: CPU seconds (ngspice processes, as wait4 reports them, plus this
process), wall seconds, ngspice decks (processes) and transient runs, then the values side by
side and cg_bench.disagreements.  Nothing is written but the usual build/cg scratch.
"""
from __future__ import annotations

import argparse
import resource
import time

from lugate.char import bench, cg_bench as cb
from lugate.flows import ngspice


def measure(cell, corner: str, legacy: bool, en_slew: float, ck_slew: float) -> dict:
    """One icg_timing call; its result with "cpu", "wall", "decks" (ngspice processes)."""
    n0, s0 = ngspice.SIM_COUNT[0], len(ngspice.DECK_STATS)
    r0 = resource.getrusage(resource.RUSAGE_SELF)
    t0 = time.time()
    r = cb.icg_timing(cell, corner, load=bench.CONSTRAINT_LOAD, ck_slew=ck_slew / 0.6,
                      negedge=cell.name.startswith("lu_icgn"), en_slew=en_slew / 0.6,
                      legacy=legacy)
    wall = time.time() - t0
    r1 = resource.getrusage(resource.RUSAGE_SELF)
    own = (r1.ru_utime + r1.ru_stime) - (r0.ru_utime + r0.ru_stime)
    stats = ngspice.DECK_STATS[s0:]
    procs = ngspice.SIM_COUNT[0] - n0
    return {**r, "cpu": sum(s[2] for s in stats) + own, "wall": wall, "processes": procs,
            "runs": r.get("runs", procs)}


def main(argv=None) -> None:
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawTextHelpFormatter)
    ap.add_argument("--cell", default="lu_icg_x1")
    ap.add_argument("--corner", default="tt27", choices=sorted(cb.CORNERS))
    ap.add_argument("--en-slew", type=float, default=0.0186, help="ns, 20-80 %%")
    ap.add_argument("--ck-slew", type=float, default=0.0186, help="ns, 20-80 %%")
    ap.add_argument("--paths", default="legacy,serial")
    ap.add_argument("--repeat", type=int, default=1)
    a = ap.parse_args(argv)
    paths = a.paths.split(",")
    if not set(paths) <= {"legacy", "serial"}:
        ap.error(f"--paths {a.paths!r}: legacy and/or serial")
    cell = cb.extracted(a.cell)
    got = {}
    for rep in range(a.repeat):
        for p in paths:
            r = measure(cell, a.corner, p == "legacy", a.en_slew * 1e-9, a.ck_slew * 1e-9)
            got.setdefault(p, []).append(r)
            print(f"{a.cell} {a.corner} {p:7s} #{rep + 1}: {r['cpu']:7.2f} CPU-s {r['wall']:6.2f} s "
                  f"wall {r['processes']:4d} decks {r['runs']:4d} runs", flush=True)
    keys = ["delay", "width"] + [k for k, *_ in cb.EN_SEARCHES]
    print(f"{'':12s}" + "".join(f"{p:>12s}" for p in paths))
    for k in keys:
        print(f"{k:12s}" + "".join(f"{got[p][-1][k] * 1e12:10.2f}ps" for p in paths))
    if len(paths) == 2:
        bad = cb.disagreements(got["legacy"][-1], got["serial"][-1])
        print("agree" if not bad else "DISAGREE: " + "; ".join(bad))


if __name__ == "__main__":
    main()
