"""Datasheets: one HTML page per fixed lugate cell, plus an index (``make datasheets``).

Each page is built from

* the cell's one spec (views/catalog.py): function, pins and directions, design note;
* its layout: the cell is built from its PCell with ``build.write_cell`` (as ``make`` does) and
  rendered headless with KLayout's own ``klayout.lay.LayoutView`` and the kit's layer properties
  (sg13g2.lyp, read in place);
* its area from the drawn prBoundary: sites of 0.48 µm × the 3.78 µm row (tech/template.json);
* its figures, read only from files the repo generates: our Liberty files in lib/ at the three
  corners, and for the kit's equivalent cell the kit's own Liberty files at the same corners
  ($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib, read in place, never copied).

Units: Liberty values are kept as read (ns, pF, pW) and stored on the page in ``data-v``
attributes; the page shows them as ps, fF, pW. Layout lengths are µm.

Delays are read at one stated table point: our table's entry nearest ``TARGET_SLEW`` /
``TARGET_LOAD`` on each axis (the kit's figures are read at the same point: its index holds it;
if it did not, the kit table is interpolated bilinearly and the page says so). Constraints
(setup/hold) likewise at our entry nearest ``TARGET_CONSTRAINT``.

    python -m lugate.views.datasheet --out build/datasheets [--cells lu_inv_x1 ...]
"""
from __future__ import annotations

import argparse
import os
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lugate import build
from lugate.char import liberty as kl
from lugate.tech.template import row_height, site_width, template
from lugate.views import catalog
from lugate.views.cdl import TEMPLATES

ROOT = Path(__file__).resolve().parents[3]
LIB_DIR = ROOT / "lib"

# name, temperature (°C, ours), supply (V), our Liberty file, kit Liberty file, kit temperature
CORNERS = (
    ("ff", -40, 1.32, "lugate_fast_1p32V_m40C.lib", "sg13g2_stdcell_fast_1p32V_m40C.lib", -40),
    ("tt", 27, 1.20, "lugate_typ_1p20V_27C.lib", "sg13g2_stdcell_typ_1p20V_25C.lib", 25),
    ("ss", 125, 1.08, "lugate_slow_1p08V_125C.lib", "sg13g2_stdcell_slow_1p08V_125C.lib", 125),
)
CORNER_NOTE = ("The three Liberty corners differ in process and supply as well as temperature "
               "(ff 1.32 V −40 °C, tt 1.20 V 27 °C, ss 1.08 V 125 °C; the kit's typical file is "
               "at 25 °C): a trend against temperature here is not a temperature coefficient.")

TARGET_SLEW, TARGET_LOAD = 0.0966, 0.0234        # ns, pF (the kit's anchor point)
TARGET_CONSTRAINT = 0.0186                       # ns, data and clock transition

# lugate cell -> (kit cell, note). Checked against the kit Liberty when a page is built.
KIT_EQUIV = {
    "lu_inv_x1": ("sg13g2_inv_1", ""),
    "lu_inv_x2": ("sg13g2_inv_2", ""),
    "lu_inv_x4": ("sg13g2_inv_4", ""),
    "lu_inv_tap_x1": ("sg13g2_inv_1", "kit cells carry their own ties; no tap cell in the kit"),
    "lu_nand2_x1": ("sg13g2_nand2_1", ""),
    "lu_nor2_x1": ("sg13g2_nor2_1", ""),
    "lu_aoi21_x1": ("sg13g2_a21oi_1", ""),
    "lu_oai21_x1": ("sg13g2_o21ai_1", ""),
    "lu_dff_sg_x1": ("sg13g2_dfrbp_1", "the kit flip-flop also has RESET_B and Q_N"),
    "lu_dff_sgb_x1": ("sg13g2_dfrbp_1", "the kit flip-flop also has RESET_B and Q_N"),
    "lu_dff_tg_x1": ("sg13g2_dfrbp_1", "the kit flip-flop also has RESET_B and Q_N"),
    "lu_dgff_x1": ("sg13g2_dfrbp_1", "nearest kit flip-flop (no self-gating one in the kit)"),
    "lu_dlat_sg_x1": ("sg13g2_dlhq_1", ""),
    "lu_dlat_sg_x2": ("sg13g2_dlhq_1", "kit latch is drive 1"),
    "lu_dlat_tg_x1": ("sg13g2_dlhq_1", ""),
    "lu_dlatr_sg_x1": ("sg13g2_dlhrq_1", ""),
    "lu_dlatn_sg_x1": ("sg13g2_dllrq_1", "the kit's only low-transparent latch has RESET_B too"),
    "lu_icg_x1": ("sg13g2_lgcp_1", "kit cell is dont_use; its enable pin is GATE"),
    "lu_icg_x2": ("sg13g2_lgcp_1", "kit clock gate is drive 1 only; its enable pin is GATE"),
    "lu_icg_x4": ("sg13g2_lgcp_1", "kit clock gate is drive 1 only; its enable pin is GATE"),
    "lu_icgn_x1": ("sg13g2_lgcp_1", "the kit has no falling-edge clock gate: rising-edge lgcp_1"),
    "lu_tiehi": ("sg13g2_tiehi", ""),
    "lu_tielo": ("sg13g2_tielo", ""),
    "lu_fill_x1": ("sg13g2_fill_1", ""),
    "lu_fill_x2": ("sg13g2_fill_2", ""),
    "lu_fill_x4": ("sg13g2_fill_4", ""),
    "lu_fill_x8": ("sg13g2_fill_8", ""),
}
# our pin name -> the kit cell's pin name, where they differ
KIT_PINS = {"sg13g2_lgcp_1": {"EN": "GATE"}}

