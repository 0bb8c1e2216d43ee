"""The primitive cells: their ports, functions, default sizes and column plans.

One spec per cell family is the only place its ports, function and transistor sizes are written;
the PCell, the reference netlist and the views all read it. Sizes are µm text at the interface
("0.74u", "740n"), integer dbu inside.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..errors import ParamError
from ..geom.plan import Diff, Gate, Plan
from ..geom.units import parse_length


@dataclass(frozen=True)
class Spec:
    name: str            # PCell name in the lugate library
    doc: str
    ports: dict          # name -> direction (signal ports only; VDD/VSS are added)
    function: dict       # output -> boolean expression (Liberty syntax), or '' for non-logic
    defaults: dict       # parameter -> default value
    kit_peer: str = ""   # nearest kit cell, for the area report
    drives: dict = field(default_factory=dict)  # fixed cell name -> parameter overrides


def _len(params: dict, key: str) -> int:
    return parse_length(key, params[key])


def _count(params: dict, key: str, lo: int = 1) -> int:
    v = params[key]
    if isinstance(v, bool) or not isinstance(v, int):
        try:
            v = int(str(v).strip())
        except ValueError:
            raise ParamError(key, "format", f"expected a whole number, got {params[key]!r}") from None
    if v < lo:
        raise ParamError(key, "count", f"must be at least {lo}, got {v}")
    return v


def _sizes(params):
    return _len(params, "wn"), _len(params, "wp"), _len(params, "l")


# ---- complementary gates -------------------------------------------------------------------

def plan_inv(p: dict) -> Plan:
    wn, wp, l = _sizes(p)
    f = _count(p, "fingers")
    cols: list = [Diff("VSS", "VDD")]
    for k in range(f):
        cols += [Gate("A", "A", "L"), Diff("Y", "Y") if k % 2 == 0 else Diff("VSS", "VDD")]
    return Plan(p.get("cell", "lu_inv"), cols, wn, wp, l, {"A": "input", "Y": "output"})


def plan_nand2(p: dict) -> Plan:
    wn, wp, l = _sizes(p)
    cols = [Diff("VSS", "VDD"), Gate("B", "B", "L"), Diff(None, "Y"), Gate("A", "A", "R"), Diff("Y", "VDD")]
    return Plan(p.get("cell", "lu_nand2"), cols, wn, wp, l, {"A": "input", "B": "input", "Y": "output"},
                cross={"Y": 2})


def plan_nor2(p: dict) -> Plan:
    wn, wp, l = _sizes(p)
    cols = [Diff("VSS", "VDD"), Gate("A", "A", "L"), Diff("Y", None), Gate("B", "B", "R"), Diff("VSS", "Y")]
    return Plan(p.get("cell", "lu_nor2"), cols, wn, wp, l, {"A": "input", "B": "input", "Y": "output"},
                cross={"Y": 2})


def plan_aoi21(p: dict) -> Plan:
    """Y = !((A1 & A2) | B1)."""
    wn, wp, l = _sizes(p)
    cols = [Diff("VSS", "n1"), Gate("A2", "A2", "L"), Diff(None, "VDD"), Gate("A1", "A1", "L"),
            Diff("Y", "n1"), Gate("B1", "B1", "L"), Diff("VSS", "Y")]
    return Plan(p.get("cell", "lu_aoi21"), cols, wn, wp, l,
                {"A1": "input", "A2": "input", "B1": "input", "Y": "output"}, cross={"Y": 6})


def plan_oai21(p: dict) -> Plan:
    """Y = !((A1 | A2) & B1)."""
    wn, wp, l = _sizes(p)
    cols = [Diff("n1", "VDD"), Gate("A2", "A2", "L"), Diff("VSS", None), Gate("A1", "A1", "L"),
            Diff("n1", "Y"), Gate("B1", "B1", "L"), Diff("Y", "VDD")]
    return Plan(p.get("cell", "lu_oai21"), cols, wn, wp, l,
                {"A1": "input", "A2": "input", "B1": "input", "Y": "output"}, cross={"Y": 6})


def plan_cinv(p: dict) -> Plan:
    """Clocked (C2MOS) inverter: Y = !A while CLK = 1 and CLKB = 0, high impedance otherwise."""
    wn, wp, l = _sizes(p)
    cols = [Diff("VSS", "VDD"), Gate("A", "A", "L"), Diff(None, None), Gate("CLK", "CLKB", "L", "L"),
            Diff("Y", "Y")]
    return Plan(p.get("cell", "lu_cinv"), cols, wn, wp, l,
                {"A": "input", "CLK": "input", "CLKB": "input", "Y": "output"})


def plan_tgate(p: dict) -> Plan:
    """Transmission gate between A and Y: on while CLK = 1 and CLKB = 0."""
    wn, wp, l = _sizes(p)
    cols = [Diff("A", "A"), Gate("CLK", "CLKB", "L", "L"), Diff("Y", "Y")]
    return Plan(p.get("cell", "lu_tgate"), cols, wn, wp, l,
                {"A": "inout", "Y": "inout", "CLK": "input", "CLKB": "input"})


# ---- MOS stack -------------------------------------------------------------------------------

def stack_params(p: dict) -> tuple[str, str, int, int, int, int]:
    """A MOS stack's parameters, checked: (type, connection, n, fingers, w dbu, l dbu)."""
    kind = str(p["type"]).lower()
    if kind not in ("nmos", "pmos"):
        raise ParamError("type", "device", f"must be 'nmos' or 'pmos', got {p['type']!r}")
    conn = str(p["connection"]).lower()
    if conn not in ("series", "parallel"):
        raise ParamError("connection", "topology", f"must be 'series' or 'parallel', got {p['connection']!r}")
    return kind, conn, _count(p, "n"), _count(p, "fingers"), _len(p, "w"), _len(p, "l")


