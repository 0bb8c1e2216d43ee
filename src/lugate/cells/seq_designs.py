"""Gate-level designs and transistor sizes of lugate's sequential cells (schematic level).

Each design is data: a list of gate instances ``(gate_type, instance_name, {pin: net}, sizes)``
built from lugate's primitives (inv, nand2, nor2, aoi21, oai21, cinv, tgate), the cell's ports
with directions, and its function in Liberty terms.  :func:`spice_netlist` turns a design into a
flat transistor-level subckt (X-calls to sg13_lv_nmos / sg13_lv_pmos for ngspice, or M-devices
for a CDL reference), gate by gate in the order given.

CS²FF (the thesis 「低電圧動作に向けた低電力デジタル集積回路設計に関する研究」 (栗 譲, 2016), ch. 4.3, fig. 4.8, read from the text; the figure itself is
not in the text copy)
----------------------------------------------------------------------------------------------
    CKB = INV(CK);  CK2 = INV(CKB)          (the "two inverters": CK -> CKB -> CK2)
    DB  = NOR1(D,  CK2)                    input gate, reset while CK2 = 1
    QM  = NOR2(DB, MFB)                    master latch, with
    MFB = NOR3(QM, CKB)                    NOR3 reset while CKB = 1 -- shared with the slave
    SB  = NOR4(Q,  CK)                     slave latch, NOR4 reset while CK = 1   (thesis order)
    Q   = NOR5(MFB, SB)
5 NOR2 (4 T each) + 2 INV (2 T each) = 24 T.  NOR3 is the "shared circuit": it is the master's
feedback gate and at the same time the slave's input gate.  It samples on the RISING edge of CK
(master transparent while CK = 0, slave while CK = 1), as the thesis says.  There is no valid
Q_N (SB is !Q only while CK = 0), so the cell has Q only; Q is the slave's storage node itself
(unbuffered), as in the thesis.

Glitch (issue 14, reports/glitch_study.md).  In the thesis order NOR4 is reset by the raw clock
one inverter before NOR3 becomes valid (CKB still high), so a stored Q = 0 sees NOR5(0, 0) and
pulls up on every rising edge: 37-101 % of VDD on the glitch bench (lugate.char.glitch) from the
fastest to the slowest Liberty clock edge.  No clock phase alone orders both edges: NOR4 must be
reset AFTER CKB falls (rising edge) but released BEFORE CKB rises (falling edge).  lugate's
lu_dff_sg_x1 therefore resets NOR4 with CK2 (order "ck2": the rising edge is right by one gate
delay) and keeps the falling edge, where CKB now forces MFB before CK2 releases NOR4, still by the
sizes of single gates: I1 with a strong NMOS and a weak PMOS (CKB rises slowly, so NOR3 forces
MFB late), NOR3 and NOR4 with a weak NMOS (MFB falls late, SB rises early).  CLK then drives I1
alone (a third of the thesis cell's clock-pin load).  Still 24 T, static gates, no contention.

The NOR latches are the CS²FF's master/slave latch taken alone (input NOR reset by the inverted
gate, feedback NOR reset by a true-polarity gate signal).  When the latch opens with D = Q = 0,
the feedback NOR must not be reset before the input NOR becomes valid (else Q = NOR(0, 0) pulls
up), and when it closes the input NOR must not be reset before the feedback NOR is released.  As
in the flip-flop, one edge is ordered by gate delay and the other by the threshold skew of single
gates (clock inverters: strong NMOS; the NORs the clock resets: weak NMOS, strong PMOS).  Gate
order and sizes from the glitch study (lugate.cells.glitch_study, reports/glitch_study.md):

* lu_dlat_sg  (transparent while GATE = 1): GB = INV(GATE); N1 = NOR(D, GB); Q = NOR(N1, F);
  F = NOR(Q, G2), G2 = INV(GB) (order "g2", 16 T: GATE drives I1 alone, the opening edge is
  ordered by delay).  The thesis order F = NOR(Q, GATE) (14 T) glitched 40-90 %, and its best
  skewed sizing left GATE with 1.7x dlhq_1's pin load.
* lu_dlatn_sg (transparent while GATE_N = 0): the CS²FF master: G = INV(GATE_N);
  GN2 = INV(G); N1 = NOR(D, GN2); Q = NOR(N1, F); F = NOR(Q, G).  16 T, thesis order with
  skewed sizes (the 14 T order "raw", N1 = NOR(D, GATE_N), stayed above the study's margin).
* lu_dlatr_sg (lu_dlat_sg with active-low RESET_B): the input NOR becomes
  N1 = OAI21(A1=D, A2=GB, B1=RESET_B) = !D&GATE | !RESET_B, which forces Q = 0 while RESET_B = 0
  (and F = NOR(0, G2) keeps it when GATE = 0).  Order "g2", 18 T.

References (transmission-gate style, lugate's tgate/cinv, Y = !A while CLK=1 & CLKB=0):
* lu_dlat_tg: GB = INV(GATE); TG(D -> N1, CLK=GATE, CLKB=GB); M = INV(N1);
  CINV(M -> N1, CLK=GB, CLKB=GATE); Q = INV(M).  12 T.
* lu_dff_tg: CKB = INV(CLK); CK2 = INV(CKB); master TG(D -> M1, CLK=CKB, CLKB=CK2), M2 = INV(M1),
  CINV(M2 -> M1, CLK=CK2, CLKB=CKB); slave TG(M2 -> S1, CLK=CK2, CLKB=CKB), S2 = INV(S1),
  CINV(S2 -> S1, CLK=CKB, CLKB=CK2); Q = INV(S1).  22 T.

Sizing procedure (run by ``python -m lugate.cells.seq_sizing``; results in reports/seq_sizing.md)
---------------------------------------------------------------------------------------------
Bench: ideal-ramp inputs (60 ps 0-100 %), Q loaded with 10 fF, pre-layout, a random D pattern of
24 cycles at 2 ns period (1.2 V corners); corners tt 27 °C, ss 125 °C, ff -40 °C.
Figure of merit (lower is better), for a flip-flop or latch with the sizes s:

    FOM(s) = max over the 3 corners of [ tcq_c(s) / tcq_c(dfrbp_1) ]  x  E_tt27(s) / E_tt27(dfrbp_1)

tcq_c = the worst clock(gate)->Q delay (rise or fall, 50 %-50 %) over all edges of the pattern at
corner c, E = energy drawn from all sources (VDD, clock and data drivers) per cycle at tt 27 °C
with the random data (activity 0.5).  Delay is taken at its worst corner because a library is
timed at its worst corner; energy is taken at tt because the three corners rank sizings the same
way for energy and tt is where it is spent.  Both are normalised by the kit's sg13g2_dfrbp_1 on the
same bench, so FOM < 1 with every tcq ratio <= 1 means "faster than dfrbp_1 at every corner and
cheaper".  Constraints (a sizing that violates one is discarded): the pattern passes (Q equals
the Python reference model at every check point) at all three corners at 1.20 V and at 1.08 V,
and at the low-supply check voltage V_lo at each corner (V_lo = dfrbp_1's measured Vmin at that
corner minus 20 mV, slow clock), so that every kept sizing works lower than dfrbp_1 at every
temperature.  Q glitch (largest excursion of Q on an edge where it must stay) is reported.
Search: the gates are put in groups that share a size (e.g. CS²FF: clock inverters, input NOR,
master NORs, slave NORs); a coarse grid over (wn, wp) of one group at a time with the others
held (coordinate descent, two passes), then a refinement of ±1 grid step around the best.
Leakage (mean over forced states, .op with nodesets) is measured for the chosen sizing.

Status: the NOR-style cells' sizes (SIZES) come from the glitch study (lugate.cells.glitch_study,
reports/glitch_study.md), which replaced this procedure's sizes (THESIS_SIZES, kept as the
study's start and the glitch bench's known-glitching references).  The slow Vmin bench (200 ns, 2 ns ramps)
fails even the kit dfrbp_1 at some supplies of 0.9-1.2 V, so the Vmin figures and the V_lo
constraint of this procedure are provisional (reports/seq_sizing.md).

Layout constraints honoured by every size here: L = 130 nm; one wn and one wp per gate;
inv/nand2/nor2 wn 300..940, aoi21/oai21 wn 690..940, wp 300..1220; cinv/tgate wn 300..680,
wp 300..960; 10 nm grid.  :func:`check_sizes` enforces them.
"""
from __future__ import annotations

