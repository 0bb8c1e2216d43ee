"""In-cell router for composite cells: joins the separate Metal1 pieces of each net with Metal1
and Metal2 wires (Via1 between), on a fine grid, after the column plan has drawn devices, local
nets and pads. Integer dbu throughout.

A net's pieces are the Metal1 shapes the plan drew for it; the router connects them one at a
time (shortest path from the growing tree to the nearest other piece, Dijkstra). A grid node is
usable on a layer when a wire (or via landing) centred on it keeps the layer's spacing rule to
every other net's shape, and the half spacing to the cell edge (so abutting cells stay legal).
Nodes close to the net's own shapes but not on them cost extra, to avoid same-net notches.
Nets that cannot be routed raise ParamError naming the net; nothing is drawn.

Pin access: every input port keeps one Via1 site free for the block router (see route() for
the fallbacks). Over one Metal1 piece of each input (the largest that holds a Via1 with its Metal1 enclosure) a Metal2 landing
pad, centred on the piece, is reserved (:func:`_access_pads`); the other nets' Metal2 (wires,
landings, area growth) keeps the Metal2 spacing to it, like to a pin. The port's own net may
use it. Nothing is drawn there.
"""
from __future__ import annotations

import heapq
from collections import defaultdict

import numpy as np

from ..errors import ParamError
from ..tech.rules import deck_value, rules, to_dbu

G = 20  # routing grid, dbu


LAYERS = ("Metal1", "Metal2", "Metal3")
SUPPLY_NETS = ("VDD", "VSS")
VIAS = ("Via1", "Via2")


def _metal_rules():
    r = rules()
    v1a, v1c1, m2c1 = r.V1_a, r.V1_c1, r.M2_c1
    # V1.c is 0.01: keep the landing an even number of grid steps
    assert (v1a + 2 * r.V1_c) % 10 == 0
    sq = v1a + 2 * m2c1
    return {
        "w": (r.M1_a, r.Mn_a, r.Mn_a),           # wire widths M1, M2, M3
        "s": (r.M1_b, r.Mn_b, r.Mn_b),           # spacings
        "via": v1a,                               # Via1 and Via2 (Vn_a) are both 0.19
        "via_space": r.V1_b,                      # Via1 and Via2 (Vn_b) are both 0.22
        # landing pads (width, height) below/above via k: Metal1 with V1.c on the sides and
        # V1.c1 end caps; Metal2/Metal3 square with a 0.05 end cap all round
        "land": (((v1a + 2 * r.V1_c, v1a + 2 * v1c1), (sq, sq)), ((sq, sq), (sq, sq))),
        "m2_area": r.M2_d,                       # µm², Metal2 and Metal3
    }


def _components(boxes):
    """Group boxes that touch or overlap."""
    n = len(boxes)
    parent = list(range(n))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i in range(n):
        a = boxes[i]
        for j in range(i + 1, n):
            b = boxes[j]
            if a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]:
                parent[find(i)] = find(j)
    groups = defaultdict(list)
    for i in range(n):
        groups[find(i)].append(boxes[i])
    return list(groups.values())


def _pieces(d, net, own_pins):
    """The pieces of a net to join: the drawing's own grouping where it has one (a composition
    of separately routed parts, whose pieces are already joined within each part), else the
    touching groups of its Metal1."""
    groups = getattr(d, "pin_groups", {}).get(net)
    return groups if groups is not None else _components(own_pins)


class Grid:
    def __init__(self, width: int, y0: int, y1: int):
        self.x0, self.y0 = 0, y0
        self.nx = width // G + 1
        self.ny = (y1 - y0) // G + 1

    def xy(self, i, j):
        return self.x0 + i * G, self.y0 + j * G

    def mark(self, arr, box, grow, grow_y=None):
        """Set arr True where a node lies strictly within `grow` (x) / `grow_y` (y) of box."""
        gy = grow if grow_y is None else grow_y
        x0, y0, x1, y1 = box
        i0 = max(0, int(np.floor((x0 - grow - self.x0) / G)) + 1)
        i1 = min(self.nx - 1, int(np.ceil((x1 + grow - self.x0) / G)) - 1)
        j0 = max(0, int(np.floor((y0 - gy - self.y0) / G)) + 1)
        j1 = min(self.ny - 1, int(np.ceil((y1 + gy - self.y0) / G)) - 1)
        if i0 <= i1 and j0 <= j1:
            arr[i0:i1 + 1, j0:j1 + 1] = True

    def inside(self, arr, box, shrink):
        x0, y0, x1, y1 = box
        i0 = max(0, int(np.ceil((x0 + shrink - self.x0) / G)))
        i1 = min(self.nx - 1, int(np.floor((x1 - shrink - self.x0) / G)))
        j0 = max(0, int(np.ceil((y0 + shrink - self.y0) / G)))
        j1 = min(self.ny - 1, int(np.floor((y1 - shrink - self.y0) / G)))
        if i0 <= i1 and j0 <= j1:
            arr[i0:i1 + 1, j0:j1 + 1] = True


class _Unroutable(Exception):
    def __init__(self, net):
        self.net = net


