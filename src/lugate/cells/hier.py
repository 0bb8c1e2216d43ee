"""Composed cells: a long composite cell laid out as a few parts side by side, each part a
composite plan routed by the ordinary in-cell router (geom/route.py), then the nets that cross
between parts joined on top (route.route_joins, mostly Metal2/Metal3 over the parts).

A part is a full-height row piece of whole sites on the row template, so parts meet like
abutting cells (the router keeps every part's metal half a spacing from its edges). A part may
be another part's mirror image with its nets renamed (the two sides of the clock mux): it is not
routed again, its metal is the original's mirrored. The result is one flat Drawing (one cell),
its device list the parts' devices with their nets renamed (the schematic LVS compares it with
is the design's, views/cdl.schematic).

Integer dbu throughout, as in geom/draw.py. Frozen routes: every part's route and the joining
route are stored under the cell's name in cells/routes/<cell>.route (geom/route_store.py), each
under the key of its own unrouted drawing.
"""
from __future__ import annotations

from dataclasses import dataclass, field, replace

from ..errors import ParamError
from ..geom.draw import Device, Drawing, draw_template, realize
from ..geom.plan import SUPPLIES
from ..tech.template import template
from . import cg_designs
from .composite import candidates

SEARCHED = 4  # searched placements per part tried before the design's own order


@dataclass
class Part:
    """``gates``: the part's gate instances (design tuples); ``ports``: the part's nets that leave
    it, all 'input' so that the part's router keeps a Via1 landing free on each; ``mirror_of``:
    the name of an earlier part whose drawing this one mirrors, ``rename`` mapping its nets."""
    name: str
    gates: list = field(default_factory=list)
    ports: dict = field(default_factory=dict)
    mirror_of: str | None = None
    rename: dict = field(default_factory=dict)


@dataclass
class HierPlan:
    """What sequential.plan_sequential returns for a composed cell."""
    name: str
    ports: dict
    parts: list
    route_key: str = ""    # route_store key of the joining route (its unrouted drawing)
    widths: dict = field(default_factory=dict)   # part -> dbu


def _gfmux2_parts(d) -> list[Part]:
    """Side 0 (request NAND, CS²FF, latch, NOR-AND), the middle (IS, O1, O2), side 1 as side 0
    mirrored: CLK0 -> CLK1, SB -> S, S1QB -> S0QB, every other S0* net -> S1*."""
    side0 = [g for g in d.gates if g[1].startswith("S0")]
    mid = [g for g in d.gates if g[1] in ("IS", "O1", "O2")]
    side1 = [g for g in d.gates if g[1].startswith("S1")]
    assert len(side0) + len(mid) + len(side1) == len(d.gates)

    def ren(net):
        fixed = {"CLK0": "CLK1", "SB": "S", "S1QB": "S0QB", "VDD": "VDD", "VSS": "VSS"}
        if net in fixed:
            return fixed[net]
        if net.startswith("S0"):
            return "S1" + net[2:]
        raise ValueError(f"no mirror name for net {net}")
    # the mirror is only valid if side 1 is side 0 renamed, gate for gate
    want = sorted((t, "S1" + i[2:], tuple(sorted((p, ren(n)) for p, n in pins.items())),
                   tuple(sorted(sz.items()))) for t, i, pins, sz in side0)
    have = sorted((t, i, tuple(sorted(pins.items())), tuple(sorted(sz.items())))
                  for t, i, pins, sz in side1)
    if want != have:
        raise ValueError(f"{d.name}: side 1 is not side 0 renamed")
    nets0 = {n for g in side0 for n in g[2].values()}
    return [
        Part("S0", side0, {n: "input" for n in ("CLK0", "SB", "S1QB", "S0QB", "S0G")}),
        Part("MID", mid, {n: "input" for n in ("S", "SB", "S0G", "S1G", "CLK_OUT")}),
        Part("S1", mirror_of="S0", rename={n: ren(n) for n in nets0 | {"VDD", "VSS"}}),
    ]


PARTS = {n: _gfmux2_parts for n in cg_designs.COMPOSED}


