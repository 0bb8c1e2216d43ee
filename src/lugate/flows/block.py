"""lugate's test block through OpenROAD-flow-scripts (ihp-sg13g2) and the kit's sign-off.

Steps (``python -m lugate.flows.block <step>``; ``make block`` runs ``all``):

* ``views``   -- collect lugate's views for the flow into ``build/block/views``: one GDS of every
  fixed cell (``build/lib/*.gds``), ``lugate.lef`` (``make views``), ``lugate.cdl`` and
  ``kit_plus_lugate.cdl`` (the kit's CDL from $PDK_ROOT, then lugate's), and ``stubs.v``:
  blackbox modules for the lugate cells that the block instantiates but the Liberty in
  ``lib/`` does not model yet (so that yosys accepts the hand instantiations). A stub carries
  pins only: no timing, no function; the report lists which cells were stubbed.
* ``flow``    -- ORFS (``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/config.mk``) in
  ``build/block/<variant>``, NUM_CORES limited (default 3).
* ``signoff`` -- on the final GDS: kit DRC full deck with ``--no_density`` (wrapper
  :func:`lugate.flows.drc.run_drc`), a second kit DRC run without it for the density rules
  (reported per rule, nothing waived), LVS against OpenROAD ``write_cdl -include_fillers`` of
  6_final.odb + the kit's CDL + lugate's CDL (verdict from the .lvsdb,
  :func:`lugate.flows.lvs.run_lvs`), cell counts and areas from 6_final.odb.
  Results in ``build/block/<variant>/signoff/signoff.json``.
* ``sta``     -- OpenSTA (in OpenROAD) at the three corners on the last database the flow
  wrote: 6_final.odb (routed) or, when routing stopped, 4_cts.odb with parasitics estimated
  from placement. Kit cells: ORFS's platform Liberty; lugate: ``views/liberty``. Setup and hold
  worst path per corner (latch time borrowing as OpenSTA reports it), in ``sta/sta.json``.
* ``report``  -- ``reports/block.md`` from the signoff/sta JSON files that exist.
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
from pathlib import Path

import klayout.db as kdb

from .drc import kit_python, kit_root, read_lyrdb, run_drc, run_drc_script, run_kit
from .lvs import run_lvs

REPO = Path(__file__).resolve().parents[3]
BLOCK = REPO / "block"
DESIGN = "lu_clkblock"
PLATFORM = "ihp-sg13g2"
LIBERTY_TYP = "lugate_typ_1p20V_27C.lib"
LIBERTY_FILES = ("lugate_typ_1p20V_27C.lib", "lugate_slow_1p08V_125C.lib", "lugate_fast_1p32V_m40C.lib")
# every sequential lugate cell the issue asks for; lu_gfmux2_x1 has no layout yet
SEQ_CELLS = ["lu_dff_sg_x1", "lu_dgff_x1", "lu_dlat_sg_x1", "lu_dlatn_sg_x1", "lu_dlatr_sg_x1",
             "lu_icg_x1", "lu_icgn_x1", "lu_gfmux2_x1"]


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


def used_cells() -> set[str]:
    """lugate cells the block's RTL and clock-gate map instantiate."""
    used: set[str] = set()
    for f in list((BLOCK / "rtl").glob("*.v")) + [BLOCK / "cells_clkgate_lugate.v"]:
        text = re.sub(r"//.*", "", f.read_text())
        used |= set(re.findall(r"^\s*(lu_\w+)\s+\w+\s*\(", text, re.M))
    return used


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

def work_dir(variant: str) -> Path:
    return REPO / "build/block" / variant


def results_dir(variant: str) -> Path:
    return work_dir(variant) / "results" / PLATFORM / f"{DESIGN}_{variant}" / "base"


def pin_access_errors(log: Path) -> dict[str, int]:
    """'master/pin' -> instances the detailed router found no access point for (DRT-0073)."""
    out: dict[str, int] = {}
    for m in re.finditer(r"DRT-0073\] No access point for \S+/(\w+) \((\w+)\)", log.read_text()):
        k = f"{m.group(2)}/{m.group(1)}"
        out[k] = out.get(k, 0) + 1
    return dict(sorted(out.items()))


def flow(variant: str, cores: int, views_dir: Path, liberty: Path, target: str = "") -> float:
    wd = work_dir(variant)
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
        partial_stats(variant)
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


def odb_stats(odb: Path, masters: list[Path], cdl_out: Path, run_dir: Path) -> dict:
    script = run_dir / "stats.tcl"
    script.write_text(_OR_SCRIPT.format(odb=odb, masters=" ".join(str(m) for m in masters),
                                        cdl=cdl_out))
    proc = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                          cwd=run_dir, capture_output=True, text=True)
    (run_dir / "openroad.log").write_text(proc.stdout + proc.stderr)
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


