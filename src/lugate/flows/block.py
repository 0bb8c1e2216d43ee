"""lugate's test block through OpenROAD-flow-scripts (ihp-sg13g2) and the kit's sign-off.

Steps (``python -m lugate.flows.block <step>``; ``make block`` runs ``all``):

* ``views``   -- collect lugate's views for the flow into ``build/block/views``: one GDS of every
  fixed cell (``build/lib/*.gds``), ``lugate.lef`` (``make views``), ``lugate.cdl`` and
  ``kit_plus_lugate.cdl`` (the kit's CDL from $PDK_ROOT, then lugate's), and ``stubs.v``:
  blackbox modules for the lugate cells that the block instantiates but the Liberty in
  ``lib/`` does not model yet (so that yosys accepts the hand instantiations). A stub carries
  pins only: no timing, no function; the report lists which cells were stubbed.
* ``flow``    -- ORFS (``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/config.mk``) in
  ``build/block/<variant>``, NUM_CORES = :func:`lugate.parallel.jobs` (LUGATE_JOBS caps it).
* ``signoff`` -- on the final GDS: one kit DRC run with the full deck, density included
  (:func:`drc_full_deck`; violations per rule, the density rules apart, nothing waived), LVS
  against OpenROAD ``write_cdl -include_fillers`` of 6_final.odb + the kit's CDL + lugate's CDL
  (verdict from the .lvsdb, :func:`lugate.flows.lvs.run_lvs`), cell counts and areas from
  6_final.odb.
  Results in ``build/block/<variant>/signoff/signoff.json``.
* ``sta``     -- OpenSTA (in OpenROAD) at the three corners on the last database the flow
  wrote: 6_final.odb (routed) or, when routing stopped, 4_cts.odb with parasitics estimated
  from placement. Kit cells: ORFS's platform Liberty; lugate: ``views/liberty``. Setup and hold
  worst path per corner (latch time borrowing as OpenSTA reports it), in ``sta/sta.json``.
* ``gls``     -- gate-level simulation in Icarus Verilog of the routed netlist (6_final.v) with
  lugate's Verilog models (build/lib/lugate.v, ``make views``) and the kit's, against a
  behavioural reference model of the block in the testbench, random stimulus, outputs compared
  every cycle: at zero delay, with SDF back-annotation (OpenSTA ``write_sdf`` at one corner
  from 6_final.odb + 6_final.spef). Results in ``build/block/<variant>/gls/gls.json``.
  (That the comparison can fail is tests/test_block.py's: it applies a deliberate fault to a
  copy of the testbench, tests/cases/gls/reference_fault.patch.)
* ``power``   -- OpenSTA ``report_power`` on the routed block at one corner under a given input
  activity (``set_power_activity -input``), and clock-tree figures (instances driving clock
  nets, clock wire length, skew); ``build/block/<variant>/power/power.json``.
* ``report``  -- ``reports/block.md`` from the signoff/sta/gls/power JSON files that exist.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import os
import re
import shutil
import subprocess
import time
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as krdb

from ..parallel import jobs
from .drc import kit_root, read_lyrdb, run_drc, run_drc_script
from .lvs import run_lvs

REPO = Path(__file__).resolve().parents[3]
BLOCK = REPO / "block"
DESIGN = "lu_clkblock"
PLATFORM = "ihp-sg13g2"
LIBERTY_TYP = "lugate_typ_1p20V_27C.lib"
LIBERTY_FILES = ("lugate_typ_1p20V_27C.lib", "lugate_slow_1p08V_125C.lib", "lugate_fast_1p32V_m40C.lib")


def flow_home() -> Path:
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def kit_cdl() -> Path:
    return kit_root() / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"


# ------------------------------------------------------------------ views

_CELL_RE = re.compile(r"^[ \t]*cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", re.M)


def liberty_cells(liberty_dir: Path, name: str = LIBERTY_TYP) -> set[str]:
    f = liberty_dir / name
    if not f.exists():
        return set()
    return {m.group(1) for m in _CELL_RE.finditer(f.read_text())}


def _drop_cells(text: str, keep: set[str]) -> str:
    """The Liberty text without the ``cell (...) { ... }`` groups not in ``keep``."""
    out, pos = [], 0
    for m in _CELL_RE.finditer(text):
        if m.start() < pos or m.group(1) in keep:
            continue
        depth, i = 0, m.end() - 1
        while True:
            c = text[i]
            if c == "{":
                depth += 1
            elif c == "}":
                depth -= 1
                if depth == 0:
                    break
            i += 1
        out.append(text[pos:m.start()])
        pos = i + 1
    out.append(text[pos:])
    return "".join(out)


def consistent_liberty(src: Path, out: Path) -> tuple[set[str], dict[str, list[str]]]:
    """Copy the three corner files into ``out`` keeping only the cells ALL corners model.

    Multi-corner STA (CORNERS="slow typ fast") refuses a cell missing at one corner. While
    lib/ is partial the corners hold different cell sets; this keeps the common ones (nothing
    is edited inside a cell). Returns the common set and, per file, the cells dropped.
    """
    out.mkdir(parents=True, exist_ok=True)
    sets = {n: liberty_cells(src, n) for n in LIBERTY_FILES}
    common = set.intersection(*sets.values())
    dropped = {}
    for n in LIBERTY_FILES:
        (out / n).write_text(_drop_cells((src / n).read_text(), common))
        dropped[n] = sorted(sets[n] - common)
    return common, dropped


RTL_LUGATE = ("rtl/lu_clkblock.v", "rtl/lu_clkblock_aux.v", "cells_clkgate_lugate.v")


def used_cells(files: list[Path] | None = None) -> set[str]:
    """lugate cells the block's RTL (lugate variants) and clock-gate map instantiate (``files``,
    default :data:`RTL_LUGATE` in block/); the block's own modules (lu_clkblock_aux) are not
    cells."""
    used: set[str] = set()
    defined: set[str] = set()
    for f in files or [BLOCK / n for n in RTL_LUGATE]:
        text = re.sub(r"//.*", "", f.read_text())
        used |= set(re.findall(r"^\s*(lu_\w+)\s+\w+\s*\(", text, re.M))
        defined |= set(re.findall(r"^\s*module\s+(\w+)", text, re.M))
    return used - defined


def library_cells() -> list[str]:
    """Every fixed cell of the library (lugate.views.catalog), in catalog order: what the
    routed lugate block must hold at least once."""
    from ..views import catalog
    return [name for _family, name, _params in catalog.all_cells()]


def cells_missing(counts: dict[str, int]) -> list[str]:
    """The library cells of which ``counts`` (a block's masters -> instances) has none."""
    return [c for c in library_cells() if counts.get(c, 0) < 1]


def _ports(name: str) -> dict[str, str]:
    from ..cells import physical
    from ..views import catalog
    if name in physical.SPECS:
        return dict(physical.SPECS[name].ports)
    d = catalog.find_design(name)
    if d is None:
        raise KeyError(f"no spec for {name}")
    return dict(d.ports)


def write_stubs(cells: list[str], out: Path) -> None:
    lines = ["// Blackbox modules (pins only) for lugate cells the Liberty in lib/ does not model",
             "// yet. Written by lugate.flows.block views; no timing, no function.", ""]
    for c in sorted(cells):
        ports = _ports(c)
        decl = ", ".join(f"{'output' if d == 'output' else 'input' if d == 'input' else 'inout'} {p}"
                         for p, d in ports.items())
        lines.append(f"(* blackbox *) module {c} ({decl});\nendmodule\n")
    out.write_text("\n".join(lines))


def views(lib: Path, liberty: Path, out: Path) -> dict:
    out.mkdir(parents=True, exist_ok=True)
    lef = lib / "lugate.lef"
    if not lef.exists():
        raise SystemExit(f"{lef} missing: run `make views` first")
    shutil.copy(lef, out / "lugate.lef")
    gds_files = sorted(lib.glob("lu_*.gds"))
    if not gds_files:
        raise SystemExit(f"no GDS in {lib}: run `make` first")
    ly = kdb.Layout()
    for f in gds_files:
        before = {c.name for c in ly.each_cell()}
        part = kdb.Layout()
        part.read(str(f))
        clash = before & {c.name for c in part.each_cell()}
        if clash:
            raise SystemExit(f"{f}: cell names already seen in another GDS: {sorted(clash)}")
        ly.read(str(f))
    opt = kdb.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(str(out / "lugate.gds"), opt)
    cdl = "\n".join(f.read_text() for f in sorted(lib.glob("lu_*.cdl")))
    (out / "lugate.cdl").write_text(cdl)
    (out / "kit_plus_lugate.cdl").write_text(kit_cdl().read_text() + "\n" + cdl)
    have, dropped = consistent_liberty(liberty, out / "liberty")
    stub = sorted(c for c in used_cells() if c not in have)
    if stub:
        write_stubs(stub, out / "stubs.v")
    elif (out / "stubs.v").exists():
        (out / "stubs.v").unlink()
    info = {"liberty_dir": str(liberty), "liberty_cells": sorted(have), "stubbed": stub,
            "liberty_dropped_not_in_all_corners": dropped,
            "gds_cells": len(gds_files)}
    (out / "views.json").write_text(json.dumps(info, indent=1))
    print(f"views: {len(gds_files)} cells in lugate.gds; stubbed (no Liberty yet): {stub or 'none'}")
    return info


# ------------------------------------------------------------------ flow

def work_dir(variant: str, base: Path | None = None) -> Path:
    """The variant's flow folder: ``<base>/<variant>``, base ``build/block`` unless given (a
    test passes a folder of its own, :func:`lugate.parallel.run_folder`)."""
    return (REPO / "build/block" if base is None else Path(base)) / variant


def results_dir(variant: str, base: Path | None = None) -> Path:
    return work_dir(variant, base) / "results" / PLATFORM / f"{DESIGN}_{variant}" / "base"


def _shown(p: Path) -> str:
    """A path for the JSON files: relative to the repo when inside it, else absolute."""
    p = Path(p)
    return str(p.relative_to(REPO)) if p.is_relative_to(REPO) else str(p)


def pin_access_errors(log: Path) -> dict[str, int]:
    """'master/pin' -> instances the detailed router found no access point for (DRT-0073)."""
    out: dict[str, int] = {}
    for m in re.finditer(r"DRT-0073\] No access point for \S+/(\w+) \((\w+)\)", log.read_text()):
        k = f"{m.group(2)}/{m.group(1)}"
        out[k] = out.get(k, 0) + 1
    return dict(sorted(out.items()))


def flow(variant: str, cores: int | None, views_dir: Path, liberty: Path, target: str = "",
         base: Path | None = None) -> float:
    """ORFS on the variant in :func:`work_dir` (``base``); ``cores`` (capped by
    :func:`lugate.parallel.jobs`) is ORFS's NUM_CORES."""
    cores = jobs(cores)
    wd = work_dir(variant, base)
    wd.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(cores))
    cmd = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={BLOCK / 'config.mk'}",
           f"BLOCK_VARIANT={variant}", f"LUGATE_VIEWS={views_dir}", f"LUGATE_LIBERTY={liberty}",
           f"NUM_CORES={cores}"]
    if target:
        cmd.append(target)
    t0 = time.monotonic()
    with open(wd / "flow.log", "w") as log:
        proc = subprocess.run(cmd, cwd=wd, env=env, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - t0
    (wd / "flow_seconds.txt").write_text(f"{seconds:.1f}\n")
    (wd / "flow_cores.txt").write_text(f"{cores}\n")
    (wd / "pin_access_errors.json").write_text(json.dumps(pin_access_errors(wd / "flow.log"), indent=1))
    if proc.returncode != 0:
        partial_stats(variant, views_dir, base)
        tail = "\n".join((wd / "flow.log").read_text().splitlines()[-40:])
        raise SystemExit(f"ORFS failed (exit {proc.returncode}) after {seconds:.0f} s; "
                         f"log {wd / 'flow.log'}:\n{tail}")
    stale = wd / "partial.json"   # from an earlier run that stopped
    if stale.exists():
        stale.unlink()
    print(f"flow {variant}: {seconds:.0f} s")
    return seconds


# ------------------------------------------------------------------ sign-off

_OR_SCRIPT = """
read_db {odb}
write_cdl -masters {{{masters}}} -include_fillers {cdl}
set block [ord::get_db_block]
set dbu [$block getDefUnits]
set die [$block getDieArea]
set core [$block getCoreArea]
puts "DIE [expr double([$die dx])/$dbu] [expr double([$die dy])/$dbu]"
puts "CORE [expr double([$core dx])/$dbu] [expr double([$core dy])/$dbu]"
foreach inst [$block getInsts] {{
  set m [$inst getMaster]
  puts "INST [$m getName] [expr double([$m getWidth])*[$m getHeight]/$dbu/$dbu]"
}}
"""


def _openroad(script: Path, cwd: Path, log: Path):
    """Run ``openroad`` on a Tcl script in ``cwd``; its stdout and stderr go to ``log``.
    Returns (the finished process, log text)."""
    proc = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", str(jobs()), "-exit",
                          str(script)], cwd=cwd, capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    Path(log).write_text(text)
    return proc, text