DELAY_TYPES = ("combinational", "combinational_rise", "combinational_fall", "rising_edge",
               "falling_edge", "three_state_enable", "three_state_disable", "clear", "preset")
CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling")
NOT_CHAR = "not characterised at this corner"


# ---------------------------------------------------------------- Liberty reading
def kit_lib_dir() -> Path:
    return kl.kit_lib_dir()


def load_lib(path: Path):
    """Parsed Liberty (liberty-parser; cached by path), or None when the file is absent."""
    return kl.load(str(path)) if path.is_file() else None


def find_cell(lib, name: str):
    if lib is None:
        return None
    try:
        return kl.cell(lib, name)
    except KeyError:
        return None


def _ttype(t) -> str:
    v = t["timing_type"]
    return "combinational" if v is None else kl._s(v)


def _table(g):
    i1 = np.array(g.get_array("index_1"), dtype=float).ravel()
    try:
        i2 = np.array(g.get_array("index_2"), dtype=float).ravel()
    except Exception:
        i2 = None
    v = np.array(g.get_array("values"), dtype=float)
    return i1, i2, v.reshape(len(i1), -1) if i2 is not None else v.reshape(-1)


def arcs(c) -> dict:
    """{(pin, related pin, timing type): {table name: (index_1, index_2|None, values)}}; of
    several timing groups with the same key (``when``-conditioned), the first."""
    out = {}
    for p in c.get_groups("pin"):
        for t in p.get_groups("timing"):
            key = (kl._s(p.args[0]), kl._s(t["related_pin"]), _ttype(t))
            if key in out:
                continue
            out[key] = {g.group_name: _table(g) for g in t.groups if g.group_name in (
                "cell_rise", "cell_fall", "rise_transition", "fall_transition",
                "rise_constraint", "fall_constraint")}
    return out


def nearest(index, target: float) -> float:
    return float(index[int(np.argmin(abs(np.asarray(index) - target)))])


def value_at(tab, x1: float, x2: float | None) -> tuple[float, bool]:
    """Value of a table at (x1, x2): exact when both are index points, else bilinear
    interpolation (returned flag True)."""
    i1, i2, v = tab
    if v.ndim == 1 and i2 is None:
        if len(i1) == 1:
            return float(v[0]), False
        k = np.isclose(i1, x1)
        return (float(v[k][0]), False) if k.any() else (float(np.interp(x1, i1, v)), True)
    a, b = np.isclose(i1, x1), np.isclose(i2, x2)
    if a.any() and b.any():
        return float(v[np.argmax(a), np.argmax(b)]), False
    col = np.array([np.interp(x2, i2, row) for row in v])
    return float(np.interp(x1, i1, col)), True


