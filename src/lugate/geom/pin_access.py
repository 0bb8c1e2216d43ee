"""Wider input strips for the block router's pin access, drawn after the in-cell route.

An input whose Metal1 is only Metal1-wide strips (a transmission gate's diffusion trunk: D of
lu_dff_tg_x1 and lu_dlat_tg_x1) cannot hold a kit Via1 within its width: the Via1's Metal1
enclosure (0.21 µm) overhangs the 0.16 µm strip, and where another net's Metal1 sits at the
minimum space beside the strip the overhang breaks M1.b. The detailed router of the block then
finds an access point only at some track phases (DRT-0073 at the others; lugate.flows.pin_access
measures it). This widens the strip, full height, towards the side with room, by as much as
keeps M1.b to every other net's Metal1, staying narrower than M1.e's wide-line width, and adds the widening to the port's pin
shapes. Same net, Metal1 only: the netlist does not change, and the frozen in-cell route (which
is keyed on the unrouted drawing) is not touched.

Integer dbu, as in geom/draw.py.

Also here: the geometric pin-access check on a cell's layout (:func:`access`, read from the
shapes, as the LEF is): whether the block router can land a kit Via1 on each signal pin.
tests/test_views_lef.py holds every library cell to it (OpenROAD's own pin access there too),
and the placement search (cells/sequential.py) passes over a searched placement whose route
leaves a pin without access.
"""
from __future__ import annotations

from ..tech.rules import deck_value, rules, to_dbu

STEP = 5         # manufacturing grid


def widen_input_strips(d) -> None:
    import klayout.db as kdb
    r = rules()
    via_m1 = r.V1_a + 2 * r.V1_c            # Via1 Metal1 enclosure across (0.21 µm)
    space = r.M1_b
    # below the wide-line width of M1.e (0.30 µm), whose larger spacing would then apply
    widest = to_dbu(deck_value("M1_e_w")) - STEP
    m1 = d.boxes.get("Metal1", [])
    for net, direction in getattr(d, "ports", {}).items():
        if direction != "input":
            continue
        pins = d.pins.get(net, [])
        if not pins or any(b[2] - b[0] >= via_m1 and b[3] - b[1] >= via_m1 for b in pins):
            continue  # a piece already holds a Via1
        own = kdb.Region([kdb.Box(*b) for b in pins]).merged()
        foreign = kdb.Region([kdb.Box(*b) for b in m1]).merged() - own
        strip = max(own.each(), key=lambda p: p.bbox().height()).bbox()
        best = None
        for side in (-1, 1):
            for e in range(widest - strip.width(), STEP * 6, -STEP):
                g = (kdb.Box(strip.left - e, strip.bottom, strip.left, strip.top) if side < 0
                     else kdb.Box(strip.right, strip.bottom, strip.right + e, strip.top))
                inside = g.left >= (space + 1) // 2 and g.right <= d.width - (space + 1) // 2
                if inside and (kdb.Region(g.enlarged(space - 1, space - 1)) & foreign).is_empty():
                    if best is None or e > best[0]:
                        best = (e, g)
                    break
        if best is None:
            continue
        g = best[1]
        merged = (own + kdb.Region(g)).merged()
        if not merged.notch_check(space).is_empty() or not merged.width_check(r.M1_a).is_empty():
            continue
        d.box("Metal1", g.left, g.bottom, g.right, g.top, net=net)


# ---- the geometric pin-access check ----------------------------------------------------------

# The kit's Via1 definitions (sg13g2_tech.lef Via1_XX/XY/YX/YY): Metal1 and Metal2 enclosures
# (w, h) in dbu, the cut 0.19 square.
VIA1_M1 = ((290, 210), (210, 290))
VIA1_M2 = ((290, 200), (200, 290))
VIA1_CUT, VIA1_SPACE, M1_SPACE, M2_SPACE = 190, 220, 180, 210
TRACK_PITCH = 480  # the block's routing track pitch (Metal1/Metal2, ORFS make_tracks: at most 0.48)
ROUTING = ("Metal1", "Metal2", "Metal3")
CUTS = ("Via1", "Via2")


def nets_on_layout(layout, cell) -> dict:
    """{label text: {routing or cut layer: region}} by connectivity from the Metal1 labels."""
    import klayout.db as kdb

    from .draw import LAYERS
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    lay = {n: l2n.make_layer(layout.layer(*LAYERS[n]), n) for n in ROUTING + CUTS}
    txt = l2n.make_text_layer(layout.layer(*LAYERS["Metal1.text"]), "m1txt")
    for a, v, b in (("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3")):
        l2n.connect(lay[a])
        l2n.connect(lay[v])
        l2n.connect(lay[a], lay[v])
        l2n.connect(lay[v], lay[b])
    l2n.connect(lay["Metal3"])
    l2n.connect(lay["Metal1"], txt)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(cell.name)
    out = {}
    for net in circ.each_net():
        if not net.name:
            continue
        out[net.name] = {n: l2n.shapes_of_net(net, lay[n], True) for n in ROUTING + CUTS}
    return out