def odb_stats(odb: Path, masters: list[Path], cdl_out: Path, run_dir: Path) -> dict:
    script = run_dir / "stats.tcl"
    script.write_text(_OR_SCRIPT.format(odb=odb, masters=" ".join(str(m) for m in masters),
                                        cdl=cdl_out))
    proc, _ = _openroad(script, run_dir, run_dir / "openroad.log")
    if proc.returncode != 0 or not cdl_out.exists():
        raise RuntimeError(f"openroad write_cdl/stats failed; log {run_dir / 'openroad.log'}")
    counts: dict[str, int] = {}
    areas: dict[str, float] = {}
    die = core = None
    for line in proc.stdout.splitlines():
        f = line.split()
        if not f:
            continue
        if f[0] == "INST":
            counts[f[1]] = counts.get(f[1], 0) + 1
            areas[f[1]] = areas.get(f[1], 0.0) + float(f[2])
        elif f[0] == "DIE":
            die = [float(f[1]), float(f[2])]
        elif f[0] == "CORE":
            core = [float(f[1]), float(f[2])]
    return {"die_um": die, "core_um": core, "counts": dict(sorted(counts.items())),
            "area_um2": {k: round(v, 3) for k, v in sorted(areas.items())}}


STAGES = ("1_synth", "2_floorplan", "3_place", "4_cts", "5_1_grt", "5_route", "6_final")


def partial_stats(variant: str, views_dir: Path, base: Path | None = None) -> dict | None:
    """After a failed flow: the last stage reached and the cell counts of its database."""
    res, wd = results_dir(variant, base), work_dir(variant, base)
    odbs = [s for s in ("4_cts", "3_place", "2_floorplan") if (res / f"{s}.odb").exists()]
    out: dict = {"variant": variant, "failed": True,
                 "pin_access_errors": pin_access_errors(wd / "flow.log")}
    fs = wd / "flow_seconds.txt"
    if fs.exists():
        out["flow_seconds"] = float(fs.read_text())
    if odbs:
        sd = wd / "partial"
        sd.mkdir(parents=True, exist_ok=True)
        out["last_odb"] = odbs[0]
        try:
            out["stats"] = odb_stats(res / f"{odbs[0]}.odb", [kit_cdl(), views_dir / "lugate.cdl"], sd / "x.cdl", sd)
        except RuntimeError as e:
            out["stats_error"] = str(e)
    (wd / "partial.json").write_text(json.dumps(out, indent=1))
    return out


def density_rules(deck: Path | None = None) -> re.Pattern:
    """The rules the kit's density deck reports (``rule_decks/density.drc``: every rule it writes
    through ``output_global_density_violation`` / ``output_local_density_violations``, e.g. AFil.g,
    GFil.g, M1.j .. M5.j, M1Fil.h, TM1.c), read from the deck itself, as one pattern. Every other
    rule of the full deck (Slt.i of the same file too) counts as non-density."""
    deck = deck or run_drc_script().parent / "rule_decks" / "density.drc"
    names = [m.group(2) for m in re.finditer(
        r"output_(?:global|local)_density_violations?\(\s*report_channel,\s*logger,\s*(['\"])(.+?)\1",
        deck.read_text())]
    if not names:
        raise RuntimeError(f"{deck}: no density rule found (the deck's layout changed?)")
    alts = sorted({r"\d+".join(re.escape(p) for p in re.split(r"#\{[^}]*\}", n)) for n in names})
    return re.compile("^(?:" + "|".join(alts) + ")$")


def density_figures(lyrdb: Path) -> dict[str, str]:
    """Rule -> "<measured> % (<min|max> <limit> %)" of each global density marker
    (the deck writes ratio_percent / limit_percent as texts on the marker)."""
    db = krdb.ReportDatabase("")
    db.load(str(lyrdb))
    names = {c.rdb_id(): c.name() for c in db.each_category()}
    out = {}
    for item in db.each_item():
        texts = dict(re.findall(r"text: '(\w+)\s*:\s*([^']*?)\s*'", " ".join(str(v) for v in item.each_value())))
        if "ratio_percent" in texts:
            lim = re.match(r"([\d.]+)\s*\((\w+)\)", texts.get("limit_percent", ""))
            out[names.get(item.category_id(), "?")] = (f"{float(texts['ratio_percent']):.2f} %"
                                                       + (f" ({lim.group(2)} {float(lim.group(1)):g} %)" if lim else ""))
    return dict(sorted(out.items()))


def drc_full_deck(gds: Path, run_dir: Path, mp: int) -> dict:
    """The kit DRC on the routed block with the FULL deck (density included: no --no_density,
    nothing else switched off), ``--mp=mp`` worker processes of one thread each (``--density_thr=1``:
    the deck's default is a thread per core in every worker). Markers counted per rule, one per
    placement (read against the GDS), split into density rules (:func:`density_rules`) and the rest.

    ``mp=1`` runs all tables in one KLayout run, ``mp>1`` one run per table: on the small block
    (6_final.gds, 110 x 110 um) mp=1 took 25 s at 99 % CPU, mp=3 37 s at 290 % (each of the ~40
    table runs loads the layout and deck again), same markers: so :func:`signoff` uses 1."""
    rep = run_drc(gds, run_dir, topcell=DESIGN, mp=mp, density=True)
    reps = sorted(Path(run_dir).glob("*.lyrdb"))
    # a marker that two decks of the run both report (M2.b, in one run of all tables) is one
    markers = {(v.rule, str(v.box)) for v in rep.violations}
    counts = dict(sorted(Counter(rule for rule, _ in markers).items()))
    dens = density_rules()
    return {"deck": "full (run_drc.py without --no_density)", "mp": mp, "density_thr": 1,
            "by_rule": counts, "density": {k: n for k, n in counts.items() if dens.match(k)},
            "other": {k: n for k, n in counts.items() if not dens.match(k)},
            "density_figures": {k: v for r in reps for k, v in density_figures(r).items()},
            "lyrdb": _shown(rep.lyrdb), "seconds": round(rep.seconds, 1), "exit": 1 if counts else 0}


def signoff(variant: str, views_dir: Path, mp: int = 1, base: Path | None = None) -> dict:
    """LVS and the full-deck kit DRC (``--mp`` = ``mp`` capped by :func:`lugate.parallel.jobs`;
    see :func:`drc_full_deck` for why 1) of the variant's 6_final.gds."""
    mp = jobs(mp)
    res, wd = results_dir(variant, base), work_dir(variant, base)
    gds, odb = res / "6_final.gds", res / "6_final.odb"
    for f in (gds, odb):
        if not f.exists():
            raise SystemExit(f"{f} missing: run the flow first")
    sd = wd / "signoff"
    sd.mkdir(parents=True, exist_ok=True)
    out: dict = {"variant": variant, "gds": _shown(gds),
                 "kit_cdl": str(kit_cdl()), "mp": mp, "views_dir": str(views_dir),
                 "views_lef_sha256": hashlib.sha256((views_dir / "lugate.lef").read_bytes()).hexdigest(),
                 "views": json.loads((views_dir / "views.json").read_text())}
    fs = wd / "flow_seconds.txt"
    if fs.exists():
        out["flow_seconds"] = float(fs.read_text())

    t0 = time.monotonic()
    top_cdl = sd / f"{DESIGN}_fillers.cdl"
    masters = [kit_cdl(), views_dir / "lugate.cdl"]
    out["stats"] = odb_stats(odb, masters, top_cdl, sd)
    lvs_cdl = sd / f"{DESIGN}_lvs.cdl"
    lvs_cdl.write_text(top_cdl.read_text() + "\n" + kit_cdl().read_text() + "\n"
                       + (views_dir / "lugate.cdl").read_text())
    # pins paired by name; the block's port order is write_cdl's own (nothing to hold it to)
    r = run_lvs(gds, lvs_cdl, sd / "lvs", topcell=DESIGN, check_port_order=False)
    out["lvs"] = {"match": r.match, "lvsdb": _shown(r.lvsdb),
                  "seconds": round(r.seconds, 1), "not_matched": r.failed,
                  "circuits": len(r.circuits)}
    print(f"LVS {variant}: {'MATCH' if r.match else 'MISMATCH'} ({len(r.failed)} circuit pairs "
          f"not matched) in {r.seconds:.0f} s")

    out["drc"] = d = drc_full_deck(gds, sd / "drc", mp)
    print(f"DRC full deck {variant} ({d['seconds']:.0f} s, --mp={mp}): density rules "
          f"{d['density'] or 'clean'}; other rules {d['other'] or 'clean'}")
    out["signoff_seconds"] = round(time.monotonic() - t0, 1)
    (sd / "signoff.json").write_text(json.dumps(out, indent=1))
    return out


# ------------------------------------------------------------------ timing