def partial_stats(variant: str) -> dict | None:
    """After a failed flow: the last stage reached and the cell counts of its database."""
    res = results_dir(variant)
    odbs = [s for s in ("4_cts", "3_place", "2_floorplan") if (res / f"{s}.odb").exists()]
    out: dict = {"variant": variant, "failed": True,
                 "pin_access_errors": pin_access_errors(work_dir(variant) / "flow.log")}
    fs = work_dir(variant) / "flow_seconds.txt"
    if fs.exists():
        out["flow_seconds"] = float(fs.read_text())
    if odbs:
        sd = work_dir(variant) / "partial"
        sd.mkdir(parents=True, exist_ok=True)
        out["last_odb"] = odbs[0]
        try:
            out["stats"] = odb_stats(res / f"{odbs[0]}.odb", [kit_cdl(), REPO / "build/block/views/lugate.cdl"], sd / "x.cdl", sd)
        except RuntimeError as e:
            out["stats_error"] = str(e)
    (work_dir(variant) / "partial.json").write_text(json.dumps(out, indent=1))
    return out


def signoff(variant: str, views_dir: Path, mp: int, drc: bool = True) -> dict:
    res = results_dir(variant)
    gds, odb = res / "6_final.gds", res / "6_final.odb"
    for f in (gds, odb):
        if not f.exists():
            raise SystemExit(f"{f} missing: run the flow first")
    sd = work_dir(variant) / "signoff"
    sd.mkdir(parents=True, exist_ok=True)
    out: dict = {"variant": variant, "gds": str(gds.relative_to(REPO)),
                 "kit_cdl": str(kit_cdl()), "mp": mp, "views_dir": str(views_dir),
                 "views_lef_sha256": hashlib.sha256((views_dir / "lugate.lef").read_bytes()).hexdigest(),
                 "views": json.loads((views_dir / "views.json").read_text())}
    fs = work_dir(variant) / "flow_seconds.txt"
    if fs.exists():
        out["flow_seconds"] = float(fs.read_text())

    t0 = time.monotonic()
    top_cdl = sd / f"{DESIGN}_fillers.cdl"
    masters = [kit_cdl(), views_dir / "lugate.cdl"]
    out["stats"] = odb_stats(odb, masters, top_cdl, sd)
    lvs_cdl = sd / f"{DESIGN}_lvs.cdl"
    lvs_cdl.write_text(top_cdl.read_text() + "\n" + kit_cdl().read_text() + "\n"
                       + (views_dir / "lugate.cdl").read_text())
    r = run_lvs(gds, lvs_cdl, sd / "lvs", topcell=DESIGN)
    out["lvs"] = {"match": r.match, "lvsdb": str(r.lvsdb.relative_to(REPO)),
                  "seconds": round(r.seconds, 1), "not_matched": r.failed,
                  "circuits": len(r.circuits)}
    print(f"LVS {variant}: {'MATCH' if r.match else 'MISMATCH'} ({len(r.failed)} circuit pairs "
          f"not matched) in {r.seconds:.0f} s")

    if drc:
        d = run_drc(gds, sd / "drc", topcell=DESIGN, mp=mp)
        out["drc_no_density"] = {"by_rule": d.by_rule(), "seconds": round(d.seconds, 1),
                                 "lyrdb": str(d.lyrdb.relative_to(REPO))}
        print(f"DRC --no_density {variant}: {d.summary()}")
        dd = sd / "drc_density"
        dd.mkdir(exist_ok=True)
        for old in dd.glob("*.lyrdb"):
            old.unlink()
        cmd = [kit_python(), str(run_drc_script()), f"--path={gds}", f"--run_dir={dd}",
               f"--topcell={DESIGN}", f"--mp={mp}"]
        proc, secs = run_kit(cmd, dd, "run_drc")
        reps = sorted(dd.glob("*.lyrdb"))
        if not reps:
            raise RuntimeError(f"density DRC run gave no report (exit {proc.returncode}); {dd}")
        counts: dict[str, int] = {}
        for rep in reps:
            for v in read_lyrdb(rep):
                counts[v.rule] = counts.get(v.rule, 0) + 1
        only = {k: v for k, v in sorted(counts.items()) if k not in d.by_rule()}
        out["drc_full"] = {"by_rule": dict(sorted(counts.items())), "density_only": only,
                           "seconds": round(secs, 1), "exit": proc.returncode}
        print(f"DRC full deck {variant}: {counts or 'clean'}")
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
foreach c {{{corners}}} {{
  foreach d {{max min}} {{
    puts "STA_CORNER $c $d"
    report_checks -corner $c -path_delay $d -digits 3
  }}
  puts "STA_CORNER $c ff"
  report_checks -corner $c -path_delay max -to [all_registers -edge_triggered -data_pins] -digits 3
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
    proc = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(sd / "sta.tcl")],
                          cwd=sd, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (sd / "sta.log").write_text(log)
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
        out["corners"].setdefault(c, {})[{"max": "setup", "min": "hold", "ff": "setup_ff"}[d]] = worst
    if proc.returncode != 0 or not out["corners"]:
        raise RuntimeError(f"OpenSTA failed; log {sd / 'sta.log'}")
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
    return lines + [""]


# ------------------------------------------------------------------ report

def _lugate(name: str) -> bool:
    return name.startswith("lu_")


def _is_fill(name: str) -> bool:
    return re.match(r"(lu_fill_|sg13g2_fill_|sg13g2_decap_)", name) is not None


def _cores(variant: str) -> str:
    f = work_dir(variant) / "flow_cores.txt"
    return f.read_text().strip() if f.exists() else "3"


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


def report(out_md: Path) -> None:
    lines = ["# lugate test block through ORFS (issue 7): first block", "",
             "Generated by `python -m lugate.flows.block report` from what the steps measured:",
             "a routed variant from `build/block/<variant>/signoff/signoff.json` (made by",
             "`make block BLOCK_VARIANT=<variant>`, i.e. `python -m lugate.flows.block flow|signoff|sta",
             "--variant <variant> --cores N`; N per variant below), a variant whose flow stopped from",
             "`build/block/<variant>/partial.json` (written by the `flow` step on failure).",
             "DRC: kit `run_drc.py` full deck, `--no_density`, `--mp=N`, then a second run without",
             "`--no_density` whose extra rules are listed as density. LVS: kit `run_lvs.py",
             "--run_mode=deep` on 6_final.gds against OpenROAD `write_cdl -include_fillers` of",
             "6_final.odb + the kit's CDL ($PDK_ROOT copy) + lugate's CDL; verdict from the .lvsdb.",
             "The kit cells' GDS and Liberty in the flow are ORFS's platform copies.", "",
             "Not done yet (no figure for it here): gate-level simulation",
             "with/without SDF, fill that meets the",
             "density rules, power comparison, `clockgate -liberty` choosing lu_icg, lu_gfmux2 (no",
             "layout), lu_dlatr_sg_x1 and lu_fill in a routed block. Synthesis now maps the",
             "register file's flip-flops (kit flip-flops dont_use) to lu_dff_tg_x1, not to",
             "lu_dff_sg_x1 (see the tables).", ""]
    pa = REPO / "build/pin_access/pin_access.json"
    if pa.exists():
        p = json.loads(pa.read_text())
        n = p["placements_per_cell"]
        lines += ["## Pin access of the library (all variants)", "",
                  f"`make block-pin-access` (`python -m lugate.flows.pin_access`): OpenROAD `pin_access` "
                  f"on lugate.lef (`{pa.relative_to(REPO)}` written "
                  f"{time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime(pa.stat().st_mtime))}), "
                  f"{len(p['cells'])} cells each at the {n} track phases of the platform "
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
        lines.append(f"- sign-off steps (write_cdl, LVS, 2 x DRC): {s['signoff_seconds']:.0f} s "
                     f"(`python -m lugate.flows.block signoff --variant {variant} --cores {s.get('mp', 3)}`, "
                     f"DRC `--mp={s.get('mp', 3)}`)")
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
        if "drc_no_density" in s:
            dn = s["drc_no_density"]["by_rule"]
            lines += ["", f"DRC full deck `--no_density`: "
                      f"{'clean' if not dn else ', '.join(f'{k}: {v}' for k, v in dn.items())}."]
            df = s["drc_full"]["density_only"]
            lines.append("DRC full deck with density (no metal fill: USE_FILL unset, kit filler.py not run): "
                         f"{'clean' if not df else ', '.join(f'{k}: {v}' for k, v in df.items())}.")
        lines += _sta_lines(variant)
        if variant.startswith("kit"):
            lines += ["", "Kit equivalents (block/rtl/kit_equiv.v): no lugate cell in this block.", ""]
        else:
            placed = {c for c in st["counts"] if c in SEQ_CELLS}
            lines += ["", "Sequential lugate cells placed and routed in this block: "
                      f"{', '.join(sorted(placed)) or 'none'}; not in it: "
                      f"{', '.join(c for c in SEQ_CELLS if c not in placed)}.", ""]
    out_md.write_text("\n".join(lines) + "\n")
    print(f"wrote {out_md}")


def main(argv=None) -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("step", choices=["views", "flow", "signoff", "sta", "report", "all"])
    ap.add_argument("--variant", default="full", choices=["full", "small", "kit", "kit-small"])
    ap.add_argument("--lib", type=Path, default=REPO / "build/lib")
    ap.add_argument("--liberty", type=Path, default=REPO / "lib")
    ap.add_argument("--views", type=Path, default=REPO / "build/block/views")
    ap.add_argument("--cores", type=int, default=3)
    ap.add_argument("--no-drc", action="store_true", help="sign-off without the two DRC runs")
    ap.add_argument("--report", type=Path, default=REPO / "reports/block.md")
    a = ap.parse_args(argv)
    views_dir = a.views.resolve()
    if a.step in ("views", "all"):
        views(a.lib.resolve(), a.liberty.resolve(), views_dir)
    if a.step in ("flow", "all"):
        flow(a.variant, a.cores, views_dir, views_dir / "liberty")
    if a.step in ("signoff", "all"):
        signoff(a.variant, views_dir, a.cores, drc=not a.no_drc)
    if a.step == "sta":
        sta(a.variant, views_dir)
    if a.step in ("report", "all"):
        report(a.report)


if __name__ == "__main__":
    main()
