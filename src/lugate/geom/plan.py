"""Column plans: one description from which a cell's layout follows (and the drawing's own device
list, which LVS does not use: the schematic it compares with is views/cdl.schematic's).

A plan is a left-to-right sequence of diffusion columns (``Diff``) and gate columns (``Gate``)
over one NMOS strip and/or one PMOS strip, on the frozen row template. All lengths are integer
dbu (1 dbu = 1 nm); parameters arrive here already parsed.

Routing follows fixed conventions (no search):

* complementary plans (both strips): gate nets get a poly contact in the middle zone (one pad row,
  or two when a column has split N/P gates); adjacent gate columns of one net are joined by a poly
  bar; diffusion nets get vertical Metal1 stubs over their contacts, supplies run to their rail,
  a net on several columns is joined by a Metal1 trunk on the inner contact row of a strip, and a
  net on both strips crosses the middle zone in one vertical strap. Columns of other nets that a
  trunk passes over keep their contacts clear of it.
* single-strip plans (MOS stacks): diffusion nets are joined by a trunk in the middle zone, gate
  nets by Metal1 tracks in the free half of the row.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..errors import ParamError
from ..tech.rules import rules
from ..tech.template import template

SUPPLIES = ("VSS", "VDD")


@dataclass(frozen=True)
class Diff:
    """A diffusion column. ``n``/``p``: net contacted on that strip, None = not contacted."""
    n: str | None = None
    p: str | None = None


@dataclass(frozen=True)
class Break:
    """A diffusion break between two segments of the strips (composite cells)."""


@dataclass(frozen=True)
class Gate:
    """A gate column. ``n``/``p``: gate net on that strip (None = no device there).
    ``pad``: side of the poly contact, 'L' or 'R' (middle-zone pads); ``prow``: 'lo' or 'hi'
    pad row for a shared gate in a two-row plan."""
    n: str | None
    p: str | None
    pad: str = "L"
    ppad: str | None = None  # pad side of the P half of a split gate (default: same as pad)
    prow: str = "lo"
    wn: int | None = None  # this gate's NMOS width, dbu (None: the plan's wn)
    wp: int | None = None


@dataclass
class Plan:
    name: str
    columns: list
    wn: int = 0
    wp: int = 0
    l: int = 130
    ports: dict = field(default_factory=dict)  # name -> 'input' | 'output' | 'inout'
    cross: dict = field(default_factory=dict)  # net -> diffusion column index of its strap
    join: dict = field(default_factory=dict)   # net -> 'n' | 'p': strip whose trunk joins its straps
    wparam: tuple = ("wn", "wp")  # parameter names reported in errors
    route: bool = False  # composite cells: join each net's Metal1 pieces with the in-cell router
    group_of: dict = field(default_factory=dict)  # column -> gate group (composite cells)
    route_quick: bool = False  # composite cells: one router pass only (a trial placement)

    @property
    def has_n(self) -> bool:
        return any((c.n is not None) for c in self.columns if isinstance(c, Gate))

    @property
    def has_p(self) -> bool:
        return any((c.p is not None) for c in self.columns if isinstance(c, Gate))

    def gates(self):
        return [(i, c) for i, c in enumerate(self.columns) if isinstance(c, Gate)]

    def check_shape(self) -> None:
        cols = self.columns
        if not cols or not isinstance(cols[0], Diff) or not isinstance(cols[-1], Diff):
            raise ParamError("columns", "plan", "a plan must start and end with a diffusion column")
        for a, b in zip(cols, cols[1:]):
            if type(a) is type(b) or (isinstance(a, Break) and not isinstance(b, Diff)) \
                    or (isinstance(b, Break) and not isinstance(a, Diff)):
                raise ParamError("columns", "plan", "columns must run Diff (Gate Diff)* with Breaks between Diffs")


# ----------------------------------------------------------------------------------------------
# Vertical floorplan, derived once from the template and the rules.

@dataclass(frozen=True)
class Floor:
    yn0_min: int   # lowest NMOS Activ edge
    yn1: int       # NMOS Activ top edge (strip anchored here)
    yp0: int       # PMOS Activ bottom edge (strip anchored here)
    yp1_max: int   # highest PMOS Activ edge
    pad_rows: tuple  # y of middle-zone poly contact rows
    mid: int       # y of the middle-zone trunk (single-strip plans)


def floors() -> dict[str, Floor]:
    r, t = rules(), template()
    psd_tie_y1 = t["psd"]["tie"]["y1"]
    psd_p_y0, psd_p_y1 = t["psd"]["pmos"]["y0"], t["psd"]["pmos"]["y1"]
    nw_y0 = t["nwell"]["y0"]
    sub_y1 = t["ties"]["sub_activ"]["y1"]
    well_y0 = t["ties"]["well_activ"]["y0"]
    # NMOS: poly end cap above the substrate tie, gate clear of the tie's pSD
    yn0_min = max(sub_y1 + r.Act_b, sub_y1 + r.Gat_d + r.Gat_c, psd_tie_y1 + r.pSD_j)
    yn1_max = min(nw_y0 - r.NW_d, psd_p_y0 - r.pSD_j)
    yp0_min = max(nw_y0 + r.NW_c, psd_p_y0 + r.pSD_i)
    yp1_max = min(well_y0 - r.Act_b, well_y0 - r.Gat_d - r.Gat_c, psd_p_y1 - r.pSD_i)
    pad_h = pad_height()
    # Activ edge to a middle-zone pad centre: M1 space from the inner contact's Metal1 end cap,
    # poly pad space to Activ (Gat.d), contact on poly to Activ (Cnt.e).
    trunk_to_pad = max(r.M1_b + pad_h // 2 + r.M1_c1 - r.Cnt_c, poly_pad() // 2 + r.Gat_d, r.Cnt_a // 2 + r.Cnt_e)
    # one pad row between the strips
    mid1 = _snap((yn1_max + yp0_min) // 2)
    yn1 = min(yn1_max, mid1 - trunk_to_pad)
    yp0 = max(yp0_min, mid1 + trunk_to_pad)
    single = Floor(yn0_min, yn1, yp0, yp1_max, (mid1,), mid1)
    # two pad rows: pads M1_b apart
    gap = pad_h + r.M1_b
    lo, hi = mid1 - _snap(gap // 2 + 5), mid1 + _snap(gap - gap // 2 + 5)
    double = Floor(yn0_min, min(yn1_max, lo - trunk_to_pad), max(yp0_min, hi + trunk_to_pad),
                   yp1_max, (lo, hi), mid1)
    return {"single": single, "double": double}


def _snap(v: int, g: int = 5) -> int:
    return int(round(v / g)) * g


def pad_height() -> int:
    """Middle-zone Metal1 pad: contact + end caps, tall enough that 2 pads fit M1_d."""
    r = rules()
    return 330 if r.Cnt_a + 2 * r.M1_c1 <= 330 else r.Cnt_a + 2 * r.M1_c1


def pad_width() -> int:
    r = rules()
    h = pad_height()
    w = -(-int(r.M1_d * 1e6) // h)  # area rule (µm² -> nm²) / height, rounded up
    return max(r.M1_a, _snap(w + 4))


def poly_pad() -> int:
    r = rules()
    return r.Cnt_a + 2 * r.Cnt_d


def pad_offset() -> int:
    """How far a middle-zone poly contact sits beside its gate: as far as Gat_b to a
    neighbouring gate at contacted pitch allows."""
    r = rules()
    pitch = r.Cnt_a + 2 * r.Cnt_f + r.Gat_a
    return _snap(pitch - r.Gat_b - poly_pad() // 2 - r.Gat_a // 2 - 2)