CORNER_LIBS = {"slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", "lugate_slow_1p08V_125C.lib"),
               "typ": ("sg13g2_stdcell_typ_1p20V_25C.lib", "lugate_typ_1p20V_27C.lib"),
               "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", "lugate_fast_1p32V_m40C.lib")}

_STA_SCRIPT = """read_db {odb}
define_corners {corners}
{libs}
read_sdc {sdc}
source {platform}/setRC.tcl
{parasitics}
# enable pins of the clock gates (lugate's lu_icg*/lu_icgn*, the kit's lgcp; in the kit variant
# the lu_icgn stand-in is a latch + OR and has no gating cell)
set cg_en {{}}
foreach inst [get_cells *] {{
  set ref [get_property $inst ref_name]
  if {{[string match lu_icg* $ref] || [string match sg13g2_*lgcp* $ref]}} {{
    foreach p {{EN GATE}} {{
      set pin [get_pins -quiet [get_full_name $inst]/$p]
      if {{[llength $pin]}} {{ lappend cg_en $pin }}
    }}
  }}
}}
puts "CG_PINS [llength $cg_en]"
foreach c {{{corners}}} {{
  foreach d {{max min}} {{
    puts "STA_CORNER $c $d"
    report_checks -corner $c -path_delay $d -digits 3
  }}
  puts "STA_CORNER $c ff"
  report_checks -corner $c -path_delay max -to [all_registers -edge_triggered -data_pins] -digits 3
  if {{[llength $cg_en]}} {{
    puts "STA_CORNER $c cgmax"
    report_checks -corner $c -path_delay max -to $cg_en -digits 3
    puts "STA_CORNER $c cgmin"
    report_checks -corner $c -path_delay min -to $cg_en -digits 3
  }}
}}
"""


def sta(variant: str, views_dir: Path) -> dict:
    """Worst setup (max) and hold (min) path per corner with OpenSTA on the last database."""
    res = results_dir(variant)
    stage = next((s for s in ("6_final", "4_cts") if (res / f"{s}.odb").exists()), None)
    if stage is None:
        raise SystemExit(f"no 6_final.odb or 4_cts.odb in {res}: run the flow first")
    platform = flow_home() / "platforms" / PLATFORM
    sd = work_dir(variant) / "sta"
    sd.mkdir(parents=True, exist_ok=True)
    libs = "\n".join(f"read_liberty -corner {c} {platform / 'lib' / k}\n"
                      f"read_liberty -corner {c} {views_dir / 'liberty' / lu}"
                      for c, (k, lu) in CORNER_LIBS.items())
    routed = stage == "6_final"
    spef = res / "6_final.spef"
    extracted = routed and spef.exists()
    # routed: the flow's own extraction of the routed wires (OpenRCX, 6_final.spef), the same
    # RC for every corner; before routing: estimated from placement
    parasitics = ("set_propagated_clock [all_clocks]\n"
                  + ("\n".join(f"read_spef -corner {c} {spef}" for c in CORNER_LIBS) if extracted
                     else "estimate_parasitics -placement"))
    (sd / "sta.tcl").write_text(_STA_SCRIPT.format(
        odb=res / f"{stage}.odb", corners=" ".join(CORNER_LIBS), libs=libs,
        sdc=res / f"{stage}.sdc", platform=platform, parasitics=parasitics))
    proc, log = _openroad(sd / "sta.tcl", sd, sd / "sta.log")
    out: dict = {"variant": variant, "odb": f"{stage}.odb",
                 "parasitics": "estimated from placement (not routed)" if not routed else
                 "from the flow's extraction of the routed wires (6_final.spef, OpenRCX; one RC "
                 "corner for all three)" if extracted else
                 "estimated from placement (routed database, no extraction)",
                 "corners": {}}
    for part in log.split("STA_CORNER ")[1:]:
        head, body = part.split("\n", 1)
        c, d = head.split()
        paths = []  # one per path group (clock gating checks, core_clock, ...): keep the worst
        for seg in body.split("Startpoint: ")[1:]:
            m = re.search(r"^\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)", seg, re.M)
            ep = re.search(r"^Endpoint: (\S+)", seg, re.M)
            if m:
                paths.append({"slack_ns": float(m.group(1)), "start": seg.split()[0],
                              "end": ep and ep.group(1), "borrow": "time borrowed" in seg})
        worst = min(paths, key=lambda q: q["slack_ns"]) if paths else {"slack_ns": None}
        out["corners"].setdefault(c, {})[{"max": "setup", "min": "hold", "ff": "setup_ff",
                                          "cgmax": "cg_setup", "cgmin": "cg_hold"}[d]] = worst
    if proc.returncode != 0 or not out["corners"]:
        raise RuntimeError(f"OpenSTA failed; log {sd / 'sta.log'}")
    m = re.search(r"^CG_PINS (\d+)", log, re.M)
    out["clock_gate_enable_pins"] = int(m.group(1)) if m else 0
    (sd / "sta.json").write_text(json.dumps(out, indent=1))
    for c, v in out["corners"].items():
        print(f"STA {variant} {c}: setup slack {v['setup']['slack_ns']} ns (flip-flops "
              f"{v['setup_ff']['slack_ns']} ns), hold slack {v['hold']['slack_ns']} ns")
    return out


def _sta_lines(variant: str) -> list[str]:
    f = work_dir(variant) / "sta" / "sta.json"
    if not f.exists():
        return []
    s = json.loads(f.read_text())
    lines = ["", f"Timing (`python -m lugate.flows.block sta --variant {variant}`: OpenSTA in OpenROAD on "
             f"`{s['odb']}`, parasitics {s['parasitics']}; kit cells from ORFS's platform Liberty, "
             "lugate from the views step's copy of `lib/` (cells common to the three corners); "
             "clock core_clock 5.0 ns, block/constraint.sdc):", "",
             "| corner | setup slack ns | worst setup path | setup slack ns, to flip-flops | path | "
             "hold slack ns | worst hold path |",
             "|---|---|---|---|---|---|---|"]
    for c, v in s["corners"].items():
        su, ff, ho = v["setup"], v["setup_ff"], v["hold"]
        note = " (latch time borrowing)" if su.get("borrow") else ""
        lines.append(f"| {c} | {su['slack_ns']:.3f}{note} | {su['start']} -> {su['end']} | "
                     f"{ff['slack_ns']:.3f} | {ff['start']} -> {ff['end']} | "
                     f"{ho['slack_ns']:.3f} | {ho['start']} -> {ho['end']} |")
    n_cg = s.get("clock_gate_enable_pins")
    none = n_cg is not None and all(v.get(k, {}).get("slack_ns") is None
                                    for v in s["corners"].values() for k in ("cg_setup", "cg_hold"))
    if none:
        lines += ["", f"Clock-gating checks (same run, `report_checks -to` the EN pins of the {n_cg} "
                  "clock-gate cells): **none at any corner**: the enable pins are unconstrained, the "
                  "Liberty used (lib/ as committed) has no setup/hold arc on the clock gates' EN "
                  "(commit e388423 adds them; lib/ not yet regenerated with them)."]
    elif n_cg is not None:
        lines += ["", f"Clock-gating checks (same run, `report_checks -to` the enable pins of the "
                  f"{n_cg} clock-gate cells (lu_icg*/lu_icgn*, or the kit's lgcp)):", "",
                  "| corner | enable setup slack ns | path | enable hold slack ns | path |",
                  "|---|---|---|---|---|"]
        for c, v in s["corners"].items():
            row = [c]
            for k in ("cg_setup", "cg_hold"):
                w = v.get(k, {"slack_ns": None})
                if w.get("slack_ns") is None:
                    row += ["no check", "the enable pins are unconstrained: the Liberty used has no "
                            "setup/hold arc on EN"]
                else:
                    row += [f"{w['slack_ns']:.3f}", f"{w['start']} -> {w['end']}"]
            lines.append("| " + " | ".join(row) + " |")
    return lines + [""]


def _gls_lines(variant: str) -> list[str]:
    f = work_dir(variant) / "gls" / "gls.json"
    if not f.exists():
        return []
    g = json.loads(f.read_text())
    names = {"rtl": "RTL (block/rtl + cell models) vs reference", "zero_delay": "6_final.v, zero delay"}
    lines = ["", f"Gate-level simulation (`python -m lugate.flows.block gls --variant {variant}`; "
             f"{g['iverilog']}; `{g['netlist']}` with build/lib/lugate.v and the kit's "
             "sg13g2_stdcell.v/sg13g2_udp.v ($PDK_ROOT); a behavioural reference model in the testbench; "
             f"{g['cycles']} cycles of random stimulus (seed {g['seed']}, first cycles write every register), "
             "clock 5 ns, inputs 1 ns after the rising edge, outputs compared every cycle 0.05 ns before "
             "the next rising edge, bits compared only where the reference is known; SDF: OpenSTA "
             "`write_sdf -include_typ` on 6_final.odb + 6_final.spef, escaped names made plain and COND "
             "entries dropped for Icarus (which ignores COND), no delay changed; Icarus does not run "
             "timing checks ($setuphold), so the SDF runs check function under the annotated delays, "
             f"not setup/hold): **{'PASS' if g.get('pass') else 'FAIL'}**", "",
             "| run | cycles | bits compared | mismatches | X where the reference is known | "
             "latest output change after a clock edge ns | SDF errors |", "|---|---|---|---|---|---|---|"]
    for k in g.get("runs", []):
        r = g[k]
        name = names.get(k, f"6_final.v + SDF at {k[4:]}" if k.startswith("sdf_") else k)
        lines.append(f"| {name} | {r['cycles']} | {r['compared_bits']} | {r['mismatches']} | "
                     f"{r['x_in_gate']} | {r['max_out_delay_ns']:.3f} | "
                     f"{r.get('sdf_errors', '-') if k.startswith('sdf_') else '-'} |")
    drop = sorted({i for k in g.get("runs", []) if k.startswith("sdf_")
                   for i in g[k]["sdf_rewrite"]["dropped_instances_not_in_netlist"]})
    if drop:
        lines += ["", f"SDF entries dropped because 6_final.v omits the instance: {', '.join(drop)} "
                  "(ORFS writes 6_final.v without physical-only masters; CTS used lu_inv_tap_x1, "
                  "LEF class WELLTAP, as a dummy clock load)."]
    return lines + [""]


def drc_locate(s: dict) -> list[str]:
    """For each non-density violation of the full-deck run: rule, box and the instances
    (master) of 6_final.gds whose bounding box holds it (the route DRC report names the nets)."""
    lyrdb = REPO / s["drc"]["lyrdb"]
    gds = REPO / s["gds"]
    if not lyrdb.exists() or not gds.exists():
        return []
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(DESIGN) or ly.top_cell()
    out = []
    dens = density_rules()
    seen = set()
    for v in read_lyrdb(lyrdb, ly, top):
        if dens.match(v.rule) or (v.rule, str(v.box)) in seen:   # one marker reported by two decks
            continue
        seen.add((v.rule, str(v.box)))
        b = v.box if isinstance(v.box, kdb.DBox) else kdb.DBox.from_s(str(v.box))
        hits = sorted({f"{i.cell.name}" for i in top.each_inst() if i.dbbox().overlaps(b)
                       and not _is_fill(i.cell.name)})
        out.append(f"{v.rule} at ({b.left:.3f}, {b.bottom:.3f})-({b.right:.3f}, {b.top:.3f}) um, "
                   f"inside {', '.join(hits) or 'no cell'}")
    return out


