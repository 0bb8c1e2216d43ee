"""Frozen in-cell routes: the router's result for each composite cell, kept as a source file.

The in-cell router (geom/route.py) is deterministic but slow on the long cells (seconds to
minutes per cell, per process), and every flow that draws a sequential cell (make, tests,
Liberty, views) drew it again.  Its result is frozen here like the row template: one text file
per cell in ``cells/routes/<cell>.route``, written by ``make routes``
(``python -m lugate.geom.route_store --write``), holding the metal the router added, under a key
that hashes the unrouted drawing (every box, every pin, the nets to route, the routing window
and the quick flag).  A drawing whose key is in the file gets the frozen metal; any change to a
design, a size, a primitive or the template changes the key, and the router runs as before.

The frozen metal is checked like any other layout: the kit DRC and LVS of every library cell
in ``make test`` run on what this module replays; tests/test_routes.py re-routes a cell and
compares, and fails on library cells whose route is missing (a stale file).

Units: dbu (integers), as in geom/draw.py.  File format, one line each:
    route <key> ok|fail
    <layer> <x0> <y0> <x1> <y1> [<net>]        (net only on Metal1: it extends the net's pins)
"""
from __future__ import annotations

import argparse
import hashlib
import json
import os
from pathlib import Path

from ..errors import ParamError

STORE = Path(__file__).resolve().parents[1] / "cells" / "routes"
HEADER = "# lugate frozen in-cell routes of {cell}: written by `make routes` (lugate.geom.route_store)\n"
_cache: dict = {}
RECORD: dict = {}        # cell -> {key: shapes | None} while `make routes` runs
MISSES: list = []        # (cell, key) of route calls that found no frozen entry (this process)


def key(d, nets, y_lo, y_hi, quick) -> str:
    data = {"boxes": {k: sorted(v) for k, v in sorted(d.boxes.items())},
            "pins": {k: sorted(v) for k, v in sorted(d.pins.items())},
            "nets": sorted(nets), "window": [y_lo, y_hi], "quick": bool(quick), "width": d.width}
    return hashlib.sha256(json.dumps(data, sort_keys=True).encode()).hexdigest()[:24]


def plan_key(plan) -> str:
    """The key under which ``realize(plan)`` looks up its route (the unrouted drawing); for a
    composed cell (cells/hier.py), the key of its joining route."""
    if hasattr(plan, "route_key"):
        return plan.route_key
    from dataclasses import replace

    from ..tech.template import template
    from .draw import realize
    from .plan import SUPPLIES
    d = realize(replace(plan, route=False))
    return key(d, [n for n in d.pins if n not in SUPPLIES], 0, template()["site"]["height"],
               plan.route_quick)


def _read(cell: str) -> dict:
    if cell not in _cache:
        out, cur = {}, None
        f = STORE / f"{cell}.route"
        if f.exists():
            for line in f.read_text().splitlines():
                if not line or line.startswith("#"):
                    continue
                w = line.split()
                if w[0] == "route":
                    cur = w[1]
                    out[cur] = [] if w[2] == "ok" else None
                else:
                    out[cur].append((w[0], tuple(int(v) for v in w[1:5]), w[5] if len(w) > 5 else None))
        _cache[cell] = out
    return _cache[cell]


def write(cell: str, entries: dict) -> Path:
    STORE.mkdir(parents=True, exist_ok=True)
    lines = [HEADER.format(cell=cell)]
    for k, shapes in entries.items():
        lines.append(f"route {k} {'fail' if shapes is None else 'ok'}\n")
        for layer, b, net in shapes or []:
            lines.append(f"{layer} {b[0]} {b[1]} {b[2]} {b[3]}{' ' + net if net else ''}\n")
    f = STORE / f"{cell}.route"
    f.write_text("".join(lines))
    _cache.pop(cell, None)
    return f


def routed(d, nets, y_lo, y_hi, quick, route_fn) -> None:
    """Route Drawing d: replay the frozen metal when the unrouted drawing is known, else run
    ``route_fn(d, nets, y_lo, y_hi, quick=quick)`` (and record it while `make routes` runs)."""
    k = key(d, nets, y_lo, y_hi, quick)
    if d.name not in RECORD and not os.environ.get("LUGATE_FRESH_ROUTES"):
        entries = _read(d.name)
        if k in entries:
            if entries[k] is None:
                raise ParamError("layout", "route", f"{d.name}: no route (frozen result of "
                                 "`make routes` for this placement)")
            for layer, b, net in entries[k]:
                d.box(layer, *b, net=net)
            return
        MISSES.append((d.name, k))
    n_box = {layer: len(v) for layer, v in d.boxes.items()}
    n_pin = {net: len(v) for net, v in d.pins.items()}
    try:
        route_fn(d, nets, y_lo, y_hi, quick=quick)
    except ParamError as e:
        if e.rule == "route" and d.name in RECORD:
            RECORD[d.name][k] = None
        raise
    if d.name in RECORD:
        shapes = []
        for layer, bs in d.boxes.items():
            new = bs[n_box.get(layer, 0):]
            pinned = []
            if layer == "Metal1":
                pinned = [(b, net) for net, pb in d.pins.items() for b in pb[n_pin.get(net, 0):]]
            for b in new:
                net = next((n for pb, n in pinned if pb == b), None)
                shapes.append((layer, b, net))
        RECORD[d.name][k] = shapes


def _record_one(cell: str) -> tuple[str, int, str]:
    # the module by its package name: under `python -m` this file is also __main__, whose
    # RECORD is not the one draw.realize reaches
    from lugate.cells import sequential
    from lugate.geom import route_store as rs
    rs.RECORD[cell] = {}
    sequential.plan_sequential(cell)
    f = rs.write(cell, rs.RECORD.pop(cell))
    return cell, f.stat().st_size, str(f)


def main(argv=None) -> None:
    from concurrent.futures import ProcessPoolExecutor

    from ..parallel import jobs

    from ..cells import sequential
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawTextHelpFormatter)
    ap.add_argument("--write", action="store_true", help="route every library cell afresh and freeze")
    ap.add_argument("--cells", nargs="*", default=list(sequential.LIBRARY))
    ap.add_argument("--jobs", type=int, default=None,
                    help="worker processes (default and cap: LUGATE_JOBS, else nproc)")
    a = ap.parse_args(argv)
    if not a.write:
        ap.error("nothing to do without --write")
    with ProcessPoolExecutor(jobs(a.jobs)) as ex:
        for cell, size, f in ex.map(_record_one, a.cells):
            print(f"{cell}: {size} bytes -> {f}")


if __name__ == "__main__":
    main()
