"""Frozen in-cell routes: the router's result for each composite cell, kept as a source file.

The in-cell router (geom/route.py) is deterministic but slow: its search tries passes (pad
mode, net order, profile, rip-ups) until one routes legally, and the failing passes cost minutes
on the long cells. Every flow that draws a sequential cell (make, tests, Liberty, views) would
search again, so the result is frozen like the row template: one text file per cell in
``cells/routes/<cell>.route``, written by ``make routes`` (``python -m lugate.geom.route_store
--write``), holding, under a key, the metal the router added and the pass that made it.

The key hashes what the router reads: the unrouted drawing (every box, every pin, the nets to
route, the routing window, the quick flag) and the router itself (the text of geom/route.py and
the kit deck's rule values, :func:`router_hash`). A drawing whose key is in the file gets the
frozen metal; any change to a design, a size, a primitive, the template, the router's code or
the deck changes the key, and the router runs as before (and tests/test_routes.py fails until
``make routes`` is run).

:func:`check` is the CI check that a file is the router's output: it draws the cell again,
runs each frozen key's recorded pass (:func:`route.replay`) on the drawing the current source
makes, and compares the metal with the file box for box. A ``fail`` record (a candidate
placement whose search found no route) is trusted as written by this router for this drawing
(both are in its key); that its search still fails is re-run only by ``make routes``.

Units: dbu (integers), as in geom/draw.py. File format, one line each:
    router <router_hash>
    route <key> fail
    route <key> ok <pad mode> <profile> <rip-ups> <net,net,...>    (the winning pass)
    <layer> <x0> <y0> <x1> <y1> [<net>]        (net only on Metal1: it extends the net's pins)
pad mode: input | signal | none | only:<net> (route._ACCESS).
"""
from __future__ import annotations

import argparse
import hashlib
import json
import os
from functools import lru_cache
from pathlib import Path

from ..errors import ParamError

STORE = Path(__file__).resolve().parents[1] / "cells" / "routes"
HEADER = "# lugate frozen in-cell routes of {cell}: written by `make routes` (lugate.geom.route_store)\n"
_cache: dict = {}
RECORD: dict = {}        # cell -> {key: (shapes, pass) | None} while `make routes` runs
MISSES: list = []        # (cell, key) of route calls that found no frozen entry (this process)
CHECK: list | None = None  # while check() runs: what differs from the file


@lru_cache(maxsize=1)
def router_hash() -> str:
    """What the router's result depends on besides the drawing: its code and the rule values."""
    from ..tech.rules import deck_json, deck_maximal
    h = hashlib.sha256((Path(__file__).parent / "route.py").read_bytes())
    h.update(json.dumps([deck_json(), deck_maximal()], sort_keys=True).encode())
    return h.hexdigest()[:16]


def key(d, nets, y_lo, y_hi, quick) -> str:
    data = {"boxes": {k: sorted(v) for k, v in sorted(d.boxes.items())},
            "pins": {k: sorted(v) for k, v in sorted(d.pins.items())},
            "nets": sorted(nets), "window": [y_lo, y_hi], "quick": bool(quick), "width": d.width,
            "router": router_hash()}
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


def _mode_text(mode) -> str:
    if mode is None:
        return "none"
    if isinstance(mode, tuple):
        return f"only:{mode[1]}"
    return mode


def _mode(text: str):
    if text == "none":
        return None
    if text.startswith("only:"):
        return ("only", text[5:])
    if text in ("input", "signal"):
        return text
    raise ValueError(f"pad mode {text!r} is none of input, signal, none, only:<net>")


def read(path: Path) -> tuple[str | None, dict]:
    """(router hash, {key: (shapes, pass) | None}) of a route file; a line that does not parse
    raises ValueError naming the file and the line."""
    out, cur, router = {}, None, None
    for no, line in enumerate(path.read_text().splitlines(), 1):
        if not line or line.startswith("#"):
            continue
        w = line.split()
        try:
            if w[0] == "router" and len(w) == 2:
                router = w[1]
            elif w[0] == "route" and len(w) == 3 and w[2] == "fail":
                cur = None
                out[w[1]] = None
            elif w[0] == "route" and len(w) == 7 and w[2] == "ok":
                cur = w[1]
                out[cur] = ([], (_mode(w[3]), int(w[4]), int(w[5]), w[6].split(",")))
            elif cur is not None and len(w) in (5, 6) and w[0] in ("Metal1", "Metal2", "Metal3",
                                                                    "Via1", "Via2"):
                out[cur][0].append((w[0], tuple(int(v) for v in w[1:5]), w[5] if len(w) > 5 else None))
            else:
                raise ValueError("not a router, route or shape line (or a shape outside an ok route)")
        except ValueError as e:
            raise ValueError(f"{path}:{no}: {line!r}: {e}") from None
    return router, out


def _read(cell: str) -> dict:
    """The cell's frozen routes, {} when it has no file or another router wrote it."""
    if cell not in _cache:
        f = STORE / f"{cell}.route"
        router, entries = read(f) if f.exists() else (None, {})
        _cache[cell] = entries if router == router_hash() else {}
    return _cache[cell]


def write(cell: str, entries: dict, store: Path = STORE) -> Path:
    store.mkdir(parents=True, exist_ok=True)
    lines = [HEADER.format(cell=cell), f"router {router_hash()}\n"]
    for k, entry in entries.items():
        if entry is None:
            lines.append(f"route {k} fail\n")
            continue
        shapes, (mode, prof, rips, order) = entry
        lines.append(f"route {k} ok {_mode_text(mode)} {prof} {rips} {','.join(order)}\n")
        for layer, b, net in shapes:
            lines.append(f"{layer} {b[0]} {b[1]} {b[2]} {b[3]}{' ' + net if net else ''}\n")
    f = store / f"{cell}.route"
    tmp = f.with_suffix(".route.tmp")
    tmp.write_text("".join(lines))
    tmp.replace(f)
    _cache.pop(cell, None)
    return f