# ---------------------------------------------------------------- page data
@dataclass
class Row:
    label: str          # "A→Y cell_rise"
    unit: str           # shown unit: ps | fF | pW
    scale: float        # Liberty value × scale = shown value
    ours: list          # per corner: float (Liberty units) or None
    kit: list           # per corner: float or None
    key: str            # element id stem
    interp: bool = False


@dataclass
class Sheet:
    name: str
    family: str
    kind: str
    doc: str
    function: list
    pins: list          # (pin, direction, [cap per corner in pF or None])
    kit: str | None
    kit_note: str
    image: str
    width: float
    height: float
    sites: int
    area: float
    kit_area: float | None
    kit_sites: float | None
    point: str
    rows: list = field(default_factory=list)
    plots: list = field(default_factory=list)
    corner_state: list = field(default_factory=list)   # per corner: characterised?
    notes: list = field(default_factory=list)


def function_lines(fn: dict) -> list[str]:
    """The spec's Liberty-style function as readable lines."""
    if not fn:
        return ["no Boolean function (analog building block, or no logic)"]
    out = []
    if "ff" in fn:
        out.append(f"flip-flop ({', '.join(fn['ff'])}): next_state = {fn['next_state']}, "
                   f"clocked_on = {fn['clocked_on']}")
    if "latch" in fn:
        out.append(f"latch ({', '.join(fn['latch'])}): data_in = {fn['data_in']}, "
                   f"enable = {fn['enable']}")
    for k in ("clear", "preset"):
        if k in fn:
            out.append(f"{k} = {fn[k]}")
    if "clock_gate" in fn:
        out.append(f"integrated clock gate, {fn['clock_gate']}: clock {fn['clock']}, "
                   f"enable {fn['enable']}" + (f", test {fn['test']}" if fn.get("test") else ""))
    skip = {"ff", "latch", "next_state", "clocked_on", "data_in", "enable", "clear", "preset",
            "clock_gate", "clock", "out", "test"}
    out += [f"{k} = {v}" for k, v in fn.items() if k not in skip]
    return out


def boundary(gds: Path, cell: str) -> tuple[float, float]:
    """prBoundary width, height (µm) of the cell in its GDS."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    li = ly.find_layer(*template()["boundary"]["ld"])
    b = ly.cell(cell).dbbox_per_layer(li)
    if b.empty():
        raise ValueError(f"{gds}: {cell} has no prBoundary")
    return b.width(), b.height()


def render(gds: Path, cell: str, png: Path, px_per_um: float = 90.0) -> Path:
    """Picture of the layout, KLayout's own renderer, headless, kit layer colours."""
    import klayout.db as kdb
    import klayout.lay as lay
    w, h = boundary(gds, cell)
    v = lay.LayoutView()
    v.set_config("background-color", "#ffffff")
    v.set_config("grid-visible", "false")
    v.set_config("text-visible", "true")
    v.load_layout(str(gds), True)
    lyp = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
           / "tech" / "sg13g2.lyp")
    if lyp.is_file():
        v.load_layer_props(str(lyp))
    v.max_hier()
    v.zoom_fit()
    margin = 0.6                                      # µm around the boundary (well, rails)
    pw = int(round((w + 2 * margin) * px_per_um))
    ph = int(round((h + 2 * margin) * px_per_um))
    box = kdb.DBox(-margin, -margin, w + margin, h + margin)
    png.parent.mkdir(parents=True, exist_ok=True)
    v.save_image_with_options(str(png), pw, ph, 0, 0, 0, box, False)
    return png


