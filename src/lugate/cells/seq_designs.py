"""Gate-level designs and transistor sizes of lugate's sequential cells (schematic level).

Each design is data: a list of gate instances ``(gate_type, instance_name, {pin: net}, sizes)``
built from lugate's primitives (inv, nand2, nor2, aoi21, oai21, cinv, tgate), the cell's ports
with directions, and its function in Liberty terms.  :func:`spice_netlist` turns a design into a
flat transistor-level subckt (X-calls to sg13_lv_nmos / sg13_lv_pmos for ngspice, or M-devices
for a CDL reference), gate by gate in the order given.

CS²FF (thesis 000_6f62fb4249cc8058, ch. 4.3, fig. 4.8, read from the text; the figure itself is
not in the text copy)
----------------------------------------------------------------------------------------------
    CKB = INV(CK);  CK2 = INV(CKB)          (the "two inverters": CK -> CKB -> CK2)
    DB  = NOR1(D,  CK2)                    input gate, reset while CK2 = 1
    QM  = NOR2(DB, MFB)                    master latch, with
    MFB = NOR3(QM, CKB)                    NOR3 reset while CKB = 1 -- shared with the slave
    SB  = NOR4(Q,  CK)                     slave latch, NOR4 reset while CK = 1
    Q   = NOR5(MFB, SB)
5 NOR2 (4 T each) + 2 INV (2 T each) = 24 T.  NOR3 is the "shared circuit": it is the master's
feedback gate and at the same time the slave's input gate.  It samples on the RISING edge of CK
(master transparent while CK = 0, slave while CK = 1), as the thesis says; no change is needed.
There is no valid Q_N (SB is !Q only while CK = 0), so the cell has Q only; Q is the slave's
storage node itself (unbuffered), as in the thesis.

The NOR latches are the CS²FF's master/slave latch taken alone (input NOR reset by the inverted
gate, feedback NOR reset by the true gate).  The clocks must be ordered so that the feedback NOR
is released before the input NOR is reset when the latch closes:

* lu_dlat_sg  (transparent while GATE = 1): GB = INV(GATE); N1 = NOR(D, GB); Q = NOR(N1, F);
  F = NOR(Q, GATE).  14 T.  On closing, GATE releases F one inverter before GB resets N1.
* lu_dlatn_sg (transparent while GATE_N = 0): the CS²FF master: G = INV(GATE_N);
  GN2 = INV(G); N1 = NOR(D, GN2); Q = NOR(N1, F); F = NOR(Q, G).  16 T.  (With N1 reset directly by
  GATE_N the closing order is wrong: N1 = F = 0 for one inverter delay and a stored 0 flips.)
* lu_dlatr_sg (lu_dlat_sg with active-low RESET_B): the input NOR becomes
  N1 = OAI21(A1=D, A2=GB, B1=RESET_B) = !D&GATE | !RESET_B, which forces Q = 0 while RESET_B = 0
  (and F = NOR(0, GATE) keeps it when GATE = 0).  16 T.
* Known property of the family (measured, see reports/seq_sizing.md): when the latch opens
  (CK/GATE rises) with D = Q = 0, the feedback NOR is reset one inverter delay before the input
  NOR becomes valid, so Q = NOR(0, 0) pulls up briefly (a glitch on Q, not a state error).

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

Status: lu_dff_sg_x1's sizes come from one coarse pass (``--quick``) of this procedure; the other
designs are still at their starting sizes (not swept).  The slow Vmin bench (200 ns, 2 ns ramps)
fails even the kit dfrbp_1 at some supplies of 0.9-1.2 V, so the Vmin figures and the V_lo
constraint are provisional until that bench is understood (reports/seq_sizing.md).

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

    @property
    def transistors(self) -> int:
        return sum(TRANSISTORS[g[0]] for g in self.gates)


# ---- chosen sizes (nm).  Written by hand from the sizing sweep (reports/seq_sizing.md). -------

SIZES = {
    "lu_dff_sg_x1": {"clk": sz(500, 740), "in": sz(500, 1000), "master": sz(400, 800),
                     "slave": sz(940, 760)},
    # lu_dff_sg_x1 with the slave's feedback gate AOI21(CLK & CK2, Q) and a two-inverter Q buffer
    # (slow-clock study, reports/clock_slew.md; pre-layout candidates in reports/seq_sizing.md)
    "lu_dff_sgb_x1": {"clk": sz(500, 740), "in": sz(500, 1000), "master": sz(400, 800),
                      "slave_fb": sz(690, 760), "slave": sz(940, 760), "buf1": sz(400, 600),
                      "buf2": sz(740, 1120)},
    "lu_dlat_sg_x1": {"clk": sz(400, 600), "in": sz(500, 1000), "store": sz(600, 1220)},
    "lu_dlat_sg_x2": {"clk": sz(500, 740), "in": sz(600, 1220), "store": sz(940, 1220)},
    "lu_dlatn_sg_x1": {"clk": sz(400, 600), "in": sz(500, 1000), "store": sz(600, 1220)},
    "lu_dlatr_sg_x1": {"clk": sz(400, 600), "in": sz(690, 1000), "store": sz(600, 1220)},
    "lu_dlat_tg_x1": {"clk": sz(400, 600), "tg": sz(420, 420), "inv": sz(500, 740),
                      "fb": sz(300, 300), "out": sz(680, 960)},
    "lu_dff_tg_x1": {"clk": sz(500, 740), "tg": sz(420, 420), "inv": sz(500, 740),
                     "fb": sz(300, 300), "out": sz(680, 960)},
}


def _g(t, inst, pins, group, sizes):
    return (t, inst, dict(pins), dict(sizes[group]))


def _dff_sg(name, s):
    gates = [
        _g("inv", "I1", {"A": "CLK", "Y": "CKB"}, "clk", s),
        _g("inv", "I2", {"A": "CKB", "Y": "CK2"}, "clk", s),
        _g("nor2", "N1", {"A": "D", "B": "CK2", "Y": "DB"}, "in", s),
        _g("nor2", "N2", {"A": "DB", "B": "MFB", "Y": "QM"}, "master", s),
        _g("nor2", "N3", {"A": "QM", "B": "CKB", "Y": "MFB"}, "master", s),
        _g("nor2", "N4", {"A": "Q", "B": "CLK", "Y": "SB"}, "slave", s),
        _g("nor2", "N5", {"A": "MFB", "B": "SB", "Y": "Q"}, "slave", s),
    ]
    return Design(name, "dff_pos", {"D": "input", "CLK": "input", "Q": "output"},
                  {"ff": ("IQ", "IQN"), "next_state": "D", "clocked_on": "CLK", "Q": "IQ"},
                  gates, {"clk": ["I1", "I2"], "in": ["N1"], "master": ["N2", "N3"],
                          "slave": ["N4", "N5"]},
                  "CS2FF (thesis ch. 4.3): 5 NOR2 + 2 INV, rising edge")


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


def _dlat_sg(name, s):
    gates = [
        _g("inv", "I1", {"A": "GATE", "Y": "GB"}, "clk", s),
        _g("nor2", "N1", {"A": "D", "B": "GB", "Y": "DB"}, "in", s),
        _g("nor2", "N2", {"A": "DB", "B": "F", "Y": "Q"}, "store", s),
        _g("nor2", "N3", {"A": "Q", "B": "GATE", "Y": "F"}, "store", s),
    ]
    return Design(name, "latch_high", {"D": "input", "GATE": "input", "Q": "output"},
                  {"latch": ("IQ", "IQN"), "data_in": "D", "enable": "GATE", "Q": "IQ"},
                  gates, {"clk": ["I1"], "in": ["N1"], "store": ["N2", "N3"]},
                  "NOR static latch, transparent while GATE=1")


def _dlatn_sg(name, s):
    gates = [
        _g("inv", "I1", {"A": "GATE_N", "Y": "G"}, "clk", s),
        _g("inv", "I2", {"A": "G", "Y": "GN2"}, "clk", s),
        _g("nor2", "N1", {"A": "D", "B": "GN2", "Y": "DB"}, "in", s),
        _g("nor2", "N2", {"A": "DB", "B": "F", "Y": "Q"}, "store", s),
        _g("nor2", "N3", {"A": "Q", "B": "G", "Y": "F"}, "store", s),
    ]
    return Design(name, "latch_low", {"D": "input", "GATE_N": "input", "Q": "output"},
                  {"latch": ("IQ", "IQN"), "data_in": "D", "enable": "!GATE_N", "Q": "IQ"},
                  gates, {"clk": ["I1", "I2"], "in": ["N1"], "store": ["N2", "N3"]},
                  "NOR static latch, transparent while GATE_N=0 (the CS2FF master)")


def _dlatr_sg(name, s):
    gates = [
        _g("inv", "I1", {"A": "GATE", "Y": "GB"}, "clk", s),
        _g("oai21", "N1", {"A1": "D", "A2": "GB", "B1": "RESET_B", "Y": "DB"}, "in", s),
        _g("nor2", "N2", {"A": "DB", "B": "F", "Y": "Q"}, "store", s),
        _g("nor2", "N3", {"A": "Q", "B": "GATE", "Y": "F"}, "store", s),
    ]
    return Design(name, "latch_high",
                  {"D": "input", "GATE": "input", "RESET_B": "input", "Q": "output"},
                  {"latch": ("IQ", "IQN"), "data_in": "D", "enable": "GATE",
                   "clear": "!RESET_B", "Q": "IQ"},
                  gates, {"clk": ["I1"], "in": ["N1"], "store": ["N2", "N3"]},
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


def design(name: str, sizes: dict | None = None) -> Design:
    """The design ``name`` with the chosen sizes, or with group sizes ``sizes`` (group -> sz)."""
    s = copy.deepcopy(SIZES[name])
    if sizes:
        s.update(sizes)
    d = _BUILDERS[name](name, s)
    check_sizes(d)
    return d




def check_sizes(d: Design) -> None:
    for t, inst, pins, s in d.gates:
        if set(pins) != set(GATE_PINS[t]):
            raise ValueError(f"{d.name}/{inst}: pins {sorted(pins)} != {GATE_PINS[t]}")
        if s["l"] != L_NM:
            raise ValueError(f"{d.name}/{inst}: l={s['l']} (must be {L_NM})")
        for k, rng in (("wn", WN_RANGE[t]), ("wp", WP_RANGE[t])):
            v = s[k]
            if not (rng[0] <= v <= rng[1]) or v % 10:
                raise ValueError(f"{d.name}/{inst}: {k}={v} outside {rng} or off the 10 nm grid")


def _devices(t, inst, p, s):
    """(name, d, g, s, b, type, w) of one gate, series stacks as documented in the brief."""
    wn, wp = s["wn"], s["wp"]
    x = f"{inst}_x"
    N, P = "n", "p"
    if t == "inv":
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


def spice_netlist(d: Design, mdev: bool = False) -> str:
    """Flat subckt ``d.name`` with pins (ports in order..., VDD, VSS).

    ``mdev=False``: X-calls to the kit's sg13_lv_nmos/pmos subckts (for ngspice);
    ``mdev=True``: M-devices (CDL reference style).
    """
    pins = list(d.ports) + ["VDD", "VSS"]
    out = [f".SUBCKT {d.name} " + " ".join(pins)]
    for t, inst, p, s in d.gates:
        for k, (nm, dr, g, so, typ, w) in enumerate(_devices(t, inst, p, s)):
            b = "VSS" if typ == "n" else "VDD"
            model = f"sg13_lv_{'nmos' if typ == 'n' else 'pmos'}"
            pre = ("M" if mdev else "X") + typ.upper()
            out.append(f"{pre}{inst}_{nm} {dr} {g} {so} {b} {model} w={w}n l={s['l']}n")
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
