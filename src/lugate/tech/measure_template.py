"""Measure the standard-cell row template from the kit's own library, and freeze it.

Every value comes from geometry in ``libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds``
(all cells, not one), from ``lef/sg13g2_stdcell.lef`` / ``lef/sg13g2_tech.lef`` and,
for device models and gate lengths, from ``cdl/sg13g2_stdcell.cdl``.  Sequential
cells are told apart from combinational ones by the Liberty (``ff``/``latch``/
``statetable`` groups in the typical corner).

Where the cells agree the value is recorded as is.  Where they disagree on something
that may vary (NWell bottom edge, implant overhangs...) the template adopts the value
the combinational cells agree on (their mode) and records the spread: min/max over
all cells and every cell that deviates.  Things that must be uniform (row height,
site, boundary, rails, rail pins, tie contact grid) raise ``TemplateError``.

    python -m lugate.tech.measure_template            # measure, compare, exit 1 on drift
    python -m lugate.tech.measure_template --write    # (re)freeze template.json

Lengths are integer dbu (1 dbu = 1 nm).
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

from .. import kit

GENERATOR = "lugate.tech.measure_template"
TEMPLATE_JSON = Path(__file__).with_name("template.json")

STD = Path("libs.ref/sg13g2_stdcell")
GDS = STD / "gds/sg13g2_stdcell.gds"
LEF = STD / "lef/sg13g2_stdcell.lef"
TECH_LEF = STD / "lef/sg13g2_tech.lef"
CDL = STD / "cdl/sg13g2_stdcell.cdl"
LIB_TYP = STD / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
NOTES = STD / "doc/ReleaseNotes.txt"
LYP = Path("libs.tech/klayout/tech/sg13g2.lyp")

# GDS layer/datatype pairs read (names are taken from the kit's .lyp, not from here)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1, METAL1_PIN, METAL1_TEXT = (8, 0), (8, 2), (8, 25)
PSD = (14, 0)
NWELL = (31, 0)
PRBOUNDARY = (189, 4)


class TemplateError(RuntimeError):
    """The kit disagrees with itself on something the row template needs uniform."""


def kit_root() -> Path:
    return kit.root()


# ----------------------------------------------------------------------------- helpers
def _um(v: str | float, dbu_per_um: int) -> int:
    return int(round(float(v) * dbu_per_um))


def _uniform(what: str, per_cell: dict[str, object]):
    """The single value all cells share, or TemplateError naming the dissenters."""
    cnt = Counter(json.dumps(v, sort_keys=True) for v in per_cell.values())
    if len(cnt) != 1:
        common = cnt.most_common(1)[0][0]
        odd = {c: v for c, v in per_cell.items() if json.dumps(v, sort_keys=True) != common}
        raise TemplateError(
            f"kit cells disagree on {what} (must be uniform): majority {common}, "
            f"{len(odd)} cell(s) differ: {dict(sorted(odd.items()))}")
    return next(iter(per_cell.values()))


def _adopt(per_cell: dict[str, int], comb: set[str]) -> tuple[int, dict]:
    """Adopt the combinational cells' mode; report the spread over all cells."""
    comb_vals = Counter(v for c, v in per_cell.items() if c in comb)
    adopted, n = comb_vals.most_common(1)[0]
    if n * 2 <= sum(comb_vals.values()):
        raise TemplateError(f"no majority among combinational cells: {dict(comb_vals)}")
    vals = list(per_cell.values())
    odd = {c: v for c, v in sorted(per_cell.items()) if v != adopted}
    spread = {
        "min": min(vals), "max": max(vals),
        "cells_agreeing": len(vals) - len(odd), "cells_differing": len(odd),
        "differing": odd,
        "differing_sequential": sorted(c for c in odd if c not in comb),
    }
    return adopted, spread


def _shapes(cell: db.Cell, layout: db.Layout, ld) -> db.Region:
    idx = layout.find_layer(*ld)
    return db.Region() if idx is None else db.Region(cell.shapes(idx))


