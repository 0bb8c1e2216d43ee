"""OpenROAD's own pin-access check (detailed router, DRT-0073) on lugate's LEF, at every track phase.

The ihp-sg13g2 platform of OpenROAD-flow-scripts lays Metal1/Metal3 tracks at 0.48 µm and
Metal2/Metal4 at 0.42 µm (both directions, origin 0) while rows are 3.78 µm high and sites
0.48 µm wide, so a cell meets the tracks at 8 row phases (y mod 0.48, N and FS rows alternate)
and 7 column phases (x mod 0.42). Whether the router finds an access point on a pin depends on
the phase: a block of a few instances can pass or fail by chance. This places every cell (or the
ones named) at all 8 x 7 phases in one DEF, runs OpenROAD ``pin_access`` with the platform's
routing layers (Metal2-Metal5), and lists the pins without an access point per phase.

    python -m lugate.flows.pin_access --lef build/lib/lugate.lef [--cells lu_dff_tg_x1 ...]

About 1.5 s of OpenROAD time per placed instance of a large cell (lu_dgff_x1): name the cells.
Units: DEF dbu (1 nm).
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
from pathlib import Path

from ..parallel import jobs

SITE, ROW = 480, 3780
TRACKS = (("Metal1", 480), ("Metal2", 420), ("Metal3", 480), ("Metal4", 420))  # platform make_tracks.tcl
ROW_PHASES, COL_PHASES = 8, 7


def platform_lef() -> Path:
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/lef"


def macros(lef: Path) -> dict[str, tuple[int, list[str]]]:
    """{macro: (width dbu, signal pins)} of a LEF, fill cells left out."""
    out = {}
    for m in re.finditer(r"^MACRO (\S+)(.*?)^END \1", lef.read_text(), re.M | re.S):
        body = m.group(2)
        if "CORE SPACER" in body:
            continue
        w = round(float(re.search(r"SIZE ([\d.]+) BY", body).group(1)) * 1000)
        pins = [p for p in re.findall(r"^  PIN (\S+)", body, re.M) if p not in ("VDD", "VSS")]
        out[m.group(1)] = (w, pins)
    return out


def grid_def(cells: dict[str, tuple[int, list[str]]]) -> str:
    """Every cell at every (row phase, column phase), 3 sites apart; rows alternate N / FS as
    the flow's rows do. Each pin joins its copies in a net (the router checks connected pins)."""
    x0, y0 = 20 * SITE, 5 * ROW
    comps, nets, right = [], {}, x0
    for r in range(ROW_PHASES):
        x = x0
        for name, (w, pins) in cells.items():
            for ph in range(COL_PHASES):
                s = x // SITE
                s += (ph - s) % COL_PHASES  # x = 480 s, so x mod 420 = 60 (s mod 7) = 60 ph
                x = s * SITE
                inst = f"{name}__r{r}_c{ph}"
                comps.append(f"- {inst} {name} + PLACED ( {x} {y0 + r * ROW} ) {'N' if r % 2 == 0 else 'FS'} ;")
                for p in pins:
                    nets.setdefault(f"{name}_{p}_{ph}", []).append((inst, p))
                x += (w // SITE + 3) * SITE
        right = max(right, x)
    W, H = right + 20 * SITE, 2 * y0 + ROW_PHASES * ROW
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN pin_access ;",
             "UNITS DISTANCE MICRONS 1000 ;", f"DIEAREA ( 0 0 ) ( {W} {H} ) ;"]
    lines += [f"ROW ROW_{r} CoreSite {x0} {y0 + r * ROW} {'N' if r % 2 == 0 else 'FS'} "
              f"DO {(right - x0) // SITE} BY 1 STEP {SITE} 0 ;" for r in range(ROW_PHASES)]
    for layer, pitch in TRACKS:
        lines += [f"TRACKS X {pitch} DO {W // pitch - 1} STEP {pitch} LAYER {layer} ;",
                  f"TRACKS Y {pitch} DO {H // pitch - 1} STEP {pitch} LAYER {layer} ;"]
    lines += [f"TRACKS X 3480 DO {W // 3480 - 1} STEP 3480 LAYER Metal5 ;",
              f"TRACKS Y 480 DO {H // 480 - 1} STEP 480 LAYER Metal5 ;"]
    lines += [f"COMPONENTS {len(comps)} ;", *comps, "END COMPONENTS", f"NETS {len(nets)} ;"]
    lines += [f"- {n} " + " ".join(f"( {i} {p} )" for i, p in t) + " ;" for n, t in nets.items()]
    lines += ["END NETS", "END DESIGN"]
    return "\n".join(lines) + "\n"


def check(lef: Path, run_dir: Path, cells: list[str] | None = None, threads: int | None = None) -> dict:
    """{"cell/pin": [(row phase, column phase), ...]} of the placements without an access point.
    One OpenROAD run for all cells; ``threads`` (default and cap: :func:`lugate.parallel.jobs`)."""
    threads = jobs(threads)
    run_dir.mkdir(parents=True, exist_ok=True)
    ms = macros(lef)
    if cells:
        missing = set(cells) - set(ms)
        if missing:
            raise SystemExit(f"not in {lef}: {sorted(missing)}")
        ms = {k: v for k, v in ms.items() if k in cells}
    (run_dir / "grid.def").write_text(grid_def(ms))
    p = platform_lef()
    (run_dir / "pa.tcl").write_text(
        f"read_lef {p / 'sg13g2_tech.lef'}\nread_lef {p / 'sg13g2_stdcell.lef'}\nread_lef {lef}\n"
        f"read_def {run_dir / 'grid.def'}\nset_routing_layers -signal Metal2-Metal5\n"
        "catch {pin_access} err\nputs \"PIN_ACCESS_DONE $err\"\n")
    proc = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", str(threads), "-exit",
                           str(run_dir / "pa.tcl")], capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (run_dir / "pa.log").write_text(log)
    if "PIN_ACCESS_DONE" not in log:
        raise RuntimeError(f"openroad pin_access did not finish; log {run_dir / 'pa.log'}")
    bad = parse_log(log)
    (run_dir / "pin_access.json").write_text(json.dumps(
        {"lef": str(lef), "cells": sorted(ms), "placements_per_cell": ROW_PHASES * COL_PHASES,
         "no_access": bad}, indent=1))
    return bad


def parse_log(log: str) -> dict:
    bad: dict = {}
    for m in re.finditer(r"No access point for (\S+)__r(\d)_c(\d)/(\w+)", log):
        bad.setdefault(f"{m.group(1)}/{m.group(4)}", []).append((int(m.group(2)), int(m.group(3))))
    return {k: sorted(v) for k, v in sorted(bad.items())}


def main(argv=None) -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--lef", type=Path, default=Path("build/lib/lugate.lef"))
    ap.add_argument("--cells", nargs="*")
    ap.add_argument("--run-dir", type=Path, default=Path("build/pin_access"))
    ap.add_argument("--threads", type=int, default=None,
                    help="OpenROAD threads (default and cap: lugate.parallel.jobs(), LUGATE_JOBS)")
    a = ap.parse_args(argv)
    bad = check(a.lef.resolve(), a.run_dir, a.cells, a.threads)
    n = ROW_PHASES * COL_PHASES
    for k, v in bad.items():
        print(f"{k}: no access point in {len(v)} of {n} placements (row phase, column phase): {v}")
    print("every pin accessible at every phase" if not bad else f"{len(bad)} pins fail")


if __name__ == "__main__":
    main()