def _power_lines(variant: str) -> list[str]:
    f = work_dir(variant) / "power" / "power.json"
    if not f.exists():
        return []
    pw = json.loads(f.read_text())
    lines = ["", f"Power and clock tree (`python -m lugate.flows.block power --variant {variant}`: OpenSTA "
             f"`report_power` at {pw['corner']} on 6_final.odb + 6_final.spef, `set_power_activity -input "
             f"-activity {pw['activity']} -duty 0.5` (transitions per clock period on every non-clock "
             "input; the clock from its definition), activities propagated by OpenSTA):", "",
             "| group | internal uW | switching uW | leakage nW | total uW |", "|---|---|---|---|---|"]
    for k, v in pw["groups"].items():
        if v["total_W"] == 0 and k in ("Macro", "Pad"):
            continue
        lines.append(f"| {k} | {v['internal_W'] * 1e6:.2f} | {v['switching_W'] * 1e6:.2f} | "
                     f"{v['leakage_W'] * 1e9:.2f} | {v['total_W'] * 1e6:.2f} |")
    if "fill_decap" in pw:
        lines += ["", f"Of the leakage, {pw['fill_decap']['leakage_W'] * 1e9:.2f} nW is in the "
                  f"{pw['fill_decap']['instances']} fill/decap cells (`report_power -instances`)."]
    drv = pw["clock_drivers"]
    lines += ["", f"Clock tree: {sum(v['count'] for v in drv.values())} instances drive clock nets ("
              + ", ".join(f"{k} x{v['count']}" for k, v in drv.items())
              + f"; {sum(v['area_um2'] for v in drv.values()):.1f} um2), {pw['clock_nets']} clock nets with "
              f"{pw['clock_wire_um']:.0f} um of routed wire (6_final.def); OpenSTA `report_clock_skew` "
              f"(typ): setup skew {pw['setup_skew_ns']} ns."]
    lat = re.search(r"rise -> rise.*?\n-+\n\s*([\d.]+)\s+([\d.]+)\s+latency", pw["latency_report"], re.S)
    if lat:
        lines[-1] += f" Clock latency (rise, `report_clock_latency`): {lat.group(1)} to {lat.group(2)} ns."
    return lines + [""]


_SEQ_RE = re.compile(r"(lu_(dff|dgff|dlat|icg)|sg13g2_(df|dl|sdf|lgcp|slgcp))")


def _compare_lines(pairs=(("full", "kit"), ("small", "kit-small"))) -> list[str]:
    out = []
    for lu, kit in pairs:
        fs = [work_dir(v) / "signoff" / "signoff.json" for v in (lu, kit)]
        fp = [work_dir(v) / "power" / "power.json" for v in (lu, kit)]
        if not all(f.exists() for f in fs + fp):
            continue
        st = [json.loads(f.read_text())["stats"] for f in fs]
        pw = [json.loads(f.read_text()) for f in fp]

        def logic(s):
            return sum(a for k, a in s["area_um2"].items() if not _is_fill(k))

        def seq(s):
            return sum(a for k, a in s["area_um2"].items() if _SEQ_RE.match(k))

        rows = [("cell area without fill/decap, um2", logic(st[0]), logic(st[1]), "{:.1f}"),
                ("flip-flops, latches, clock gates, um2", seq(st[0]), seq(st[1]), "{:.1f}"),
                ("die, um2", st[0]["die_um"][0] * st[0]["die_um"][1], st[1]["die_um"][0] * st[1]["die_um"][1], "{:.0f}"),
                ("total power, uW", pw[0]["groups"]["Total"]["total_W"] * 1e6, pw[1]["groups"]["Total"]["total_W"] * 1e6, "{:.2f}"),
                ("clock-network power (OpenSTA group Clock), uW", pw[0]["groups"]["Clock"]["total_W"] * 1e6, pw[1]["groups"]["Clock"]["total_W"] * 1e6, "{:.2f}"),
                ("sequential power, uW", pw[0]["groups"]["Sequential"]["total_W"] * 1e6, pw[1]["groups"]["Sequential"]["total_W"] * 1e6, "{:.2f}"),
                ("leakage, nW", pw[0]["groups"]["Total"]["leakage_W"] * 1e9, pw[1]["groups"]["Total"]["leakage_W"] * 1e9, "{:.2f}"),
                ("leakage without fill/decap cells, nW", *[(p["groups"]["Total"]["leakage_W"] - p["fill_decap"]["leakage_W"]) * 1e9
                                                          if "fill_decap" in p else None for p in pw], "{:.2f}"),
                ("instances driving clock nets", sum(v["count"] for v in pw[0]["clock_drivers"].values()), sum(v["count"] for v in pw[1]["clock_drivers"].values()), "{:d}"),
                ("clock-net routed wire, um", pw[0]["clock_wire_um"], pw[1]["clock_wire_um"], "{:.0f}"),
                ("setup skew (typ), ns", pw[0]["setup_skew_ns"], pw[1]["setup_skew_ns"], "{:.4f}")]
        out += [f"## `{lu}` (lugate) against `{kit}` (kit equivalents)", "",
                f"From the variants' signoff.json and power.json above (`python -m lugate.flows.block "
                f"signoff|power --variant {lu}|{kit}`); same RTL, same constraints, same activity.", "",
                f"| figure | {lu} | {kit} | {lu} / {kit} |", "|---|---|---|---|"]
        for name, a, b, fmt in rows:
            if a is None or b is None:
                out.append(f"| {name} | {a} | {b} | - |")
                continue
            ratio = f"{a / b:.2f}" if b else "-"
            out.append(f"| {name} | {fmt.format(a)} | {fmt.format(b)} | {ratio} |")
        out.append("")
    return out


# ------------------------------------------------------------------ gate-level simulation

# (W, AW, NREG) per variant, as block/config.mk sets them (small: VERILOG_TOP_PARAMS; full: the
# RTL defaults); checked against the port widths of the routed netlist before simulating
VARIANT_PARAMS = {"full": (8, 2, 4), "small": (2, 1, 2), "kit": (8, 2, 4), "kit-small": (2, 1, 2)}
# cycles before the compared ones: lu_gfmux2 has no reset, and its synchronisers settle within
# three cycles of each clock (cells/cg_designs.py)
GLS_WARMUP = 4

