"""Reference netlists (CDL with M-devices, SI units): the schematic every layout is checked against.

:func:`schematic` writes a fixed cell's netlist from what the cell is meant to be, never from its
drawing or column plan, so that LVS compares a layout with a netlist the layout did not produce:

* a primitive (cells/primitives.SPECS) from its family's gate in the gate table of
  ``seq_designs._devices`` (series-stack order as that table states it), its parameters giving
  the widths (an inverter's fingers are parallel devices, as drawn), a MOS stack from
  :func:`_stack_devices`;
* a tie, fill or tapped inverter (cells/physical.SPECS) from the devices its docstring names;
* a sequential or clock cell from its gate-level design (seq_designs / cg_designs), with the
  series stacks in the order the design states for its layout (``LAYOUT_SWAPS``).

Port order (every view's): inputs, then outputs/inouts, then VDD, VSS (:func:`pin_order`).
Widths and lengths in nm (integer), written with the ``n`` suffix.
"""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path
import jinja2

from ..geom.draw import Device

TEMPLATES = Path(__file__).with_name("templates")


@lru_cache(maxsize=1)
def env() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), keep_trailing_newline=True,
                              undefined=jinja2.StrictUndefined)


Dev = Device   # one transistor: name, d, g, s, b, model, w nm, l nm (the record type only)


def pin_order(ports: dict) -> list[str]:
    """Inputs, then outputs/inouts, then VDD, VSS."""
    sig = [p for p in ports if p not in ("VDD", "VSS")]
    ins = [p for p in sig if ports[p] == "input"]
    rest = [p for p in sig if ports[p] != "input"]
    return ins + rest + ["VDD", "VSS"]


# the primitive families that are one gate of the gate table (seq_designs._devices)
GATE_OF = {"lu_inv": "inv", "lu_nand2": "nand2", "lu_nor2": "nor2", "lu_aoi21": "aoi21",
           "lu_oai21": "oai21", "lu_cinv": "cinv", "lu_tgate": "tgate"}
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


def _stack_devices(p: dict) -> tuple[dict, list[Dev]]:
    """lu_mos_stack: n devices of one type from the type's rail to D, gates G1..Gn (G when
    n = 1), each in ``fingers`` fingers: in parallel, every finger a device from the rail to D;
    in series, each finger a chain of its own, rail - G1 - ... - Gn - D, with its own inner
    nodes."""
    from ..cells.primitives import stack_params
    kind, conn, n, f, w, l = stack_params(p)
    rail, model = ("VSS", NMOS) if kind == "nmos" else ("VDD", PMOS)
    gates = ["G"] if n == 1 else [f"G{k + 1}" for k in range(n)]
    devs: list[Dev] = []
    if conn == "parallel":
        devs = [Dev(f"M{g}_{c}", "D", g, rail, rail, model, w, l) for g in gates for c in range(f)]
    else:
        for c in range(f):
            nodes = [rail] + [f"c{c}_{k}" for k in range(1, n)] + ["D"]
            devs += [Dev(f"M{c}_{g}", nodes[k + 1], g, nodes[k], rail, model, w, l)
                     for k, g in enumerate(gates)]
    ports = {g: "input" for g in gates}
    ports["D"] = "inout"
    return ports, devs


def _primitive(family: str, params: dict) -> tuple[dict, list[Dev]]:
    from ..cells.primitives import SPECS, _count, _len
    from ..cells.seq_designs import GATE_PINS, _devices
    from ..errors import ParamError
    spec = SPECS[family][0]
    p = {**spec.defaults, **params}
    unknown = set(p) - set(spec.defaults) - {"cell"}
    if unknown:
        raise ParamError(sorted(unknown)[0], "parameters", f"{family} has no such parameter")
    if family == "lu_mos_stack":
        return _stack_devices(p)
    gate = GATE_OF[family]
    sizes = {"wn": _len(p, "wn"), "wp": _len(p, "wp"), "l": _len(p, "l"),
             "fingers": _count(p, "fingers") if "fingers" in p else 1}
    devs = [Dev(f"M{nm}", d, g, s, "VSS" if t == "n" else "VDD", NMOS if t == "n" else PMOS,
                w, sizes["l"])
            for nm, d, g, s, t, w in _devices(gate, "X", {q: q for q in GATE_PINS[gate]}, sizes)]
    return dict(spec.ports), devs


def _physical(name: str) -> tuple[dict, list[Dev]]:
    from ..cells.physical import SPECS, TIE_W
    spec = SPECS[name]
    wn, wp, l = TIE_W["wn"], TIE_W["wp"], TIE_W["l"]
    if spec.kind == "tiehi":    # PMOS VDD->L_HI gated by n1, NMOS n1->VSS gated by L_HI
        devs = [Dev("MP", "L_HI", "n1", "VDD", "VDD", PMOS, wp, l),
                Dev("MN", "n1", "L_HI", "VSS", "VSS", NMOS, wn, l)]
    elif spec.kind == "tielo":  # NMOS VSS->L_LO gated by n1, PMOS n1->VDD gated by L_LO
        devs = [Dev("MN", "L_LO", "n1", "VSS", "VSS", NMOS, wn, l),
                Dev("MP", "n1", "L_LO", "VDD", "VDD", PMOS, wp, l)]
    elif spec.kind == "fill":
        devs = []
    elif spec.kind == "welltap":  # lu_inv_x1 beside the tap column
        return dict(spec.ports), _primitive("lu_inv", {})[1]
    else:
        raise ValueError(f"{name}: no schematic for physical kind {spec.kind!r}")
    return dict(spec.ports), devs


def _design(name: str) -> tuple[dict, list[Dev]]:
    from ..cells import sequential
    from ..cells.seq_designs import devices
    d = sequential.design(name)
    return dict(d.ports), [Dev(f"M{x[0]}", *x[1:]) for x in devices(d)]


def schematic(family: str, name: str, params: dict | None = None) -> str:
    """The reference CDL of cell ``name`` (``family`` and ``params`` as ``build.fixed_cells``
    yields them: a primitive family, "seq" or "phys"), written from its spec or design."""
    params = {k: v for k, v in (params or {}).items() if k != "cell"}
    if family == "seq":
        ports, devs = _design(name)
        source = "its gate-level design (cells/seq_designs, cells/cg_designs)"
    elif family == "phys":
        ports, devs = _physical(name)
        source = "its spec (cells/physical)"
    else:
        ports, devs = _primitive(family, params)
        source = f"the {family} gate ({params or 'defaults'})"
    return render(name, ports, devs, source)


def render(name: str, ports: dict, devs: list[Dev], source: str) -> str:
    return env().get_template("cell.cdl.j2").render(
        name=name, pins=pin_order(ports), devices=devs, source=source)
