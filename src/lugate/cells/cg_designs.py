"""Gate-level designs of lugate's clock gates, gated flip-flop and glitch-free clock mux (issue 5).

Same data form as :mod:`lugate.cells.seq_designs` (``Design``: gate instances from lugate's
primitives, ports, function) and the same size limits (:func:`seq_designs.check_sizes`); laid out
by the same composite engine.  Everything here is built from static gates, in the thesis's NOR
style except lu_icgs (OAI/NAND latch, below): no clocked inverter, no transmission gate.

lu_icg (rising-edge clock gate, pins CLK, EN, GCLK; 20 T at x1, as the kit's sg13g2_lgcp_1)
------------------------------------------------------------------------------------------
The latch is the CS²FF master (lu_dlatn_sg: transparent while CLK = 0), fed with !EN, so that it
stores QB = !EN_latched.  Its feedback NOR is then the AND gate itself:

    ENB = INV(EN)            G = INV(CLK)        GN2 = INV(G)
    DB  = NOR(ENB, GN2)      = EN while CLK = 0 (GN2 delayed), 0 while CLK = 1
    QB  = NOR(DB, GCLK)      latch node: !EN while CLK = 0, held while CLK = 1
    GCLK = NOR(QB, G)        = EN_latched & CLK    (and the latch's feedback)

* CLK rises: G falls one inverter later and GCLK = !QB rises if the latched EN is 1; QB cannot
  move, because DB is reset by GN2 only after G has released GCLK (the closing order of
  lu_dlatn_sg).  So GCLK's rising edge is clean; EN must settle before CLK rises (setup).
* CLK falls: G rises and forces GCLK = 0 before GN2 falls and opens the latch, so a new EN only
  reaches QB while GCLK is already held low by G.  The NOR latches' known opening glitch (QB pulses
  high for one inverter delay when the latch opens with DB = 0) happens while G = 1, where it
  cannot reach GCLK.
* "G has released GCLK" is not "GCLK has risen": the feedback must be high before GD (three
  inverters after CLK) removes the AOI's EN term.  With GCLK itself as the feedback, a load on
  GCLK broke that (lu_icg_x1, tt 27 C, pre-layout: GCLK peaked at 0.22 V with 65 fF; the latch
  lost the enable).  So the feedback FB = NOR(QB, G) stays internal (AOI form below) and GCLK
  comes from its own NOR(QB, G): x1 one, x2 two in parallel (20 / 24 T).  x4: GCLK buffered,
  GCLK = INV4(INV(F)), F the internal NOR (two more stages, four times the x1 drive).

lu_icgs (rising-edge clock gate with test enable SE; pins CLK, EN, SE, GCLK; 20 T at x1, 22 at x2)
-------------------------------------------------------------------------------------------------
GCLK = (EN | SE)_latched & CLK, from an OAI/NAND latch (the complement of the lu_icg AOI form):

    ENB  = NOR(EN, SE)        CKB = INV(CLK)        CK2 = INV(CKB)
    Q    = OAI21(A1=ENB, A2=CK2, B1=FBB) = !((ENB | CK2) & FBB)   latch node: EN | SE while CLK = 0
    FBB  = NAND(CLK, Q)       = !(Q & CLK): the latch's feedback and the AND gate
    GCLK = INV(FBB)           x1 one finger, x2 two (the kit slgcp_1's 740/1120 nm inverter)

* CLK low: FBB = 1, CK2 = 0, so Q = !ENB = EN | SE (transparent).
* CLK rises: with Q = 1, FBB falls one NAND after CLK and holds Q (Q = !FBB once CK2 = 1); CK2,
  two inverters after CLK, cuts the ENB term only after that -- the closing order of the lu_icg
  AOI form (feedback before the input is cut), with the feedback one gate after CLK.  With
  Q = 0, FBB stays 1 and Q = !(1 & 1) stays 0.  EN | SE must settle through the NOR and the OAI
  before CLK rises (setup).
* GCLK hangs off FBB through the inverter: the GCLK load is not on the feedback (the lu_icg
  heavy-load failure cannot occur).
* CLK falls: FBB rises at once (CLK drives the NAND), GCLK falls, and only then CK2 falls and
  reopens the latch; in between Q is pulled low for about one inverter delay (both OAI terms
  true) while CLK = 0, where it cannot reach GCLK (the mirror of the NOR latch's opening glitch).
* The earlier NOR form (ENB = NOR(EN, SE), DB = NOR(ENB, GN2), QB = NOR(DB, GCLK),
  GCLK = NOR(QB, G); 20 T) was held back from the library: its latch input DB was cut by GN2 (two
  inverters after CLK) about when its feedback GCLK (an inverter and the loaded NOR after CLK)
  rose, and on the extracted bench at ss 125 C, SE falling 30 ps before CLK rose gave a 271 ps
  GCLK runt.

lu_icgn (falling-edge clock gate; GCLK stays high while the gate is closed; 18 T)
-----------------------------------------------------------------------------
The latch is lu_dlat_sg (transparent while CLK = 1) fed with !EN; its feedback NOR is then
F = EN_latched & !CLK = !GCLK and GCLK = INV(F):

    ENB = INV(EN)      GB = INV(CLK)      N1 = NOR(ENB, GB)     Q = NOR(N1, F)
    F   = NOR(Q, CLK)  GCLK = INV(F)      (GCLK = CLK | !EN_latched)

lu_dgff (flip-flop that gates its own clock while D = Q; 50 T)
-------------------------------------------------------------
    EN = XOR(D, Q) = AOI21(A1=D, A2=Q, B1=NOR(D, Q))
    lu_icg_x1 (AOI latch + NOR AND) on CLK, EN -> GCK;   CS²FF(D, GCK) -> Q
The ICG's latch is transparent while CLK = 0, so D != Q (which moves after Q, after a rising
edge) is only sampled in the low phase.  The inner flip-flop is the CS²FF of lu_dff_sg_x1.

lu_gfmux2 (glitch-free 2:1 clock mux, pins CLK0, CLK1, S, CLK_OUT; S = 0 selects CLK0)
------------------------------------------------------------------------------------
Per clock i: a request X_i, a rising-edge CS²FF (synchroniser stage 1) and the lu_icg latch,
transparent while CLK_i = 0 (stage 2), with the ICG's NOR as the AND gate.  Stage 1 + stage 2 is
the classic rising-edge flop followed by a falling-edge flop: the falling-edge flop's master
(transparent while CLK_i = 1) would sit in series with the CS²FF's slave, transparent in the same
phase, and is merged with it.  Cross-coupling takes each side's stored "off" node QB_j = !on_j:

    X0 = NAND(SB, QB1) = !( !S & !on1 )      (CLK0 requested only while side 1 is off)
    X1 = NAND(S,  QB0) = !(  S & !on0 )
    Y_i = CS²FF(X_i, CLK_i) = !request_i;   QB_i = ICG latch(Y_i, CLK_i) = !on_i
    G_i = on_i & CLK_i = NOR(QB_i, !CLK_i);   CLK_OUT = INV(NOR(G0, G1))

so a side turns on only after the other one's stage 2 has turned off, and each side's enable
changes only while its own clock is low.  There is no reset: from any power-up state the cross-
coupling settles within three cycles of each clock (both sides on at power-up give CLK0 | CLK1
until then; the bench lets both clocks run before it switches S).
"""
from __future__ import annotations

