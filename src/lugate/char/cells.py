"""Cell descriptions and corners for the characterisation benches.

A :class:`CellSpec` is all a bench needs: the subckt netlist, its name, the
subckt pin order (benches connect by pin NAME; the order only serves to write
the X line), and the pin roles.  Kit cells and lugate cells are described the
same way; :func:`kit_cell` builds the spec of a kit cell from its extraction.
"""
from __future__ import annotations

import hashlib
import itertools
from dataclasses import dataclass, field
from pathlib import Path

from lugate import parallel
from lugate.flows import extract as _ex

SEQ_KINDS = ("dff_pos", "dff_neg", "latch_high", "latch_low")


@dataclass(frozen=True)
class Corner:
    name: str
    lib: str          # section of cornerMOSlv.lib: mos_tt, mos_ss, ...
    temp: float       # deg C
    vdd: float        # V

    @property
    def tag(self) -> str:
        t = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.lib[4:]}_{self.vdd:.2f}V_{t}C"


def corner(proc: str, temp: float, vdd: float = 1.2) -> Corner:
    c = Corner("", f"mos_{proc}", float(temp), float(vdd))
    return Corner(c.tag, c.lib, c.temp, c.vdd)


# The kit Liberty corners (file stem -> model corner)
KIT_LIB_CORNERS = {
    "typ": (Corner("typ", "mos_tt", 25.0, 1.20), "sg13g2_stdcell_typ_1p20V_25C.lib"),
    "slow": (Corner("slow", "mos_ss", 125.0, 1.08), "sg13g2_stdcell_slow_1p08V_125C.lib"),
    "fast": (Corner("fast", "mos_ff", -40.0, 1.32), "sg13g2_stdcell_fast_1p32V_m40C.lib"),
}
DEFAULT_CORNERS = [corner("tt", 27, 1.2), corner("ss", 125, 1.2)]
EXTRA_CORNERS = [corner("ff", -40, 1.2)]


def grid_corners() -> list[Corner]:
    return [corner(p, t, v) for p in ("tt", "ss", "ff", "sf", "fs")
            for t in (-40, 0, 27, 85, 125) for v in (1.08, 1.2, 1.32)]


@dataclass(frozen=True)
class CellSpec:
    name: str
    netlist: Path
    subckt: str
    pins: tuple                      # subckt pin order in `netlist`
    inputs: tuple                    # every input pin (incl. clock, data, async)
    outputs: tuple
    kind: str = "comb"               # "comb" or one of SEQ_KINDS
    function: dict = field(default_factory=dict)  # comb: output -> python bool expr of inputs
    clock: str | None = None
    data: str | None = None
    q: str | None = None             # output measured for sequential arcs
    qn: str | None = None
    held: dict = field(default_factory=dict)      # pins held at a level (async pins inactive)
    vdd: str = "VDD"
    vss: str = "VSS"

    def __post_init__(self):
        missing = [p for p in (*self.inputs, *self.outputs, self.vdd, self.vss) if p not in self.pins]
        if missing:
            raise ValueError(f"{self.name}: pins {missing} not in subckt pins {self.pins}")
        if self.kind != "comb" and self.kind not in SEQ_KINDS:
            raise ValueError(f"unknown kind {self.kind}")

    @property
    def sequential(self) -> bool:
        return self.kind != "comb"

    @property
    def active_rise(self) -> bool:
        """True when the abstract clock's active level is high (dff_pos, latch_high)."""
        return self.kind in ("dff_pos", "latch_high")

    @property
    def is_latch(self) -> bool:
        return self.kind.startswith("latch")

    @property
    def logic_inputs(self) -> tuple:
        return tuple(p for p in self.inputs if p not in self.held)

    def eval(self, out: str, vec: dict) -> bool:
        return bool(eval(self.function[out], {}, {k: bool(v) for k, v in vec.items()}))

    def vectors(self):
        ins = self.logic_inputs
        for bits in itertools.product((0, 1), repeat=len(ins)):
            yield dict(zip(ins, bits))

    def key(self) -> str:
        h = hashlib.sha256(Path(self.netlist).read_bytes())
        h.update(repr((self.subckt, self.pins, self.kind, self.held)).encode())
        return h.hexdigest()[:12]