import copy
import re
from dataclasses import dataclass, field

L_NM = 130

# pins of each gate type (inputs, output last)
GATE_PINS = {
    "inv": ("A", "Y"), "nand2": ("A", "B", "Y"), "nor2": ("A", "B", "Y"),
    "aoi21": ("A1", "A2", "B1", "Y"), "oai21": ("A1", "A2", "B1", "Y"),
    "cinv": ("A", "CLK", "CLKB", "Y"), "tgate": ("A", "Y", "CLK", "CLKB"),
}
# inputs of a gate type that are logically interchangeable; exchanging them changes only the
# order of the series stack (which input's device sits at the rail)
SYMMETRIC_INPUTS = {"nand2": ("A", "B"), "nor2": ("A", "B"), "aoi21": ("A1", "A2"),
                    "oai21": ("A1", "A2")}
TRANSISTORS = {"inv": 2, "nand2": 4, "nor2": 4, "aoi21": 6, "oai21": 6, "cinv": 4, "tgate": 2}
WN_RANGE = {"inv": (300, 940), "nand2": (300, 940), "nor2": (300, 940), "aoi21": (690, 940),
            "oai21": (690, 940), "cinv": (300, 680), "tgate": (300, 680)}
WP_RANGE = {"inv": (300, 1220), "nand2": (300, 1220), "nor2": (300, 1220), "aoi21": (300, 1220),
            "oai21": (300, 1220), "cinv": (300, 960), "tgate": (300, 960)}