import copy

from .seq_designs import Design, _g, check_sizes, sz

SIZES = {
    "lu_icg_x1": {"clk": sz(400, 600), "in": sz(400, 800), "store": sz(690, 1000),
                  "fb": sz(400, 800), "out": sz(700, 1220)},
    "lu_icg_x2": {"clk": sz(500, 740), "in": sz(400, 800), "store": sz(690, 1000),
                  "fb": sz(400, 800), "out": sz(700, 1220)},
    "lu_icg_x4": {"clk": sz(400, 600), "in": sz(400, 800), "store": sz(690, 1000),
                  "out": sz(700, 1220), "buf": sz(500, 740), "drv": sz(740, 1120)},
    "lu_icgs_x1": {"clk": sz(400, 600), "in": sz(400, 800), "store": sz(690, 1000),
                   "and": sz(640, 840), "out": sz(740, 1120)},
    "lu_icgs_x2": {"clk": sz(400, 600), "in": sz(400, 800), "store": sz(690, 1000),
                   "and": sz(740, 1120), "out": sz(740, 1120)},
    "lu_icgn_x1": {"clk": sz(400, 600), "in": sz(400, 800), "store": sz(690, 1000),
                   "out": sz(740, 1120)},
    "lu_dgff_x1": {"x": sz(400, 800), "clk": sz(400, 600), "in": sz(400, 800),
                   "store": sz(690, 1000), "out": sz(600, 1220),
                   "ffclk": sz(500, 740), "ffin": sz(500, 1000), "master": sz(400, 800),
                   "slave": sz(700, 1220)},
    "lu_gfmux2_x1": {"x": sz(400, 600), "clk": sz(400, 600), "ffin": sz(500, 1000),
                     "master": sz(400, 800), "slave": sz(500, 760), "in": sz(400, 800),
                     "store": sz(500, 1000), "and": sz(500, 1000), "out": sz(600, 1000),
                     "drv": sz(740, 1120)},
    "lu_gfmux2_x2": {"x": sz(400, 600), "clk": sz(400, 600), "ffin": sz(500, 1000),
                     "master": sz(400, 800), "slave": sz(500, 760), "in": sz(400, 800),
                     "store": sz(500, 1000), "and": sz(600, 1220), "out": sz(700, 1220),
                     "drv": sz(740, 1120)},
}

