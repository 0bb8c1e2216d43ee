"""Every fixed lugate cell, with the one spec it comes from, for the view writers (LEF, Verilog).

A cell is known by ``(family, name, params)`` as ``build.fixed_cells`` yields it. Its spec is
looked up by family/name, in this order: the primitive families (cells/primitives.SPECS), the
physical cells (cells/physical.SPECS), and any gate-level design module (``cells/*_designs.py``
with ``NAMES`` and ``design(name)``: the sequential cells, the clock gates). A cell found in
none of them still gets ports and directions from its drawing, and no function.
"""
from __future__ import annotations

import importlib
import inspect
import pkgutil
from dataclasses import dataclass, field
from functools import lru_cache

from .. import build
from ..cells import physical
from ..cells.primitives import SPECS as PRIMITIVES


@dataclass
class CellInfo:
    family: str
    name: str
    params: dict
    ports: dict                # signal ports (spec order), name -> input | output | inout
    function: dict             # Liberty-style: output -> expression, or ff/latch/clock_gate data
    kind: str                  # comb | tiehi | tielo | fill | welltap | <Design.kind> | tristate...
    design: object = None      # seq/cg Design (gate list) when the cell has one
    extra: dict = field(default_factory=dict)


def all_cells() -> list[tuple[str, str, dict]]:
    """Every fixed cell: ``build.fixed_cells`` with every optional family switched on."""
    flags = {k: True for k, p in inspect.signature(build.fixed_cells).parameters.items()
             if isinstance(p.default, bool)}
    return list(build.fixed_cells(**flags))


@lru_cache(maxsize=None)
def _design_modules():
    import lugate.cells as pkg
    mods = []
    for m in pkgutil.iter_modules(pkg.__path__):
        if m.name.endswith("_designs"):
            mod = importlib.import_module(f"lugate.cells.{m.name}")
            if hasattr(mod, "NAMES") and hasattr(mod, "design"):
                mods.append(mod)
    return mods


def find_design(name: str):
    for mod in _design_modules():
        if name in mod.NAMES:
            return mod.design(name)
    return None


def info(family: str, name: str, params: dict, drawing=None) -> CellInfo:
    if family in PRIMITIVES:
        spec = PRIMITIVES[family][0]
        # a family's ports can depend on its parameters (lu_mos_stack: G1..Gn)
        ports = dict(drawing.ports) if drawing is not None else dict(build.plan_of(family, name, params).ports)
        ports = {p: d for p, d in ports.items() if p not in ("VDD", "VSS")}
        kind = "comb"
        if family == "lu_cinv":
            kind = "cinv"
        elif family == "lu_tgate":
            kind = "tgate"
        elif family == "lu_mos_stack":
            kind = "mos_stack"
        p = {**spec.defaults, **params}
        return CellInfo(family, name, dict(params), ports, dict(spec.function), kind, extra=p)
    if name in physical.SPECS:
        s = physical.SPECS[name]
        return CellInfo(family, name, dict(params), dict(s.ports), dict(s.function), s.kind)
    d = find_design(name)
    if d is not None:
        return CellInfo(family, name, dict(params), dict(d.ports), dict(d.function), d.kind, d)
    if drawing is None:
        drawing = build.draw_cell(family, name, params)
    ports = {p: v for p, v in drawing.ports.items() if p not in ("VDD", "VSS")}
    return CellInfo(family, name, dict(params), ports, {}, "unknown")