def sz(wn: int, wp: int) -> dict:
    return {"wn": wn, "wp": wp, "l": L_NM}


@dataclass
class Design:
    name: str
    kind: str                 # dff_pos | latch_high | latch_low
    ports: dict               # name -> input/output
    function: dict            # Liberty-style description
    gates: list               # [(gate_type, inst, {pin: net}, sizes)]
    groups: dict = field(default_factory=dict)   # sizing group -> [inst, ...]
    doc: str = ""
    # gates drawn with their symmetric inputs exchanged (SYMMETRIC_INPUTS): the series-stack
    # order of the layout, which the netlists (spice_netlist, the LVS schematic) follow
    swapped: tuple = ()

    @property
    def transistors(self) -> int:
        return sum(TRANSISTORS[g[0]] for g in self.gates)


# ---- chosen sizes (nm).  Written by hand from the sizing sweep (reports/seq_sizing.md). -------

SIZES = {
    # per gate: the skew that keeps Q still on the clock edges comes from the sizes of single
    # gates (reports/glitch_study.md, lugate.cells.glitch_study), so every gate is its own group
    "lu_dff_sg_x1": {"I1": sz(940, 300), "I2": sz(500, 900), "N1": sz(300, 300),
                     "N2": sz(400, 1220), "N3": sz(300, 600), "N4": sz(300, 900),
                     "N5": sz(940, 760)},
    # lu_dff_sg_x1 with the slave's feedback gate AOI21(CLK & CK2, Q) and a two-inverter Q buffer
    # (slow-clock study, reports/clock_slew.md; pre-layout candidates in reports/seq_sizing.md)
    "lu_dff_sgb_x1": {"clk": sz(500, 740), "in": sz(500, 1000), "master": sz(400, 800),
                      "slave_fb": sz(690, 760), "slave": sz(940, 760), "buf1": sz(400, 600),
                      "buf2": sz(740, 1120)},
    "lu_dlat_sg_x1": {"I1": sz(940, 300), "I2": sz(940, 600), "N1": sz(300, 1220),
                      "N2": sz(600, 1220), "N3": sz(300, 600)},
    "lu_dlat_sg_x2": {"I1": sz(940, 300), "I2": sz(700, 900), "N1": sz(300, 900),
                      "N2": sz(940, 1220), "N3": sz(300, 600)},
    "lu_dlatn_sg_x1": {"I1": sz(300, 900), "I2": sz(940, 300), "N1": sz(300, 1220),
                       "N2": sz(500, 1220), "N3": sz(300, 1220)},
    "lu_dlatr_sg_x1": {"I1": sz(940, 300), "I2": sz(940, 1220), "N1": sz(690, 1220),
                       "N2": sz(600, 1220), "N3": sz(300, 1220)},
    "lu_dlat_tg_x1": {"clk": sz(400, 600), "tg": sz(420, 420), "inv": sz(500, 740),
                      "fb": sz(300, 300), "out": sz(680, 960)},
    "lu_dff_tg_x1": {"clk": sz(500, 740), "tg": sz(420, 420), "inv": sz(500, 740),
                     "fb": sz(300, 300), "out": sz(680, 960)},
}

# The designs as they were before the glitch study (issue 14): the thesis gate order, one size
# per group.  Not laid out; the study's starting point and the glitch bench's known-glitching reference.
THESIS_SIZES = {
    "lu_dff_sg_x1": {"I1": sz(500, 740), "I2": sz(500, 740), "N1": sz(500, 1000),
                     "N2": sz(400, 800), "N3": sz(400, 800), "N4": sz(940, 760),
                     "N5": sz(940, 760)},
    "lu_dlat_sg_x1": {"I1": sz(400, 600), "N1": sz(500, 1000), "N2": sz(600, 1220),
                      "N3": sz(600, 1220)},
    "lu_dlat_sg_x2": {"I1": sz(500, 740), "N1": sz(600, 1220), "N2": sz(940, 1220),
                      "N3": sz(940, 1220)},
    "lu_dlatn_sg_x1": {"I1": sz(400, 600), "I2": sz(400, 600), "N1": sz(500, 1000),
                       "N2": sz(600, 1220), "N3": sz(600, 1220)},
    "lu_dlatr_sg_x1": {"I1": sz(400, 600), "N1": sz(690, 1000), "N2": sz(600, 1220),
                       "N3": sz(600, 1220)},
}
# gate order of each design: "thesis" as before issue 14, else the order the glitch study chose
ORDER = {"lu_dff_sg_x1": "ck2", "lu_dlat_sg_x1": "g2", "lu_dlat_sg_x2": "g2",
         "lu_dlatr_sg_x1": "g2", "lu_dlatn_sg_x1": "thesis"}

