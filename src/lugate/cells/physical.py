"""Physical-only and support cells: tie-high, tie-low, fill, and a tapped inverter.

Units: µm at the interface, integer dbu (1 dbu = 1 nm) inside, as everywhere in lugate.

Tap policy
----------
The frozen row template (tech/template.json, measured from the kit) records ``ties.policy =
"in_cell"`` and no tap cells: every kit cell carries its own full-width substrate tie (P+ Activ
under the VSS rail) and well tie (N+ Activ under the VDD rail), one contact per site, and the
kit's LEF has no well-tap class. Every lugate cell is drawn on the same template by
``geom.draw.draw_template`` (primitives, sequential cells, ties, fill, this module's cells
alike), so each cell is tied within its own width: the latch-up rules LU.a/LU.b (any P+/N+
Activ at most 20 µm from a well/substrate tie) hold for any row of lugate and kit cells without
tap cells, and the kit DRC (which runs the LU rules) checks this in the tests.

The tapped inverter ``lu_inv_tap_x1`` is therefore not needed in rows built from these cells.
It exists for rows that mix in cells drawn without rail ties (a future low-leakage or
Metal1-porous variant, or foreign cells): besides the rail ties it carries a *deep* tap column,
a P+ substrate tap reaching up from the VSS tie and an N+ well tap reaching down from the VDD
tie, contacted and strapped to the rails, so that one such cell every 40 µm (each tap covers
20 µm to either side, LU.a/LU.b) ties a row. Its LEF class is CORE WELLTAP.

Cells
-----
* ``lu_tiehi`` / ``lu_tielo``: a cross-coupled pair, so no gate sees a supply rail directly:
  tie-high = PMOS VDD->L_HI gated by n1, NMOS n1->VSS gated by L_HI; tie-low is the dual.
  The only DC state drives the output to its rail (the other node is held by an on device).
* ``lu_fill_x1/_x2/_x4/_x8``: the row template only (rails, ties, NWell, pSD), 1/2/4/8 sites.
* ``lu_inv_tap_x1``: lu_inv_x1 plus the deep tap column (two sites) to its right.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..errors import ParamError
from ..geom.draw import Drawing, draw_template, realize
from ..geom.plan import Diff, Gate, Plan
from ..tech.rules import rules
from ..tech.template import template
from .primitives import make_plan


@dataclass(frozen=True)
class PhysSpec:
    name: str
    doc: str
    ports: dict            # signal ports, name -> direction
    function: dict         # output -> Liberty expression ("1"/"0" for ties)
    kind: str              # tiehi | tielo | fill | welltap (LEF class follows from it)
    kit_peer: str = ""
    params: dict = field(default_factory=dict)


TIE_W = {"wn": 500, "wp": 740, "l": 130}  # nm; a tie drives nothing but gate leakage

SPECS = {
    "lu_tiehi": PhysSpec("lu_tiehi", "Tie-high (cross-coupled pair)", {"L_HI": "output"},
                         {"L_HI": "1"}, "tiehi", "sg13g2_tiehi"),
    "lu_tielo": PhysSpec("lu_tielo", "Tie-low (cross-coupled pair)", {"L_LO": "output"},
                         {"L_LO": "0"}, "tielo", "sg13g2_tielo"),
    **{f"lu_fill_x{n}": PhysSpec(f"lu_fill_x{n}", f"Fill, {n} site{'s' if n > 1 else ''}", {}, {},
                                 "fill", f"sg13g2_fill_{n}", {"sites": n}) for n in (1, 2, 4, 8)},
    "lu_inv_tap_x1": PhysSpec("lu_inv_tap_x1", "Inverter with a deep substrate and well tap column",
                              {"A": "input", "Y": "output"}, {"Y": "!A"}, "welltap", "sg13g2_inv_1"),
}
NAMES = tuple(SPECS)


def plan_tie(name: str, high: bool) -> Plan:
    """One split gate column: NMOS gate and PMOS gate on different nets, joined cross-wise to the
    other device's drain by the in-cell router."""
    out = "L_HI" if high else "L_LO"
    # The two cross connections run on opposite sides of the gate (node n1 on the left, the
    # output on the right), so they never cross: each gate's pad sits on the side of the drain
    # it is wired to.
    if high:   # NMOS n1->VSS gated by L_HI; PMOS VDD->L_HI gated by n1
        cols = [Diff("n1", "VDD"), Gate(out, "n1", "R", "L"), Diff("VSS", out)]
    else:      # PMOS VDD->n1 gated by L_LO; NMOS L_LO->VSS gated by n1
        cols = [Diff("VSS", "n1"), Gate("n1", out, "L", "R"), Diff(out, "VDD")]
    return Plan(name, cols, TIE_W["wn"], TIE_W["wp"], TIE_W["l"], {out: "output"})