# pin roles of the kit cells we characterise (names as in the kit CDL/Liberty)
KIT_ROLES = {
    "sg13g2_inv_1": dict(inputs=("A",), outputs=("Y",), function={"Y": "not A"}),
    "sg13g2_nand2_1": dict(inputs=("A", "B"), outputs=("Y",), function={"Y": "not (A and B)"}),
    "sg13g2_nor2_1": dict(inputs=("A", "B"), outputs=("Y",), function={"Y": "not (A or B)"}),
    "sg13g2_dfrbp_1": dict(inputs=("CLK", "D", "RESET_B"), outputs=("Q", "Q_N"), kind="dff_pos",
                           clock="CLK", data="D", q="Q", qn="Q_N", held={"RESET_B": 1}),
    "sg13g2_dlhq_1": dict(inputs=("D", "GATE"), outputs=("Q",), kind="latch_high",
                          clock="GATE", data="D", q="Q"),
}


def spec_from_netlist(name: str, netlist: Path, subckt: str | None = None, **roles) -> CellSpec:
    subckt = subckt or name
    pins = _ex.subckt_pins(Path(netlist), subckt)
    return CellSpec(name=name, netlist=Path(netlist), subckt=subckt, pins=pins, **roles)


def kit_schematic(name: str) -> Path:
    """The kit's own pre-layout netlist of one cell (libs.ref/.../spice, the netlist
    the kit Liberty is consistent with, see reports/calibration.md), cut into build/."""
    src = _ex.kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    text = f"* {name} cut from {src}\n" + _ex.cut_kit_subckt(src.read_text(), name)
    return parallel.update(_ex.BUILD / "char" / "schematic" / f"{name}.spice", text)


def kit_cell(name: str, engine: str = "cc") -> CellSpec:
    """Describe a kit cell: extracted (engine "cc" or "magic_rc", cached) or, with
    engine "schematic", the kit's pre-layout netlist."""
    if engine == "schematic":
        return spec_from_netlist(name, kit_schematic(name), **KIT_ROLES[name])
    r = _ex.extract_kit_cell(name, engine=engine)
    return CellSpec(name=name, netlist=r.netlist, subckt=r.subckt, pins=r.pins, **KIT_ROLES[name])


# pin roles of the lugate primitives we characterise (pins as in the kit's equivalents)
LUGATE_ROLES = {
    "lu_inv_x1": ("lu_inv", dict(inputs=("A",), outputs=("Y",), function={"Y": "not A"})),
    "lu_nand2_x1": ("lu_nand2", dict(inputs=("A", "B"), outputs=("Y",), function={"Y": "not (A and B)"})),
    "lu_nor2_x1": ("lu_nor2", dict(inputs=("A", "B"), outputs=("Y",), function={"Y": "not (A or B)"})),
}
KIT_EQUIVALENT = {"lu_inv_x1": "sg13g2_inv_1", "lu_nand2_x1": "sg13g2_nand2_1",
                  "lu_nor2_x1": "sg13g2_nor2_1"}


def lugate_cell(name: str, engine: str = "cc", out: Path | None = None) -> CellSpec:
    """Build a lugate fixed cell (GDS + reference CDL, as `make` does) and extract it (cached)."""
    from lugate.build import fixed_cells, write_cell
    family, roles = LUGATE_ROLES[name]
    params = next(p for f, c, p in fixed_cells() if c == name)
    out = out or _ex.BUILD / "char" / "lib"
    gds, cdl = write_cell(out, family, name, params)
    r = _ex.extract(gds, name, cdl, engine=engine)
    return CellSpec(name=name, netlist=r.netlist, subckt=r.subckt, pins=r.pins, **roles)