# The series-stack order of the layouts: the gates whose symmetric inputs (SYMMETRIC_INPUTS) the
# composite placement (cells/composite.py) drew exchanged, written here by hand as the schematic's
# statement of each stack (the nor2 PMOS stack VDD-A-x-B-Y becomes VDD-B-x-A-Y).  LVS compares
# every layout with the netlist written from the design and this table (views/cdl.schematic):
# a placement that draws a stack in the other order no longer matches until this table says so.
LAYOUT_SWAPS = {
    "lu_dff_sg_x1": ("N1", "N3"), "lu_dff_sgb_x1": ("N1", "N3"),
    "lu_dlat_sg_x1": ("N1", "N2"), "lu_dlat_sg_x2": ("N1", "N2"),
    "lu_dlatn_sg_x1": ("N1", "N3"), "lu_dlatr_sg_x1": ("N1", "N2"),
}


def _g(t, inst, pins, group, sizes):
    return (t, inst, dict(pins), dict(sizes[group]))


def _per_gate(gates):
    """Size groups of one gate each (the NOR-style cells: their skew is sized gate by gate)."""
    return {g[1]: [g[1]] for g in gates}


def _dff_sg(name, s, order="ck2"):
    """CS²FF.  order "thesis": N4 = NOR(Q, CLK), the slave's feedback gate reset by the raw clock
    (Q glitches on every rising edge that keeps a 0: reports/glitch_study.md).  order "ck2":
    N4 = NOR(Q, CK2), reset one inverter later, after CKB has made MFB valid; the falling edge,
    where CKB now forces MFB before CK2 releases N4, is kept still by the gate skews (see the
    module docstring).  CLK then drives I1 alone."""
    n4 = {"thesis": "CLK", "ck2": "CK2"}[order]
    gates = [
        _g("inv", "I1", {"A": "CLK", "Y": "CKB"}, "I1", s),
        _g("inv", "I2", {"A": "CKB", "Y": "CK2"}, "I2", s),
        _g("nor2", "N1", {"A": "D", "B": "CK2", "Y": "DB"}, "N1", s),
        _g("nor2", "N2", {"A": "DB", "B": "MFB", "Y": "QM"}, "N2", s),
        _g("nor2", "N3", {"A": "QM", "B": "CKB", "Y": "MFB"}, "N3", s),
        _g("nor2", "N4", {"A": "Q", "B": n4, "Y": "SB"}, "N4", s),
        _g("nor2", "N5", {"A": "MFB", "B": "SB", "Y": "Q"}, "N5", s),
    ]
    return Design(name, "dff_pos", {"D": "input", "CLK": "input", "Q": "output"},
                  {"ff": ("IQ", "IQN"), "next_state": "D", "clocked_on": "CLK", "Q": "IQ"},
                  gates, _per_gate(gates),
                  f"CS2FF (thesis ch. 4.3): 5 NOR2 + 2 INV, rising edge, gate order {order}")


