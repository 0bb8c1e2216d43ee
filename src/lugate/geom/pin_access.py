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
