"""Draw a column plan on the row template. Integer dbu throughout.

``realize(plan)`` computes every shape first (a ``Drawing``: layer -> boxes, plus labels and the
device list); only ``Drawing.insert(layout, cell)`` touches a layout, so a plan that cannot be
drawn legally raises ParamError before anything is written.
"""
from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass, field

from ..errors import ParamError
from ..tech.rules import rules
from ..tech.template import template
from .plan import (SUPPLIES, Break, Diff, Floor, Gate, Plan, _snap, floors, pad_height, pad_offset,
                   pad_width, poly_pad)

LAYERS = {  # kit layer name -> (layer, datatype), as in the kit's layers_def.drc
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "NWell": (31, 0), "prBoundary": (189, 4), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
}

MAX_SITES = 64  # widest parametrised (primitive) cell a PCell will draw (30.72 µm)
MAX_SITES_COMPOSITE = 128  # fixed composite designs (the clock mux is 67 sites wide)


@dataclass
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: int
    l: int


@dataclass
class Drawing:
    name: str
    width: int
    boxes: dict = field(default_factory=lambda: defaultdict(list))  # layer -> [(x0,y0,x1,y1)]
    labels: list = field(default_factory=list)  # (text, x, y)
    devices: list = field(default_factory=list)
    ports: dict = field(default_factory=dict)
    pins: dict = field(default_factory=lambda: defaultdict(list))  # net -> M1 boxes
    # net -> [[M1 boxes], ...]: pieces already joined (a composed cell's parts, cells/hier.py);
    # the router joins these groups instead of the net's touching Metal1 pieces
    pin_groups: dict = field(default_factory=dict)

    def box(self, layer: str, x0, y0, x1, y1, net: str | None = None):
        b = (int(min(x0, x1)), int(min(y0, y1)), int(max(x0, x1)), int(max(y0, y1)))
        self.boxes[layer].append(b)
        if net is not None and layer == "Metal1":
            self.pins[net].append(b)

    def insert(self, layout, cell):
        import klayout.db as kdb
        for lname, bs in self.boxes.items():
            li = layout.layer(*LAYERS[lname])
            reg = kdb.Region([kdb.Box(*b) for b in bs])
            if lname in ("Metal1", "Metal2", "Metal3", "GatPoly", "Activ", "NWell", "pSD"):
                reg.merge()
            cell.shapes(li).insert(reg)
        pin_li, txt_li = layout.layer(*LAYERS["Metal1.pin"]), layout.layer(*LAYERS["Metal1.text"])
        for net in self.ports:
            reg = kdb.Region([kdb.Box(*b) for b in self.pins.get(net, [])]).merged()
            cell.shapes(pin_li).insert(reg)
        for text, x, y in self.labels:
            cell.shapes(txt_li).insert(kdb.Text(text, kdb.Trans(int(x), int(y))))


# ----------------------------------------------------------------------------------------------