def _dff_sgb(name, s):
    """CS²FF with a slow-clock-safe slave and a buffered Q (26 + 4 = 30 T).

    N4 = AOI21(A1=CK2, A2=CLK, B1=QI): the slave's feedback is reset only while CLK AND CK2 are
    high, i.e. it opens after CKB has made N3 (MFB) valid and closes as soon as CLK falls, before
    CKB resets N3.  In the thesis cell N4 = NOR(Q, CLK) opens on raw CLK while MFB is still
    forced to 0, so a stored 0 glitches to 1 on every rising edge; how long depends on the gap
    between the thresholds of N4 and the clock inverter, i.e. on the clock slew (reports/clock_slew.md).
    QI (the slave node) drives only N4 and the buffer I3 -> I4 -> Q.
    """
    gates = [   # order = placement order (I3 first, N5 beside N4: the only order tried that routes)
        _g("inv", "I3", {"A": "QI", "Y": "QB"}, "buf1", s),
        _g("inv", "I1", {"A": "CLK", "Y": "CKB"}, "clk", s),
        _g("inv", "I2", {"A": "CKB", "Y": "CK2"}, "clk", s),
        _g("nor2", "N1", {"A": "D", "B": "CK2", "Y": "DB"}, "in", s),
        _g("nor2", "N2", {"A": "DB", "B": "MFB", "Y": "QM"}, "master", s),
        _g("nor2", "N3", {"A": "QM", "B": "CKB", "Y": "MFB"}, "master", s),
        _g("nor2", "N5", {"A": "MFB", "B": "SB", "Y": "QI"}, "slave", s),
        _g("aoi21", "N4", {"A1": "CK2", "A2": "CLK", "B1": "QI", "Y": "SB"}, "slave_fb", s),
        _g("inv", "I4", {"A": "QB", "Y": "Q"}, "buf2", s),
    ]
    return Design(name, "dff_pos", {"D": "input", "CLK": "input", "Q": "output"},
                  {"ff": ("IQ", "IQN"), "next_state": "D", "clocked_on": "CLK", "Q": "IQ"},
                  gates, {"clk": ["I1", "I2"], "in": ["N1"], "master": ["N2", "N3"],
                          "slave_fb": ["N4"], "slave": ["N5"], "buf1": ["I3"], "buf2": ["I4"]},
                  "CS2FF with AOI21 slave feedback (slow-clock safe) and buffered Q, rising edge")


def _gate_fb(s, order):
    """The feedback NOR's clock: the raw GATE (order "thesis"), or G2 = INV(GB), one inverter
    after GB (order "g2": GATE then drives I1 alone; the opening edge is ordered by delay, the
    closing edge by the gate skews, as lu_dff_sg_x1's slave)."""
    if order == "g2":
        return [_g("inv", "I2", {"A": "GB", "Y": "G2"}, "I2", s)], "G2"
    return [], "GATE"


def _dlat_sg(name, s, order="thesis"):
    extra, fb = _gate_fb(s, order)
    gates = [
        _g("inv", "I1", {"A": "GATE", "Y": "GB"}, "I1", s), *extra,
        _g("nor2", "N1", {"A": "D", "B": "GB", "Y": "DB"}, "N1", s),
        _g("nor2", "N2", {"A": "DB", "B": "F", "Y": "Q"}, "N2", s),
        _g("nor2", "N3", {"A": "Q", "B": fb, "Y": "F"}, "N3", s),
    ]
    return Design(name, "latch_high", {"D": "input", "GATE": "input", "Q": "output"},
                  {"latch": ("IQ", "IQN"), "data_in": "D", "enable": "GATE", "Q": "IQ"},
                  gates, _per_gate(gates), "NOR static latch, transparent while GATE=1")


def _dlatn_sg(name, s, order="raw"):
    """order "thesis": the CS²FF master (G = INV(GATE_N), GN2 = INV(G), N1 = NOR(D, GN2)), 16 T;
    N1 released two inverters after GATE_N falls, F reset after one: Q = NOR(0, 0) glitches as
    the latch opens on D = Q = 0.  order "raw": N1 = NOR(D, GATE_N), 14 T, released first; the
    closing edge (N1 reset before F is released) is kept still by the gate skews, as in
    lu_dlat_sg (the same latch with the clock inverted)."""
    if order == "thesis":
        gates = [_g("inv", "I1", {"A": "GATE_N", "Y": "G"}, "I1", s),
                 _g("inv", "I2", {"A": "G", "Y": "GN2"}, "I2", s),
                 _g("nor2", "N1", {"A": "D", "B": "GN2", "Y": "DB"}, "N1", s)]
    else:
        gates = [_g("inv", "I1", {"A": "GATE_N", "Y": "G"}, "I1", s),
                 _g("nor2", "N1", {"A": "D", "B": "GATE_N", "Y": "DB"}, "N1", s)]
    gates += [_g("nor2", "N2", {"A": "DB", "B": "F", "Y": "Q"}, "N2", s),
              _g("nor2", "N3", {"A": "Q", "B": "G", "Y": "F"}, "N3", s)]
    return Design(name, "latch_low", {"D": "input", "GATE_N": "input", "Q": "output"},
                  {"latch": ("IQ", "IQN"), "data_in": "D", "enable": "!GATE_N", "Q": "IQ"},
                  gates, _per_gate(gates),
                  f"NOR static latch, transparent while GATE_N=0, gate order {order}")