def _route_part(name, part) -> Drawing:
    """The part's first candidate placement (narrowest first) that routes, drawn under the
    cell's name (its route is frozen in the cell's route file)."""
    plans = candidates(name, part.gates, part.ports, SEARCHED)
    width = {id(p): realize(replace(p, route=False)).width for p in plans}
    last = plans[-1]
    err = None
    for plan in sorted(plans, key=lambda p: width[id(p)]):
        if plan is not last:
            plan = replace(plan, route_quick=True)
        try:
            return realize(plan)
        except ParamError as e:
            if e.rule != "route":
                raise
            err = e
    raise err


def _mirror(d: Drawing, rename: dict) -> Drawing:
    W = d.width

    def m(b):
        return (W - b[2], b[1], W - b[0], b[3])
    out = Drawing(d.name, W)
    pinned = {tuple(b) for bs in d.pins.values() for b in bs}
    for layer, bs in d.boxes.items():
        for b in bs:
            if not (layer == "Metal1" and tuple(b) in pinned):
                out.box(layer, *m(b))
    for net, bs in d.pins.items():
        for b in bs:
            out.box("Metal1", *m(b), net=rename.get(net, net))
    out.labels = [(rename.get(t, t), W - x, y) for t, x, y in d.labels]
    out.devices = [replace(v, d=rename.get(v.d, v.d), g=rename.get(v.g, v.g), s=rename.get(v.s, v.s))
                   for v in d.devices]
    out.ports = {rename.get(k, k): v for k, v in d.ports.items()}
    return out


def layout(name: str, design) -> tuple[HierPlan, Drawing]:
    """Route the parts, place them left to right, join the crossing nets."""
    from ..geom.pin_access import widen_input_strips
    from ..geom.route import route_joins
    from ..geom.route_store import key, routed
    parts = PARTS[name](design)
    drawn: dict = {}
    for p in parts:
        if p.mirror_of is None:
            drawn[p.name] = _route_part(name, p)
        else:
            drawn[p.name] = _mirror(drawn[p.mirror_of], p.rename)
    W = sum(drawn[p.name].width for p in parts)
    H = template()["site"]["height"]
    top = Drawing(name, W)
    top.ports = dict(design.ports)
    draw_template(top, W)
    seen = {layer: set(bs) for layer, bs in top.boxes.items()}
    groups: dict = {}
    x0 = 0
    for p in parts:
        d = drawn[p.name]
        pinned = {tuple(b) for bs in d.pins.values() for b in bs}

        def sh(b):
            return (b[0] + x0, b[1], b[2] + x0, b[3])
        for layer, bs in d.boxes.items():
            for b in bs:
                if layer == "Metal1" and tuple(b) in pinned:
                    continue
                if sh(b) not in seen.setdefault(layer, set()):
                    seen[layer].add(sh(b))
                    top.box(layer, *sh(b))
        for net, bs in d.pins.items():
            for b in bs:
                if sh(b) not in seen["Metal1"]:
                    seen["Metal1"].add(sh(b))
                    top.box("Metal1", *sh(b), net=net)
            if net not in SUPPLIES:
                groups.setdefault(net, []).append([sh(b) for b in bs])
        top.labels += [(t, x + x0, y) for t, x, y in d.labels
                       if t in design.ports and t not in SUPPLIES]

        def dn(n):  # a part's unnamed diffusion nodes stay its own
            return f"{p.name}{n}" if n.startswith("_") else n
        top.devices += [replace(v, name=f"M{len(top.devices) + k}", d=dn(v.d), s=dn(v.s))
                        for k, v in enumerate(d.devices)]
        x0 += d.width
    top.pin_groups = {n: g for n, g in groups.items() if len(g) > 1}
    nets = sorted(top.pin_groups)
    plan = HierPlan(name, dict(design.ports), parts, key(top, nets, 0, H, False),
                    {p.name: drawn[p.name].width for p in parts})
    routed(top, nets, 0, H, False, route_joins)
    widen_input_strips(top)     # as realize() does for every routed cell (geom/pin_access.py)
    return plan, top