_TB = r"""`timescale 1ns/1ps
// Gate-level testbench of lu_clkblock (written by lugate.flows.block gls): the routed netlist
// (6_final.v) against a behavioural reference model of the block, random stimulus, outputs
// compared once per cycle just before the next rising clock edge.
module tb;
  localparam W = {W}, AW = {AW}, NREG = {NREG}, CYCLES = {CYCLES};
  localparam real T = {PERIOD}, TIN = {TIN}, TSAMPLE = {TSAMPLE};
  localparam WARMUP = {WARMUP};
  reg clk0 = 0, clk1 = 0, clk_sel = 0, we = 0, re = 0, snap_en = 0, shadow_en = 0;
  reg scan_en = 0, rst_n = 0;
  reg [1:0] aux_en = 0;
  reg [AW-1:0] waddr = 0, raddr = 0;
  reg [W-1:0] wdata = 0;
  wire [W-1:0] rdata, snap, shadow;
  wire [7:0] id;
  wire [4:0] aux;
  wire mix;

`ifdef RTL
  lu_clkblock #(.W(W), .AW(AW), .NREG(NREG)) dut (.clk0(clk0), .clk1(clk1), .clk_sel(clk_sel), .we(we), .waddr(waddr),
    .wdata(wdata), .re(re), .raddr(raddr), .snap_en(snap_en), .shadow_en(shadow_en),
    .aux_en(aux_en), .scan_en(scan_en), .rst_n(rst_n),
    .rdata(rdata), .snap(snap), .shadow(shadow), .id(id), .aux(aux), .mix(mix));
`else
  lu_clkblock dut (.clk0(clk0), .clk1(clk1), .clk_sel(clk_sel), .we(we), .waddr(waddr),
    .wdata(wdata), .re(re), .raddr(raddr), .snap_en(snap_en), .shadow_en(shadow_en),
    .aux_en(aux_en), .scan_en(scan_en), .rst_n(rst_n),
    .rdata(rdata), .snap(snap), .shadow(shadow), .id(id), .aux(aux), .mix(mix));
`endif

  // ---- reference model: what the block is meant to do, written from its description
  //  * register i takes wdata at a rising edge of clk0 when we & waddr == i (the clock gate
  //    lets the edge through when its enable was high during the low phase before it);
  //  * rdata (self-gated flip-flops) takes register raddr at a rising edge when re, else holds;
  //  * snap (latches behind a rising-edge clock gate) is transparent in the high phase of a
  //    cycle whose edge snap_en let through: it takes the new rdata;
  //  * shadow (latches behind the falling-edge gate) is transparent in the low phase when
  //    shadow_en was high at the falling edge: it takes snap;
  //  * id is the constant 8'hA5;
  //  * mix is a function of the inputs, through a mux on re (transmission gates), a mux on we
  //    (clocked inverter and transmission gate) and an inverter made of two MOS stacks:
  //    t_n = re ? wdata[0] : wdata[W-1], c = we ? !wdata[0] : t_n, k = !c, mix = !k;
  //  * ao and oa (the flip-flops' inputs, through gates with timing arcs only):
  //    nd = !(!wdata[W-1] & raddr[0]), nr = !(!wdata[W-1] | waddr[0]), ao = !((nd & snap_en) | nr),
  //    oa = !((nd | shadow_en) & ao);
  //  * aux[0] takes ao at a rising edge when aux_en[0] | scan_en (clock gate with test enable),
  //    aux[1] takes oa when aux_en[1] | scan_en;
  //  * aux[2] (latch) is transparent in the high phase of a cycle whose edge aux_en[0] let
  //    through and takes aux[0]; aux[3] likewise with aux_en[1] and aux[1]; aux[4] with aux_en[1]
  //    and aux[0], and is 0 while rst_n = 0 (its D settles in the high phase, so each latch holds
  //    what it had at the falling edge that closes it);
  //  * the clock mux selects clk0 (clk_sel = 0); the first WARMUP cycles, every enable 0 and
  //    rst_n = 0, let its synchronisers settle (the mux has no reset) and are not compared.
  reg [W-1:0] mem [0:NREG-1];
  reg [W-1:0] ref_rdata, ref_snap, ref_shadow;
  always @(posedge clk0) begin
    if (we) mem[waddr] <= wdata;
    if (re) ref_rdata <= mem[raddr];
    if (snap_en) ref_snap <= re ? mem[raddr] : ref_rdata;
  end
  always @(negedge clk0) if (shadow_en) ref_shadow <= ref_snap;
  wire [7:0] ref_id = 8'hA5;
  wire ref_t_n = re ? wdata[0] : wdata[W-1];
  wire ref_c = we ? ~wdata[0] : ref_t_n;
  wire ref_k = ~ref_c;
  wire ref_mix = ~ref_k;
  wire ref_nd = ~(~wdata[W-1] & raddr[0]);
  wire ref_nr = ~(~wdata[W-1] | waddr[0]);
  wire ref_ao = ~((ref_nd & snap_en) | ref_nr);
  wire ref_oa = ~((ref_nd | shadow_en) & ref_ao);
  reg [4:0] ref_aux;
  reg ref_open2, ref_open3;
  always @(posedge clk0) begin
    if (aux_en[0] | scan_en) ref_aux[0] <= ref_ao;
    if (aux_en[1] | scan_en) ref_aux[1] <= ref_oa;
    ref_open2 <= aux_en[0];
    ref_open3 <= aux_en[1];
  end
  always @(negedge clk0) begin
    if (ref_open2) ref_aux[2] <= ref_aux[0];
    if (ref_open3) ref_aux[3] <= ref_aux[1];
    ref_aux[4] <= !rst_n ? 1'b0 : ref_open3 ? ref_aux[0] : ref_aux[4];
  end

  // ---- clocks; clk1 toggles but is not selected (clk_sel = 0)
  always #(T/2) clk0 = ~clk0;
  always #(T*0.7/2) clk1 = ~clk1;

  integer seed = {SEED}, cycle = 0, compared = 0, mismatches = 0, xgate = 0, shown = 0;
  integer tog_rdata = 0, tog_snap = 0, tog_shadow = 0, tog_aux = 0, tog_mix = 0;
  reg [W-1:0] last_rdata, last_snap, last_shadow;
  reg [4:0] last_aux;
  reg last_mix;
  reg [8*1024-1:0] sdf_file;
  // latest output change after a clock edge (0 at zero delay; the annotated delays with SDF)
  realtime last_edge = 0, max_out_delay = 0;
  always @(clk0) last_edge = $realtime;
  always @(rdata or snap or shadow or aux)
    if ($realtime - last_edge > max_out_delay) max_out_delay = $realtime - last_edge;

  // g and r are zero-extended to 64 bits; bits n and up are not compared
  task automatic check(input [8*8-1:0] name, input [63:0] g, input [63:0] r, input integer n);
    integer i;
    for (i = 0; i < n; i = i + 1)
      if (r[i] === 1'b0 || r[i] === 1'b1) begin
        compared = compared + 1;
        if (g[i] !== r[i]) begin
          mismatches = mismatches + 1;
          if (g[i] !== 1'b0 && g[i] !== 1'b1) xgate = xgate + 1;
          if (shown < 10) begin
            shown = shown + 1;
            $display("MISMATCH t=%0t cycle=%0d %0s[%0d] gate=%b ref=%b", $time, cycle, name, i, g[i], r[i]);
          end
        end
      end
  endtask

  initial begin
`ifdef SDF
    if (!$value$plusargs("sdf=%s", sdf_file)) begin
      $display("GLS_ERROR no +sdf=<file>");
      $finish;
    end
    $sdf_annotate(sdf_file, dut);
`endif
    // inputs change TIN after each rising edge (the SDC input delay); WARMUP cycles with every
    // enable 0 and rst_n = 0 first (not compared); then the first NREG cycles write every
    // register, the rest is random
    repeat (WARMUP) @(posedge clk0);
    repeat (CYCLES) begin
      @(posedge clk0);
      #(TIN);
      if (cycle < NREG) begin
        we = 1; waddr = cycle; wdata = $random(seed); re = 0; snap_en = 0; shadow_en = 0;
        aux_en = 2'b11; scan_en = 0; rst_n = 1;
      end else begin
        we = ($random(seed) & 1); waddr = $random(seed); wdata = $random(seed);
        re = ($random(seed) & 3) != 0; raddr = $random(seed);
        snap_en = ($random(seed) & 1); shadow_en = ($random(seed) & 1);
        aux_en = $random(seed); scan_en = ($random(seed) & 3) == 0; rst_n = ($random(seed) & 7) != 0;
      end
      #(TSAMPLE - TIN);
      check("rdata", rdata, ref_rdata, W);
      check("snap", snap, ref_snap, W);
      check("shadow", shadow, ref_shadow, W);
      check("id", id, ref_id, 8);
      check("aux", aux, ref_aux, 5);
      check("mix", mix, ref_mix, 1);
      if (cycle > 0) begin
        tog_rdata = tog_rdata + (rdata !== last_rdata);
        tog_snap = tog_snap + (snap !== last_snap);
        tog_shadow = tog_shadow + (shadow !== last_shadow);
        tog_aux = tog_aux + (aux !== last_aux);
        tog_mix = tog_mix + (mix !== last_mix);
      end
      last_rdata = rdata; last_snap = snap; last_shadow = shadow; last_aux = aux; last_mix = mix;
      cycle = cycle + 1;
    end
    $display("GLS_RESULT cycles=%0d compared_bits=%0d mismatches=%0d x_in_gate=%0d toggles_rdata=%0d toggles_snap=%0d toggles_shadow=%0d toggles_aux=%0d toggles_mix=%0d max_out_delay_ns=%0.4f",
             cycle, compared, mismatches, xgate, tog_rdata, tog_snap, tog_shadow, tog_aux, tog_mix, max_out_delay);
    $finish;
  end
endmodule
"""

_SDF_SCRIPT = """read_db {odb}
read_liberty {kit_lib}
read_liberty {lu_lib}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
write_sdf -include_typ -divider . -digits 4 -no_timestamp {sdf}
"""


def testbench(variant: str, cycles: int, seed: int, period: float = 5.0) -> str:
    """The testbench of :data:`_TB` for a variant: inputs change 20 % of the period after a
    rising edge (the SDC's input delay), outputs are compared 50 ps before the next one."""
    W, AW, NREG = VARIANT_PARAMS[variant]
    values = dict(W=W, AW=AW, NREG=NREG, CYCLES=cycles, PERIOD=period, TIN=0.2 * period,
                  TSAMPLE=period - 0.05, SEED=seed, WARMUP=GLS_WARMUP)
    tb = _TB
    for k, v in values.items():
        tb = tb.replace("{" + k + "}", str(v))
    return tb


def rtl_sources(variant: str, models: Path) -> list[Path]:
    """The block's RTL as the variant's config.mk reads it, with the cell models it needs:
    lugate's (``models``, build/lib/lugate.v) or, for the kit variants, rtl/kit_equiv.v and the
    kit's."""
    common = [BLOCK / "rtl/lu_clkblock.v", BLOCK / "cells_clkgate_lugate.v"]
    if variant.startswith("kit"):
        return [*common, BLOCK / "rtl/kit_equiv.v", *kit_verilog()]
    return [*common, BLOCK / "rtl/lu_clkblock_aux.v", models]


def kit_verilog() -> list[Path]:
    d = kit_root() / "libs.ref/sg13g2_stdcell/verilog"
    return [d / "sg13g2_stdcell.v", d / "sg13g2_udp.v"]


def _netlist_widths(netlist: Path) -> dict[str, int]:
    """Port name -> width of the module DESIGN in a netlist."""
    m = re.search(rf"^module {DESIGN}\b(.*?)^endmodule", netlist.read_text(), re.S | re.M)
    if m is None:
        raise SystemExit(f"{netlist}: no module {DESIGN}")
    return {d.group(4): abs(int(d.group(2) or 0) - int(d.group(3) or 0)) + 1
            for d in re.finditer(r"^\s*(input|output)\s+(?:\[(\d+):(\d+)\]\s*)?(\w+)\s*;",
                                 m.group(1), re.M)}


def write_sdf(variant: str, corner: str, out: Path, views_dir: Path, base: Path | None = None) -> Path:
    """SDF of the routed block at one corner: OpenSTA (in OpenROAD) on 6_final.odb with the
    flow's extraction (6_final.spef), kit Liberty (ORFS's platform copy) + lugate's."""
    res = results_dir(variant, base)
    spef = res / "6_final.spef"
    for f in (res / "6_final.odb", spef, res / "6_final.sdc"):
        if not f.exists():
            raise SystemExit(f"{f} missing: route the variant first (flow step)")
    if corner not in CORNER_LIBS:
        raise SystemExit(f"--corner {corner!r}: must be one of {', '.join(CORNER_LIBS)}")
    kit_lib, lu_lib = CORNER_LIBS[corner]
    platform = flow_home() / "platforms" / PLATFORM
    script = out.parent / f"sdf_{corner}.tcl"
    script.write_text(_SDF_SCRIPT.format(odb=res / "6_final.odb", kit_lib=platform / "lib" / kit_lib,
                                         lu_lib=views_dir / "liberty" / lu_lib, sdc=res / "6_final.sdc",
                                         spef=spef, sdf=out))
    proc, _ = _openroad(script, out.parent, out.parent / f"sdf_{corner}.log")
    if proc.returncode != 0 or not out.exists():
        raise RuntimeError(f"write_sdf failed; log {out.parent / f'sdf_{corner}.log'}")
    return out


# Icarus's SDF reader (vpi/sdf_*) splits hierarchical names at every '.', escaped or not, and
# stops at a COND with a Verilog constant (OpenSTA writes "COND A0 == 1'b1 & A1 == 1'b0"), so
# the SDF run simulates a copy of 6_final.v whose escaped identifiers (\g_rd[0].u_ff ) are
# renamed to plain ones, with the SDF renamed the same way. COND entries are dropped (Icarus
# ignores COND anyway, "COND not supported"); OpenSTA writes the unconditional IOPATH of the
# same arc beside them. Min::max header triples get their typ value. No delay value changes.
_ESC_V = re.compile(r"\\(\S+)")


def _plain(name: str) -> str:
    return "esc_" + re.sub(r"[^A-Za-z0-9_]", "_", name)


def plain_netlist(src: Path, out: Path) -> dict[str, str]:
    """Copy ``src`` with every escaped identifier replaced by a plain one; returns the map."""
    text = src.read_text()
    names = set(_ESC_V.findall(text))
    mapping = {n: _plain(n) for n in names}
    if len(set(mapping.values())) != len(mapping) or set(mapping.values()) & set(re.findall(r"\b\w+\b", text)):
        raise RuntimeError(f"{src}: renaming escaped identifiers would merge names")
    out.write_text(_ESC_V.sub(lambda m: mapping[m.group(1)], text))
    return mapping


def _sdf_unescape(tok: str) -> list[str]:
    """An SDF hierarchical identifier -> its parts (split at unescaped '.'), unescaped."""
    parts, cur, i = [], "", 0
    while i < len(tok):
        c = tok[i]
        if c == "\\" and i + 1 < len(tok):
            cur += tok[i + 1]
            i += 2
            continue
        if c == ".":
            parts.append(cur)
            cur = ""
        else:
            cur += c
        i += 1
    parts.append(cur)
    return parts