def _dlatr_sg(name, s, order="thesis"):
    extra, fb = _gate_fb(s, order)
    gates = [
        _g("inv", "I1", {"A": "GATE", "Y": "GB"}, "I1", s), *extra,
        _g("oai21", "N1", {"A1": "D", "A2": "GB", "B1": "RESET_B", "Y": "DB"}, "N1", s),
        _g("nor2", "N2", {"A": "DB", "B": "F", "Y": "Q"}, "N2", s),
        _g("nor2", "N3", {"A": "Q", "B": fb, "Y": "F"}, "N3", s),
    ]
    return Design(name, "latch_high",
                  {"D": "input", "GATE": "input", "RESET_B": "input", "Q": "output"},
                  {"latch": ("IQ", "IQN"), "data_in": "D", "enable": "GATE",
                   "clear": "!RESET_B", "Q": "IQ"},
                  gates, _per_gate(gates),
                  "NOR static latch with active-low reset, transparent while GATE=1")


def _dlat_tg(name, s):
    gates = [
        _g("inv", "I1", {"A": "GATE", "Y": "GB"}, "clk", s),
        _g("tgate", "T1", {"A": "D", "Y": "N1", "CLK": "GATE", "CLKB": "GB"}, "tg", s),
        _g("inv", "I2", {"A": "N1", "Y": "M"}, "inv", s),
        _g("cinv", "C1", {"A": "M", "CLK": "GB", "CLKB": "GATE", "Y": "N1"}, "fb", s),
        _g("inv", "I3", {"A": "M", "Y": "Q"}, "out", s),
    ]
    return Design(name, "latch_high", {"D": "input", "GATE": "input", "Q": "output"},
                  {"latch": ("IQ", "IQN"), "data_in": "D", "enable": "GATE", "Q": "IQ"},
                  gates, {"clk": ["I1"], "tg": ["T1"], "inv": ["I2"], "fb": ["C1"], "out": ["I3"]},
                  "transmission-gate latch (reference)")


def _dff_tg(name, s):
    gates = [
        _g("inv", "I1", {"A": "CLK", "Y": "CKB"}, "clk", s),
        _g("inv", "I2", {"A": "CKB", "Y": "CK2"}, "clk", s),
        _g("tgate", "T1", {"A": "D", "Y": "M1", "CLK": "CKB", "CLKB": "CK2"}, "tg", s),
        _g("inv", "I3", {"A": "M1", "Y": "M2"}, "inv", s),
        _g("cinv", "C1", {"A": "M2", "CLK": "CK2", "CLKB": "CKB", "Y": "M1"}, "fb", s),
        _g("tgate", "T2", {"A": "M2", "Y": "S1", "CLK": "CK2", "CLKB": "CKB"}, "tg", s),
        _g("inv", "I4", {"A": "S1", "Y": "S2"}, "inv", s),
        _g("cinv", "C2", {"A": "S2", "CLK": "CKB", "CLKB": "CK2", "Y": "S1"}, "fb", s),
        _g("inv", "I5", {"A": "S1", "Y": "Q"}, "out", s),
    ]
    return Design(name, "dff_pos", {"D": "input", "CLK": "input", "Q": "output"},
                  {"ff": ("IQ", "IQN"), "next_state": "D", "clocked_on": "CLK", "Q": "IQ"},
                  gates, {"clk": ["I1", "I2"], "tg": ["T1", "T2"], "inv": ["I3", "I4"],
                          "fb": ["C1", "C2"], "out": ["I5"]},
                  "transmission-gate master-slave flip-flop (reference)")


_BUILDERS = {
    "lu_dff_sg_x1": _dff_sg, "lu_dff_sgb_x1": _dff_sgb, "lu_dff_tg_x1": _dff_tg,
    "lu_dlat_sg_x1": _dlat_sg, "lu_dlat_sg_x2": _dlat_sg, "lu_dlatn_sg_x1": _dlatn_sg,
    "lu_dlatr_sg_x1": _dlatr_sg, "lu_dlat_tg_x1": _dlat_tg,
}
NAMES = tuple(_BUILDERS)

# The flip-flop synthesis maps registers to, and the sequential cells synthesis must not use,
# each with its reason (written into the Liberty as a comment beside `dont_use : true`).
MAPPED_FF = "lu_dff_sg_x1"
DONT_USE = {
    "lu_dff_tg_x1": "transmission-gate reference design, kept for comparison only",
    "lu_dlat_tg_x1": "transmission-gate reference design, kept for comparison only",
}
# The latches held to the targets against sg13g2_dlhq_1 (every latch not dont_use)
LATCHES = tuple(n for n in NAMES if n.startswith("lu_dlat") and n not in DONT_USE)


ORDERS_OF = {"lu_dff_sg_x1": ("thesis", "ck2"), "lu_dlat_sg_x1": ("thesis", "g2"),
             "lu_dlat_sg_x2": ("thesis", "g2"), "lu_dlatn_sg_x1": ("thesis", "raw"),
             "lu_dlatr_sg_x1": ("thesis", "g2")}
ORDERED = tuple(ORDERS_OF)