def _join_straight(d: Drawing, net: str) -> None:
    """Join the middle-zone gate pad of ``net`` to its drain contact with one vertical Metal1
    wire over the contact column, and drop the engine's horizontal stub trunk of that contact
    (a lone contact's trunk is widened to the M1.d track length and would reach within M1.b of
    the neighbouring supply stub). Raises ParamError if the wire is not M1.b clear of every
    other net."""
    r = rules()
    bs = d.pins[net]
    mid = template()["site"]["height"] // 2
    pad = min(bs, key=lambda b: abs((b[1] + b[3]) // 2 - mid))
    trunks = [b for b in bs if b != pad and b[3] - b[1] == r.Cnt_a and b[2] - b[0] > r.Cnt_a]
    for b in trunks:
        bs.remove(b)
        d.boxes["Metal1"].remove(b)
    stubs = [b for b in bs if b != pad and (b[3] < pad[1] or b[1] > pad[3])
             and b[0] < pad[2] and b[2] > pad[0]]
    if len(stubs) != 1:
        raise ParamError("layout", "plan", f"{d.name}: expected one {net} contact column under its pad")
    stub = stubs[0]
    x0, x1 = stub[0], stub[2]
    y0, y1 = min(pad[3], stub[3]), max(pad[1], stub[1])
    wire = (x0, y0, x1, y1)
    # the pad widens over the wire's full width (else the joint necks below M1.a)
    pad_w = (min(pad[0], x0), pad[1], max(pad[2], x1), pad[3])
    for new in (wire, pad_w):
        for other, obs in d.pins.items():
            for b in obs if other != net else ():
                dx = max(b[0] - new[2], new[0] - b[2], 0)
                dy = max(b[1] - new[3], new[1] - b[3], 0)
                if dx * dx + dy * dy < r.M1_b ** 2:
                    raise ParamError("layout", "M1.b", f"{d.name}: no room to join {net}'s gate pad to its drain")
        d.box("Metal1", *new, net)


def draw_fill(name: str, sites: int) -> Drawing:
    w = sites * template()["site"]["width"]
    d = Drawing(name, w)
    draw_template(d, w)
    # A one-site cell's tie pSD band (0.62 x 0.36 µm) is below pSD.k on its own (the kit's
    # fill_1 has the same shortfall). Widen its overhang until it meets pSD.k: in a row it
    # merges with the neighbours' bands, which overlap it anyway.
    r, band = rules(), template()["psd"]["tie"]
    h = band["y1"] - band["y0"]
    need = -(-int(round(r.pSD_k * 1e6)) // h)           # µm² -> nm², / height, rounded up
    if w + 2 * band["x_overhang"] < need:
        ov = -(-(need - w) // 2)
        ov = -(-ov // 5) * 5                              # up to the 5 nm grid
        old = (-band["x_overhang"], band["y0"], w + band["x_overhang"], band["y1"])
        d.boxes["pSD"].remove(old)
        d.box("pSD", -ov, band["y0"], w + ov, band["y1"])
    return d


TAP_SITES = 2


def draw_inv_tap(name: str) -> Drawing:
    """lu_inv_x1 with TAP_SITES more sites to its right holding the deep tap column."""
    r, t = rules(), template()
    inv = realize(make_plan("lu_inv", {}, name))
    site = t["site"]["width"]
    w = inv.width + TAP_SITES * site
    # the inverter's own shapes: everything but its row template
    tmpl = Drawing(name, inv.width)
    draw_template(tmpl, inv.width)
    d = Drawing(name, w)
    draw_template(d, w)
    for layer, bs in inv.boxes.items():
        own = list(bs)
        for b in tmpl.boxes.get(layer, []):
            own.remove(b)
        d.boxes[layer].extend(own)
    for net, bs in inv.pins.items():
        if net not in ("VDD", "VSS"):
            d.pins[net].extend(bs)
    d.labels.extend(l for l in inv.labels if l[0] not in ("VDD", "VSS"))
    d.devices = list(inv.devices)
    d.ports = {**inv.ports, **d.ports}

    half = r.Cnt_a // 2
    ti, ps, nw = t["ties"], t["psd"], t["nwell"]
    band = ps["pmos"]
    # the PMOS band keeps its template overhang past the inverter (pSD.c to its P+ Activ); the
    # N+ well tap sits pSD.d (+40 margin) beyond the band's end
    hole0 = inv.width + band["x_overhang"] + 10
    x0 = hole0 + r.pSD_d + 40                # tap Activ left edge
    aw = r.Cnt_a + 2 * r.Cnt_c + 40          # Activ width, 0.34 µm
    xc = x0 + aw // 2
    pitch = r.Cnt_a + r.Cnt_b
    # substrate tap: P+ Activ from the VSS tie up to sub_y1, inside a pSD extension of the tie band
    sub_y1 = nw["y0"] - r.NW_c - 150          # clear of NWell by more than NW.c
    d.box("Activ", x0, ti["sub_activ"]["y1"] - 10, x0 + aw, sub_y1)
    d.box("pSD", x0 - 40, ps["tie"]["y0"], x0 + aw + 40, sub_y1 + 40)
    # well tap: N+ Activ from the VDD tie down to well_y0, in a hole of the PMOS pSD band
    well_y0 = nw["y0"] + r.NW_e + 100
    d.box("Activ", x0, well_y0, x0 + aw, ti["well_activ"]["y0"] + 10)
    d.boxes["pSD"].remove((-band["x_overhang"], band["y0"], w + band["x_overhang"], band["y1"]))
    d.box("pSD", -band["x_overhang"], band["y0"], hole0, band["y1"])
    # the hole runs to the right cell edge: a neighbour's own band (from its -x_overhang) then
    # keeps well over pSD.d from the tap, and the band piece there would be narrower than pSD.a
    # contacts and Metal1 straps to the rails
    for y_lo, y_hi, rail, from_rail in ((ti["sub_activ"]["y1"], sub_y1, "VSS", t["rails"]["vss"]["y1"]),
                                        (well_y0, ti["well_activ"]["y0"], "VDD", t["rails"]["vdd"]["y0"])):
        a, b = y_lo + r.Cnt_c + 40, y_hi - r.Cnt_c
        ys = []
        y = a + half
        while y + half <= b:
            ys.append(y)
            y += pitch
        for yc in ys:
            d.box("Cont", xc - half, yc - half, xc + half, yc + half)
        if rail == "VSS":
            d.box("Metal1", xc - half, from_rail - 10, xc + half, ys[-1] + half + r.M1_c1, "VSS")
        else:
            d.box("Metal1", xc - half, ys[0] - half - r.M1_c1, xc + half, from_rail + 10, "VDD")
    return d


def drawing(name: str) -> Drawing:
    spec = SPECS[name]
    if spec.kind in ("tiehi", "tielo"):
        d = realize(plan_tie(name, spec.kind == "tiehi"))
        for net in ("n1", *spec.ports):
            _join_straight(d, net)
        return d
    if spec.kind == "fill":
        return draw_fill(name, spec.params["sites"])
    if spec.kind == "welltap":
        return draw_inv_tap(name)
    raise KeyError(name)