PROFILES = ({"step": (1, 2, 3), "via_scale": True}, {"step": (1, 2, 2), "via_scale": False})


_ACCESS = ["input"]  # which ports get access pads: "input", "signal", ("only", net), or None (no pads)


def route(d, nets: list[str], y_lo: int, y_hi: int, attempts: int = 10, quick: bool = False) -> None:
    """Route with the inputs' access pads reserved (:func:`_access_pads`); a cell that cannot
    be routed so is tried with pads on every signal port, then (a quick pass only) with the
    inputs' pads at full effort, then with one input's pad at a time, then as before without
    pads; tests/test_views_lef.py then reports any pin left without access."""
    try:
        for mode in ("input", "signal", None):
            _ACCESS[0] = mode
            try:
                return _route_all(d, nets, y_lo, y_hi, attempts, quick)
            except ParamError as e:
                if e.rule != "route" or mode is None:
                    raise
            if quick and mode == "signal":
                # one pass found no route with pads: the inputs' pads at full effort before
                # giving them up (lu_dff_tg_x1 routes so with its D strip pad, 6 CPU-minutes)
                _ACCESS[0] = "input"
                try:
                    return _route_all(d, nets, y_lo, y_hi, attempts, False)
                except ParamError as e:
                    if e.rule != "route":
                        raise
            if mode == "signal":
                # then one input's pad at a time, inputs with the fewest Metal1 pieces first
                # (fewest places for the block router to land; lu_dgff_x1 routes so with CLK's)
                ins = [n for n, v in getattr(d, "ports", {}).items() if v == "input"]
                for net in sorted(ins, key=lambda n: len(_components(d.pins.get(n, [])))):
                    _ACCESS[0] = ("only", net)
                    try:
                        return _route_all(d, nets, y_lo, y_hi, attempts, quick)
                    except ParamError as e:
                        if e.rule != "route":
                            raise
    finally:
        _ACCESS[0] = "input"


def _route_all(d, nets: list[str], y_lo: int, y_hi: int, attempts: int = 10, quick: bool = False) -> None:
    """Connect the Metal1 pieces of each net in `nets` in Drawing d (adds Metal1/Via/Metal2/3).

    Nets are routed one after another; a result is kept only when the added metal passes a
    width/space/notch/area/via check. On failure the failing net moves to the front, or the
    order is shuffled (seeded by the cell name, so the result is reproducible). ``quick``: one
    pass per profile, few rip-ups (to try a placement cheaply)."""
    import random
    rng = random.Random(d.name)
    order = sorted(nets, key=lambda n: -_span(d.pins.get(n, [])))
    last = None
    for attempt in range(1 if quick else attempts):
        for prof in PROFILES:
            try:
                shapes = _route_once(d, order, y_lo, y_hi, prof, QUICK_RIPS if quick else MAX_RIPS)
            except _Unroutable as e:
                last = e.net
                continue
            try:
                if _commit_if_legal(d, shapes, _notch_fills):
                    _won(order, prof, QUICK_RIPS if quick else MAX_RIPS)
                    return
            except _Unroutable as e:
                last = e.net
                continue
            last = None
        if not quick and attempt == 0 and last is not None and not _alone_ok(d, last, y_lo, y_hi):
            break  # even alone this net finds no path: no order will help
        if last is not None and order[0] != last:
            order.remove(last)
            order.insert(0, last)
        else:
            rng.shuffle(order)
    raise ParamError("layout", "route", f"{d.name}: cannot route net {last or order[0]}; change the gate order")


def route_joins(d, nets: list[str], y_lo: int, y_hi: int, attempts: int = 10,
                quick: bool = False) -> None:
    """Join the parts of a composed cell (cells/hier.py): each net in ``nets`` has its pieces in
    ``d.pin_groups`` (one group per part, already joined inside the part); the parts' own
    Metal2/Metal3 and vias are fixed obstacles. Access pads go on every signal port first (the
    composed cell's outputs too), then on inputs only, then none. Raises ParamError as
    :func:`route`."""
    import random
    fixed = [(ly, b, None) for ly in ("Metal2", "Metal3") for b in d.boxes.get(ly, [])]
    rng = random.Random(d.name)
    last = None
    try:
        for mode in ("signal", "input", None):
            _ACCESS[0] = mode
            order = sorted(nets, key=lambda n: -_span(d.pins.get(n, [])))
            for attempt in range(1 if quick else attempts):
                for prof in PROFILES:
                    try:
                        shapes = _route_once(d, order, y_lo, y_hi, prof,
                                             QUICK_RIPS if quick else MAX_RIPS, fixed=fixed)
                        if _commit_if_legal(d, shapes, _notch_fills):
                            _won(order, prof, QUICK_RIPS if quick else MAX_RIPS)
                            return
                        last = None
                    except _Unroutable as e:
                        last = e.net
                if last is not None and order[0] != last:
                    order.remove(last)
                    order.insert(0, last)
                else:
                    rng.shuffle(order)
    finally:
        _ACCESS[0] = "input"
    if last is None:    # the last pass routed every net but broke the legality check
        raise ParamError("layout", "route", f"{d.name}: no legal join of the parts' nets "
                         f"{', '.join(nets)} (the last routed pass broke the rule check)")
    raise ParamError("layout", "route", f"{d.name}: cannot join the parts' net {last}")