def _build(name: str, s, order: str) -> Design:
    """The builder of ``name`` on sizes ``s`` (the NOR-style cells in gate order ``order``)."""
    return _BUILDERS[name](name, s, order) if name in ORDERED else _BUILDERS[name](name, s)


def design(name: str, sizes: dict | None = None, order: str | None = None) -> Design:
    """The design ``name`` with the chosen sizes, or with group sizes ``sizes`` (group -> sz);
    ``order`` (NOR-style cells only) picks a gate order other than the chosen one."""
    s = copy.deepcopy(SIZES[name])
    s.update(sizes or {})
    if order is not None and name not in ORDERED:
        raise ValueError(f"{name}: order={order!r}: only {', '.join(ORDERED)} have gate orders")
    order = order or ORDER.get(name, "thesis")
    if name in ORDERED and order not in ORDERS_OF[name]:
        raise ValueError(f"{name}: order={order!r}: one of {', '.join(ORDERS_OF[name])}")
    try:
        d = _build(name, s, order)
    except KeyError as e:
        raise ValueError(f"{name}: sizes: gate group {e.args[0]!r} has no size (order "
                         f"{order!r}): give it in `sizes`") from None
    unknown = sorted(set(sizes or {}) - set(d.groups))
    if unknown:
        raise ValueError(f"{name}: sizes: no group {unknown[0]!r} (groups: {', '.join(d.groups)})")
    if not sizes and order == ORDER.get(name, "thesis"):
        d.swapped = LAYOUT_SWAPS.get(name, ())   # the design as laid out
    check_sizes(d)
    return d


def skew_ordered(name: str) -> bool:
    """True when one clock edge of ``name`` is kept still by the switching thresholds of its gates
    (orders "ck2" and "g2"), not by gate delay: a logic-level model of its gates with arbitrary
    delays races there, as the transmission-gate references do; such cells are checked against
    their extracted netlists (tests/test_views_verilog_spice.py, tests/test_seq_glitch.py)."""
    return ORDER.get(name) in ("ck2", "g2")


def groups(name: str, order: str | None = None) -> tuple:
    """The size groups of ``name`` in gate order ``order`` (the gates it instantiates)."""
    from collections import defaultdict
    any_size = defaultdict(lambda: sz(300, 300))
    return tuple(_build(name, any_size, order or ORDER.get(name, "thesis")).groups)


def thesis(name: str) -> Design:
    """``name`` as it was before issue 14 (thesis gate order and sizes), named ``<name>_thesis``:
    not laid out; the glitch study's starting point and the glitch bench's known-glitching reference."""
    d = _BUILDERS[name](f"{name}_thesis", copy.deepcopy(THESIS_SIZES[name]), "thesis")
    check_sizes(d)
    return d


def check_sizes(d: Design) -> None:
    insts = {g[1]: g[0] for g in d.gates}
    for inst in d.swapped:
        if insts.get(inst) not in SYMMETRIC_INPUTS:
            raise ValueError(f"{d.name}: swapped: {inst!r} is not a gate with symmetric inputs "
                             f"({', '.join(SYMMETRIC_INPUTS)})")
    for t, inst, pins, s in d.gates:
        if set(pins) != set(GATE_PINS[t]):
            raise ValueError(f"{d.name}/{inst}: pins {sorted(pins)} != {GATE_PINS[t]}")
        if int(s.get("fingers", 1)) < 1 or (t != "inv" and int(s.get("fingers", 1)) != 1):
            raise ValueError(f"{d.name}/{inst}: fingers={s['fingers']} (an inverter's, at least 1)")
        if s["l"] != L_NM:
            raise ValueError(f"{d.name}/{inst}: l={s['l']} (must be {L_NM})")
        for k, rng in (("wn", WN_RANGE[t]), ("wp", WP_RANGE[t])):
            v = s[k]
            if not (rng[0] <= v <= rng[1]) or v % 10:
                raise ValueError(f"{d.name}/{inst}: {k}={v} outside {rng} or off the 10 nm grid")