DRV_FINGERS = {"lu_icg_x4": 4, "lu_gfmux2_x1": 1, "lu_gfmux2_x2": 2}


def _fingers(s: dict, n: int) -> dict:
    return {**s, "fingers": n}


def _icg_gates(s, clk="CLK", enb_gate=None, gclk="GCLK", pre=""):
    """The lu_icg latch + AND: ``enb_gate`` makes net ``{pre}ENB`` (= !enable)."""
    p = pre
    g = [] if enb_gate is None else [enb_gate]
    return g + [
        _g("inv", f"{p}I1", {"A": clk, "Y": f"{p}G"}, "clk", s),
        _g("inv", f"{p}I2", {"A": f"{p}G", "Y": f"{p}GN2"}, "clk", s),
        _g("nor2", f"{p}N1", {"A": f"{p}ENB", "B": f"{p}GN2", "Y": f"{p}DB"}, "in", s),
        _g("nor2", f"{p}N2", {"A": f"{p}DB", "B": gclk, "Y": f"{p}QB"}, "store", s),
        _g("nor2", f"{p}N3", {"A": f"{p}QB", "B": f"{p}G", "Y": gclk}, "out", s),
    ]


ICG_FUNCTION = {"clock_gate": "latch_posedge", "clock": "CLK", "enable": "EN",
                "out": "GCLK", "GCLK": "CLK & IQ"}


def _icg_aoi_gates(s, en="EN", clk="CLK", gclk="GCLK", pre="", fb_group="out"):
    """The lu_icg latch + AND with the latch's input NOR folded into an AOI21 (16 T).

    ``gclk`` is the AND output that is also the latch's feedback: it must rise before GD falls
    (three inverters after CLK), so it may carry only a small load.  Measured on lu_icg_x1 when
    it drove GCLK directly (tt 27 C, pre-layout, EN = 1): GCLK reached 1.21 V at 20 fF but only
    0.37 V at 40 fF and 0.22 V at 65 fF -- the latch lost the enable.  The cells therefore keep
    this node internal (FB) and drive GCLK from separate gates (:func:`_icg`)."""
    p = pre
    return [
        _g("inv", f"{p}I1", {"A": clk, "Y": f"{p}G"}, "clk", s),
        _g("inv", f"{p}I2", {"A": f"{p}G", "Y": f"{p}GN2"}, "clk", s),
        _g("inv", f"{p}I3", {"A": f"{p}GN2", "Y": f"{p}GD"}, "clk", s),
        ("aoi21", f"{p}A1", {"A1": en, "A2": f"{p}GD", "B1": gclk, "Y": f"{p}QB"}, dict(s["store"])),
        _g("nor2", f"{p}N3", {"A": f"{p}QB", "B": f"{p}G", "Y": gclk}, fb_group, s),
    ]