WON = [None]  # the pass that routed the last drawing: (pad mode, profile index, rip-ups, order)


def _won(order, prof, rips) -> None:
    WON[0] = (_ACCESS[0], PROFILES.index(prof), rips, list(order))


def replay(d, y_lo: int, y_hi: int, recipe, joins: bool = False) -> None:
    """Run the one routing pass ``recipe`` (as :data:`WON` records it: pad mode, profile index,
    rip-ups, net order) on Drawing d, as :func:`route` (``joins``: :func:`route_joins`, the
    parts' Metal2/Metal3 fixed) runs it inside its search, and draw the result. Raises
    ParamError when that pass does not route d legally. The search that chose the pass (the
    passes before it failing) is not run again."""
    mode, p, rips, order = recipe
    fixed = [(ly, b, None) for ly in ("Metal2", "Metal3") for b in d.boxes.get(ly, [])] if joins else ()
    _ACCESS[0] = mode
    try:
        shapes = _route_once(d, list(order), y_lo, y_hi, PROFILES[p], rips, fixed=fixed)
        if _commit_if_legal(d, shapes, _notch_fills):
            WON[0] = (mode, p, rips, list(order))
            return
        net = None
    except _Unroutable as e:
        net = e.net
    finally:
        _ACCESS[0] = "input"
    raise ParamError("layout", "route", f"{d.name}: the recorded pass {recipe} does not route"
                     + (f" (net {net})" if net else " legally"))


def _commit_if_legal(d, shapes, fills) -> bool:
    """Finish a routing pass: grow Metal1 to area (raises _Unroutable), add ``fills``, and draw
    the whole into d only when it passes the legality check."""
    shapes = shapes + _grow_m1(d, shapes, _metal_rules())
    shapes += fills(d, shapes)
    if not _legal(d, shapes):
        return False
    for layer, box, net in shapes:
        d.box(layer, *box, net=net if layer == "Metal1" else None)
    return True


def _alone_ok(d, net, y_lo, y_hi) -> bool:
    """Whether `net` routes with no other net routed (only the pins in the way)."""
    for prof in PROFILES:
        try:
            _route_once(d, [net], y_lo, y_hi, prof)
            return True
        except _Unroutable:
            pass
    return False


def _row_height() -> int:
    from ..tech.template import template
    return template()["site"]["height"]


def _grow_m1(d, shapes, mr):
    """Metal1 pieces (pins used once, say) still below M1.d after routing grow where there is room."""
    out = []
    by = defaultdict(list)
    for net, bs in d.pins.items():
        by[net] += bs
    for layer, b, net in shapes:
        if layer == "Metal1":
            by[net].append(b)
    m1 = dict(mr, m2_area=rules().M1_d)
    for net, bs in by.items():
        others = [b for o, obs in by.items() if o != net for b in obs]
        out += [("Metal1", b, net) for b in _grow_small(bs, others, m1, 0, d.width, net, _row_height())]
    return out