def plan_mos_stack(p: dict) -> Plan:
    """n devices of one type, in series or in parallel, each folded into `fingers` fingers,
    between the type's rail (source) and D. Gates G1..Gn (G when n = 1)."""
    kind, conn, n, f, w, l = stack_params(p)
    rail = "VSS" if kind == "nmos" else "VDD"
    gname = (lambda k: "G") if n == 1 else (lambda k: f"G{k + 1}")

    def dcol(net):
        return Diff(net, None) if kind == "nmos" else Diff(None, net)

    def gcol(net):
        return Gate(net, None) if kind == "nmos" else Gate(None, net)

    cols: list = [dcol(rail)]
    if conn == "parallel":
        k = 0
        for dev in range(n):
            for _ in range(f):
                k += 1
                cols += [gcol(gname(dev)), dcol("D" if k % 2 else rail)]
    else:
        for c in range(f):
            order = range(n) if c % 2 == 0 else range(n - 1, -1, -1)
            for j, dev in enumerate(order):
                last = j == n - 1
                cols += [gcol(gname(dev)), dcol(("D" if c % 2 == 0 else rail) if last else None)]
    ports = {gname(k): "input" for k in range(n)}
    ports["D"] = "inout"
    wn, wp = (w, 0) if kind == "nmos" else (0, w)
    return Plan(p.get("cell", "lu_mos_stack"), cols, wn, wp, l, ports, wparam=("w", "w"))


_W = {"wn": "0.74u", "wp": "1.12u", "l": "0.13u"}
SPECS = {
    "lu_inv": (Spec("lu_inv", "Inverter", {"A": "input", "Y": "output"}, {"Y": "!A"},
                    dict(_W, fingers=1), "sg13g2_inv_1",
                    {"lu_inv_x1": {}, "lu_inv_x2": {"fingers": 2}, "lu_inv_x4": {"fingers": 4}}), plan_inv),
    "lu_nand2": (Spec("lu_nand2", "2-input NAND", {"A": "input", "B": "input", "Y": "output"},
                      {"Y": "!(A&B)"}, dict(_W), "sg13g2_nand2_1", {"lu_nand2_x1": {}}), plan_nand2),
    "lu_nor2": (Spec("lu_nor2", "2-input NOR", {"A": "input", "B": "input", "Y": "output"},
                     {"Y": "!(A|B)"}, dict(_W), "sg13g2_nor2_1", {"lu_nor2_x1": {}}), plan_nor2),
    "lu_aoi21": (Spec("lu_aoi21", "AND-OR-invert 2-1", {"A1": "input", "A2": "input", "B1": "input", "Y": "output"},
                      {"Y": "!((A1&A2)|B1)"}, dict(_W), "sg13g2_a21oi_1", {"lu_aoi21_x1": {}}), plan_aoi21),
    "lu_oai21": (Spec("lu_oai21", "OR-AND-invert 2-1", {"A1": "input", "A2": "input", "B1": "input", "Y": "output"},
                      {"Y": "!((A1|A2)&B1)"}, dict(_W), "sg13g2_o21ai_1", {"lu_oai21_x1": {}}), plan_oai21),
    "lu_cinv": (Spec("lu_cinv", "Clocked (C2MOS) inverter", {"A": "input", "CLK": "input", "CLKB": "input", "Y": "output"},
                     {"Y": "!A"}, {"wn": "0.64u", "wp": "0.96u", "l": "0.13u"}, "sg13g2_einvn_2",
                     {"lu_cinv_x1": {}}), plan_cinv),
    "lu_tgate": (Spec("lu_tgate", "Transmission gate", {"A": "inout", "Y": "inout", "CLK": "input", "CLKB": "input"},
                      {}, {"wn": "0.64u", "wp": "0.96u", "l": "0.13u"}, "", {"lu_tgate_x1": {}}), plan_tgate),
    "lu_mos_stack": (Spec("lu_mos_stack", "MOS stack (series or parallel) from the rail to D",
                          {"G": "input", "D": "inout"}, {},
                          {"type": "nmos", "connection": "series", "n": 2, "fingers": 1, "w": "0.74u", "l": "0.13u"},
                          "", {"lu_nstack2_x1": {}, "lu_pstack2_x1": {"type": "pmos", "w": "1.12u"}}), plan_mos_stack),
}


def make_plan(family: str, params: dict | None = None, cell: str | None = None) -> Plan:
    spec, planner = SPECS[family]
    p = dict(spec.defaults)
    p.update(params or {})
    unknown = set(p) - set(spec.defaults) - {"cell"}
    if unknown:
        raise ParamError(sorted(unknown)[0], "parameters", f"{family} has no such parameter")
    p["cell"] = cell or family
    return planner(p)
