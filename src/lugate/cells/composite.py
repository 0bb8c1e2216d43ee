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


def compose(name: str, design: list, ports: dict) -> Plan:
    cols: list = []
    cross: dict = {}
    lengths = set()
    for gtype, inst, pins, sizes in design:
        gc, gx, l = _gate_columns(gtype, inst, pins, sizes)
        lengths.add(l)
        rc, rx = _reverse(gc, gx)
        if cols:
            last = cols[-1]
            # prefer the orientation that shares the neighbour's column, then one ending on supplies
            options = [(gc, gx), (rc, rx)]
            options.sort(key=lambda o: (o[0][0] != last, not (o[0][-1].n in SUPPLY and o[0][-1].p in SUPPLY)))
            gc, gx = options[0]
            if gc[0] == last and last.n in SUPPLY and last.p in SUPPLY:
                off = len(cols) - 1
                cols += gc[1:]
            else:
                cols.append(Break())
                off = len(cols)
                cols += gc
        else:
            if not (gc[0].n in SUPPLY and gc[0].p in SUPPLY) and (rc[0].n in SUPPLY and rc[0].p in SUPPLY):
                gc, gx = rc, rx
            off = 0
            cols += gc
        for k, v in gx.items():
            cross[k] = v + off
    if len(lengths) != 1:
        raise ParamError("design", "l", "all gates of a composite cell share one gate length")
    wn = max(c.wn for c in cols if isinstance(c, Gate))
    wp = max(c.wp for c in cols if isinstance(c, Gate))
    return Plan(name, cols, wn, wp, lengths.pop(), dict(ports), cross=cross, route=True)