def _rows_for(ours_cells, kit_cells, kit_pin) -> tuple[list, str, bool]:
    """Figure rows from the Liberty cells (per corner, None where absent)."""
    ours_arcs = [arcs(c) if c is not None else {} for c in ours_cells]
    kit_arcs = [arcs(c) if c is not None else {} for c in kit_cells]
    keys = []
    for a in ours_arcs:
        keys += [k for k in a if k not in keys]
    rows, point, interp_any = [], "", False

    def kit_key(k):
        pin, rel, tt = k
        return kit_pin.get(pin, pin), kit_pin.get(rel, rel), tt

    def per_corner(k, what, points, kit_2d_only):
        """(ours, kit, interp) of table ``what`` of arc ``k`` at each corner; ``points(tab)`` gives
        the index values to read at.  ``kit_2d_only``: pass the second index to the kit's table
        only where that table has a second index (constraints); delays always pass it."""
        ours, kit, interp = [], [], False
        for oa, ka in zip(ours_arcs, kit_arcs):
            tab = oa.get(k, {}).get(what)
            if tab is None:
                ours.append(None)
                kit.append(None)
                continue
            x1, x2 = points(tab)
            ours.append(value_at(tab, x1, x2)[0])
            ktab = ka.get(kit_key(k), {}).get(what)
            if ktab is None:
                kit.append(None)
            else:
                val, ip = value_at(ktab, x1, x2 if not kit_2d_only or ktab[1] is not None else None)
                kit.append(val)
                interp |= ip
        return ours, kit, interp

    def delay_point(tab):
        nonlocal point
        s = nearest(tab[0], TARGET_SLEW)
        ld = nearest(tab[1], TARGET_LOAD) if tab[1] is not None else None
        point = f"{s:g} ns input transition, {ld:g} pF load" if ld is not None else \
            f"{s:g} ns input transition"
        return s, ld

    def constraint_point(tab):
        return (nearest(tab[0], TARGET_CONSTRAINT),
                nearest(tab[1], TARGET_CONSTRAINT) if tab[1] is not None else None)

    # delays
    # edge arcs (clock -> Q) first, then the combinational ones, in Liberty order
    order = {"rising_edge": 0, "falling_edge": 0}
    for k in sorted([k for k in keys if k[2] in DELAY_TYPES], key=lambda k: order.get(k[2], 1)):
        pin, rel, tt = k
        for what, label in (("cell_rise", "rise"), ("cell_fall", "fall")):
            ours, kit, interp = per_corner(k, what, delay_point, kit_2d_only=False)
            if any(x is not None for x in ours):
                edge = {"rising_edge": " (rising edge)", "falling_edge": " (falling edge)"}.get(tt, "")
                rows.append(Row(f"{rel}→{pin}{edge} delay, {label}", "ps", 1e3, ours, kit,
                                f"{rel}-{pin}-{tt}-{what}", interp))
                interp_any |= interp
    # the representative delay: the mean of rise and fall of the first delay arc of the spec
    # (the clock arc for flip-flops, latches and clock gates: their only edge arc comes first)
    if len(rows) >= 2 and rows[0].key.rsplit("-", 1)[0] == rows[1].key.rsplit("-", 1)[0]:
        r, f = rows[0], rows[1]
        mean = lambda a, b: None if a is None or b is None else (a + b) / 2   # noqa: E731
        stem = r.label.rsplit(",", 1)[0].replace(" delay", "")
        rows.insert(0, Row(f"representative delay: {stem}, mean of rise and fall", "ps", 1e3,
                           [mean(a, b) for a, b in zip(r.ours, f.ours)],
                           [mean(a, b) for a, b in zip(r.kit, f.kit)], "representative",
                           r.interp or f.interp))
    # constraints
    for k in [k for k in keys if k[2] in CONSTRAINT_TYPES]:
        pin, rel, tt = k
        for what, label in (("rise_constraint", "D rise"), ("fall_constraint", "D fall")):
            ours, kit, interp = per_corner(k, what, constraint_point, kit_2d_only=True)
            if any(x is not None for x in ours):
                kind, edge = tt.split("_")
                rows.append(Row(f"{pin} {kind} to {rel} {edge}, {label.split()[1]}", "ps", 1e3,
                                ours, kit, f"{pin}-{rel}-{tt}-{what}", interp))
                interp_any |= interp
    return rows, point, interp_any


def _cap(c, pin):
    if c is None:
        return None
    try:
        v = kl.pin(c, pin)["capacitance"]
    except KeyError:
        return None
    return None if v is None else float(v)


def _leak(c):
    if c is None or c["cell_leakage_power"] is None:
        return None
    return float(c["cell_leakage_power"])