def _full_width_bands(region: db.Region, x0: int, x1: int) -> list[tuple[int, int]]:
    """y-intervals over which ``region`` covers the whole x-range [x0, x1]."""
    ys = sorted({pt.y for poly in region.each_merged() for pt in poly.each_point_hull()})
    bands: list[list[int]] = []
    for ya, yb in zip(ys, ys[1:]):
        if (db.Region(db.Box(x0, ya, x1, yb)) - region).is_empty():
            if bands and bands[-1][1] == ya:
                bands[-1][1] = yb
            else:
                bands.append([ya, yb])
    return [tuple(b) for b in bands]


def _layer_names(root: Path) -> dict[tuple[int, int], str]:
    text = (root / LYP).read_text()
    names = {}
    for name, src in re.findall(r"<name>([^<]*)</name>\s*<source>(\d+/\d+)[^<]*</source>", text):
        l, d = (int(x) for x in src.split("@")[0].split("/"))
        names.setdefault((l, d), name)
    return names


def _lname(names, ld) -> str:
    return names.get(tuple(ld), "").split(".")[0]


# ----------------------------------------------------------------------------- LEF
def _parse_tech_lef(path: Path) -> dict:
    text = path.read_text()
    dbu = int(re.search(r"DATABASE\s+MICRONS\s+(\d+)", text).group(1))
    grid = _um(re.search(r"MANUFACTURINGGRID\s+([\d.]+)", text).group(1), dbu)
    tracks = {}
    for name, body in re.findall(r"^LAYER\s+(Metal\d)\s*\n(.*?)^END\s+\1", text, re.M | re.S):
        if "ROUTING" not in body:
            continue
        g = lambda key: re.search(rf"^\s*{key}\s+(\S+)\s*;", body, re.M).group(1)
        tracks[name] = {"direction": g("DIRECTION")[0], "pitch": _um(g("PITCH"), dbu),
                        "offset": _um(g("OFFSET"), dbu), "width": _um(g("WIDTH"), dbu)}
    return {"dbu": dbu, "grid": grid, "tracks": tracks}


def _parse_cell_lef(path: Path, dbu: int) -> dict:
    text = path.read_text()
    site = {}
    m = re.search(r"^SITE\s+(\S+)(.*?)^END\s+\1", text, re.M | re.S)
    if m:
        body = m.group(2)
        w, h = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body).groups()
        site = {"name": m.group(1), "class": re.search(r"CLASS\s+(\w+)", body).group(1),
                "width": _um(w, dbu), "height": _um(h, dbu),
                "symmetry": re.search(r"SYMMETRY\s+([^;]*);", body).group(1).strip()}
    macros = {}
    for name, body in re.findall(r"^MACRO\s+(\S+)\s*\n(.*?)^END\s+\1", text, re.M | re.S):
        w, h = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body).groups()
        pins = {}
        for pname, pbody in re.findall(r"^\s*PIN\s+(\S+)\s*\n(.*?)^\s*END\s+\1", body, re.M | re.S):
            use = re.search(r"USE\s+(\w+)", pbody)
            pins[pname] = {
                "use": use.group(1) if use else "SIGNAL",
                "layers": sorted({l for l in re.findall(r"^\s*LAYER\s+(\S+)\s*;", pbody, re.M)}),
            }
        macros[name] = {
            "class": re.search(r"CLASS\s+([^;]*);", body).group(1).strip(),
            "width": _um(w, dbu), "height": _um(h, dbu),
            "symmetry": re.search(r"SYMMETRY\s+([^;]*);", body).group(1).strip(),
            "site": re.search(r"SITE\s+(\S+)\s*;", body).group(1),
            "pins": pins,
        }
    return {"site": site, "macros": macros}


# ----------------------------------------------------------------------------- other kit files
def _sequential_cells(root: Path) -> set[str]:
    seq, cell = set(), None
    with open(root / LIB_TYP) as fh:
        for line in fh:
            m = re.match(r"\s*cell\s*\(\s*\"?([\w]+)\"?\s*\)", line)
            if m:
                cell = m.group(1)
            elif cell and re.match(r"\s*(ff|latch|ff_bank|latch_bank|statetable)\s*\(", line):
                seq.add(cell)
    return seq