def _devices(t, inst, p, s):
    """(name, d, g, s, b, type, w) of one gate, series stacks as documented in the brief.
    ``fingers`` (inverters only): that many parallel devices of wn/wp each, as drawn (kpex's LVS
    step pairs fingers one by one; the kit deck combines them on both sides)."""
    f = int(s.get("fingers", 1))
    if f != 1 and t != "inv":
        raise ValueError(f"{inst}: fingers={f}: only an inverter is drawn in fingers")
    wn, wp = s["wn"], s["wp"]
    x = f"{inst}_x"
    N, P = "n", "p"
    if t == "inv":
        if f > 1:
            return [dev for k in range(1, f + 1) for dev in
                    (("N" + str(k), p["Y"], p["A"], "VSS", N, wn), ("P" + str(k), p["Y"], p["A"], "VDD", P, wp))]
        return [("N", p["Y"], p["A"], "VSS", N, wn), ("P", p["Y"], p["A"], "VDD", P, wp)]
    if t == "nand2":  # NMOS VSS-B-x-A-Y
        return [("N1", x, p["B"], "VSS", N, wn), ("N2", p["Y"], p["A"], x, N, wn),
                ("P1", p["Y"], p["A"], "VDD", P, wp), ("P2", p["Y"], p["B"], "VDD", P, wp)]
    if t == "nor2":  # PMOS VDD-A-x-B-Y
        return [("P1", x, p["A"], "VDD", P, wp), ("P2", p["Y"], p["B"], x, P, wp),
                ("N1", p["Y"], p["A"], "VSS", N, wn), ("N2", p["Y"], p["B"], "VSS", N, wn)]
    if t in ("aoi21", "oai21"):
        # aoi21: NMOS VSS-A2-x-A1-Y || B1;  PMOS VDD-(A1||A2)-x-B1-Y.  oai21: the dual.
        ser, par = (N, P) if t == "aoi21" else (P, N)
        rs, rp = ("VSS", "VDD") if t == "aoi21" else ("VDD", "VSS")
        ws, wq = (wn, wp) if t == "aoi21" else (wp, wn)
        xs, xp = f"{inst}_xs", f"{inst}_xp"
        return [("S1", xs, p["A2"], rs, ser, ws), ("S2", p["Y"], p["A1"], xs, ser, ws),
                ("S3", p["Y"], p["B1"], rs, ser, ws),
                ("Q1", xp, p["A1"], rp, par, wq), ("Q2", xp, p["A2"], rp, par, wq),
                ("Q3", p["Y"], p["B1"], xp, par, wq)]
    if t == "cinv":  # NMOS VSS-A-xn-CLK-Y, PMOS VDD-A-xp-CLKB-Y
        return [("N1", f"{inst}_xn", p["A"], "VSS", N, wn), ("N2", p["Y"], p["CLK"], f"{inst}_xn", N, wn),
                ("P1", f"{inst}_xp", p["A"], "VDD", P, wp), ("P2", p["Y"], p["CLKB"], f"{inst}_xp", P, wp)]
    if t == "tgate":
        return [("N", p["Y"], p["CLK"], p["A"], N, wn), ("P", p["Y"], p["CLKB"], p["A"], P, wp)]
    raise ValueError(t)


def _stack_pins(d: Design, t: str, inst: str, p: dict) -> dict:
    if inst not in d.swapped:
        return p
    a, b = SYMMETRIC_INPUTS[t]
    return {**p, a: p[b], b: p[a]}


def devices(d: Design) -> list[tuple]:
    """The transistors of ``d``, gate by gate in the order given, the series stacks in the
    layout's order (``d.swapped``): (name, drain, gate, source, bulk, model, w nm, l nm)."""
    out = []
    for t, inst, p, s in d.gates:
        for nm, dr, g, so, typ, w in _devices(t, inst, _stack_pins(d, t, inst, p), s):
            b = "VSS" if typ == "n" else "VDD"
            out.append((f"{typ.upper()}{inst}_{nm}", dr, g, so, b,
                        f"sg13_lv_{'nmos' if typ == 'n' else 'pmos'}", w, s["l"]))
    return out


def spice_netlist(d: Design, mdev: bool = False) -> str:
    """Flat subckt ``d.name`` with pins (ports in order..., VDD, VSS).

    ``mdev=False``: X-calls to the kit's sg13_lv_nmos/pmos subckts (for ngspice);
    ``mdev=True``: M-devices (CDL reference style).
    """
    pins = list(d.ports) + ["VDD", "VSS"]
    out = [f".SUBCKT {d.name} " + " ".join(pins)]
    for nm, dr, g, so, b, model, w, l in devices(d):
        out.append(f"{'M' if mdev else 'X'}{nm} {dr} {g} {so} {b} {model} w={w}n l={l}n")
    out.append(".ENDS")
    return "\n".join(out) + "\n"


def transistor_count(netlist: str) -> int:
    return sum(1 for ln in netlist.splitlines() if re.match(r"^[XM][NP]", ln))


def nets(d: Design) -> list:
    """All nets of the flat netlist (ports, internal, stack nodes), excluding supplies."""
    s = set()
    for t, inst, p, sz_ in d.gates:
        for _, dr, g, so, _, _ in _devices(t, inst, p, sz_):
            s.update((dr, g, so))
    return sorted(s - {"VDD", "VSS"})


DESIGNS = {n: design(n) for n in NAMES}
