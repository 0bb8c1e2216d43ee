"""Composite cells: gate-level designs (lists of primitive gate instances) laid out as one
column plan — gates side by side, supply columns shared between neighbours where they match,
diffusion breaks elsewhere — then routed in-cell (geom/route.py).

A design is data: ``[(gate_type, instance, {pin: net}, {"wn": nm, "wp": nm, "l": nm}), ...]``
in left-to-right order. Gate types are the primitive plans of cells/primitives.py.
"""
from __future__ import annotations

from dataclasses import replace

from ..errors import ParamError
from ..geom.plan import Break, Diff, Gate, Plan
from .primitives import (plan_aoi21, plan_cinv, plan_inv, plan_nand2, plan_nor2, plan_oai21,
                         plan_tgate)

PLANNERS = {"inv": plan_inv, "nand2": plan_nand2, "nor2": plan_nor2, "aoi21": plan_aoi21,
            "oai21": plan_oai21, "cinv": plan_cinv, "tgate": plan_tgate}
SUPPLY = {"VDD", "VSS", None}


def _gate_columns(gtype, inst, pins, sizes):
    if gtype not in PLANNERS:
        raise ParamError("design", "gate type", f"unknown gate type {gtype!r} in {inst}")
    p = {"wn": f"{sizes['wn']}n", "wp": f"{sizes['wp']}n", "l": f"{sizes.get('l', 130)}n", "cell": inst}
    if gtype == "inv":
        p["fingers"] = sizes.get("fingers", 1)
    sub = PLANNERS[gtype](p)
    missing = set(sub.ports) - set(pins)
    if missing:
        raise ParamError("design", "pins", f"{inst} ({gtype}) leaves pins {sorted(missing)} unconnected")

    def rn(net):
        if net is None or net in ("VDD", "VSS"):
            return net
        return pins.get(net, f"{inst}_{net}")

    cols = []
    for c in sub.columns:
        if isinstance(c, Diff):
            cols.append(Diff(rn(c.n), rn(c.p)))
        else:
            cols.append(replace(c, n=rn(c.n), p=rn(c.p), wn=sub.wn, wp=sub.wp))
    cross = {rn(k): v for k, v in sub.cross.items()}
    return cols, cross, sub.l


def _reverse(cols, cross):
    flip = {"L": "R", "R": "L"}
    out = []
    for c in reversed(cols):
        if isinstance(c, Gate):
            c = replace(c, pad=flip[c.pad], ppad=flip[c.ppad] if c.ppad else None)
        out.append(c)
    n = len(cols) - 1
    return out, {k: n - v for k, v in cross.items()}


SYMMETRIC = {"nand2": ("A", "B"), "nor2": ("A", "B"), "aoi21": ("A1", "A2"), "oai21": ("A1", "A2")}
BREAK_COST = 6  # a diffusion break costs about this many columns of wire


def _variants(gtype, inst, pins, sizes):
    """Each way to place a gate: both orientations, and the logically equivalent input swap."""
    swaps = [pins]
    if gtype in SYMMETRIC:
        a, b = SYMMETRIC[gtype]
        swaps.append({**pins, a: pins[b], b: pins[a]})
    out = []
    for p in swaps:
        gc, gx, l = _gate_columns(gtype, inst, p, sizes)
        out.append((gc, gx, l))
        rc, rx = _reverse(gc, gx)
        out.append((rc, rx, l))
    return out


def _supply(c) -> bool:
    return c.n in SUPPLY and c.p in SUPPLY


def _col_nets(c):
    return [n for n in (c.n, c.p) if n not in SUPPLY]


def _wirelength(cols) -> int:
    """Half-perimeter (in columns) of every signal net over the columns placed so far."""
    span = {}
    for k, c in enumerate(cols):
        if isinstance(c, Break):
            continue
        for n in _col_nets(c):
            lo, hi = span.get(n, (k, k))
            span[n] = (min(lo, k), max(hi, k))
    return sum(hi - lo for lo, hi in span.values())


def _append(cols, gc):
    if cols and gc[0] == cols[-1] and _supply(gc[0]):
        return cols + gc[1:], len(cols) - 1
    if cols:
        return cols + [Break()] + gc, len(cols) + 1
    return list(gc), 0


def compose(name: str, design: list, ports: dict) -> Plan:
    """Place the gates left to right; each gate takes the orientation / input swap that keeps the
    wiring shortest (half-perimeter over columns), a diffusion break counting BREAK_COST."""
    cols: list = []
    cross: dict = {}
    lengths = set()
    group_of: dict = {}
    placed: list = []
    for gtype, inst, pins, sizes in design:
        best = None
        for gc, gx, l in _variants(gtype, inst, pins, sizes):
            new, off = _append(cols, gc)
            cost = _wirelength(new) + BREAK_COST * sum(isinstance(c, Break) for c in new)
            if best is None or cost < best[0]:
                best = (cost, new, off, gx, l)
        _, cols, off, gx, l = best
        for c in range(off, len(cols)):
            group_of.setdefault(c, len(placed))
        placed.append(inst)
        lengths.add(l)
        for k, v in gx.items():
            cross[k] = v + off
    if len(lengths) != 1:
        raise ParamError("design", "l", "all gates of a composite cell share one gate length")
    wn = max(c.wn for c in cols if isinstance(c, Gate))
    wp = max(c.wp for c in cols if isinstance(c, Gate))
    return Plan(name, cols, wn, wp, lengths.pop(), dict(ports), cross=cross, route=True,
                group_of=group_of)