def netlist_instances(netlist: Path) -> set[str]:
    """Instance names of a flat gate-level netlist (``master name (`` lines)."""
    return {m.group(2) for m in re.finditer(r"^\s*(\w+)\s+(\S+)\s*\(", netlist.read_text(), re.M)
            if m.group(1) != "module"}


def switch_net_pins(netlist: Path) -> set[str]:
    """``inst.pin`` of every pin on a net that also holds an inout pin of a lugate cell (a
    transmission gate's A/Y, a MOS stack's D) in a flat gate-level netlist (named connections,
    as OpenROAD writes them)."""
    from ..views import catalog
    inout = {ci.name: {p for p, d in ci.ports.items() if d == "inout"}
             for ci in (catalog.info(*c) for c in catalog.all_cells())}
    pins: dict[str, list[str]] = {}
    switch: set[str] = set()
    text = re.sub(r"//[^\n]*", "", netlist.read_text())
    for m in re.finditer(r"^\s*(\w+)\s+(\S+)\s*\((.*?)\);", text, re.M | re.S):
        master, inst, conns = m.groups()
        if master == "module":
            continue
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()\s]*)\s*\)", conns):
            if not net:
                continue
            pins.setdefault(net, []).append(f"{inst}.{pin}")
            if pin in inout.get(master, ()):
                switch.add(net)
    return {p for net in switch for p in pins[net]}


def sdf_for_iverilog(src: Path, out: Path, mapping: dict[str, str], instances: set[str],
                     switch_pins: set[str] = frozenset()) -> dict:
    """``instances``: the (renamed) netlist's instances; SDF entries of other instances are
    dropped and listed (ORFS writes 6_final.v without physical-only masters, e.g. a CTS dummy
    load on a cell whose LEF class is WELLTAP). ``switch_pins`` (:func:`switch_net_pins`): the
    INTERCONNECT entries from or to them are dropped and counted; Icarus cannot annotate a
    net joined to a tran ("Could not find net", "Could not insert intermodpath")."""
    text = src.read_text()
    counts: dict = {"cond_dropped": 0, "renamed": 0, "interconnect_dropped_switch_nets": 0}

    def ident(tok: str, pin: bool) -> str:
        parts = _sdf_unescape(tok)
        inst = ".".join(parts[:-1]) if pin else ".".join(parts)
        if pin and len(parts) == 1:
            return tok                    # a top-level port
        if inst in mapping:
            counts["renamed"] += 1
            inst = mapping[inst]
        elif "\\" in tok:
            inst = tok.rsplit(".", 1)[0] if pin else tok
        return f"{inst}.{parts[-1]}" if pin else inst

    text = re.sub(r"\(INSTANCE ([^)\s]+)\)", lambda m: f"(INSTANCE {ident(m.group(1), False)})", text)
    text = re.sub(r"\(INTERCONNECT (\S+) (\S+) ",
                  lambda m: f"(INTERCONNECT {ident(m.group(1), True)} {ident(m.group(2), True)} ", text)
    # (COND expr (IOPATH ...)) over two lines, as OpenSTA writes it
    # the COND line (no IOPATH on it), then its IOPATH closed by ")))" (delay, IOPATH, COND)
    text, n = re.subn(r"\n[ \t]*\(COND (?:(?!IOPATH)[^\n])*\n[ \t]*\(IOPATH [^\n]*\)\)\)[ \t]*(?=\n)",
                      "", text)
    counts["cond_dropped"] = n
    if "(COND" in text:
        raise RuntimeError(f"{src}: a COND entry in an unexpected form")
    missing: set[str] = set()

    def known(tok: str, pin: bool) -> bool:
        inst = tok.rsplit(".", 1)[0] if pin and "." in tok else (None if pin else tok)
        if inst is not None and inst not in instances:
            missing.add(inst)
            return False
        return True

    text = re.sub(r"\n\s*\(INTERCONNECT (\S+) (\S+) [^\n]*",
                  lambda m: m.group(0) if known(m.group(1), True) and known(m.group(2), True) else "", text)

    def switch(m) -> str:
        if m.group(1) in switch_pins or m.group(2) in switch_pins:
            counts["interconnect_dropped_switch_nets"] += 1
            return ""
        return m.group(0)

    text = re.sub(r"\n\s*\(INTERCONNECT (\S+) (\S+) [^\n]*", switch, text)
    cells = re.split(r"(?=\n \(CELL\n)", text)
    text = "".join(c for c in cells if not (m := re.search(r"\(INSTANCE (\S+)\)", c))
                   or not m.group(1) or known(m.group(1), False))
    counts["dropped_instances_not_in_netlist"] = sorted(missing)
    text = re.sub(r"\((VOLTAGE|PROCESS|TEMPERATURE) (\"?)([-\d.]+)::([-\d.]+)(\"?)\)",
                  lambda m: f"({m.group(1)} {m.group(2)}{m.group(3)}:{m.group(3)}:{m.group(4)}{m.group(5)})", text)
    out.write_text(text)
    return counts


_GLS_RE = re.compile(r"GLS_RESULT cycles=(\d+) compared_bits=(\d+) mismatches=(\d+) x_in_gate=(\d+) "
                     r"toggles_rdata=(\d+) toggles_snap=(\d+) toggles_shadow=(\d+) toggles_aux=(\d+) "
                     r"toggles_mix=(\d+) max_out_delay_ns=([\d.]+)")


def _simulate(gd: Path, name: str, sources: list[Path], defines: list[str], plusargs: list[str],
              flags: list[str]) -> dict:
    vvp = gd / f"{name}.vvp"
    comp = ["iverilog", "-g2012", *flags, "-s", "tb", "-o", str(vvp),
            *[f"-D{d}" for d in defines], *map(str, sources)]
    t0 = time.monotonic()
    proc = subprocess.run(comp, cwd=gd, capture_output=True, text=True)
    log = "$ " + " ".join(comp) + "\n" + proc.stdout + proc.stderr
    if proc.returncode != 0:
        (gd / f"{name}.log").write_text(log)
        raise RuntimeError(f"iverilog failed; log {gd / f'{name}.log'}")
    run = ["vvp", "-n", str(vvp), *plusargs]
    proc = subprocess.run(run, cwd=gd, capture_output=True, text=True)
    log += "$ " + " ".join(run) + "\n" + proc.stdout + proc.stderr
    (gd / f"{name}.log").write_text(log)
    m = _GLS_RE.search(proc.stdout)
    if proc.returncode != 0 or not m:
        raise RuntimeError(f"simulation {name} gave no result; log {gd / f'{name}.log'}")
    keys = ("cycles", "compared_bits", "mismatches", "x_in_gate", "toggles_rdata", "toggles_snap",
            "toggles_shadow", "toggles_aux", "toggles_mix")
    out = dict(zip(keys, map(int, m.groups()[:9])))
    out["max_out_delay_ns"] = float(m.group(10))
    out["first_mismatches"] = [l for l in proc.stdout.splitlines() if l.startswith("MISMATCH")]
    # Icarus's own annotation failures are errors too (an entry it could not apply)
    sdf_msgs = [l for l in (proc.stdout + proc.stderr).splitlines()
                if l.startswith(("SDF ", "VPI error", "Error: Could not"))]
    out["sdf_errors"] = sum(not l.startswith("SDF WARNING") for l in sdf_msgs)
    out["sdf_warnings"] = sum(l.startswith("SDF WARNING") for l in sdf_msgs)
    out["sdf_messages"] = sdf_msgs[:20]
    out["seconds"] = round(time.monotonic() - t0, 1)
    return out


def gls(variant: str, views_dir: Path, lib: Path, cycles: int = 2000, seed: int = 1,
        corners: tuple[str, ...] = ("slow", "typ", "fast"), base: Path | None = None) -> dict:
    """Gate-level simulation of the routed netlist (6_final.v) in Icarus Verilog, with lugate's
    Verilog models (build/lib/lugate.v) and the kit's, against the testbench's reference model:
    once at zero delay, once per corner with SDF back-annotation (OpenSTA write_sdf from
    6_final.odb + 6_final.spef, ``sdf_for_iverilog``)."""
    res = results_dir(variant, base)
    netlist = res / "6_final.v"
    if not netlist.exists():
        raise SystemExit(f"{netlist} missing: route the variant first (flow step)")
    models = lib / "lugate.v"
    if not models.exists():
        raise SystemExit(f"{models} missing: run `make views` first")
    W, AW, NREG = VARIANT_PARAMS[variant]
    widths = _netlist_widths(netlist)
    if (widths.get("rdata"), widths.get("waddr")) != (W, AW) or NREG != 2 ** AW:
        raise SystemExit(f"{netlist}: rdata/waddr widths {widths.get('rdata')}/{widths.get('waddr')} "
                         f"do not match variant {variant} (W={W}, AW={AW}, NREG={NREG})")
    gd = work_dir(variant, base) / "gls"
    gd.mkdir(parents=True, exist_ok=True)
    period = 5.0
    (gd / "tb.v").write_text(testbench(variant, cycles, seed, period))
    sources = [gd / "tb.v", netlist, models, *kit_verilog()]
    out: dict = {"variant": variant, "netlist": _shown(netlist), "cycles": cycles,
                 "seed": seed, "corners": list(corners),
                 "models": [_shown(models)] + [str(p) for p in kit_verilog()],
                 "iverilog": subprocess.run(["iverilog", "-V"], capture_output=True,
                                            text=True).stdout.splitlines()[0]}
    # the RTL itself (hand-instantiated cells from lugate's models, the flow's clock-gate map)
    # against the same reference: checks the reference model, not the netlist
    rtl = [gd / "tb.v", *rtl_sources(variant, models)]
    out["rtl"] = _simulate(gd, "rtl", rtl, ["RTL", "OPENROAD_CLKGATE"], [], [])
    out["zero_delay"] = _simulate(gd, "zero_delay", sources, [], [], ["-gspecify"])
    mapping = plain_netlist(netlist, gd / "6_final_plain.v")
    insts = netlist_instances(gd / "6_final_plain.v")
    switch = switch_net_pins(gd / "6_final_plain.v")
    sdf_sources = [gd / "tb.v", gd / "6_final_plain.v", models, *kit_verilog()]
    runs = ["rtl", "zero_delay"]
    for c in corners:
        sdf = write_sdf(variant, c, gd / f"{DESIGN}_{c}.sdf", views_dir, base)
        plain = gd / f"{DESIGN}_{c}_plain.sdf"
        rw = sdf_for_iverilog(sdf, plain, mapping, insts, switch)
        rw["escaped_identifiers"] = len(mapping)
        out[f"sdf_{c}"] = _simulate(gd, f"sdf_{c}", sdf_sources, ["SDF"], [f"+sdf={plain}"],
                                    ["-gspecify", "-ginterconnect"])
        out[f"sdf_{c}"]["sdf"] = _shown(sdf)
        out[f"sdf_{c}"]["sdf_rewrite"] = rw
        runs.append(f"sdf_{c}")
    out["runs"] = runs
    (gd / "gls.json").write_text(json.dumps(out, indent=1))
    for k in runs:
        r = out[k]
        print(f"GLS {variant} {k}: {r['cycles']} cycles, {r['compared_bits']} bits compared, "
              f"{r['mismatches']} mismatches ({r['x_in_gate']} X), latest output change "
              f"{r['max_out_delay_ns']:.3f} ns after a clock edge, {r['seconds']} s")
    sdf_ok = all(out[f"sdf_{c}"]["sdf_errors"] == 0 and out[f"sdf_{c}"]["max_out_delay_ns"] > 0
                 and out[f"sdf_{c}"]["mismatches"] == 0 for c in corners)
    ok = out["rtl"]["mismatches"] == 0 and out["zero_delay"]["mismatches"] == 0 and sdf_ok
    out["pass"] = ok
    (gd / "gls.json").write_text(json.dumps(out, indent=1))
    if not ok:
        raise SystemExit(f"GLS {variant}: FAILED (see {gd})")
    return out