def _icg(name, s):
    x = int(name[-1])
    if x == 4:
        gates = _icg_aoi_gates(s, gclk="F")
        groups = {"clk": ["I1", "I2", "I3"], "store": ["A1"], "out": ["N3"]}
    else:
        # the latch's feedback NOR N3 (FB) stays internal; GCLK comes from its own NOR(s) on the
        # same inputs, so the GCLK load cannot slow the feedback (see _icg_aoi_gates)
        gates = _icg_aoi_gates(s, gclk="FB", fb_group="fb")
        groups = {"clk": ["I1", "I2", "I3"], "store": ["A1"], "fb": ["N3"], "out": []}
        for k in range(x):
            gates.append(_g("nor2", f"N{4 + k}", {"A": "QB", "B": "G", "Y": "GCLK"}, "out", s))
            groups["out"].append(f"N{4 + k}")
    if x == 4:
        gates += [_g("inv", "B1", {"A": "F", "Y": "FB"}, "buf", s),
                  ("inv", "B2", {"A": "FB", "Y": "GCLK"}, _fingers(s["drv"], DRV_FINGERS[name]))]
        groups.update(buf=["B1"], drv=["B2"])
    return Design(name, "icg_pos", {"CLK": "input", "EN": "input", "GCLK": "output"},
                  dict(ICG_FUNCTION), gates, groups,
                  f"rising-edge clock gate, AOI/NOR latch (transparent while CLK=0) + NOR AND, x{x}")


def _icgs(name, s):
    x = int(name[-1])
    gates = [
        _g("nor2", "N0", {"A": "EN", "B": "SE", "Y": "ENB"}, "in", s),
        _g("inv", "I1", {"A": "CLK", "Y": "CKB"}, "clk", s),
        _g("inv", "I2", {"A": "CKB", "Y": "CK2"}, "clk", s),
        ("oai21", "O1", {"A1": "ENB", "A2": "CK2", "B1": "FBB", "Y": "Q"}, dict(s["store"])),
        _g("nand2", "A1", {"A": "CLK", "B": "Q", "Y": "FBB"}, "and", s),
        ("inv", "B1", {"A": "FBB", "Y": "GCLK"}, _fingers(s["out"], x)),
    ]
    groups = {"in": ["N0"], "clk": ["I1", "I2"], "store": ["O1"], "and": ["A1"], "out": ["B1"]}
    return Design(name, "icg_pos",
                  {"CLK": "input", "EN": "input", "SE": "input", "GCLK": "output"},
                  {**ICG_FUNCTION, "test": "SE", "GCLK": "CLK & IQ"}, gates, groups,
                  f"rising-edge clock gate with test enable (EN | SE): OAI/NAND latch + NAND AND"
                  f" + INV, x{x}")


def _icgn(name, s):
    gates = [
        _g("inv", "I1", {"A": "CLK", "Y": "GB"}, "clk", s),
        _g("inv", "I2", {"A": "GB", "Y": "GD"}, "clk", s),
        ("aoi21", "A1", {"A1": "EN", "A2": "GD", "B1": "F", "Y": "Q"}, dict(s["store"])),
        _g("nor2", "N3", {"A": "Q", "B": "CLK", "Y": "F"}, "store", s),
        _g("inv", "I3", {"A": "F", "Y": "GCLK"}, "out", s),
    ]
    return Design(name, "icg_neg", {"CLK": "input", "EN": "input", "GCLK": "output"},
                  {"clock_gate": "latch_negedge", "clock": "CLK", "enable": "EN", "out": "GCLK",
                   "GCLK": "CLK | !IQ"},
                  gates, {"clk": ["I1", "I2"], "store": ["A1", "N3"], "out": ["I3"]},
                  "falling-edge clock gate (GCLK high while closed), AOI/NOR latch + INV")


