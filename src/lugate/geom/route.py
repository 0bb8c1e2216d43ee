"""In-cell router for composite cells: joins the separate Metal1 pieces of each net with Metal1
and Metal2 wires (Via1 between), on a fine grid, after the column plan has drawn devices, local
nets and pads. Integer dbu throughout.

A net's pieces are the Metal1 shapes the plan drew for it; the router connects them one at a
time (shortest path from the growing tree to the nearest other piece, Dijkstra). A grid node is
usable on a layer when a wire (or via landing) centred on it keeps the layer's spacing rule to
every other net's shape, and the half spacing to the cell edge (so abutting cells stay legal).
Nodes close to the net's own shapes but not on them cost extra, to avoid same-net notches.
Nets that cannot be routed raise ParamError naming the net; nothing is drawn.
"""
from __future__ import annotations

import heapq
from collections import defaultdict

import numpy as np

from ..errors import ParamError
from ..tech.rules import rules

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


def route(d, nets: list[str], y_lo: int, y_hi: int, attempts: int = 10) -> None:
    """Connect the Metal1 pieces of each net in `nets` in Drawing d (adds Metal1/Via/Metal2/3).

    Nets are routed one after another; a result is kept only when the added metal passes a
    width/space/notch/area/via check. On failure the failing net moves to the front, or the
    order is shuffled (seeded by the cell name, so the result is reproducible)."""
    import random
    rng = random.Random(d.name)
    order = sorted(nets, key=lambda n: -_span(d.pins.get(n, [])))
    last = None
    for attempt in range(attempts):
        for prof in PROFILES:
            try:
                shapes = _route_once(d, order, y_lo, y_hi, prof)
            except _Unroutable as e:
                last = e.net
                continue
            try:
                shapes += _grow_m1(d, shapes, mr_ := _metal_rules())
            except _Unroutable as e:
                last = e.net
                continue
            shapes += _notch_fills(d, shapes)
            if _legal(d, shapes):
                for layer, box, net in shapes:
                    d.box(layer, *box, net=net if layer == "Metal1" else None)
                return
            last = None
        if last is not None and order[0] != last:
            order.remove(last)
            order.insert(0, last)
        else:
            rng.shuffle(order)
    raise ParamError("layout", "route", f"{d.name}: cannot route net {last or order[0]}; change the gate order")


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
        out += [("Metal1", b, net) for b in _grow_small(bs, others, m1, 0, d.width, net)]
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
    for k, layer in enumerate(VIAS):
        boxes = list(d.boxes.get(layer, [])) + [b for (ly, b, _) in shapes if ly == layer]
        reg = kdb.Region([kdb.Box(*b) for b in boxes]).merged()
        if any(p.bbox().width() != mr["via"] or p.bbox().height() != mr["via"] or not p.is_box()
               for p in reg.each()):
            return False
        if not reg.space_check(mr["via_space"]).is_empty():
            return False
    return True