# ------------------------------------------------------------------ power and clock tree

POWER_ACTIVITY = 0.1   # transitions per clock period on every non-clock input (duty 0.5)

_POWER_SCRIPT = """read_db {odb}
read_liberty {kit_lib}
read_liberty {lu_lib}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
set_power_activity -input -activity {activity} -duty 0.5
puts "POWER_BEGIN"
report_power -digits 6
puts "POWER_END"
# fill and decap cells apart (the kit's decap cells leak; lugate fills with lu_fill, no decap)
set fill {{}}
foreach inst [get_cells *] {{
  set ref [get_property $inst ref_name]
  if {{[string match sg13g2_decap* $ref] || [string match sg13g2_fill* $ref] || [string match lu_fill* $ref]}} {{
    lappend fill $inst
  }}
}}
puts "FILL_BEGIN [llength $fill]"
if {{[llength $fill]}} {{ report_power -instances $fill -digits 6 }}
puts "FILL_END"
puts "SKEW_BEGIN"
report_clock_skew -digits 4
puts "SKEW_END"
puts "LAT_BEGIN"
report_clock_latency -digits 4
puts "LAT_END"
set block [ord::get_db_block]
set dbu [$block getDefUnits]
foreach inst [$block getInsts] {{
  set m [$inst getMaster]
  set clk 0
  foreach it [$inst getITerms] {{
    set n [$it getNet]
    if {{$n != "NULL" && [$it isOutputSignal] && [$n getSigType] == "CLOCK"}} {{ set clk 1 }}
  }}
  if {{$clk}} {{ puts "CLKDRV [$inst getName] [$m getName] [expr double([$m getWidth])*[$m getHeight]/$dbu/$dbu]" }}
}}
"""


def def_clock_wire(def_file: Path) -> tuple[int, float]:
    """(clock nets, routed wire length in um of the nets marked USE CLOCK) from a routed DEF:
    the sum of the segment lengths of their ROUTED/NEW statements."""
    text = def_file.read_text()
    units = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    nets = text[text.index("\nNETS "):text.index("END NETS")]
    n, total = 0, 0
    for net in nets.split("\n    - ")[1:]:
        if "+ USE CLOCK" not in net:
            continue
        n += 1
        for seg in re.finditer(r"(?:ROUTED|NEW) \w+ ((?:\( [-\d*]+ [-\d*]+(?: [-\d]+)? \) ?)+)", net):
            pts = re.findall(r"\( ([-\d*]+) ([-\d*]+)", seg.group(1))
            px = py = None
            for x, y in pts:
                x = px if x == "*" else int(x)
                y = py if y == "*" else int(y)
                if px is not None:
                    total += abs(x - px) + abs(y - py)
                px, py = x, y
    return n, total / units



def power(variant: str, views_dir: Path, corner: str = "typ", activity: float = POWER_ACTIVITY) -> dict:
    """OpenSTA report_power on the routed block (6_final.odb + 6_final.spef) at one corner with
    the same input activity for every variant (set_power_activity -input), the clock tree
    (instances driving clock nets, i.e. CTS buffers and clock gates; clock net wire length from
    the routed wires) and OpenSTA's clock skew/latency. In ``power/power.json``."""
    res = results_dir(variant)
    for f in (res / "6_final.odb", res / "6_final.spef", res / "6_final.sdc", res / "6_final.def"):
        if not f.exists():
            raise SystemExit(f"{f} missing: route the variant first (flow step)")
    if corner not in CORNER_LIBS:
        raise SystemExit(f"--corner {corner!r}: must be one of {', '.join(CORNER_LIBS)}")
    if not 0 < activity <= 2:
        raise SystemExit(f"--activity {activity}: transitions per clock period, must be in (0, 2]")
    kit_lib, lu_lib = CORNER_LIBS[corner]
    platform = flow_home() / "platforms" / PLATFORM
    pd = work_dir(variant) / "power"
    pd.mkdir(parents=True, exist_ok=True)
    (pd / "power.tcl").write_text(_POWER_SCRIPT.format(
        odb=res / "6_final.odb", kit_lib=platform / "lib" / kit_lib,
        lu_lib=views_dir / "liberty" / lu_lib, sdc=res / "6_final.sdc", spef=res / "6_final.spef",
        activity=activity))
    proc, log = _openroad(pd / "power.tcl", pd, pd / "power.log")
    if proc.returncode != 0 or "POWER_END" not in log:
        raise RuntimeError(f"OpenSTA report_power failed; log {pd / 'power.log'}")
    groups = {}
    body = log.split("POWER_BEGIN", 1)[1].split("POWER_END", 1)[0]
    for line in body.splitlines():
        f = line.split()
        if f and f[0] in ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total") and len(f) >= 5:
            groups[f[0]] = {"internal_W": float(f[1]), "switching_W": float(f[2]),
                            "leakage_W": float(f[3]), "total_W": float(f[4])}
    if "Total" not in groups:
        raise RuntimeError(f"no Total line in report_power; log {pd / 'power.log'}")
    drivers: dict[str, list] = {}
    for line in log.splitlines():
        f = line.split()
        if f and f[0] == "CLKDRV":
            d = drivers.setdefault(f[2], [0, 0.0])
            d[0] += 1
            d[1] += float(f[3])
    fill_part = log.split("FILL_BEGIN", 1)[1].split("FILL_END", 1)[0]
    fill_leak = sum(float(m.group(1)) for m in re.finditer(
        r"^\s*[-\d.e+]+\s+[-\d.e+]+\s+([-\d.e+]+)\s+[-\d.e+]+\s+\S+\s*$", fill_part, re.M))
    fill_n = int(fill_part.split()[0])
    clk_nets, clk_wl = def_clock_wire(res / "6_final.def")
    skew = log.split("SKEW_BEGIN", 1)[1].split("SKEW_END", 1)[0]
    lat = log.split("LAT_BEGIN", 1)[1].split("LAT_END", 1)[0]
    m = re.search(r"^\s*(-?[\d.]+)\s+setup skew", skew, re.M)
    out = {"variant": variant, "corner": corner, "activity": activity, "groups": groups,
           "fill_decap": {"instances": fill_n, "leakage_W": fill_leak},
           "clock_drivers": {k: {"count": v[0], "area_um2": round(v[1], 3)} for k, v in sorted(drivers.items())},
           "clock_nets": clk_nets, "clock_wire_um": round(clk_wl, 1),
           "setup_skew_ns": float(m.group(1)) if m else None,
           "skew_report": skew.strip(), "latency_report": lat.strip()}
    (pd / "power.json").write_text(json.dumps(out, indent=1))
    t = groups["Total"]
    print(f"power {variant} {corner}: total {t['total_W'] * 1e6:.2f} uW (internal {t['internal_W'] * 1e6:.2f}, "
          f"switching {t['switching_W'] * 1e6:.2f}, leakage {t['leakage_W'] * 1e9:.2f} nW); clock tree "
          f"{sum(v[0] for v in drivers.values())} drivers, {clk_wl:.0f} um of clock wire")
    return out


# ------------------------------------------------------------------ report

def _lugate(name: str) -> bool:
    return name.startswith("lu_")


def _is_fill(name: str) -> bool:
    return re.match(r"(lu_fill_|sg13g2_fill_|sg13g2_decap_)", name) is not None


def _cores(variant: str) -> str:
    f = work_dir(variant) / "flow_cores.txt"
    return f.read_text().strip() if f.exists() else "?"


def _partial_lines(variant: str, p: dict) -> list[str]:
    lines = [f"## Variant `{variant}`: NOT ROUTED", ""]
    if p.get("note"):
        lines.append(f"- {p['note']}")
    if "flow_seconds" in p:
        lines.append(f"- ORFS stopped after {p['flow_seconds']:.0f} s (NUM_CORES={_cores(variant)}).")
    if p.get("pin_access_errors"):
        lines.append("- global routing stopped on DRT-0073 (\"No access point\"), instances per "
                     "master/pin: " + ", ".join(f"{k}: {v}" for k, v in p["pin_access_errors"].items()))
        lines.append("- reproduced outside the flow by OpenROAD's own pin access at every track phase of "
                     "the platform: `python -m lugate.flows.pin_access --lef build/lib/lugate.lef "
                     "--cells <cell>` (src/lugate/flows/pin_access.py). The fix belongs to the cells "
                     "(in-cell Metal2 over or beside the pin), not to the flow.")
    if "stats" in p:
        st = p["stats"]
        lines += [f"- placed and clock-tree-synthesised (`{p['last_odb']}.odb`): die "
                  f"{st['die_um'][0]:.2f} x {st['die_um'][1]:.2f} um", "",
                  "| master | count | area um2 |", "|---|---|---|"]
        for k, n in st["counts"].items():
            lines.append(f"| {k} | {n} | {st['area_um2'][k]:.1f} |")
    lines.append("")
    return lines


def route_drc_left(rpt: Path) -> list[str]:
    """The detailed router's leftover violations, one line each: type, layer, sources, box.
    A line the reader does not know is an error, as is a violation without its three parts."""
    out, cur = [], None
    for line in rpt.read_text().splitlines():
        t = line.strip()
        if not t:
            continue
        if t.startswith("violation type:"):
            if cur is not None and len(cur) != 3:
                raise ValueError(f"{rpt}: violation without srcs/bbox: {cur}")
            cur = [t.split(":", 1)[1].strip()]
            out.append(cur)
        elif cur is not None and t.startswith("srcs:") and len(cur) == 1:
            cur.append(t.split(":", 1)[1].strip().replace("\\", ""))
        elif cur is not None and t.startswith("bbox") and len(cur) == 2:
            cur.append(t.split("=", 1)[1].strip())
        else:
            raise ValueError(f"{rpt}: unknown line {line!r}")
    if cur is not None and len(cur) != 3:
        raise ValueError(f"{rpt}: violation without srcs/bbox: {cur}")
    return [f"{v} ({srcs}) at {box}" for v, srcs, box in out]