def _cs2ff(s, d, clk, q, pre, grp=("ffclk", "ffin", "master", "slave")):
    c, i, m, sl = grp
    p = pre
    return [
        _g("inv", f"{p}I1", {"A": clk, "Y": f"{p}CKB"}, c, s),
        _g("inv", f"{p}I2", {"A": f"{p}CKB", "Y": f"{p}CK2"}, c, s),
        _g("nor2", f"{p}N1", {"A": d, "B": f"{p}CK2", "Y": f"{p}DB"}, i, s),
        _g("nor2", f"{p}N2", {"A": f"{p}DB", "B": f"{p}MFB", "Y": f"{p}QM"}, m, s),
        _g("nor2", f"{p}N3", {"A": f"{p}QM", "B": f"{p}CKB", "Y": f"{p}MFB"}, m, s),
        _g("nor2", f"{p}N4", {"A": q, "B": clk, "Y": f"{p}SB"}, sl, s),
        _g("nor2", f"{p}N5", {"A": f"{p}MFB", "B": f"{p}SB", "Y": q}, sl, s),
    ]


def _dgff(name, s):
    # EN = XOR(D, Q) = AOI21(A1=D, A2=Q, B1=NOR(D, Q)) into the lu_icg latch (AOI form)
    gates = [
        _g("nor2", "X1", {"A": "D", "B": "Q", "Y": "XN"}, "x", s),
        ("aoi21", "X2", {"A1": "D", "A2": "Q", "B1": "XN", "Y": "XE"}, {**s["x"], "wn": 690}),
    ]
    gates += _icg_aoi_gates(s, en="XE", gclk="GCK", pre="C")
    gates += _cs2ff(s, "D", "GCK", "Q", "F")
    return Design(name, "dff_pos", {"D": "input", "CLK": "input", "Q": "output"},
                  {"ff": ("IQ", "IQN"), "next_state": "D", "clocked_on": "CLK", "Q": "IQ"},
                  gates, {}, "flip-flop that gates its own clock while D = Q (ICG + CS2FF)")


def _side(s, i, req, qb_other):
    """One side of the glitch-free mux: request NAND, CS²FF, ICG latch + NOR AND."""
    c, p = f"CLK{i}", f"S{i}"
    gates = [_g("nand2", f"{p}X", {"A": req, "B": qb_other, "Y": f"{p}XR"}, "x", s)]
    # stage 1: CS²FF on CLK_i (Y = !request, synchronised); its clock inverters give
    # CKB = !CLK_i and CK2 = CLK_i delayed, reused by stage 2
    gates += _cs2ff(s, f"{p}XR", c, f"{p}Y", f"{p}F", ("clk", "ffin", "master", "slave"))
    ckb, ck2 = f"{p}FCKB", f"{p}FCK2"
    # stage 2: the lu_icg latch (transparent while CLK_i = 0) fed with Y = !request: QB = !on
    gates += [
        _g("nor2", f"{p}L1", {"A": f"{p}Y", "B": ck2, "Y": f"{p}LD"}, "in", s),
        _g("nor2", f"{p}L2", {"A": f"{p}LD", "B": f"{p}G", "Y": f"{p}QB"}, "store", s),
        _g("nor2", f"{p}L3", {"A": f"{p}QB", "B": ckb, "Y": f"{p}G"}, "and", s),
    ]
    return gates


def _gfmux2(name, s):
    g0 = _side(s, 0, "SB", "S1QB")
    g1 = _side(s, 1, "S", "S0QB")
    gates = ([_g("inv", "IS", {"A": "S", "Y": "SB"}, "x", s)] + g0
             + [_g("nor2", "O1", {"A": "S0G", "B": "S1G", "Y": "ON"}, "out", s),
                ("inv", "O2", {"A": "ON", "Y": "CLK_OUT"}, _fingers(s["drv"], DRV_FINGERS[name]))]
             + g1)
    return Design(name, "clkmux",
                  {"CLK0": "input", "CLK1": "input", "S": "input", "CLK_OUT": "output"},
                  {"CLK_OUT": "(CLK0 & !S) | (CLK1 & S)"}, gates, {},
                  "glitch-free 2:1 clock mux: per clock a rising-edge CS2FF + the lu_icg latch, "
                  "cross-coupled, NOR-AND per side, NOR+INV OR")


