"""The ``lugate`` KLayout library: one PCell declaration per primitive family.

Parameters are µm text ("0.74u", "740n") or counts; the PCell draws the cell's column plan on
the row template. An illegal parameter raises ParamError before any shape is inserted.
"""
from __future__ import annotations

try:
    import klayout.db as kdb
except ImportError:  # inside the KLayout application
    import pya as kdb  # type: ignore

from .cells import physical as phys_cells
from .cells.primitives import SPECS, make_plan
from .cells.sequential import LIBRARY as SEQUENTIAL, drawing as seq_drawing
from .geom.draw import realize

LIB_NAME = "lugate"
_TEXT = {"wn": "NMOS width (µm text, e.g. 0.74u)", "wp": "PMOS width (µm text)",
         "w": "device width (µm text)", "l": "gate length (µm text, e.g. 0.13u)",
         "fingers": "fingers per device", "n": "number of devices",
         "type": "device type", "connection": "series or parallel"}


def _declaration(family: str):
    spec, _ = SPECS[family]

    class _PCell(kdb.PCellDeclarationHelper):
        def __init__(self):
            super().__init__()
            for key, default in spec.defaults.items():
                if key == "type":
                    self.param(key, self.TypeString, _TEXT[key], default=default,
                               choices=[["nmos", "nmos"], ["pmos", "pmos"]])
                elif key == "connection":
                    self.param(key, self.TypeString, _TEXT[key], default=default,
                               choices=[["series", "series"], ["parallel", "parallel"]])
                elif isinstance(default, int):
                    self.param(key, self.TypeInt, _TEXT.get(key, key), default=default)
                else:
                    self.param(key, self.TypeString, _TEXT.get(key, key), default=default)

        def display_text_impl(self):
            vals = ",".join(f"{k}={getattr(self, k)}" for k in spec.defaults)
            return f"{family}({vals})"

        def produce_impl(self):
            params = {k: getattr(self, k) for k in spec.defaults}
            drawing = realize(make_plan(family, params, self.cell.name))  # raises before drawing
            drawing.insert(self.layout, self.cell)

    _PCell.__name__ = f"PCell_{family}"
    _PCell.__doc__ = spec.doc
    return _PCell


def _sequential_declaration(name: str):
    class _Seq(kdb.PCellDeclarationHelper):
        """A fixed sequential cell: its sizes come from its design (cells/seq_designs.py)."""

        def display_text_impl(self):
            return name

        def produce_impl(self):
            seq_drawing(name).insert(self.layout, self.cell)

    _Seq.__name__ = f"PCell_{name}"
    return _Seq


def _physical_declaration(name: str):
    class _Phys(kdb.PCellDeclarationHelper):
        """A fixed tie, fill or tap cell (cells/physical.py)."""

        def display_text_impl(self):
            return name

        def produce_impl(self):
            phys_cells.drawing(name).insert(self.layout, self.cell)

    _Phys.__name__ = f"PCell_{name}"
    _Phys.__doc__ = phys_cells.SPECS[name].doc
    return _Phys


class Lugate(kdb.Library):
    """Every lugate PCell, registered once as the library 'lugate'."""

    def __init__(self):
        super().__init__()
        self.description = "lugate: SG13G2 digital primitives and clock-path cells"
        for family in SPECS:
            self.layout().register_pcell(family, _declaration(family)())
        for name in SEQUENTIAL:
            self.layout().register_pcell(name, _sequential_declaration(name)())
        for name in phys_cells.NAMES:
            self.layout().register_pcell(name, _physical_declaration(name)())
        self.register(LIB_NAME)


_LIB = None


def register() -> kdb.Library:
    """Register the library (idempotent) and return it."""
    global _LIB
    if _LIB is None:
        existing = kdb.Library.library_by_name(LIB_NAME)
        _LIB = existing if existing is not None else Lugate()
    return _LIB


def create(layout, family: str, params: dict | None = None):
    """Place a lugate PCell variant in ``layout``, raising ParamError on an illegal parameter
    (KLayout itself would only log the error and leave an empty cell)."""
    if family not in SPECS and family not in SEQUENTIAL and family not in phys_cells.NAMES:
        raise KeyError(f"no lugate PCell named {family!r}; "
                       f"have {sorted(SPECS) + list(SEQUENTIAL) + list(phys_cells.NAMES)}")
    if family in SPECS:
        realize(make_plan(family, params))  # validate: raises before anything is placed
    register()
    return layout.create_cell(family, LIB_NAME, dict(params or {}))