def _devices(root: Path, dbu: int) -> dict:
    """MOS models and gate lengths from the kit's CDL netlist."""
    scale = {"n": 1e-3, "u": 1.0}
    models, lengths, cell = Counter(), {}, None
    for line in (root / CDL).read_text().splitlines():
        if line.upper().startswith(".SUBCKT"):
            cell = line.split()[1]
        elif line[:1] in ("M", "m") and cell:
            tok = line.split()
            model = tok[5]
            models[model] += 1
            m = re.search(r"\bl=([\d.]+)([nu])", line)
            lengths.setdefault(cell, set()).add(_um(float(m.group(1)) * scale[m.group(2)], dbu))
    mos = sorted(models)
    nmos = [m for m in mos if "nmos" in m]
    pmos = [m for m in mos if "pmos" in m]
    if len(nmos) != 1 or len(pmos) != 1:
        raise TemplateError(f"expected one nmos and one pmos model in the library, got {mos}")
    per_cell_min = {c: min(v) for c, v in lengths.items()}
    l_min = min(per_cell_min.values())
    other = {c: sorted(v) for c, v in sorted(lengths.items()) if v != {l_min}}
    return {"nmos": nmos[0], "pmos": pmos[0], "l_min": l_min,
            "cells_all_l_min": sum(1 for v in lengths.values() if v == {l_min}),
            "l_exceptions": other, "source": str(CDL)}


def _stdcell_rev(root: Path) -> str | None:
    try:
        m = re.search(r"^\s*Revision\s*:\s*(\S+)", (root / NOTES).read_text(errors="replace"), re.M)
        return m.group(1) if m else None
    except OSError:
        return None