def sheet(family: str, name: str, params: dict, gds_dir: Path, img_dir: Path,
          lib_dir: Path = LIB_DIR) -> Sheet:
    info = catalog.info(family, name, params)
    gds, _ = build.write_cell(gds_dir, family, name, params)
    png = render(gds, name, img_dir / f"{name}.png")
    w, h = boundary(gds, name)
    sw, rh = site_width() / 1000.0, row_height() / 1000.0     # dbu -> µm
    sites = int(round(w / sw))

    ours = [find_cell(load_lib(lib_dir / c[3]), name) for c in CORNERS]
    kit_name, kit_note = KIT_EQUIV.get(name, (None, ""))
    kit = [None] * len(CORNERS)
    notes = []
    if kit_name:
        kit = [find_cell(load_lib(kit_lib_dir() / c[4]), kit_name) for c in CORNERS]
        if all(k is None for k in kit):
            notes.append(f"{kit_name} is not in the kit Liberty files: no kit equivalent")
            kit_name, kit_note = None, ""
    kit_pin = KIT_PINS.get(kit_name, {})
    area = sites * sw * rh
    stale = {float(c["area"]) for c in ours
             if c is not None and c["area"] is not None and abs(float(c["area"]) - area) > 1e-3}
    if stale:
        notes.append(f"lib/ gives area {', '.join(f'{a:g}' for a in sorted(stale))} µm², not "
                     f"the {area:.4f} µm² drawn now: it was characterised on an earlier layout")

    rows, point, interp = _rows_for(ours, kit, kit_pin)
    if interp:
        notes.append("kit values at points off the kit's index are interpolated bilinearly")
    ins = [p for p, d in info.ports.items() if d in ("input", "inout")]
    for p in ins:
        rows.append(Row(f"{p} {'pin' if info.ports[p] == 'inout' else 'input'} capacitance", "fF", 1e3, [_cap(c, p) for c in ours],
                        [_cap(c, kit_pin.get(p, p)) for c in kit], f"{p}-cap"))
    rows.append(Row("leakage (cell_leakage_power)", "pW", 1.0, [_leak(c) for c in ours],
                    [_leak(c) for c in kit], "leakage"))
    pins = [(p, d) for p, d in info.ports.items()]

    kit_area = float(kit[1]["area"]) if kit_name and kit[1] is not None else None
    s = Sheet(name=name, family=family, kind=info.kind,
              doc=getattr(info.design, "doc", "") or "", function=function_lines(info.function),
              pins=pins, kit=kit_name, kit_note=kit_note, image=f"img/{name}.png",
              width=w, height=h, sites=sites, area=area, kit_area=kit_area,
              kit_sites=round(kit_area / (sw * rh), 2) if kit_area else None,
              point=point, rows=rows, notes=notes,
              corner_state=[c is not None for c in ours])
    s.plots = plots(s)
    return s


# ---------------------------------------------------------------- SVG plots
PLOT_W, PLOT_H, PAD_L, PAD_R, PAD_T, PAD_B = 440, 300, 56, 16, 26, 100   # px; legend below
SERIES_STYLE = {"ours": ("#1f5fbf", ""), "kit": ("#c0392b", "5,4")}


def _ticks(hi: float) -> list[float]:
    """About five round ticks from 0 to >= hi."""
    if hi <= 0:
        return [0.0, 1.0]
    raw = hi / 4
    mag = 10 ** np.floor(np.log10(raw))
    step = next(m * mag for m in (1, 2, 2.5, 5, 10) if m * mag >= raw)
    return [float(step * i) for i in range(int(np.ceil(hi / step)) + 1)]


def plot(title: str, unit: str, series: list) -> dict:
    """One plot against temperature. series: (label, who, [(T, value)...], marker). Returns
    the geometry the template draws (pixel coordinates)."""
    xs = [-40.0, 125.0]
    vals = [v for _, _, pts, _ in series for _, v in pts]
    ticks = _ticks(max(vals) * 1.05 if vals else 1.0)
    y_hi = ticks[-1]
    iw, ih = PLOT_W - PAD_L - PAD_R, PLOT_H - PAD_T - PAD_B

    def px(t):
        return PAD_L + (t - xs[0]) / (xs[1] - xs[0]) * iw

    def py(v):
        return PAD_T + ih - v / y_hi * ih

    lines = []
    for label, who, pts, marker in series:
        if not pts:
            continue
        color, dash = SERIES_STYLE[who]
        lines.append({"label": label, "color": color, "dash": dash, "marker": marker,
                      "segments": [(round(px(t0), 1), round(py(v0), 1), round(px(t1), 1), round(py(v1), 1))
                                   for (t0, v0), (t1, v1) in zip(pts, pts[1:])],
                      "dots": [(round(px(t), 1), round(py(v), 1), f"{t:g} °C: {v:.4g} {unit}")
                               for t, v in pts]})
    return {"title": title, "unit": unit, "w": PLOT_W, "h": PLOT_H,
            "x0": PAD_L, "x1": PLOT_W - PAD_R, "y0": PAD_T, "y1": PAD_T + ih,
            "xticks": [(round(px(t), 1), f"{t:g}") for t in (-40, 0, 25, 50, 75, 100, 125)],
            "yticks": [(round(py(v), 1), f"{v:g}") for v in ticks], "lines": lines}