def _legal(d, shapes) -> bool:
    """Rule check of the routing layers after routing: widths, spaces, notches, areas, vias."""
    import klayout.db as kdb
    mr = _metal_rules()
    r = rules()
    areas = (r.M1_d, mr["m2_area"], mr["m2_area"])
    for L, layer in enumerate(LAYERS):
        boxes = list(d.boxes.get(layer, [])) + [b for (ly, b, _) in shapes if ly == layer]
        reg = kdb.Region([kdb.Box(*b) for b in boxes]).merged()
        if reg.is_empty():
            continue
        w, s_ = mr["w"][L], mr["s"][L]
        if not reg.width_check(w).is_empty() or not reg.space_check(s_).is_empty() \
                or not reg.notch_check(s_).is_empty():
            return False
        if not reg.with_area(0, int(areas[L] * 1e6), False).is_empty():
            return False
        # wide-line spacing (M1.e / Mn.e), as the deck checks it: lines within e of a part
        # wider than e_w, over a parallel run of more than e_cr
        pre = "M1" if L == 0 else "Mn"
        e, e_w, e_cr = (to_dbu(deck_value(f"{pre}_e{x}")) for x in ("", "_w", "_cr"))
        wide = reg.sized(-(e_w // 2)).sized(e_w // 2)
        if not wide.is_empty() and not reg.separation_check(
                wide, e, False, kdb.Metrics.Euclidian, None, e_cr + 1, None).is_empty():
            return False
    for k, layer in enumerate(VIAS):
        boxes = list(d.boxes.get(layer, [])) + [b for (ly, b, _) in shapes if ly == layer]
        reg = kdb.Region([kdb.Box(*b) for b in boxes]).merged()
        if any(p.bbox().width() != mr["via"] or p.bbox().height() != mr["via"] or not p.is_box()
               for p in reg.each()):
            return False
        if not reg.space_check(mr["via_space"]).is_empty():
            return False
    return True


def _obstacle_masks(grid, mr, layer_boxes):
    """Where a shape set bars another net: per layer, wire centres within spacing
    (``blocked``), and per via level, sites whose landing would break spacing (``land``)."""
    NL = len(LAYERS)
    shape = (grid.nx, grid.ny)
    blocked = np.zeros((NL,) + shape, bool)
    land = np.zeros((NL - 1,) + shape, bool)
    for L in range(NL):
        w, s_ = mr["w"][L], mr["s"][L]
        for b in layer_boxes[L]:
            grid.mark(blocked[L], b, w // 2 + s_)
    for k in range(NL - 1):
        for side, L in ((0, k), (1, k + 1)):
            lw, lh = mr["land"][k][side]
            s_ = mr["s"][L]
            for b in layer_boxes[L]:
                grid.mark(land[k], b, lw // 2 + s_, lh // 2 + s_)
    return blocked, land


RIP_COST = 40 * G  # per grid step through another routed net's wiring, in the probe search
MAX_RIPS = 30     # rip-ups per routing pass
QUICK_RIPS = 3    # ... when only trying a placement


def _route_once(d, order, y_lo, y_hi, prof=PROFILES[0], max_rips=None, fixed=()):
    """One routing pass in `order`. A net that finds no path probes again with the other nets'
    routing (not their pins) as a cost instead of an obstacle; the nets its probe path crosses
    are ripped up and queued again behind it (rip-up and reroute, at most MAX_RIPS times).
    ``fixed``: wiring kept as an obstacle (the parts' own metal when joining a composed cell)."""
    mr = _metal_rules()
    NL = len(LAYERS)
    grid = Grid(d.width, y_lo, y_hi)
    shape = (grid.nx, grid.ny)
    pins = {net: list(bs) for net, bs in d.pins.items()}
    empty = [[] for _ in range(NL)]
    # fixed obstacles: every net's pins, and the half spacing to the cell edge
    access = _access_pads(d, mr, _ACCESS[0]) if _ACCESS[0] else {}
    # a single input's pad (("only", net)) is an escape pad: reserved on Metal3 too
    access3 = dict(access) if isinstance(_ACCESS[0], tuple) else {}
    pin_mask = {net: _obstacle_masks(grid, mr, [bs, [access[net]] if net in access else [],
                                                [access3[net]] if net in access3 else []]
                                     + empty[3:]) for net, bs in pins.items()}
    edge_b = np.zeros((NL,) + shape, bool)
    edge_l = np.zeros((NL - 1,) + shape, bool)
    for L in range(NL):
        w, s_ = mr["w"][L], mr["s"][L]
        e = -(-(w // 2 + (s_ + 1) // 2) // G)
        edge_b[L, :e, :] = True
        edge_b[L, grid.nx - e:, :] = True
        # and to the top and bottom edges: rows are mirrored about VSS and VDD
        edge_b[L, :, :e] = True
        edge_b[L, :, grid.ny - e:] = True
    for k in range(NL - 1):
        for side, L in ((0, k), (1, k + 1)):
            lw = mr["land"][k][side][0]
            e = -(-(lw // 2 + (mr["s"][L] + 1) // 2) // G)
            edge_l[k, :e, :] = True
            edge_l[k, grid.nx - e:, :] = True
            lh = mr["land"][k][side][1]
            e = -(-(lh // 2 + (mr["s"][L] + 1) // 2) // G)
            edge_l[k, :, :e] = True
            edge_l[k, :, grid.ny - e:] = True
    # fixed wiring (``fixed``): obstacles like the pins
    fixed_boxes = [[b for (ly, b, _) in fixed if ly == LAYERS[L]] for L in range(NL)]
    if fixed:
        fb, fl = _obstacle_masks(grid, mr, fixed_boxes)
        edge_b |= fb
        edge_l |= fl
        # joining parts (a long drawing): Metal1 keeps the wide-line spacing (M1.e) from the
        # wide supply rails outright. A join hops under the parts' Metal2 on Metal1 beside the
        # rail; over a run longer than M1.e's 1 µm that is a rule error only the legality check
        # saw, so every pass was thrown away (lu_gfmux2_x2: M1 at y 3220..3380 under VDD at
        # 3560, 180 apart, x 13420..14800 and 20240..21620)
        e, e_w = (to_dbu(deck_value(f"M1_e{x}")) for x in ("", "_w"))
        lw, lh = mr["land"][0][0]
        for net in SUPPLY_NETS:
            for b in pins.get(net, []):
                if min(b[2] - b[0], b[3] - b[1]) > e_w:
                    grid.mark(edge_b[0], b, e + mr["w"][0] // 2)
                    grid.mark(edge_l[0], b, e + lw // 2, e + lh // 2)
    # Metal2 straight over another net's Metal1 keeps that net's via sites: costly, not barred
    over_of = {}
    for net, bs in pins.items():
        o = np.zeros((NL,) + shape, bool)
        if net not in SUPPLY_NETS:
            for b in bs:
                grid.mark(o[1], b, mr["land"][0][1][0] // 2 + mr["s"][1])
        over_of[net] = o
    routed = {}  # net -> (boxes per layer, vias per level, obstacle masks)
    queue = [n for n in order if len(_pieces(d, n, pins.get(n, []))) >= 2]
    rips = 0
    while queue:
        net = queue.pop(0)
        hard_b, hard_l = edge_b.copy(), edge_l.copy()
        over = np.zeros((NL,) + shape, bool)
        for other, (mb, ml) in pin_mask.items():
            if other != net:
                hard_b |= mb
                hard_l |= ml
                over |= over_of[other]
        soft_b = np.zeros_like(hard_b)
        soft_l = np.zeros_like(hard_l)
        for other, (_, _, (mb, ml)) in routed.items():
            soft_b |= mb
            soft_l |= ml
        others_boxes = [[b for o, bs in pins.items() if o != net for b in bs]] + [[] for _ in range(NL - 1)]
        others_boxes[1] += [b for o, b in access.items() if o != net]
        others_boxes[2] += [b for o, b in access3.items() if o != net]
        for L in range(NL):
            others_boxes[L] += fixed_boxes[L]
        for other, (bx, _, _) in routed.items():
            for L in range(NL):
                others_boxes[L] += bx[L]
        try:
            res = _route_net(d, grid, mr, net, pins[net], hard_b | soft_b, ~(hard_l | soft_l),
                             over, others_boxes, pins, prof)
        except _Unroutable:
            if rips >= (MAX_RIPS if max_rips is None else max_rips) or not routed:
                raise
            probe = _route_net(d, grid, mr, net, pins[net], hard_b, ~hard_l, over, others_boxes,
                               pins, prof, soft=(soft_b, soft_l), probe=True)
            culprits = []
            for other, (_, _, (mb, ml)) in routed.items():
                for a, b in zip(probe, probe[1:]):
                    if (a[0] == b[0] and mb[b]) or (a[0] != b[0] and ml[(min(a[0], b[0]), b[1], b[2])]):
                        culprits.append(other)
                        break
            if not culprits:
                raise
            for c in culprits:
                del routed[c]
            queue = [net] + [q for q in queue if q not in culprits] + culprits
            rips += 1
            continue
        boxes, vias = res
        routed[net] = (boxes, vias, _obstacle_masks(grid, mr, boxes))
    out = []
    for net in order:
        if net in routed:
            boxes, vias, _ = routed[net]
            for L in range(NL):
                out += [(LAYERS[L], b, net) for b in boxes[L]]
            for k in range(NL - 1):
                out += [(VIAS[k], v, net) for v in vias[k]]
    return out


ACCESS_MARGIN = 5  # the reserved pad's extra width on each side (dbu): the block router's
                   # Via1 may sit off our grid (pin centre on the 5 nm grid)


ESCAPE_PITCH = (420, 480)  # the block's Metal2/Metal4 (x) and Metal3 (y) track pitches (platform
                           # make_tracks.tcl; flows/pin_access.py TRACKS)


def _access_pads(d, mr, which="input") -> dict:
    """{input port net: reserved Metal2 box}: a Via1 Metal2 landing as the kit's Via1_XY/YY
    (Metal2 wire-wide across, 0.05 end caps along Metal2's vertical direction) plus
    ACCESS_MARGIN, centred on the largest Metal1 piece of the port that holds a
    Via1 with its Metal1 enclosure (either orientation). ``which="signal"``: outputs too
    (long Metal1 trunks: reserving on them made lu_dff_sgb_x1 unroutable, so inputs come
    first). Supplies (rails) get none; tests/test_views_lef.py checks every signal pin's access
    on the result. ``which=("only", net)``: that input alone, with an escape pad (below)."""
    m1w, m1h = mr["land"][0][0]
    hx = mr["w"][1] // 2 + ACCESS_MARGIN
    hy = mr["land"][0][1][1] // 2 + ACCESS_MARGIN
    w2 = mr["w"][1]
    hy_area = -(-int(mr["m2_area"] * 1e6) // w2 // 10) * 5 + ACCESS_MARGIN  # half the area-rule length
    only = which[1] if isinstance(which, tuple) else None   # ("only", net): that input alone
    if only is not None:
        # escape pad: a caged pin (lu_dgff_x1 CLK) had its Via1 site but the block router found
        # no way out of the surrounding Metal2/Metal3 at most track phases (detailed routing
        # left Metal2 shorts/spacing there). Reserved on Metal2 and Metal3, beside the piece:
        # wide enough for a Metal2 (and Metal4) track at any phase, tall enough for a Metal3 track
        # with a Via2/Via3 landing at any phase, so Via1 -> Metal2 -> Via2 -> Metal3 -> Via3 ->
        # Metal4 (free above the cells) fits inside it wherever the cell sits.
        hx = (ESCAPE_PITCH[0] + w2) // 2 + ACCESS_MARGIN
        hy = (ESCAPE_PITCH[1] + mr["land"][1][1][1]) // 2 + ACCESS_MARGIN
        sq = mr["land"][0][1][0]
    out = {}
    for net, direction in getattr(d, "ports", {}).items():
        if net in SUPPLY_NETS or (which != "signal" and direction != "input") or only not in (None, net):
            continue
        fits = [b for b in d.pins.get(net, [])
                if (b[2] - b[0] >= m1w and b[3] - b[1] >= m1h) or (b[2] - b[0] >= m1h and b[3] - b[1] >= m1w)]
        if fits:
            b = max(fits, key=lambda b: ((b[2] - b[0]) * (b[3] - b[1]), -b[0], -b[1]))
            x, y = (b[0] + b[2]) // 2, (b[1] + b[3]) // 2
            if only is not None:
                # beside the piece, not centred on it: the block router's Via1_YX Metal2
                # landing (sq x w2) on the piece centre sits in the pad's top-left corner (x
                # within ACCESS_MARGIN), the rest of the pad to the right and below; centred,
                # it cut the neighbouring gate's own Via1 off (lu_dgff_x1 CG unroutable)
                x0, y1 = x - sq // 2 + ACCESS_MARGIN, y + w2 // 2
                out[net] = (x0, y1 - 2 * hy, x0 + 2 * hx, y1)
                continue
            out[net] = (x - hx, y - hy, x + hx, y + hy)
            continue
        # only Metal1-wide strips (a diffusion trunk as an input): the block router's Via1
        # overhangs the strip; its Metal2 must also reach the area rule along the strip, so
        # the pad is that tall (the router found no other access to such pins in the block)
        tall = [b for b in d.pins.get(net, []) if b[3] - b[1] >= 2 * hy_area]
        if tall:
            b = max(tall, key=lambda b: (b[3] - b[1], -b[0], -b[1]))
            x, y = (b[0] + b[2]) // 2, (b[1] + b[3]) // 2
            out[net] = (x - hx, y - hy_area, x + hx, y + hy_area)
    return out


def _route_net(d, grid, mr, net, own_pins, blocked, land_ok, over, others_boxes, pins, prof,
                  soft=None, probe=False):
    """Join the Metal1 pieces of one net. Returns (boxes per layer, vias per level); with
    ``probe``, only the node path of the first failing connection's search (soft obstacles
    as a cost), to find which nets stand in the way."""
    NL = len(LAYERS)
    shape = (grid.nx, grid.ny)
    near = np.zeros((NL,) + shape, bool)
    on_own = np.zeros((NL,) + shape, bool)
    w, s_ = mr["w"][0], mr["s"][0]
    for b in own_pins:
        grid.mark(near[0], b, w // 2 + s_)
        grid.inside(on_own[0], b, w // 2 - G // 2)
    extra = land_extra = None
    if soft is not None:
        extra = soft[0].astype(np.int64) * RIP_COST
        land_extra = soft[1].astype(np.int64) * RIP_COST
    pieces = _pieces(d, net, own_pins)
    targets = []
    for p in pieces:
        t = np.zeros(shape, bool)
        for b in p:
            grid.inside(t, b, mr["w"][0] // 2 - G // 2)  # a wire may overhang by G/2
        t &= ~blocked[0]
        if not t.any():
            raise _Unroutable(net)
        targets.append(t)
    tree = np.zeros((NL,) + shape, bool)
    tree[0] = targets[0]
    rest = targets[1:]
    new = [[] for _ in range(NL)]
    vias = [[] for _ in range(NL - 1)]
    land_ok = land_ok.copy()
    while rest:
        goal = np.zeros(shape, bool)
        for t in rest:
            goal |= t
        for _ in range(8):  # vias of one net keep V1.b/Vn.b apart: ban sites and retry
            ban = np.zeros_like(land_ok)
            for k in range(NL - 1):
                for v in vias[k]:
                    grid.mark(ban[k], v, mr["via_space"] + mr["via"] // 2 - 1)
            path = _dijkstra(tree, goal, blocked, land_ok & ~ban, near | over, on_own, prof["step"],
                             prof["via_scale"], extra, land_extra)
            if path is None:
                raise _Unroutable(net)
            if probe:
                if extra is not None and any(
                        (a[0] == b[0] and soft[0][b]) or (a[0] != b[0] and soft[1][(min(a[0], b[0]), b[1], b[2])])
                        for a, b in zip(path, path[1:])):
                    return path
                break  # this connection needs no rip-up: go on to the next
            close = _close_vias(path, grid, mr)
            if not close:
                break
            for (k, i, j) in close:  # no second via of this level near the first one
                keep = land_ok[k, i, j]
                lim = mr["via"] + mr["via_space"] - 1
                x, y = grid.xy(i, j)
                near_via = np.zeros(shape, bool)
                grid.mark(near_via, (x, y, x, y), lim)
                land_ok[k] &= ~near_via
                land_ok[k, i, j] = keep
        else:
            raise _Unroutable(net)
        end = path[-1]
        k = next(k for k, t in enumerate(rest) if t[end[1], end[2]])
        tree[0] |= rest.pop(k)
        for (L, i, j) in path:
            tree[L, i, j] = True
        if not probe:
            _emit(path, grid, mr, new, vias)
    if probe:
        return []
    for L in (1, 2):  # upper-layer pieces of this net must meet the area rule
        others = others_boxes[L]
        # first try to grow without covering other nets' Metal1 (their via sites)
        sites = [b for o, bs in pins.items() if o != net and o not in SUPPLY_NETS for b in bs]
        try:
            new[L] += _grow_small(new[L], others + sites, mr, L, d.width, net, _row_height())
        except _Unroutable:
            new[L] += _grow_small(new[L], others, mr, L, d.width, net, _row_height())
    return new, vias


def _span(bs):
    if not bs:
        return 0
    return max(b[2] for b in bs) - min(b[0] for b in bs)


def _dijkstra(tree, goal, blocked, land_ok, near, on_own, steps, via_scale=True, extra=None,
              land_extra=None):
    """Cheapest path (A*) from the tree to a goal node on Metal1; node ids flattened as
    (layer * nx + i) * ny + j. ``extra``/``land_extra``: added cost of entering a node / of a
    via at a site (None: none)."""
    NL, nx, ny = blocked.shape
    plane = nx * ny
    VIA = 12 * G
    NEAR = 6
    step = np.zeros((NL, nx, ny), np.int64)
    for L in range(NL):
        step[L] = G * steps[L] * np.where(near[L] & ~on_own[L], NEAR, 1)
    if extra is not None:
        step += extra
    step_f = step.ravel().tolist()
    free = (~blocked).ravel().tolist()
    vcost = []
    for k in range(NL - 1):
        c = np.where(land_ok[k] & ~blocked[k] & ~blocked[k + 1], VIA * ((k + 1) if via_scale else 1), -1)
        c = c.astype(np.int64)
        if land_extra is not None:
            c = np.where(c >= 0, c + land_extra[k], c)
        vcost.append(c.ravel().tolist())
    goal_f = goal.ravel().tolist()
    gi, gj = np.nonzero(goal)
    gi0, gi1, gj0, gj1 = int(gi.min()), int(gi.max()), int(gj.min()), int(gj.max())
    INF = 1 << 60
    dist = {}
    prev = {}
    src = np.flatnonzero((tree & ~blocked).ravel()).tolist()
    pq = []
    for n in src:
        dist[n] = 0
        L, r = divmod(n, plane)
        i, j = divmod(r, ny)
        pq.append((G * (max(gi0 - i, 0, i - gi1) + max(gj0 - j, 0, j - gj1)), 0, n))
    heapq.heapify(pq)
    pop, push = heapq.heappop, heapq.heappush
    while pq:
        _, c, n = pop(pq)
        if c > dist.get(n, INF):
            continue
        L, r = divmod(n, plane)
        i, j = divmod(r, ny)
        if L == 0 and c > 0 and goal_f[r]:
            out = [n]
            while n in prev:
                n = prev[n]
                out.append(n)
            res = []
            for m in reversed(out):
                LL, rr = divmod(m, plane)
                res.append((LL, *divmod(rr, ny)))
            return res
        cand = []
        if i + 1 < nx:
            cand.append((n + ny, i + 1, j))
        if i > 0:
            cand.append((n - ny, i - 1, j))
        if j + 1 < ny:
            cand.append((n + 1, i, j + 1))
        if j > 0:
            cand.append((n - 1, i, j - 1))
        for m, a, b in cand:
            if free[m]:
                nc = c + step_f[m]
                if nc < dist.get(m, INF):
                    dist[m] = nc
                    prev[m] = n
                    push(pq, (nc + G * (max(gi0 - a, 0, a - gi1) + max(gj0 - b, 0, b - gj1)), nc, m))
        for k, m in ((L, n + plane), (L - 1, n - plane)):
            if 0 <= k < NL - 1:
                vc = vcost[k][r]
                if vc >= 0:
                    nc = c + vc
                    if nc < dist.get(m, INF):
                        dist[m] = nc
                        prev[m] = n
                        push(pq, (nc + G * (max(gi0 - i, 0, i - gi1) + max(gj0 - j, 0, j - gj1)), nc, m))
    return None


def _emit(path, grid, mr, boxes, vias):
    """Turn a node path into wire rectangles, landing pads and vias."""
    seg = [path[0]]
    for node in path[1:] + [None]:
        if node is not None and node[0] == seg[-1][0]:
            seg.append(node)
            continue
        L = seg[0][0]
        w = mr["w"][L]
        # one rectangle per straight run
        runs, start = [], 0
        for k in range(1, len(seg) - 1):
            d0 = (seg[k][1] - seg[k - 1][1], seg[k][2] - seg[k - 1][2])
            d1 = (seg[k + 1][1] - seg[k][1], seg[k + 1][2] - seg[k][2])
            if d0 != d1:
                runs.append((seg[start], seg[k]))
                start = k
        if len(seg) > 1:
            runs.append((seg[start], seg[-1]))
        for (a, b) in runs:
            (xa, ya), (xb, yb) = grid.xy(a[1], a[2]), grid.xy(b[1], b[2])
            boxes[L].append((min(xa, xb) - w // 2, min(ya, yb) - w // 2,
                             max(xa, xb) + w // 2, max(ya, yb) + w // 2))
        if len(seg) == 1 and node is None:
            x, y = grid.xy(seg[0][1], seg[0][2])
            boxes[L].append((x - w // 2, y - w // 2, x + w // 2, y + w // 2))
        if node is not None:  # layer change between seg[-1] and node
            x, y = grid.xy(node[1], node[2])
            k = min(L, node[0])
            v = mr["via"] // 2
            vias[k].append((x - v, y - v, x + v, y + v))
            idx = path.index(node)
            for side, LL in ((0, k), (1, k + 1)):
                hx, hy = mr["land"][k][side][0] // 2, mr["land"][k][side][1] // 2
                if LL > 0:  # upper landings: wire-wide across the run (no notch), end caps along it
                    if _run_dir(path, idx, LL) == "h":
                        hy = mr["w"][LL] // 2
                    else:
                        hx = mr["w"][LL] // 2
                boxes[LL].append((x - hx, y - hy, x + hx, y + hy))
            seg = [node]


def _notch_fills(d, shapes):
    """Fill the gaps narrower than the spacing rule between pieces of one net (a via landing
    beside the net's own trunk, say): morphological closing of each routed net, per layer.
    Returns the fill as (layer, box, net)."""
    out = []
    import klayout.db as kdb
    mr = _metal_rules()
    by = defaultdict(list)
    for layer, box, net in shapes:
        if layer in LAYERS:
            by[(layer, net)].append(box)
    m1 = defaultdict(list)
    for b, net in ((b, n) for n, bs in d.pins.items() for b in bs):
        m1[net].append(b)
    for (layer, net), bs in by.items():
        L = LAYERS.index(layer)
        h = (mr["s"][L] + 1) // 2
        own = bs + (m1[net] if L == 0 else [])
        reg = kdb.Region([kdb.Box(*b) for b in own]).merged()
        fill = (reg.sized(h).sized(-h) - reg).merged()
        for poly in fill.each():
            for t in poly.decompose_trapezoids():
                bb = t.bbox()
                out.append((layer, (bb.left, bb.bottom, bb.right, bb.top), net))
    return out


def _close_vias(path, grid, mr):
    """For each via of a path that sits closer than the via spacing to an earlier via of the
    same level in the path: that earlier via's site (k, i, j)."""
    seen, out = [], []
    lim = mr["via"] + mr["via_space"]
    for a, b in zip(path, path[1:]):
        if a[0] != b[0]:
            k = min(a[0], b[0])
            x, y = grid.xy(b[1], b[2])
            for (kk, xx, yy, ii, jj) in seen:
                if kk == k and abs(xx - x) < lim and abs(yy - y) < lim:
                    out.append((k, ii, jj))
                    break
            seen.append((k, x, y, b[1], b[2]))
    return out


def _run_dir(path, idx, layer):
    """Direction ('h' or 'v') of the path's run on `layer` next to the via at path[idx]."""
    for j in (idx + 1, idx - 2, idx - 1, idx):
        if 0 < j < len(path) and path[j][0] == layer and path[j - 1][0] == layer:
            return "h" if path[j][2] == path[j - 1][2] else "v"
    return "v"


def _grow_small(boxes, others, mr, L, width, net, height):
    """Growth boxes that bring each of this net's pieces on layer L up to the area rule, keeping
    the layer's spacing to other nets' shapes and to the net's own other pieces."""
    import klayout.db as kdb
    space = mr["s"][L]
    need = int(mr["m2_area"] * 1e6)
    polys = list(kdb.Region([kdb.Box(*b) for b in boxes]).merged().each())
    foreign = kdb.Region([kdb.Box(*b) for b in others])
    out = []
    for k, poly in enumerate(polys):
        a = poly.area()
        if a >= need:
            continue
        blockers = foreign + kdb.Region([p for j, p in enumerate(polys) if j != k])
        bb = poly.bbox()
        ex = -(-(need - a) // bb.height() // 10) * 10 + 10
        ey = -(-(need - a) // bb.width() // 10) * 10 + 10
        tries = []
        for f in (0, 1, 2, 3, 4):  # split the growth f/4 : (4-f)/4 between the two ends
            gx, gy = -(-ex * f // 40) * 10, -(-ey * f // 40) * 10
            tries += [(-gx, 0, ex - gx, 0), (0, -gy, 0, ey - gy)]
        sq = 10 * -(-int(need ** 0.5) // 10) + 10  # or a square of the area
        gx, gy = max(0, sq - bb.width()), max(0, sq - bb.height())
        for fx in (0, 1, 2):
            for fy in (0, 1, 2):
                tries.append((-(gx * fx // 20) * 10, -(gy * fy // 20) * 10,
                              gx - (gx * fx // 20) * 10, gy - (gy * fy // 20) * 10))
        for dl, db, dr, dt in tries:
            g = kdb.Box(bb.left + dl, bb.bottom + db, bb.right + dr, bb.top + dt)
            half = (space + 1) // 2  # half the spacing to every cell edge, for abutment
            if g.left < half or g.right > width - half or g.bottom < half or g.top > height - half:
                continue
            if (kdb.Region(g.enlarged(space - 1, space - 1)) & blockers).is_empty():
                out.append((g.left, g.bottom, g.right, g.top))
                polys[k] = kdb.Polygon(g)
                break
        else:
            raise _Unroutable(net)
    return out