_BUILDERS = {
    "lu_icg_x1": _icg, "lu_icg_x2": _icg, "lu_icg_x4": _icg,
    "lu_icgs_x1": _icgs, "lu_icgs_x2": _icgs, "lu_icgn_x1": _icgn,
    "lu_dgff_x1": _dgff, "lu_gfmux2_x1": _gfmux2, "lu_gfmux2_x2": _gfmux2,
}
NAMES = tuple(_BUILDERS)

# Left-to-right gate order of each layout: chosen offline by searching orders (all of them for up
# to 8 gates, else random restarts of swap/move descent) for the fewest columns, then the shortest
# half-perimeter wiring, keeping the first order the in-cell router completes.  Order is layout
# only: the netlist does not depend on it.
ORDER = {
    "lu_icg_x1": ["N4", "A1", "N3", "I1", "I3", "I2"],
    "lu_icg_x2": ["I1", "N4", "N5", "N3", "A1", "I3", "I2"],
    "lu_icg_x4": ["B2", "I1", "B1", "N3", "A1", "I3", "I2"],
    "lu_icgs_x1": ["N0", "O1", "B1", "A1", "I1", "I2"],
    "lu_icgs_x2": ["O1", "I2", "A1", "I1", "B1", "N0"],
    "lu_icgn_x1": ["A1", "I2", "N3", "I1", "I3"],
    "lu_dgff_x1": ["FN5", "FN4", "FN3", "FN2", "FN1", "FI2", "FI1", "CA1", "CN3", "CI1", "CI3",
                   "CI2", "X2", "X1"],
}
# Variant of each gate in ORDER where the greedy choice (the cheapest wiring per gate, left to
# right) is not the narrowest: index into composite._variants (0 as drawn, 1 mirrored, 2 inputs
# swapped, 3 both).  lu_icgs_x1: of its 368640 placements (every order x variant,
# `python -m lugate.cells.order_search lu_icgs_x1`) the narrowest that routes is 15 sites; the
# greedy variants of any order give 16 at best.  lu_icgs_x2: 16 sites, the narrowest, greedy.
VARIANTS = {"lu_icgs_x1": (0, 2, 1, 0, 1, 0)}
# The series-stack order of the layouts (seq_designs.LAYOUT_SWAPS says why): the gates drawn with
# their symmetric inputs exchanged, written by hand; LVS holds every layout to it.
LAYOUT_SWAPS = {
    "lu_icg_x1": ("A1",), "lu_icg_x4": ("N3",), "lu_icgs_x1": ("O1",),
    "lu_icgn_x1": ("A1", "N3"), "lu_dgff_x1": ("FN4", "CN3"),
    "lu_gfmux2_x1": ("S0FN4", "S1FN4"), "lu_gfmux2_x2": ("S0FN4", "S1FN4"),
}

# the designs that have a layout (the others are designed and simulated pre-layout only)
# Laid out, DRC/LVS clean, but failing a bench: kept out of the library until the cell is fixed.
HELD_BACK: dict = {}     # none (lu_icgs_x1/_x2 were, with their earlier NOR-form latch)
# Laid out as separately routed parts (cells/hier.py: side 0, the middle, side 0 mirrored as
# side 1), each part's gate order searched like any composite cell.
COMPOSED = ("lu_gfmux2_x1", "lu_gfmux2_x2")
LAID_OUT = tuple(n for n in NAMES if (n in ORDER or n in COMPOSED) and n not in HELD_BACK)


def design(name: str, sizes: dict | None = None) -> Design:
    s = copy.deepcopy(SIZES[name])
    if sizes:
        s.update(sizes)
    d = _BUILDERS[name](name, s)
    if name in ORDER:
        by = {g[1]: g for g in d.gates}
        if sorted(by) != sorted(ORDER[name]):
            raise ValueError(f"{name}: ORDER {ORDER[name]} != gates {sorted(by)}")
        d.gates = [by[i] for i in ORDER[name]]
    if not sizes:
        d.swapped = LAYOUT_SWAPS.get(name, ())   # the design as laid out
    check_sizes(d)
    return d