def plots(s: Sheet) -> list[dict]:
    temps_ours = [c[1] for c in CORNERS]
    temps_kit = [c[5] for c in CORNERS]
    out = []
    delays = [r for r in s.rows if r.unit == "ps" and " delay, " in r.label]
    if delays:
        # the representative arc: the first delay arc of the spec (clock arc for clocked cells)
        stem = delays[0].label.rsplit(",", 1)[0]
        pair = [r for r in delays if r.label.rsplit(",", 1)[0] == stem]
        series = []
        for r in pair:
            edge = r.label.rsplit(",", 1)[1].strip()
            mk = "circle" if edge == "rise" else "square"
            series.append((f"lugate {edge}", "ours",
                           [(t, v * 1e3) for t, v in zip(temps_ours, r.ours) if v is not None], mk))
            if s.kit:
                series.append((f"{s.kit} {edge}", "kit",
                               [(t, v * 1e3) for t, v in zip(temps_kit, r.kit) if v is not None], mk))
        out.append(plot(f"{stem}", "ps", series))
    leak = next(r for r in s.rows if r.key == "leakage")
    series = [("lugate", "ours", [(t, v) for t, v in zip(temps_ours, leak.ours) if v is not None],
               "circle")]
    if s.kit:
        series.append((s.kit, "kit", [(t, v) for t, v in zip(temps_kit, leak.kit) if v is not None],
                       "circle"))
    out.append(plot("leakage", "pW", series))
    return out


# ---------------------------------------------------------------- pages
def fmt(v, scale: float) -> str:
    if v is None:
        return ""
    x = v * scale
    return f"{x:.1f}" if abs(x) >= 10 else f"{x:.3g}"


def write_pages(sheets: list[Sheet], out: Path, source: str) -> list[Path]:
    import jinja2
    e = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), autoescape=True,
                           undefined=jinja2.StrictUndefined)
    e.filters["fmt"] = fmt
    page = e.get_template("datasheet.html.j2")
    index = e.get_template("datasheet_index.html.j2")
    corners = [{"name": c[0], "t": c[1], "v": c[2], "lib": c[3], "kit_lib": c[4], "kit_t": c[5]}
               for c in CORNERS]
    common = dict(corners=corners, corner_note=CORNER_NOTE, not_char=NOT_CHAR, source=source,
                  target=(TARGET_SLEW, TARGET_LOAD), target_c=TARGET_CONSTRAINT,
                  kit_dir=str(kit_lib_dir()))
    paths = []
    for s in sheets:
        p = out / f"{s.name}.html"
        p.write_text(page.render(s=s, **common))
        paths.append(p)
    p = out / "index.html"
    p.write_text(index.render(sheets=sheets, **common))
    return paths + [p]


def main(argv=None) -> None:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default="build/datasheets")
    ap.add_argument("--lib-dir", default=str(LIB_DIR), help="folder of our Liberty files")
    ap.add_argument("--cells", nargs="*", help="only these cells (default: every fixed cell)")
    a = ap.parse_args(argv)
    out = Path(a.out)
    t0 = time.time()
    sheets = []
    for family, name, params in catalog.all_cells():
        if a.cells and name not in a.cells:
            continue
        sheets.append(sheet(family, name, params, out / "gds", out / "img", Path(a.lib_dir)))
        print(f"{name:20s} {time.time() - t0:6.1f} s", flush=True)
    write_pages(sheets, out, "lugate.views.datasheet from lib/*.lib, the kit Liberty, the PCells")
    print(f"{len(sheets)} pages + index in {out} ({time.time() - t0:.1f} s)")


if __name__ == "__main__":
    main()