def _snap2(v: int) -> int:
    """Round a column width up to an even multiple of the grid, so centres stay on grid."""
    return -(-v // 10) * 10


def _contacts(a: int, b: int, from_top: bool) -> list[int]:
    """Contact centre y's packed in [a, b] (contact edges inside), starting at one end."""
    r = rules()
    pitch = r.Cnt_a + r.Cnt_b
    n = (b - a - r.Cnt_a) // pitch + 1 if b - a >= r.Cnt_a else 0
    if from_top:
        return [b - r.Cnt_a // 2 - k * pitch for k in range(n)]
    return [a + r.Cnt_a // 2 + k * pitch for k in range(n)]


def realize(plan: Plan) -> Drawing:
    plan.check_shape()
    r, t = rules(), template()
    cols = plan.columns
    two_sided = plan.has_n and plan.has_p
    split = any(isinstance(c, Gate) and c.n and c.p and c.n != c.p for c in cols)
    fl: Floor = floors()["double" if split else "single"]
    L = plan.l
    half_c = r.Cnt_a // 2
    pw, ph, pp = pad_width(), pad_height(), poly_pad()
    off = pad_offset()

    # ---- strips (vertical extents) -------------------------------------------------------
    ny0, py1 = {}, {}  # per column: NMOS Activ bottom, PMOS Activ top
    wmin = r.Cnt_a + 2 * r.Cnt_c
    gates_w = {}
    for i, c in enumerate(cols):
        if isinstance(c, Gate):
            gates_w[i] = (c.wn if c.wn is not None else plan.wn, c.wp if c.wp is not None else plan.wp)
    yn1 = fl.yn1 if plan.has_n else None
    yp0 = fl.yp0 if plan.has_p else None

    def check_width(side, w):
        k = 0 if side == "n" else 1
        wmax = (fl.yn1 - fl.yn0_min) if side == "n" else (fl.yp1_max - fl.yp0)
        rule = "row height (NW.d, pSD.j, Act.b)" if side == "n" else "row height (NW.c, pSD.i, Act.b)"
        if w > wmax:
            raise ParamError(plan.wparam[k], rule,
                             f"{w / 1000:g} µm is too wide for the row: at most {wmax / 1000:g} µm here")
        if w < wmin:
            raise ParamError(plan.wparam[k], "Cnt.c", f"{w / 1000:g} µm is below the minimum "
                             f"{wmin / 1000:g} µm (a contact plus its Activ enclosure)")

    for i, (wn, wp) in gates_w.items():
        if plan.has_n and cols[i].n is not None:
            check_width("n", wn)
            ny0[i] = yn1 - wn
        if plan.has_p and cols[i].p is not None:
            check_width("p", wp)
            py1[i] = yp0 + wp
    # A diffusion column between gates of different widths steps from the wider width to the
    # narrower Act.c away from the wider gate; its contacts stay inside the narrower part.
    for i, c in enumerate(cols):
        if isinstance(c, Diff):
            nb = [j for j in (i - 1, i + 1) if 0 <= j < len(cols) and isinstance(cols[j], Gate)]
            if plan.has_n:
                ny0[i] = max(ny0[j] for j in nb if j in ny0) if any(j in ny0 for j in nb) else None
            if plan.has_p:
                py1[i] = min(py1[j] for j in nb if j in py1) if any(j in py1 for j in nb) else None

    def left_end(i):
        return i == 0 or isinstance(cols[i - 1], Break)

    def right_end(i):
        return i == len(cols) - 1 or isinstance(cols[i + 1], Break)

    if L < r.Gat_a:
        raise ParamError("l", "Gat.a", f"{L / 1000:g} µm is below the minimum gate length {r.Gat_a / 1000:g} µm")

    # ---- gate pad geometry (x relative to gate centre) -----------------------------------
    gate_ids = [i for i, c in enumerate(cols) if isinstance(c, Gate)]
    # poly bar groups: consecutive gate columns with the same shared net
    bar_of: dict[int, int] = {}
    for k, gi in enumerate(gate_ids):
        g = cols[gi]
        prev = cols[gate_ids[k - 1]] if k else None
        if prev is not None and two_sided and g.n == g.p and prev.n == prev.p == g.n:
            bar_of[gi] = bar_of[gate_ids[k - 1]]
        else:
            bar_of[gi] = gi
    gate_nets_order: list[str] = []
    for gi in gate_ids:
        for net in (cols[gi].n, cols[gi].p):
            if net and net not in gate_nets_order:
                gate_nets_order.append(net)

    # pads: list of (gate column, net, dx, row_y, side_sign)
    pads = []
    if two_sided:
        rows = fl.pad_rows
        for gi in gate_ids:
            g = cols[gi]
            if bar_of[gi] != gi:
                continue
            if g.n and g.p and g.n != g.p:
                sn = -1 if g.pad == "L" else 1
                sp = -1 if (g.ppad or g.pad) == "L" else 1
                pads.append((gi, g.n, sn * off, rows[0], sn))
                pads.append((gi, g.p, sp * off, rows[-1], sp))
            else:
                s = -1 if g.pad == "L" else 1
                y = rows[0] if (g.prow == "lo" or len(rows) == 1) else rows[-1]
                pads.append((gi, g.n or g.p, s * off, y, s))
    else:
        # single strip: gate tracks in the free half of the row
        tracks = _free_tracks(plan, fl)
        if len(gate_nets_order) > len(tracks):
            raise ParamError("n", "M1.b (tracks)", f"{len(gate_nets_order)} gate nets need "
                             f"{len(gate_nets_order)} Metal1 tracks; only {len(tracks)} fit in the free half of the row")
        for gi in gate_ids:
            net = cols[gi].n or cols[gi].p
            pads.append((gi, net, 0, tracks[gate_nets_order.index(net)], 0))

    def pad_extent(dx, sgn):
        """(poly x0, x1, M1 x0, x1) relative to the gate centre."""
        px0, px1 = dx - pp // 2, dx + pp // 2
        if sgn == 0:
            mx0, mx1 = dx - r.Cnt_a // 2 - r.M1_c1, dx + r.Cnt_a // 2 + r.M1_c1
        elif sgn < 0:
            mx0, mx1 = dx + half_c - pw, dx + half_c
        else:
            mx0, mx1 = dx - half_c, dx - half_c + pw
        return px0, px1, mx0, mx1

    pads_at = defaultdict(list)
    for p in pads:
        pads_at[p[0]].append(p)

    # ---- diffusion net topology ----------------------------------------------------------
    def cn(i):  # contacted nets at diffusion column i
        c = cols[i]
        return c.n, c.p

    diff_ids = [i for i, c in enumerate(cols) if isinstance(c, Diff)]
    # Diffusion terminals are grouped per (net, gate group): in composite cells each gate joins
    # its own terminals; the router joins the groups.
    def key(net, i):
        return (net, plan.group_of.get(i, 0))

    nets = defaultdict(lambda: {"n": [], "p": []})
    for i in diff_ids:
        c = cols[i]
        if c.n is not None:
            nets[key(c.n, i)]["n"].append(i)
        if c.p is not None:
            nets[key(c.p, i)]["p"].append(i)
    straps: dict[tuple, list[int]] = {}
    trunks: dict[tuple, dict[str, tuple[int, int]]] = {}  # (net, group) -> side -> (first, last col)
    for k, tm in nets.items():
        net = k[0]
        if net in SUPPLIES:
            continue
        ns, ps = tm["n"], tm["p"]
        if not two_sided:
            allc = ns + ps
            if len(allc) > 1 or net in plan.ports:
                trunks[k] = {"mid": (min(allc), max(allc))}
            continue
        both = sorted(set(ns) & set(ps))
        if ns and ps and not both:
            x = plan.cross.get(net, ps[0])
            both = [x]
        straps[k] = both
        tr = {}
        n_only, p_only = set(ns) - set(both), set(ps) - set(both)
        if n_only:
            s = set(ns) | set(both)
            tr["n"] = (min(s), max(s))
        if p_only:
            s = set(ps) | set(both)
            tr["p"] = (min(s), max(s))
        if not tr and len(both) > 1:
            side = plan.join.get(net, "p")
            tr[side] = (min(both), max(both))
        trunks[k] = tr

    # ---- x placement ---------------------------------------------------------------------
    strap_cols = {c for v in straps.values() for c in v}
    mid_m1 = set(strap_cols)

    def intrusion(gi, side):
        """How far gate gi's pads reach beyond its edge on side (+1 right / -1 left):
        (poly, M1, row) for each pad."""
        out = []
        for (_, _, dx, y, sg) in pads_at.get(gi, []):
            px0, px1, mx0, mx1 = pad_extent(dx, sg)
            if side > 0:
                out.append((px1 - L // 2, mx1 - L // 2, y))
            else:
                out.append((-px0 - L // 2, -mx0 - L // 2, y))
        return out

    def col_width(i):
        c = cols[i]
        contacted = c.n is not None or c.p is not None
        if left_end(i) or right_end(i):
            gi = i + 1 if left_end(i) else i - 1
            intr = intrusion(gi, -1 if left_end(i) else 1)
            gap = r.Cnt_f + half_c  # gate edge to contact centre
            if i in mid_m1:  # a strap here must clear the gate's middle-zone pads
                gap = max([gap] + [mi + r.M1_b + half_c for (_, mi, _) in intr])
            end_gap[i] = gap
            act = (gap + half_c + r.Cnt_c) if contacted else r.Act_c
            w = act + margin
            for (pi, mi, _) in intr:
                w = max(w, pi + r.Gat_b - r.Gat_b // 2, mi + r.M1_b - r.M1_b // 2)
            return _snap2(w), act  # space to the cell edge, Activ beyond the gate edge
        gl, gr = i - 1, i + 1
        w = r.Gat_b
        if contacted:
            w = max(w, 2 * r.Cnt_f + r.Cnt_a)
        il, ir = intrusion(gl, 1), intrusion(gr, -1)
        for (pi, mi, y) in il:
            w = max(w, pi + r.Gat_b)
            for (pj, mj, yj) in ir:
                if abs(y - yj) < pp + r.Gat_b:
                    w = max(w, pi + pj + r.Gat_b)
                if two_sided and abs(y - yj) < ph + r.M1_b:
                    w = max(w, mi + mj + r.M1_b)
        for (pj, mj, y) in ir:
            w = max(w, pj + r.Gat_b)
        if i in mid_m1:
            m = max([mi for (_, mi, _) in il + ir] + [-10**6])
            w = max(w, 2 * (m + r.M1_b) + r.M1_a)
        return _snap2(w), None

    # Activ to the cell edge: half of Act.b, and pSD.c inside the template's pSD overhang
    margin = max(r.Act_b - r.Act_b // 2, r.pSD_c - t["psd"]["pmos"]["x_overhang"])
    end_gap = {}
    xs = {}  # column index -> (x0, x1) extent (gates: poly; diffusion: between gate edges)
    x = 0
    ends = {}
    for i, c in enumerate(cols):
        if isinstance(c, Gate):
            xs[i] = (x, x + L)
            x += L
        elif isinstance(c, Break):
            xs[i] = (x, x)
        else:
            w, endw = col_width(i)
            if endw is not None:
                ends[i] = endw
            xs[i] = (x, x + w)
            x += w
    content = x
    site = t["site"]["width"]
    nsites = -(-content // site)
    cap = MAX_SITES_COMPOSITE if plan.route else MAX_SITES
    if nsites > cap:
        raise ParamError("fingers", "cell width", f"needs {nsites} sites; a lugate cell is at most {cap}")
    W = nsites * site
    shift = _snap((W - content) // 2)

    def X(i):
        a, b = xs[i]
        return a + shift, b + shift

    def cx(i):  # centre of a diffusion column's contacts
        a, b = X(i)
        if left_end(i):
            return b - end_gap[i]
        if right_end(i):
            return a + end_gap[i]
        return (a + b) // 2

    d = Drawing(plan.name, W)
    d.ports = dict(plan.ports)
    H = t["site"]["height"]

    # ---- row template -------------------------------------------------------------------
    draw_template(d, W)
    rv, rd = t["rails"]["vss"], t["rails"]["vdd"]

    # ---- strips -----------------------------------------------------------------------------
    for i, c in enumerate(cols):
        if isinstance(c, Break):
            continue
        a, b = X(i)
        if isinstance(c, Diff):
            if left_end(i):
                a = b - ends[i]
            if right_end(i):
                b = a + ends[i]
        if plan.has_n and ny0.get(i) is not None:
            d.box("Activ", a, ny0[i], b, yn1)
        if plan.has_p and py1.get(i) is not None:
            d.box("Activ", a, yp0, b, py1[i])
        if isinstance(c, Gate):  # the gate's own width reaches Act.c into each neighbour column
            for j, edge in ((i - 1, a), (i + 1, b)):
                x0, x1 = sorted((edge, edge + (r.Act_c if j > i else -r.Act_c)))
                if plan.has_n and ny0.get(i) is not None and ny0.get(j) is not None and ny0[i] < ny0[j]:
                    d.box("Activ", x0, ny0[i], x1, yn1)
                if plan.has_p and py1.get(i) is not None and py1.get(j) is not None and py1[i] > py1[j]:
                    d.box("Activ", x0, yp0, x1, py1[i])

    # ---- contacts and Metal1 over diffusion ---------------------------------------------------
    trunk_y = {}
    min_track = _snap2(-(-int(r.M1_d * 1e6) // r.Cnt_a))  # M1.d on a contact-tall track
    if plan.has_n:
        trunk_y["n"] = (yn1 - r.Cnt_c - r.Cnt_a, yn1 - r.Cnt_c)
    if plan.has_p:
        trunk_y["p"] = (yp0 + r.Cnt_c, yp0 + r.Cnt_c + r.Cnt_a)
    trunk_y["mid"] = (fl.mid - half_c, fl.mid + half_c)

    def trunk_span(k, side):
        a, b = trunks[k][side]
        return cx(a) - half_c - r.M1_c1, cx(b) + half_c + r.M1_c1

    # M1 pieces per net for spacing-aware clipping
    for i in diff_ids:
        x0c = cx(i)
        for side, net in (("n", cols[i].n), ("p", cols[i].p)):
            if net is None:
                continue
            lo, hi = (ny0[i], yn1) if side == "n" else (yp0, py1[i])
            a, b = lo + r.Cnt_c, hi - r.Cnt_c
            # clear other nets' trunks on this strip that pass over this column
            for other, tr in trunks.items():
                if other[0] == net or side not in tr:
                    continue
                t0, t1 = trunk_span(other, side)
                if t0 - r.M1_b - half_c < x0c < t1 + r.M1_b + half_c:
                    ty0, ty1 = trunk_y[side]
                    if side == "n":
                        b = min(b, ty0 - r.M1_b - r.M1_c1)
                    else:
                        a = max(a, ty1 + r.M1_b + r.M1_c1)
            # and other nets' straps through this column
            for other, sc in straps.items():
                if other[0] != net and i in sc and side in trunks.get(other, {}):
                    pass  # strap starts at that trunk; clearance handled above
                elif other[0] != net and i in sc:
                    raise ParamError("columns", "M1.b", f"{plan.name}: strap of {other} crosses the {net} contacts of column {i}")
            inner_first = net not in SUPPLIES
            from_top = (side == "n") == inner_first
            ys = _contacts(a, b, from_top)
            if not ys:
                w = (yn1 - ny0[i]) if side == "n" else (py1[i] - yp0)
                raise ParamError(plan.wparam[0 if side == 'n' else 1], "Cnt.b/M1.b",
                                 f"{w / 1000:g} µm leaves no room for a {net} contact clear of the "
                                 f"routing of {plan.name}; use a wider device")
            for yc in ys:
                d.box("Cont", x0c - half_c, yc - half_c, x0c + half_c, yc + half_c)
            y0m, y1m = min(ys) - half_c - r.M1_c1, max(ys) + half_c + r.M1_c1
            if net == "VSS":
                y0m = rv["y1"] - 10
            elif net == "VDD":
                y1m = rd["y0"] + 10
            d.box("Metal1", x0c - half_c, y0m, x0c + half_c, y1m, net)

    # trunks
    for k, tr in trunks.items():
        net = k[0]
        for side in tr:
            t0, t1 = trunk_span(k, side)
            ty0, ty1 = trunk_y[side]
            if t1 - t0 < min_track:
                c = (t0 + t1) // 2
                t0, t1 = c - min_track // 2, c + min_track // 2
            d.box("Metal1", t0, ty0, t1, ty1, net)
            if side == "mid":  # single strip: stubs from contacts to the middle trunk
                for i in nets[k]["n"] + nets[k]["p"]:
                    x0c = cx(i)
                    if plan.has_n:
                        d.box("Metal1", x0c - half_c, yn1 - r.Cnt_c - r.Cnt_a, x0c + half_c, ty1, net)
                    else:
                        d.box("Metal1", x0c - half_c, ty0, x0c + half_c, yp0 + r.Cnt_c + r.Cnt_a, net)
    # straps
    for k, sc in straps.items():
        net = k[0]
        for i in sc:
            x0c = cx(i)
            ylo = trunk_y["n"][0] if "n" in trunks[k] or cols[i].n == net else None
            yhi = trunk_y["p"][1] if "p" in trunks[k] or cols[i].p == net else None
            if ylo is None or yhi is None:
                continue
            for other, tr in trunks.items():  # a strap may not run into another net's trunk
                for side in ("n", "p"):
                    if other[0] != net and side in tr and tr[side][0] <= i <= tr[side][1] \
                            and side not in trunks[k]:
                        raise ParamError("columns", "M1.b", f"{plan.name}: the {net} strap at column {i} "
                                         f"runs into the {other[0]} trunk")
            d.box("Metal1", x0c - half_c, ylo, x0c + half_c, yhi, net)

    # ---- gates ---------------------------------------------------------------------------------
    for gi in gate_ids:
        g = cols[gi]
        gx0, gx1 = X(gi)
        gc = (gx0 + gx1) // 2
        yn0, yp1 = ny0.get(gi), py1.get(gi)
        my_pads = [p for p in pads if p[0] == bar_of[gi]]
        if two_sided:
            if g.n and g.p and g.n != g.p:
                yl, yh = fl.pad_rows[0], fl.pad_rows[-1]
                d.box("GatPoly", gx0, yn0 - r.Gat_c, gx1, yl + pp // 2)
                d.box("GatPoly", gx0, yh - pp // 2, gx1, yp1 + r.Gat_c)
            else:
                d.box("GatPoly", gx0, (yn0 if g.n else yp0) - r.Gat_c, gx1, (yp1 if g.p else yn1) + r.Gat_c)
                if not (g.n and g.p):
                    y = my_pads[0][3]
                    d.box("GatPoly", gx0, min(y - pp // 2, yn1 if g.n else y), gx1, max(y + pp // 2, yp0 if g.p else y))
        else:
            net = g.n or g.p
            y = [p for p in pads if p[0] == gi][0][3]
            if plan.has_n:
                d.box("GatPoly", gx0, yn0 - r.Gat_c, gx1, max(yn1 + r.Gat_c, y + pp // 2))
            else:
                d.box("GatPoly", gx0, min(y - pp // 2, yp0 - r.Gat_c), gx1, yp1 + r.Gat_c)
        # devices
        for side, gnet in (("n", g.n), ("p", g.p)):
            if gnet is None:
                continue
            dl = cols[gi - 1].n if side == "n" else cols[gi - 1].p
            dr = cols[gi + 1].n if side == "n" else cols[gi + 1].p
            dl = dl or f"_{side}{gi - 1}"
            dr = dr or f"_{side}{gi + 1}"
            d.devices.append(Device(f"M{len(d.devices)}", dl, gnet, dr,
                                    "VSS" if side == "n" else "VDD",
                                    "sg13_lv_nmos" if side == "n" else "sg13_lv_pmos",
                                    gates_w[gi][0] if side == "n" else gates_w[gi][1], L))
    # poly bars joining gate groups
    groups = defaultdict(list)
    for gi in gate_ids:
        groups[bar_of[gi]].append(gi)
    for head, members in groups.items():
        if len(members) > 1:
            y = [p for p in pads if p[0] == head][0][3]
            d.box("GatPoly", X(members[0])[0], y - r.Gat_a // 2 - 10, X(members[-1])[1], y + r.Gat_a // 2 + 10)

    # pads
    track_pads = defaultdict(list)
    for (gi, net, dx, y, sg) in pads:
        gc = (X(gi)[0] + X(gi)[1]) // 2
        px0, px1, mx0, mx1 = pad_extent(dx, sg)
        d.box("GatPoly", gc + px0, y - pp // 2, gc + px1, y + pp // 2)
        if dx:  # connect the offset pad to its gate
            d.box("GatPoly", min(gc + dx, X(gi)[0]), y - pp // 2, max(gc + dx, X(gi)[1]), y + pp // 2)
        d.box("Cont", gc + dx - half_c, y - half_c, gc + dx + half_c, y + half_c)
        if two_sided:
            d.box("Metal1", gc + mx0, y - ph // 2, gc + mx1, y + ph // 2, net)
            d.labels.append((net, gc + (mx0 + mx1) // 2, y)) if net in plan.ports else None
        else:
            track_pads[(net, y)].append(gc)
    for (net, y), xs_ in track_pads.items():
        a = min(xs_) - half_c - r.M1_c1
        b = max(xs_) + half_c + r.M1_c1
        if b - a < min_track:
            c = (a + b) // 2
            a, b = c - min_track // 2, c + min_track // 2
        d.box("Metal1", a, y - half_c, b, y + half_c, net)
        if net in plan.ports:
            d.labels.append((net, (a + b) // 2, y))

    # labels for diffusion ports
    for net in plan.ports:
        if net in SUPPLIES or any(l[0] == net for l in d.labels):
            continue
        ks = [k for k in nets if k[0] == net]
        if ks:
            k = ks[0]
            tr = trunks.get(k, {})
            if tr:
                side = next(iter(tr))
                t0, t1 = trunk_span(k, side)
                ty0, ty1 = trunk_y[side]
                d.labels.append((net, (t0 + t1) // 2, (ty0 + ty1) // 2))
            else:
                i = (nets[k]["n"] + nets[k]["p"])[0]
                b = [bb for bb in d.pins[net]][0]
                d.labels.append((net, cx(i), (b[1] + b[3]) // 2))
    if plan.route:
        from .route import route
        from .route_store import routed   # the frozen result of `make routes` when it applies
        routed(d, [n for n in d.pins if n not in SUPPLIES], 0, H, plan.route_quick, route)
        from .pin_access import widen_input_strips   # block router's access to strip inputs
        widen_input_strips(d)
    return d



def draw_template(d: Drawing, W: int) -> None:
    """The row template of a cell W dbu wide: prBoundary, rails (VSS/VDD pins and labels), NWell,
    pSD bands, and the full-width substrate and well ties with one contact per site."""
    r, t = rules(), template()
    half_c = r.Cnt_a // 2
    H = t["site"]["height"]
    d.box("prBoundary", 0, 0, W, H)
    rv, rd = t["rails"]["vss"], t["rails"]["vdd"]
    d.box("Metal1", 0, rv["y0"], W, rv["y1"], "VSS")
    d.box("Metal1", 0, rd["y0"], W, rd["y1"], "VDD")
    nw = t["nwell"]
    d.box("NWell", -nw["x_overhang"], nw["y0"], W + nw["x_overhang"], nw["y1"])
    for band in ("tie", "pmos"):
        b = t["psd"][band]
        d.box("pSD", -b["x_overhang"], b["y0"], W + b["x_overhang"], b["y1"])
    ti = t["ties"]
    for key, yc in (("sub_activ", ti["contact"]["vss_y"]), ("well_activ", ti["contact"]["vdd_y"])):
        a = ti[key]
        d.box("Activ", a["x_inset"], a["y0"], W - a["x_inset"], a["y1"])
        xc = ti["contact"]["x0"]
        while xc + half_c <= W - a["x_inset"] - r.Cnt_c:
            d.box("Cont", xc - half_c, yc - half_c, xc + half_c, yc + half_c)
            xc += ti["contact"]["pitch"]
    d.ports.setdefault("VDD", "inout")
    d.ports.setdefault("VSS", "inout")
    d.labels.append(("VSS", W // 2, (rv["y0"] + rv["y1"]) // 2))
    d.labels.append(("VDD", W // 2, (rd["y0"] + rd["y1"]) // 2))

def _free_tracks(plan: Plan, fl: Floor) -> list[int]:
    """Horizontal Metal1 track centres for gate nets in the empty half of a single-strip row."""
    r, t = rules(), template()
    pitch = r.M1_a + r.M1_b
    half = r.M1_a // 2
    mid_top = fl.mid + r.Cnt_a // 2
    mid_bot = fl.mid - r.Cnt_a // 2
    out = []
    if plan.has_n:  # tracks above the middle trunk, below the VDD rail
        y = mid_top + r.M1_b + half
        while y + half + r.M1_b <= t["rails"]["vdd"]["y0"]:
            out.append(y)
            y += pitch
    else:
        y = mid_bot - r.M1_b - half
        while y - half - r.M1_b >= t["rails"]["vss"]["y1"]:
            # poly contact must clear the substrate tie
            if y - poly_pad() // 2 - r.Gat_d >= t["ties"]["sub_activ"]["y1"]:
                out.append(y)
            y -= pitch
    return out