def _route_once(d, order, y_lo, y_hi, prof=PROFILES[0]):
    mr = _metal_rules()
    NL = len(LAYERS)
    grid = Grid(d.width, y_lo, y_hi)
    shape = (grid.nx, grid.ny)
    owned = [defaultdict(list) for _ in range(NL)]  # shapes per layer per net
    for net, bs in d.pins.items():
        owned[0][net].extend(bs)
    out = []
    for net in order:
        pieces = _components(owned[0][net])
        if len(pieces) < 2:
            continue
        blocked = np.zeros((NL,) + shape, bool)    # wire centred here would break spacing
        land_ok = np.ones((NL - 1,) + shape, bool)  # via k fits here (both landings)
        near = np.zeros((NL,) + shape, bool)
        on_own = np.zeros((NL,) + shape, bool)
        for L in range(NL):
            w, s_ = mr["w"][L], mr["s"][L]
            for other, bs in owned[L].items():
                for b in bs:
                    if other == net:
                        grid.mark(near[L], b, w // 2 + s_)
                        grid.inside(on_own[L], b, w // 2 - G // 2)
                    else:
                        grid.mark(blocked[L], b, w // 2 + s_)
            e = -(-(w // 2 + (s_ + 1) // 2) // G)  # half spacing to the cell edge
            blocked[L, :e, :] = True
            blocked[L, grid.nx - e:, :] = True
        for k in range(NL - 1):
            for side, L in ((0, k), (1, k + 1)):
                lw, lh = mr["land"][k][side]
                s_ = mr["s"][L]
                lb = np.zeros(shape, bool)
                for other, bs in owned[L].items():
                    if other != net:
                        for b in bs:
                            grid.mark(lb, b, lw // 2 + s_, lh // 2 + s_)
                e = -(-(lw // 2 + (s_ + 1) // 2) // G)
                lb[:e, :] = True
                lb[grid.nx - e:, :] = True
                land_ok[k] &= ~lb
        # Metal2 straight over another net's Metal1 keeps that net's via sites: costly, not barred
        over = np.zeros((NL,) + shape, bool)
        for other, bs in owned[0].items():
            if other != net and other not in SUPPLY_NETS:
                for b in bs:
                    grid.mark(over[1], b, mr["land"][0][1][0] // 2 + mr["s"][1])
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
                                 prof["via_scale"])
                if path is None:
                    raise _Unroutable(net)
                close = _close_vias(path, grid, mr)
                if not close:
                    break
                for (k, i, j) in close:
                    land_ok[k, i, j] = False
            else:
                raise _Unroutable(net)
            end = path[-1]
            k = next(k for k, t in enumerate(rest) if t[end[1], end[2]])
            tree[0] |= rest.pop(k)
            for (L, i, j) in path:
                tree[L, i, j] = True
            _emit(path, grid, mr, new, vias)
        for L in (1, 2):  # upper-layer pieces of this net must meet the area rule
            others = [b for o, bs in owned[L].items() if o != net for b in bs]
            # first try to grow without covering other nets' Metal1 (their via sites)
            sites = [b for o, bs in owned[0].items() if o != net and o not in SUPPLY_NETS for b in bs]
            try:
                new[L] += _grow_small(new[L] + owned[L][net], others + sites, mr, L, d.width, net)
            except _Unroutable:
                new[L] += _grow_small(new[L] + owned[L][net], others, mr, L, d.width, net)
        for L in range(NL):
            owned[L][net].extend(new[L])
            out += [(LAYERS[L], b, net) for b in new[L]]
        for k in range(NL - 1):
            out += [(VIAS[k], v, net) for v in vias[k]]
    return out


def _span(bs):
    if not bs:
        return 0
    return max(b[2] for b in bs) - min(b[0] for b in bs)


def _dijkstra(tree, goal, blocked, land_ok, near, on_own, steps, via_scale=True):
    NL, nx, ny = blocked.shape
    INF = 1 << 60
    dist = np.full((NL, nx, ny), INF, dtype=np.int64)
    prev = {}
    gi, gj = np.nonzero(goal)
    gi0, gi1, gj0, gj1 = int(gi.min()), int(gi.max()), int(gj.min()), int(gj.max())

    def h(i, j):  # A*: grid distance to the goal's bounding box (admissible: steps cost >= G)
        return G * (max(gi0 - i, 0, i - gi1) + max(gj0 - j, 0, j - gj1))

    pq = [(h(int(i), int(j)), 0, int(L), int(i), int(j)) for L, i, j in np.argwhere(tree & ~blocked)]
    for _, _, L, i, j in pq:
        dist[L, i, j] = 0
    heapq.heapify(pq)
    VIA = 12 * G
    NEAR = 6
    while pq:
        _, c, L, i, j = heapq.heappop(pq)
        if c > dist[L, i, j]:
            continue
        if L == 0 and goal[i, j] and c > 0:
            out = [(L, i, j)]
            while (L, i, j) in prev:
                L, i, j = prev[(L, i, j)]
                out.append((L, i, j))
            return out[::-1]
        moves = []
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            a, b = i + di, j + dj
            if 0 <= a < nx and 0 <= b < ny and not blocked[L, a, b]:
                step = G * steps[L] * (NEAR if near[L, a, b] and not on_own[L, a, b] else 1)
                moves.append((step, L, a, b))
        if L + 1 < NL and land_ok[L, i, j] and not blocked[L + 1, i, j]:
            moves.append((VIA * ((L + 1) if via_scale else 1), L + 1, i, j))
        if L > 0 and land_ok[L - 1, i, j] and not blocked[L - 1, i, j]:
            moves.append((VIA * (L if via_scale else 1), L - 1, i, j))
        for step, LL, a, b in moves:
            nc = c + step
            if nc < dist[LL, a, b]:
                dist[LL, a, b] = nc
                prev[(LL, a, b)] = (L, i, j)
                heapq.heappush(pq, (nc + h(a, b), nc, LL, a, b))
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
    """Via sites (k, i, j) of a path that sit closer than the via spacing to an earlier via of
    the same layer in the path."""
    seen, out = [], []
    lim = mr["via"] + mr["via_space"]
    for a, b in zip(path, path[1:]):
        if a[0] != b[0]:
            k = min(a[0], b[0])
            x, y = grid.xy(b[1], b[2])
            for (kk, xx, yy) in seen:
                if kk == k and abs(xx - x) < lim and abs(yy - y) < lim:
                    out.append((k, b[1], b[2]))
                    break
            seen.append((k, x, y))
    return out


def _run_dir(path, idx, layer):
    """Direction ('h' or 'v') of the path's run on `layer` next to the via at path[idx]."""
    for j in (idx + 1, idx - 2, idx - 1, idx):
        if 0 < j < len(path) and path[j][0] == layer and path[j - 1][0] == layer:
            return "h" if path[j][2] == path[j - 1][2] else "v"
    return "v"


def _grow_small(boxes, others, mr, L, width, net):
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
            if g.left < 0 or g.right > width:
                continue
            if (kdb.Region(g.enlarged(space - 1, space - 1)) & blockers).is_empty():
                out.append((g.left, g.bottom, g.right, g.top))
                polys[k] = kdb.Polygon(g)
                break
        else:
            raise _Unroutable(net)
    return out
