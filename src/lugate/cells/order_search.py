"""Exhaustive gate-order search of a small composite cell: every left-to-right order x every gate
variant (orientation, input swap), ranked by width in sites (unrouted drawing), then columns,
then half-perimeter wiring; the narrowest are then routed until ``--route`` of them route.

    python -m lugate.cells.order_search lu_icgs_x1 [--sites 15] [--route 3] [--full]

Prints each tried placement as ORDER / VARIANTS entries for cells/cg_designs.py (the layout
uses the design's ORDER with VARIANTS when given, else the greedy variant of each gate).
Only for cells of at most MAX_GATES gates (n! x 4^n placements).
"""
from __future__ import annotations

import argparse
import itertools
import time
from dataclasses import replace

from ..errors import ParamError
from . import composite as cp

MAX_GATES = 7


def placements(design: list):
    """(columns, wiring, order, variants) of every distinct placement, fewest columns first."""
    if len(design) > MAX_GATES:
        raise ParamError("design", "gates", f"exhaustive order search takes at most {MAX_GATES} "
                         f"gates, not {len(design)}")
    V = [cp._variants(gt, inst, pins, sizes) for gt, inst, pins, sizes in design]
    seen = {}
    for order in itertools.permutations(range(len(V))):
        for picks in itertools.product(*[range(len(V[g])) for g in order]):
            cols, _, _ = cp._place(V, order, list(picks))
            key = tuple(cols)
            if key not in seen:
                seen[key] = (len(cols), cp._wirelength(cols), order, picks)
    return V, sorted(seen.values(), key=lambda t: (t[0], t[1]))


def main(argv=None) -> None:
    from ..geom.draw import realize
    from ..tech.template import template
    from .sequential import design
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawTextHelpFormatter)
    ap.add_argument("cell")
    ap.add_argument("--sites", type=int, default=None,
                    help="route only placements at most this wide (default: the narrowest)")
    ap.add_argument("--route", type=int, default=3, help="stop after this many route")
    ap.add_argument("--full", action="store_true", help="the router's full effort (default quick)")
    ap.add_argument("--widths", type=int, default=2000,
                    help="draw (unrouted) this many placements of fewest columns to find widths")
    a = ap.parse_args(argv)
    site = template()["site"]["width"]
    d = design(a.cell)
    names = [g[1] for g in d.gates]
    V, cands = placements(d.gates)
    sized = []
    for ncol, wl, order, picks in cands[:a.widths]:
        plan = cp._plan(a.cell, V, list(order), list(picks), d.ports)
        w = round(realize(replace(plan, route=False)).width / site)
        sized.append((w, ncol, wl, order, picks, plan))
    sized.sort(key=lambda t: t[:3])
    limit = a.sites if a.sites is not None else sized[0][0]
    print(f"{a.cell}: {len(cands)} distinct placements; of the {len(sized)} with fewest columns "
          f"the narrowest is {sized[0][0]} sites; routing those <= {limit} sites", flush=True)
    ok = 0
    for w, ncol, wl, order, picks, plan in sized:
        if w > limit or ok >= a.route:
            break
        t = time.time()
        try:
            realize(replace(plan, route_quick=not a.full))
            verdict = "routes"
            ok += 1
        except ParamError as e:
            if e.rule != "route":
                raise
            verdict = "does not route"
        print(f"{w} sites, {ncol} columns, wiring {wl}: ORDER {[names[g] for g in order]} "
              f"VARIANTS {tuple(picks)}: {verdict} ({time.time() - t:.0f} s)", flush=True)


if __name__ == "__main__":
    main()