def free_via1_sites(ly, c, nets, port):
    """Centres where a kit Via1 lands on the port's Metal1 pin shape (centre on the pin, the
    Metal1 enclosure keeping M1 spacing to other nets' Metal1), its Metal2 keeps M2 spacing to
    every other net's Metal2 and its cut keeps V1.b to every other Via1 of the cell
    (rectangular spacing halos: slightly stricter than the deck)."""
    import klayout.db as kdb
    pin = nets[port]["Metal1"] & kdb.Region(c.begin_shapes_rec(ly.layer(8, 2)))
    foreign_m1 = kdb.Region(c.begin_shapes_rec(ly.layer(8, 0))).merged() - nets[port]["Metal1"]
    m2 = kdb.Region(c.begin_shapes_rec(ly.layer(10, 0))).merged()
    foreign_m2 = m2 - nets[port]["Metal2"]
    vias = kdb.Region(c.begin_shapes_rec(ly.layer(19, 0))).merged()
    via_bar = vias.sized(VIA1_CUT // 2 + VIA1_SPACE - 1)
    out = kdb.Region()
    for w1, h1 in VIA1_M1:
        on_pin = pin.merged() - foreign_m1.sized(
            w1 // 2 + M1_SPACE - 1, h1 // 2 + M1_SPACE - 1, 2)
        for w2, h2 in VIA1_M2:
            bar = foreign_m2.sized(w2 // 2 + M2_SPACE - 1, h2 // 2 + M2_SPACE - 1, 2)
            out += on_pin - bar - via_bar
    return out.merged()


def rects(region) -> list:
    """A Manhattan region's rectangles (kdb.Box, dbu), in a fixed order: the LEF's PIN and OBS
    rectangles (views/lef.py)."""
    import klayout.db as kdb
    out = []
    for poly in region.merged().each():
        for t in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            b = t.bbox()
            if kdb.Polygon(b) != kdb.Polygon(t):
                raise ValueError(f"non-rectangular piece {t} in a LEF shape")
            out.append(b)
    return sorted(out, key=lambda b: (b.bottom, b.left, b.top, b.right))


def access(ly, c, ports) -> dict:
    """{port: how the block router reaches it}: "metal2" when the port's net has in-cell
    Metal2 (part of the PIN in the LEF), "center" when a kit Via1 fits at the centre of one of
    the pin's LEF rectangles (the access point OpenROAD tries in every placement, whatever the
    track offset) or "edge" where a Via1's Metal1 edge meets the rectangle's edge, "track" when
    it fits all along a stretch of one track pitch on a rectangle's centre line (so a routing
    track crosses it in every placement), None when none of these. Supplies are left out."""
    import klayout.db as kdb
    nets = nets_on_layout(ly, c)
    pins = kdb.Region(c.begin_shapes_rec(ly.layer(8, 2)))
    out = {}
    for port in ports:
        if port in ("VDD", "VSS"):
            continue
        if not nets[port]["Metal2"].is_empty():
            out[port] = "metal2"
            continue
        free = free_via1_sites(ly, c, nets, port)
        out[port] = None
        for r in rects(nets[port]["Metal1"] & pins):
            x0, y0, x1, y1 = r.left, r.bottom, r.right, r.top
            x, y = (x0 + x1) // 10 * 5, (y0 + y1) // 10 * 5  # centre on the 5 nm grid
            if not free.interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))).is_empty():
                out[port] = "center"
                break
            # Metal1 enclosure edge on the rectangle's edge (OpenROAD's enclosure-boundary points)
            xs = {x} | {v for w, _ in VIA1_M1 for v in (x0 + w // 2, x1 - w // 2)}
            ys = {y} | {v for _, h in VIA1_M1 for v in (y0 + h // 2, y1 - h // 2)}
            pts = kdb.Region([kdb.Box(a - 1, b - 1, a + 1, b + 1) for a in xs for b in ys
                              if x0 <= a <= x1 and y0 <= b <= y1])
            if not free.interacting(pts).is_empty():
                out[port] = "edge"
                break
            tall = y1 - y0 >= x1 - x0
            line = kdb.Box(x - 1, y0, x + 1, y1) if tall else kdb.Box(x0, y - 1, x1, y + 1)
            for piece in (free & kdb.Region(line)).merged().each():
                b = piece.bbox()
                if (b.height() if tall else b.width()) >= TRACK_PITCH:
                    out[port] = "track"
            if out[port]:
                break
    return out


def blocked_pins(d) -> list[str]:
    """The signal ports of Drawing d that :func:`access` finds no way onto."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(d.name)
    d.insert(ly, c)
    return sorted(p for p, how in access(ly, c, d.ports).items() if how is None)