def report(out_md: Path) -> None:
    lines = ["# lugate test block through ORFS (issue 7): first block", "",
             "Generated by `python -m lugate.flows.block report` from what the steps measured:",
             "a routed variant from `build/block/<variant>/signoff/signoff.json` (made by",
             "`make block BLOCK_VARIANT=<variant>`, i.e. `python -m lugate.flows.block flow|signoff|sta",
             "--variant <variant> --cores N`; N per variant below), a variant whose flow stopped from",
             "`build/block/<variant>/partial.json` (written by the `flow` step on failure).",
             "DRC: kit `run_drc.py` full deck (density included), `--mp=N --density_thr=1`; the",
             "density rules (those of the kit's density.drc) listed apart. LVS: kit `run_lvs.py",
             "--run_mode=deep` on 6_final.gds against OpenROAD `write_cdl -include_fillers` of",
             "6_final.odb + the kit's CDL ($PDK_ROOT copy) + lugate's CDL; verdict from the .lvsdb.",
             "The kit cells' GDS and Liberty in the flow are ORFS's platform copies.", "",
             "Synthesis maps the register file to lu_dff_sg_x1: the kit's flip-flops and latches and",
             "lugate's reference cells lu_dff_tg_x1 / lu_dlat_tg_x1 are dont_use (block/lugate.mk).",
             "yosys `clockgate -liberty lib/lugate_typ_1p20V_27C.lib` picks lu_icg_x1 (rising) and",
             "lu_icgn_x1 (falling) on its own: tests/test_clockgate_liberty.py.", "",
             "The lugate variants hold every row cell of the library (issue 49): the register",
             "file's cells, the core clock mux lu_gfmux2_x2, and rtl/lu_clkblock_aux.v by hand",
             "(block/README.md); each variant's section names the library cells missing from it.",
             "Not done yet (no figure for it here): fill that meets the density rules.", ""]
    pas = sorted((REPO / "build").glob("pin_access*/pin_access.json"))
    if pas:
        lines += ["## Pin access of the library (all variants)", ""]
    for pa in pas:
        p = json.loads(pa.read_text())
        n = p["placements_per_cell"]
        lines += [f"`python -m lugate.flows.pin_access --lef build/lib/lugate.lef --run-dir "
                  f"{pa.parent.relative_to(REPO)}"
                  + (f" --cells {' '.join(p['cells'])}" if len(p["cells"]) < 5 else "")
                  + f"`: OpenROAD `pin_access` (`{pa.relative_to(REPO)}` written "
                  f"{time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime(pa.stat().st_mtime))}), "
                  f"{len(p['cells'])} cells ({', '.join(p['cells']) if len(p['cells']) < 5 else 'all'}) "
                  f"each at the {n} track phases of the platform "
                  "(8 row x 7 column phases), routing layers Metal2-Metal5. Pins without an access "
                  "point: " + (", ".join(f"{k} in {len(v)} of {n} placements" for k, v in p["no_access"].items())
                               or "none") + ".", ""]
    for variant in ("full", "small", "kit", "kit-small"):
        f = work_dir(variant) / "signoff" / "signoff.json"
        pf = work_dir(variant) / "partial.json"
        if not f.exists() and pf.exists():
            lines += _partial_lines(variant, json.loads(pf.read_text())) + _sta_lines(variant)
            continue
        if not f.exists():
            continue
        s = json.loads(f.read_text())
        st = s["stats"]
        lines += [f"## Variant `{variant}`", ""]
        if "flow_seconds" in s:
            lines.append(f"- ORFS synthesis to 6_final.gds: {s['flow_seconds']:.0f} s (NUM_CORES={_cores(variant)}; "
                         f"`python -m lugate.flows.block flow --variant {variant} --cores {_cores(variant)}`)")
        lines.append(f"- sign-off steps (write_cdl, LVS, DRC): {s['signoff_seconds']:.0f} s "
                     f"(`python -m lugate.flows.block signoff --variant {variant} --drc-mp {s.get('mp', 1)}`, "
                     f"DRC `--mp={s.get('mp', 1)} --density_thr=1`)")
        if s.get("views_dir"):
            lines.append(f"- lugate views read by the flow and sign-off: `{s['views_dir']}` (lugate.lef "
                         f"sha256 {s.get('views_lef_sha256', '?')[:12]})")
        lines.append(f"- die {st['die_um'][0]:.2f} x {st['die_um'][1]:.2f} um, core "
                     f"{st['core_um'][0]:.2f} x {st['core_um'][1]:.2f} um")
        lu_area = sum(a for k, a in st["area_um2"].items() if _lugate(k))
        kit_area = sum(a for k, a in st["area_um2"].items() if not _lugate(k))
        fill = sum(a for k, a in st["area_um2"].items() if _is_fill(k))
        lines.append(f"- cell area: lugate {lu_area:.1f} um2, kit {kit_area:.1f} um2, of which fill "
                     f"and decap {fill:.1f} um2; logic without fill/decap "
                     f"{lu_area + kit_area - fill:.1f} um2 (6_final.odb, master width x height)")
        if not variant.startswith("kit"):
            stub = s["views"]["stubbed"]
            lines.append("- Liberty: lugate cells WITHOUT a Liberty model (blackbox stubs for "
                         f"synthesis, no timing in the flow): {', '.join(stub) if stub else 'none'}")
        lines += ["", "| master | count | area um2 |", "|---|---|---|"]
        for k, n in st["counts"].items():
            lines.append(f"| {k} | {n} | {st['area_um2'][k]:.1f} |")
        lv = s["lvs"]
        lines += ["", f"LVS (kit run_lvs.py --run_mode=deep; write_cdl -include_fillers + kit CDL "
                  f"`{s['kit_cdl']}` + lugate CDL): **{'MATCH' if lv['match'] else 'MISMATCH'}** "
                  f"({lv['circuits']} circuit pairs, not matched: {lv['not_matched'] or 'none'})."]
        rpt = work_dir(variant) / "reports" / PLATFORM / f"{DESIGN}_{variant}" / "base" / "5_route_drc.rpt"
        if rpt.exists():
            left = route_drc_left(rpt)
            lines.append(f"Left by the detailed router (ORFS `5_route_drc.rpt`): "
                         + ("none" if not left else "; ".join(left)) + ".")
        dn = s["drc"]["other"]
        lines += ["", f"DRC full deck (density included), rules other than density: "
                  f"{'clean' if not dn else ', '.join(f'{k}: {v}' for k, v in dn.items())}."]
        if dn:
            where = drc_locate(s)
            lines += [f"- {w}" for w in where[:12]]
            if any("lu_dgff_x1" in w for w in where):
                lines.append("- the detailed router left these on the clock net at lu_dgff_x1's CLK "
                             "(ORFS `5_route_drc.rpt`: Metal Spacing, inst g_rd[*].u_ff, net "
                             "clknet_*_clk0_regs): CLK has an access point at every track phase "
                             "(`python -m lugate.flows.pin_access --cells lu_dgff_x1`), but the way "
                             "out of it passes the cell's own Metal2/Metal3 (in-cell route, LEF "
                             "OBS) closer than M2.b/M3.b. A cell fix (more room around CLK), "
                             "not a flow setting.")
            if any("VIA_via" in w and "lu_" in w for w in where):
                lines.append("- a marker inside a VIA_via* cell and a lugate cell: the power grid's via "
                             "stack from a TopMetal1 stripe to the Metal1 rail puts 2.2 x 0.44 um "
                             "pads on Metal2-Metal5 reaching 0.22 um into the row (pdngen does not "
                             "look at standard cells), and the composite cells keep their in-cell "
                             "Metal2/Metal3 only half a space from the cell edge. A cell fix, not a "
                             "flow setting.")
        df = s["drc"]["density"]
        lines.append("Density rules of the same run (no metal fill: USE_FILL unset, kit filler.py not "
                     f"run): {'clean' if not df else ', '.join(f'{k}: {v}' for k, v in df.items())}.")
        lines += _sta_lines(variant) + _gls_lines(variant) + _power_lines(variant)
        if variant.startswith("kit"):
            lines += ["", "Kit equivalents (block/rtl/kit_equiv.v): no lugate cell in this block.", ""]
        else:
            missing = cells_missing(st["counts"])
            lines += ["", f"Library cells (lugate.views.catalog, {len(library_cells())}) with no "
                      f"instance in this block (6_final.odb): {', '.join(missing) or 'none'}.", ""]
    lines += _compare_lines()
    out_md.write_text("\n".join(lines) + "\n")
    print(f"wrote {out_md}")


def main(argv=None) -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("step", choices=["views", "flow", "signoff", "sta", "gls", "power", "report", "all"])
    ap.add_argument("--variant", default="full", choices=["full", "small", "kit", "kit-small"])
    ap.add_argument("--lib", type=Path, default=REPO / "build/lib")
    ap.add_argument("--liberty", type=Path, default=REPO / "lib")
    ap.add_argument("--views", type=Path, default=REPO / "build/block/views")
    ap.add_argument("--cores", type=int, default=None,
                    help="ORFS NUM_CORES (default and cap: lugate.parallel.jobs(), LUGATE_JOBS)")
    ap.add_argument("--drc-mp", type=int, default=1,
                    help="kit DRC --mp (capped by lugate.parallel.jobs(); 1 is the fastest on a small block)")
    ap.add_argument("--report", type=Path, default=REPO / "reports/block.md")
    ap.add_argument("--cycles", type=int, default=2000, help="gls: clock cycles of random stimulus")
    ap.add_argument("--seed", type=int, default=1, help="gls: $random seed")
    ap.add_argument("--corner", default=None,
                    help="power: corner (slow, typ, fast; default typ); gls: SDF corner or all (default all)")
    ap.add_argument("--activity", type=float, default=POWER_ACTIVITY,
                    help="power: transitions per clock period on the non-clock inputs")
    a = ap.parse_args(argv)
    views_dir = a.views.resolve()
    if a.step in ("views", "all"):
        views(a.lib.resolve(), a.liberty.resolve(), views_dir)
    if a.step in ("flow", "all"):
        flow(a.variant, a.cores, views_dir, views_dir / "liberty")
    if a.step in ("signoff", "all"):
        signoff(a.variant, views_dir, a.drc_mp)
    if a.step == "sta":
        sta(a.variant, views_dir)
    if a.step == "power":
        power(a.variant, views_dir, corner=a.corner or "typ", activity=a.activity)
    if a.step == "gls":
        gls(a.variant, views_dir, a.lib.resolve(), cycles=a.cycles, seed=a.seed,
            corners=tuple(CORNER_LIBS) if a.corner in (None, "all") else (a.corner,))
    if a.step in ("report", "all"):
        report(a.report)


if __name__ == "__main__":
    main()