def _added(d, n_box, n_pin) -> list:
    """The shapes drawn into d since it had n_box boxes per layer and n_pin pins per net."""
    shapes = []
    for layer, bs in d.boxes.items():
        new = bs[n_box.get(layer, 0):]
        pinned = []
        if layer == "Metal1":
            pinned = [(b, net) for net, pb in d.pins.items() for b in pb[n_pin.get(net, 0):]]
        for b in new:
            net = next((n for pb, n in pinned if pb == b), None)
            shapes.append((layer, tuple(b), net))
    return shapes


def routed(d, nets, y_lo, y_hi, quick, route_fn) -> None:
    """Route Drawing d: replay the frozen metal when the unrouted drawing is known, else run
    ``route_fn(d, nets, y_lo, y_hi, quick=quick)`` (and record it while `make routes` runs).
    While :func:`check` runs, the frozen pass is run again instead and its metal compared."""
    from . import route
    k = key(d, nets, y_lo, y_hi, quick)
    n_box = {layer: len(v) for layer, v in d.boxes.items()}
    n_pin = {net: len(v) for net, v in d.pins.items()}
    if d.name not in RECORD and not os.environ.get("LUGATE_FRESH_ROUTES"):
        entries = _read(d.name)
        if k in entries:
            if entries[k] is None:
                raise ParamError("layout", "route", f"{d.name}: no route (frozen result of "
                                 "`make routes` for this placement)")
            shapes, won = entries[k]
            if CHECK is None:
                for layer, b, net in shapes:
                    d.box(layer, *b, net=net)
                return
            try:
                route.replay(d, y_lo, y_hi, won, joins=route_fn is route.route_joins)
            except ParamError as e:
                CHECK.append(f"{d.name} key {k}: {e}")
                raise
            fresh = _added(d, n_box, n_pin)
            if fresh != shapes:
                a, b = set(fresh), set(shapes)
                CHECK.append(f"{d.name} key {k}: the recorded pass draws {len(fresh)} shapes, the "
                             f"file holds {len(shapes)}; {len(a - b)} only in the pass "
                             f"(first {sorted(a - b)[:2]}), {len(b - a)} only in the file "
                             f"(first {sorted(b - a)[:2]})")
            return
        MISSES.append((d.name, k))
        if CHECK is not None:
            CHECK.append(f"{d.name}: no frozen route under key {k} (a stale or missing file)")
            raise ParamError("layout", "route", f"{d.name}: no frozen route under key {k}")
    route.WON[0] = None
    try:
        route_fn(d, nets, y_lo, y_hi, quick=quick)
    except ParamError as e:
        if e.rule == "route" and d.name in RECORD:
            RECORD[d.name][k] = None
        raise
    if d.name in RECORD:
        if route.WON[0] is None:
            raise RuntimeError(f"{d.name}: {route_fn.__name__} routed without recording its pass")
        RECORD[d.name][k] = (_added(d, n_box, n_pin), route.WON[0])


def check(cell: str) -> list[str]:
    """Draw ``cell`` from the current source, running each frozen key's recorded pass instead of
    replaying its metal; what differs from the file, [] when nothing does."""
    global CHECK
    from ..cells import sequential
    CHECK = []
    try:
        sequential._layout.__wrapped__(cell)
    except ParamError as e:
        if not CHECK:
            CHECK.append(f"{cell}: {e}")
    finally:
        out, CHECK = CHECK, None
    return out


def record(cell: str, store: Path = STORE) -> tuple[str, int, str, float]:
    """Route ``cell`` afresh (the router's whole search, every candidate placement as the
    library build tries them) and write its file into ``store``: what ``make routes`` does for
    one cell. Returns (cell, bytes, path, CPU-s). A cell that does not route raises ParamError
    and leaves its file as it was."""
    # the module by its package name: under `python -m` this file is also __main__, whose
    # RECORD is not the one draw.realize reaches
    import time

    from lugate.cells import sequential
    from lugate.geom import route_store as rs
    t0 = time.process_time()
    rs.RECORD[cell] = {}
    try:
        sequential._layout.__wrapped__(cell)
    finally:
        entries = rs.RECORD.pop(cell)
    f = rs.write(cell, entries, Path(store))
    return cell, f.stat().st_size, str(f), time.process_time() - t0


def main(argv=None) -> None:
    import multiprocessing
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
    unknown = [c for c in a.cells if c not in sequential.LIBRARY]
    if unknown:
        ap.error(f"--cells: {unknown} are not routed library cells ({', '.join(sequential.LIBRARY)})")
    failed = []
    # forked workers: each starts from this process's modules (and a test's stand-in for record)
    with ProcessPoolExecutor(jobs(a.jobs), mp_context=multiprocessing.get_context("fork")) as ex:
        futs = {c: ex.submit(record, c) for c in a.cells}
        for c, fut in futs.items():
            try:
                cell, size, f, cpu = fut.result()
            except ParamError as e:     # the cell's file is left as it was
                failed.append(c)
                print(f"{c}: NOT WRITTEN: {e}")
                continue
            print(f"{cell}: {size} bytes -> {f} ({cpu:.0f} CPU-s)")
    if failed:
        raise SystemExit(f"route_store: {len(failed)} cell(s) not routed, their files unchanged: "
                         f"{', '.join(failed)}")


if __name__ == "__main__":
    main()