# ----------------------------------------------------------------------------- per-cell geometry
def _measure_cell(layout: db.Layout, cell: db.Cell) -> dict:
    r = {}
    pr = [s.bbox() for s in cell.shapes(layout.find_layer(*PRBOUNDARY)).each()] \
        if layout.find_layer(*PRBOUNDARY) is not None else []
    if len(pr) != 1:
        raise TemplateError(f"{cell.name}: expected one prBoundary box, found {len(pr)}")
    b = pr[0]
    W, H = b.right, b.top
    r["boundary"] = [b.left, b.bottom, b.right, b.top]
    r["width"], r["height"] = W, H

    # rails: full-width Metal1 bands touching y=0 and y=H
    for key, ld in (("rail", METAL1), ("rail_pin", METAL1_PIN)):
        reg = _shapes(cell, layout, ld).merged()
        bands = _full_width_bands(reg, 0, W)
        vss = [bd for bd in bands if bd[0] <= 0 <= bd[1]]
        vdd = [bd for bd in bands if bd[0] <= H <= bd[1]]
        if len(vss) != 1 or len(vdd) != 1:
            raise TemplateError(f"{cell.name}: no full-width {key} on {ld} at y=0 / y={H}")
        r[key] = {"vss": list(vss[0]), "vdd": list(vdd[0])}
        # the rail must stop at the boundary in x
        for (y0, y1) in (vss[0], vdd[0]):
            strip = reg & db.Region(db.Box(-10 * W - 10000, y0, 10 * W + 10000, y1))
            bb = strip.bbox()
            r.setdefault(key + "_x", []).append([bb.left, bb.right - W])
    # rail labels
    labels = {}
    ti = layout.find_layer(*METAL1_TEXT)
    for s in (cell.shapes(ti).each() if ti is not None else []):
        if s.is_text() and s.text_string in ("VSS", "VDD"):
            labels[s.text_string] = s.text_pos.y
    r["labels_on_rails"] = all(
        n in labels and r["rail"][n.lower()][0] <= labels[n] <= r["rail"][n.lower()][1]
        for n in ("VSS", "VDD"))

    # NWell
    nw = _shapes(cell, layout, NWELL).merged()
    nwb = nw.bbox()
    r["nwell"] = {"y0": nwb.bottom, "y1": nwb.top, "x_left": -nwb.left, "x_right": nwb.right - W,
                  "polygons": nw.count(), "rect": nw.count() == 1 and nw.is_box()}

    # pSD: tie band touches y=0, PMOS band is the rest (above mid-height)
    psd = _shapes(cell, layout, PSD).merged()
    tie = [p.bbox() for p in psd.each() if p.bbox().bottom <= 0 <= p.bbox().top]
    pm = db.Region([p for p in psd.each() if p.bbox().bottom > H // 3])
    if len(tie) != 1 or pm.is_empty():
        raise TemplateError(f"{cell.name}: pSD tie band / PMOS band not found")
    t = tie[0]
    pb = pm.bbox()
    r["psd_tie"] = {"y0": t.bottom, "y1": t.top, "x_left": -t.left, "x_right": t.right - W}
    r["psd_pmos"] = {"y0": pb.bottom, "y1": pb.top, "x_left": -pb.left, "x_right": pb.right - W,
                     "rect": pm.count() == 1 and pm.is_box()}
    r["nsd_used"] = not _shapes(cell, layout, NSD).is_empty()

    # tie Activ: Activ shapes overlapping the rails
    act = _shapes(cell, layout, ACTIV)
    nwell_reg = nw
    for key, rail, yedge in (("sub_activ", r["rail"]["vss"], 0), ("well_activ", r["rail"]["vdd"], H)):
        band = db.Region(db.Box(-W, rail[0], 2 * W, rail[1]))
        a = (act.interacting(band) & band).merged()
        # the tie is the Activ band that spans the cell at the row edge; device Activ
        # abutting it (e.g. source diffusion) sticks out of it only over part of the width
        ab = a.bbox()
        full = [f for f in _full_width_bands(a, ab.left, ab.right) if f[0] <= yedge <= f[1]]
        if len(full) != 1:
            raise TemplateError(f"{cell.name}: no full-width tie Activ at y={yedge}")
        r[key] = {"y0": full[0][0], "y1": full[0][1], "x_left": ab.left, "x_right": W - ab.right,
                  "full_width": True}
    sub = db.Region(db.Box(0, r["sub_activ"]["y0"], W, r["sub_activ"]["y1"])) & act
    well = db.Region(db.Box(0, r["well_activ"]["y0"], W, r["well_activ"]["y1"])) & act
    r["sub_tie_pplus"] = (sub - psd).is_empty()
    r["well_tie_nplus_in_nwell"] = (well & psd).is_empty() and (well - nwell_reg).is_empty()

    # contacts on the rails (the kit GDS carries duplicate Cont boxes; dedupe by merging)
    cont = _shapes(cell, layout, CONT).merged()
    for key, rail in (("vss", r["rail"]["vss"]), ("vdd", r["rail"]["vdd"])):
        cs = [p.bbox() for p in cont.each() if rail[0] <= p.bbox().center().y <= rail[1]]
        r["cont_" + key] = {
            "sizes": sorted({(c.width(), c.height()) for c in cs}),
            "x": sorted(c.center().x for c in cs),
            "y": sorted({c.center().y for c in cs}),
        }
    return r


# ----------------------------------------------------------------------------- the template
def measure(root: Path | None = None) -> dict:
    root = Path(root) if root else kit_root()
    tech = _parse_tech_lef(root / TECH_LEF)
    dbu = tech["dbu"]
    lef = _parse_cell_lef(root / LEF, dbu)
    names = _layer_names(root)

    layout = db.Layout()
    layout.read(str(root / GDS))
    if abs(layout.dbu * dbu - 1.0) > 1e-9:
        raise TemplateError(f"GDS dbu {layout.dbu} µm does not match LEF {dbu}/µm")
    cells = {c.name: c for c in layout.each_cell() if c.is_top()}
    if set(cells) != set(lef["macros"]):
        raise TemplateError(f"GDS/LEF cell sets differ: {sorted(set(cells) ^ set(lef['macros']))}")
    seq = _sequential_cells(root)
    comb = set(cells) - seq
    per = {n: _measure_cell(layout, c) for n, c in sorted(cells.items())}
    macros = lef["macros"]
    site = lef["site"]

    # --- uniform things
    height = _uniform("row height (prBoundary)", {n: r["height"] for n, r in per.items()})
    origin = _uniform("prBoundary origin", {n: r["boundary"][:2] for n, r in per.items()})
    _uniform("LEF height", {n: m["height"] for n, m in macros.items()})
    if height != site["height"]:
        raise TemplateError(f"GDS row height {height} != LEF site height {site['height']}")
    bad_w = {n: (r["width"], macros[n]["width"]) for n, r in per.items()
             if r["width"] != macros[n]["width"] or r["width"] % site["width"]}
    if bad_w:
        raise TemplateError(f"cell width not = LEF SIZE / not whole sites: {bad_w}")
    _uniform("LEF SITE", {n: m["site"] for n, m in macros.items()})
    macro_sym = _uniform("macro SYMMETRY", {n: m["symmetry"] for n, m in macros.items()})
    rails = _uniform("Metal1 rails", {n: r["rail"] for n, r in per.items()})
    rail_pins = _uniform("Metal1 rail pins", {n: r["rail_pin"] for n, r in per.items()})
    if rails != rail_pins:
        raise TemplateError(f"rail drawing {rails} != rail pin {rail_pins}")
    # rails should stop at the prBoundary in x; the kit has a few nm of slop in some cells
    # (a drawing defect that does not change the template) - recorded, not fatal
    rail_x_odd = {n: {"vss": r["rail_x"][0], "vdd": r["rail_x"][1]} for n, r in per.items()
                  if r["rail_x"] != [[0, 0], [0, 0]]}
    if any(abs(v) > site["width"] // 2 for d in rail_x_odd.values() for p in d.values() for v in p):
        raise TemplateError(f"Metal1 rail runs well past the boundary: {rail_x_odd}")
    _uniform("rail labels inside rails", {n: r["labels_on_rails"] for n, r in per.items()})
    rail_w = {rails["vss"][1] - rails["vss"][0], rails["vdd"][1] - rails["vdd"][0]}
    if len(rail_w) != 1:
        raise TemplateError(f"VSS and VDD rails differ in width: {rails}")
    if rails["vss"][0] + rails["vss"][1] != 0 or rails["vdd"][0] + rails["vdd"][1] != 2 * height:
        raise TemplateError(f"rails not centred on the row edges: {rails}")
    for n, m in macros.items():
        pg = {p["use"] for p in m["pins"].values()}
        if not {"POWER", "GROUND"} <= pg:
            raise TemplateError(f"{n}: LEF lacks POWER/GROUND pins")

    # --- ties
    tie_sizes = _uniform("rail contact size", {n: r["cont_vss"]["sizes"] + r["cont_vdd"]["sizes"]
                                               for n, r in per.items()})
    if len({tuple(s) for s in tie_sizes}) != 1:
        raise TemplateError(f"rail contacts not one square size: {tie_sizes}")
    csz = tie_sizes[0][0]
    vss_y = _uniform("VSS tie contact y", {n: r["cont_vss"]["y"] for n, r in per.items()})
    vdd_y = _uniform("VDD tie contact y", {n: r["cont_vdd"]["y"] for n, r in per.items()})
    sw = site["width"]
    on_grid, missing = {}, {}
    for n, r in per.items():
        want = [sw // 2 + k * sw for k in range(r["width"] // sw)]
        on_grid[n] = all(x in want for x in r["cont_vss"]["x"] + r["cont_vdd"]["x"])
        gaps = {rl: [x for x in want if x not in r["cont_" + rl]["x"]] for rl in ("vss", "vdd")}
        gaps = {rl: g for rl, g in gaps.items() if g}
        if gaps:
            missing[n] = gaps
    _uniform("tie contacts on the grid x = site/2 + k*site", on_grid)
    if any(not per[n]["cont_vss"]["x"] or not per[n]["cont_vdd"]["x"] for n in missing):
        raise TemplateError(f"cell without any tie contact on a rail: {missing}")
    inset = {}
    for key in ("sub_activ", "well_activ"):
        inset[key] = _uniform(f"{key} x inset (tie Activ spans the cell)",
                              {n: max(r[key]["x_left"], r[key]["x_right"]) for n, r in per.items()})
    sub_y = _uniform("substrate-tie Activ y", {n: [r["sub_activ"]["y0"], r["sub_activ"]["y1"]]
                                               for n, r in per.items()})
    well_y = _uniform("well-tie Activ y", {n: [r["well_activ"]["y0"], r["well_activ"]["y1"]]
                                           for n, r in per.items()})
    _uniform("substrate tie is P+ (inside pSD)", {n: r["sub_tie_pplus"] for n, r in per.items()})
    _uniform("well tie is N+ in NWell", {n: r["well_tie_nplus_in_nwell"] for n, r in per.items()})
    nsd_cells = sorted(n for n, r in per.items() if r["nsd_used"])
    tapcells = sorted(n for n, m in macros.items() if "WELLTAP" in m["class"] or "ENDCAP" in m["class"])

    # --- NWell and pSD: adopt combinational mode, record spread
    def adopt(key, field):
        return _adopt({n: r[key][field] for n, r in per.items()}, comb)

    def adopt_overhang(key):
        both = {n: (r[key]["x_left"], r[key]["x_right"]) for n, r in per.items()}
        vote = Counter(v for n, pair in both.items() if n in comb for v in pair)
        adopted = vote.most_common(1)[0][0]
        odd = {n: list(v) for n, v in sorted(both.items()) if v != (adopted, adopted)}
        flat = [v for pair in both.values() for v in pair]
        return adopted, {"min": min(flat), "max": max(flat),
                         "cells_agreeing": len(both) - len(odd), "cells_differing": len(odd),
                         "differing_left_right": odd,
                         "differing_sequential": sorted(c for c in odd if c not in comb)}

    nw_y0, nw_y0_s = adopt("nwell", "y0")
    nw_y1, nw_y1_s = adopt("nwell", "y1")
    nw_x, nw_x_s = adopt_overhang("nwell")
    nwell = {"layer": _lname(names, NWELL), "ld": list(NWELL), "y0": nw_y0, "y1": nw_y1,
             "x_overhang": nw_x, "adopted": "mode of the combinational cells",
             "y0_spread": nw_y0_s, "x_overhang_spread": nw_x_s,
             "non_rectangular": sorted(n for n, r in per.items() if not r["nwell"]["rect"])}
    if nw_y1_s["cells_differing"]:
        nwell["y1_spread"] = nw_y1_s

    psd = {"layer": _lname(names, PSD), "ld": list(PSD)}
    for band, key in (("tie", "psd_tie"), ("pmos", "psd_pmos")):
        y0, y0s = adopt(key, "y0")
        y1, y1s = adopt(key, "y1")
        xo, xos = adopt_overhang(key)
        d = {"y0": y0, "y1": y1, "x_overhang": xo, "x_overhang_spread": xos}
        for nm, s in (("y0_spread", y0s), ("y1_spread", y1s)):
            if s["cells_differing"]:
                d[nm] = s
        if key == "psd_pmos":
            d["non_rectangular"] = sorted(n for n, r in per.items() if not r[key]["rect"])
        psd[band] = d
    psd["adopted"] = "mode of the combinational cells"
    psd["nsd_used_by"] = nsd_cells

    # --- pins
    pin_layers = Counter()
    exceptions = {}
    for n, m in macros.items():
        ls = sorted({l for p in m["pins"].values() for l in p["layers"]})
        pin_layers.update(ls)
        if ls != ["Metal1"]:
            exceptions[n] = ls

    tmpl = {
        "generator": GENERATOR,
        "source": {"gds": str(GDS), "lef": str(LEF), "tech_lef": str(TECH_LEF),
                   "cdl": str(CDL), "liberty": str(LIB_TYP),
                   "stdcell_rev": _stdcell_rev(root), "cells_measured": len(per),
                   "cells_sequential": len(seq & set(per)), "cells_combinational": len(comb)},
        "dbu_per_um": dbu,
        "grid": tech["grid"],
        "site": {"name": site["name"], "width": site["width"], "height": site["height"],
                 "symmetry": site["symmetry"]},
        "macro_symmetry": macro_sym,
        "boundary": {"layer": _lname(names, PRBOUNDARY), "ld": list(PRBOUNDARY),
                     "origin": origin, "width_multiple_of_site": True},
        "rails": {"layer": _lname(names, METAL1), "ld": list(METAL1), "pin_ld": list(METAL1_PIN),
                  "label_ld": list(METAL1_TEXT), "width": rail_w.pop(),
                  "vss": {"y0": rails["vss"][0], "y1": rails["vss"][1]},
                  "vdd": {"y0": rails["vdd"][0], "y1": rails["vdd"][1]},
                  "x_extent": "0..cell width",
                  "x_overshoot_cells": rail_x_odd},
        "nwell": nwell,
        "psd": psd,
        "ties": {
            "policy": "in_cell",
            "tap_cells": tapcells,
            "sub_activ": {"layer": _lname(names, ACTIV), "ld": list(ACTIV),
                          "y0": sub_y[0], "y1": sub_y[1], "x_inset": inset["sub_activ"]},
            "well_activ": {"layer": _lname(names, ACTIV), "ld": list(ACTIV),
                           "y0": well_y[0], "y1": well_y[1], "x_inset": inset["well_activ"]},
            "contact": {"layer": _lname(names, CONT), "ld": list(CONT), "size": csz,
                        "x0": sw // 2, "pitch": sw,
                        "vss_y": vss_y[0] if len(vss_y) == 1 else vss_y,
                        "vdd_y": vdd_y[0] if len(vdd_y) == 1 else vdd_y,
                        "per_site_per_rail": 1,
                        "cells_missing_contacts": missing},
        },
        "pins": {"layer": _lname(names, METAL1), "pin_ld": list(METAL1_PIN),
                 "label_ld": list(METAL1_TEXT), "exceptions": exceptions},
        "tracks": {k: {"direction": v["direction"], "pitch": v["pitch"], "offset": v["offset"],
                       "width": v["width"]} for k, v in sorted(tech["tracks"].items())
                   if k in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")},
        "devices": _devices(root, dbu),
    }
    return tmpl


# ----------------------------------------------------------------------------- compare / CLI
def compare(frozen, measured, path: str = "") -> list[str]:
    """Dotted key paths where ``measured`` differs from ``frozen`` (empty if equal)."""
    if isinstance(frozen, dict) and isinstance(measured, dict):
        out = []
        for k in sorted(set(frozen) | set(measured), key=str):
            p = f"{path}.{k}" if path else str(k)
            if k not in frozen:
                out.append(f"{p}: new key, measured {measured[k]!r}")
            elif k not in measured:
                out.append(f"{p}: missing from measurement (frozen {frozen[k]!r})")
            else:
                out.extend(compare(frozen[k], measured[k], p))
        return out
    if isinstance(frozen, (list, tuple)) and isinstance(measured, (list, tuple)) \
            and len(frozen) == len(measured):
        out = []
        for i, (a, b) in enumerate(zip(frozen, measured)):
            out.extend(compare(a, b, f"{path}[{i}]"))
        return out
    if frozen != measured or type(frozen) is not type(measured):
        return [f"{path}: frozen {frozen!r} != measured {measured!r}"]
    return []


def dumps(tmpl: dict) -> str:
    text = json.dumps(tmpl, indent=1, ensure_ascii=False)
    # keep short lists of scalars ([189, 4], [0, 5]) on one line
    return re.sub(r"\[\s*([^\[\]{}]*?)\s*\]",
                  lambda m: "[" + ", ".join(x.strip() for x in m.group(1).split(",")) + "]"
                  if len(m.group(1)) < 400 else m.group(0), text) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m " + GENERATOR, description=__doc__.split("\n")[0])
    ap.add_argument("--write", action="store_true", help=f"freeze the measurement into {TEMPLATE_JSON}")
    ap.add_argument("--out", type=Path, default=TEMPLATE_JSON)
    a = ap.parse_args(argv)
    try:
        tmpl = measure()
    except TemplateError as e:
        print(f"KIT DISAGREES: {e}", file=sys.stderr)
        return 2
    # round-trip through JSON so tuples/lists compare like the frozen file
    tmpl = json.loads(dumps(tmpl))
    if a.write:
        a.out.write_text(dumps(tmpl))
        print(f"wrote {a.out}")
        return 0
    sys.stdout.write(dumps(tmpl))
    if not a.out.exists():
        print(f"no frozen template at {a.out}", file=sys.stderr)
        return 1
    diffs = compare(json.loads(a.out.read_text()), tmpl)
    for d in diffs:
        print("DIFFERS " + d, file=sys.stderr)
    return 1 if diffs else 0


if __name__ == "__main__":
    sys.exit(main())
