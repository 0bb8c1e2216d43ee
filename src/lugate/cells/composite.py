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
from .seq_designs import SYMMETRIC_INPUTS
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


SYMMETRIC = SYMMETRIC_INPUTS   # the input swap a placement may draw (seq_designs.LAYOUT_SWAPS)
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


def _shareable(a, b) -> bool:
    """Two gates' end columns can be one diffusion column: the same supply, or the same signal
    net contacted on both strips (a transmission gate's output beside a clocked inverter's)."""
    return a == b and (_supply(a) or (a.n is not None and a.n == a.p))


def _append(cols, gc):
    if cols and _shareable(cols[-1], gc[0]):
        return cols + gc[1:], len(cols) - 1
    if cols:
        return cols + [Break()] + gc, len(cols) + 1
    return list(gc), 0


def _cost(cols) -> int:
    return _wirelength(cols) + BREAK_COST * sum(isinstance(c, Break) for c in cols)


BEAM = 48  # partial placements kept per step of the order search

def _place(design, order, choice=None):
    """Columns of the gates placed in ``order``; each gate takes the variant in ``choice``
    (index), or else the one that keeps the cost lowest given the gates before it."""
    cols: list = []
    picks, offs = [], []
    for n, g in enumerate(order):
        vs = design[g]
        if choice is not None:
            k = choice[n]
            new, off = _append(cols, vs[k][0])
        else:
            best = None
            for k, (gc, _, _) in enumerate(vs):
                new, off = _append(cols, gc)
                c = _cost(new)
                if best is None or c < best[0]:
                    best = (c, k, new, off)
            _, k, new, off = best
        cols = new
        picks.append(k)
        offs.append(off)
    return cols, picks, offs


def _beam(variants):
    """Gate orders and variants by cost, cheapest first: beam search over left-to-right
    placements (BEAM states per step, one per placed set, right-hand column and nets so far),
    deterministic."""
    n = len(variants)
    beam = [(0, (), (), [])]  # cost, order, picks, cols
    for _ in range(len(variants)):
        cand = {}
        for _, order, picks, cols in beam:
            for g in range(n):
                if g in order:
                    continue
                for k, (gc, _, _) in enumerate(variants[g]):
                    new, _ = _append(cols, gc)
                    c = _cost(new)
                    key = (frozenset(order + (g,)), new[-1], _open_nets(new))
                    if key not in cand or c < cand[key][0]:
                        cand[key] = (c, order + (g,), picks + (k,), new)
        beam = sorted(cand.values(), key=lambda t: (t[0], t[1], t[2]))[:BEAM]
    return beam


def _open_nets(cols):
    return frozenset(n for c in cols if not isinstance(c, Break) for n in _col_nets(c))


def compose(name: str, design: list, ports: dict, search: bool = True) -> Plan:
    """Place the gates in a row. With ``search``, the gate order, orientation and input swap are
    searched (beam search) for the lowest cost: half-perimeter wiring over columns, a diffusion
    break counting BREAK_COST, diffusion shared between neighbours where their end columns
    match; the design's own order (greedy per gate) is kept when the search finds nothing
    cheaper. Without ``search``, the design's order."""
    return candidates(name, design, ports, 1 if search else 0)[0]


def candidates(name: str, design: list, ports: dict, searched: int = 3,
               variants_of: list | None = None) -> list[Plan]:
    """Plans to try, best first: the ``searched`` cheapest distinct placements of the order
    search that beat the design's own order, then the design's order. (A placement may be
    cheap and still leave a pin the router cannot reach: the caller tries them in turn.)
    ``variants_of``: the variant of each gate of the design's own order (index into
    :func:`_variants`: 0 as drawn, 1 mirrored, 2 inputs swapped, 3 swapped and mirrored) instead
    of the greedy choice."""
    variants = [_variants(gt, inst, pins, sizes) for gt, inst, pins, sizes in design]
    order = list(range(len(design)))
    if variants_of is not None:
        if len(variants_of) != len(design) or any(
                not 0 <= k < len(v) for k, v in zip(variants_of, variants)):
            raise ParamError("design", "variants", f"{name}: variants {list(variants_of)} do not "
                             f"fit the gates {[g[1] for g in design]} (0..{[len(v) - 1 for v in variants]})")
        cols, picks, offs = _place(variants, order, choice=list(variants_of))
    else:
        cols, picks, offs = _place(variants, order)
    own = _cost(cols)
    placements = []
    if searched and len(design) > 1:
        seen = set()
        for c, o, p, new in _beam(variants):
            key = tuple(new)
            if c >= own or key in seen:
                continue
            seen.add(key)
            placements.append((list(o), list(p)))
            if len(placements) == searched:
                break
    placements.append((order, picks))
    return [_plan(name, variants, o, p, ports) for o, p in placements]


def _plan(name, variants, order, picks, ports) -> Plan:
    cols, picks, offs = _place(variants, order, picks)
    cross: dict = {}
    lengths = set()
    group_of: dict = {}
    for rank, (g, k, off) in enumerate(zip(order, picks, offs)):
        gc, gx, l = variants[g][k]
        for c in range(off, off + len(gc)):
            group_of.setdefault(c, rank)
        lengths.add(l)
        for key, v in gx.items():
            cross[key] = v + off
    if len(lengths) != 1:
        raise ParamError("design", "l", "all gates of a composite cell share one gate length")
    wn = max(c.wn for c in cols if isinstance(c, Gate))
    wp = max(c.wp for c in cols if isinstance(c, Gate))
    return Plan(name, cols, wn, wp, lengths.pop(), dict(ports), cross=cross, route=True,
                group_of=group_of)
