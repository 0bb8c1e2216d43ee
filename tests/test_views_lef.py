"""LEF view: every cell's LEF (and the combined lugate.lef) reads in OpenROAD with the kit's tech
LEF without warnings or errors; OpenROAD sees the CDL's ports with the spec's directions and a
size equal to the prBoundary."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from lugate.build import draw_cell
from lugate.views import catalog, lef
from lugate.views.cdl import cdl_text

KIT_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef"
DUMP = r"""
foreach lib [[ord::get_db] getLibs] {
  foreach m [$lib getMasters] {
    puts "MASTER [$m getName] [$m getWidth] [$m getHeight] [$m getType]"
    foreach t [$m getMTerms] { puts "TERM [$m getName] [$t getName] [$t getIoType] [$t getSigType]" }
  }
}
"""


@pytest.fixture(scope="module")
def lefs(build_dir):
    out = build_dir / "views_lef"
    cells = catalog.all_cells()
    files = lef.write_all(out, cells)
    return out, cells, files


def _openroad(tcl: str, run_dir: Path) -> str:
    script = run_dir / "read.tcl"
    script.write_text(tcl)
    p = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                       timeout=300, cwd=run_dir)
    assert p.returncode == 0, p.stderr[-2000:]
    return p.stdout + p.stderr


def _problems(log: str) -> list[str]:
    return [ln for ln in log.splitlines() if re.search(r"\b(WARNING|ERROR)\b", ln)]


def _masters(log: str) -> tuple[dict, dict]:
    masters, terms = {}, {}
    for ln in log.splitlines():
        f = ln.split()
        if f[:1] == ["MASTER"]:
            masters[f[1]] = (int(f[2]), int(f[3]), f[4])
        elif f[:1] == ["TERM"]:
            terms.setdefault(f[1], {})[f[2]] = (f[3], f[4])
    return masters, terms


@pytest.fixture(scope="module")
def per_cell_read(lefs):
    out, cells, files = lefs
    tcl = f"read_lef {KIT_LEF / 'sg13g2_tech.lef'}\n"
    tcl += "".join(f"read_lef {out / (name + '.lef')}\n" for _, name, _ in cells)
    return _openroad(tcl + DUMP, out)


def test_every_cell_lef_reads_clean(lefs, per_cell_read):
    out, cells, _ = lefs
    assert not _problems(per_cell_read), _problems(per_cell_read)
    masters, _ = _masters(per_cell_read)
    assert {n for _, n, _ in cells} <= set(masters)


def test_combined_lef_reads_clean_beside_the_kit(lefs):
    """The flow's case: tech LEF, the kit's cell LEF, then lugate.lef."""
    out, cells, _ = lefs
    tcl = (f"read_lef {KIT_LEF / 'sg13g2_tech.lef'}\nread_lef {KIT_LEF / 'sg13g2_stdcell.lef'}\n"
           f"read_lef {out / 'lugate.lef'}\n")
    log = _openroad(tcl + DUMP, out)
    assert not _problems(log), _problems(log)
    masters, _ = _masters(log)
    assert {n for _, n, _ in cells} <= set(masters)


IO = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}


def test_pins_match_cdl_and_size_matches_boundary(lefs, per_cell_read):
    out, cells, _ = lefs
    masters, terms = _masters(per_cell_read)
    bad = {}
    for family, name, params in cells:
        d = draw_cell(family, name, params)
        cdl_pins = re.search(rf"^\.SUBCKT {name} (.*)$", cdl_text(d), re.M).group(1).split()
        ci = catalog.info(family, name, params, d)
        got = terms[name]
        if sorted(got) != sorted(cdl_pins):
            bad[name] = ("pins", sorted(got), sorted(cdl_pins))
            continue
        want = {**{p: IO[v] for p, v in ci.ports.items()}, "VDD": "INOUT", "VSS": "INOUT"}
        if {p: got[p][0] for p in got} != want:
            bad[name] = ("direction", got, want)
        if (got["VDD"][1], got["VSS"][1]) != ("POWER", "GROUND"):
            bad[name] = ("use", got)
        w, h, _ = masters[name]
        box = d.boxes["prBoundary"][0]
        if (w, h) != (box[2] - box[0], box[3] - box[1]):  # tech LEF: 1000 database units per µm
            bad[name] = ("size", (w, h), box)
    assert not bad, bad


def test_physical_cells_carry_their_class(per_cell_read):
    masters, _ = _masters(per_cell_read)
    assert masters["lu_fill_x1"][2] == "CORE_SPACER"
    assert masters["lu_tiehi"][2] == "CORE_TIEHIGH"
    assert masters["lu_tielo"][2] == "CORE_TIELOW"
    assert masters["lu_inv_tap_x1"][2] == "CORE_WELLTAP"
    assert masters["lu_inv_x1"][2] == "CORE"


def test_a_port_without_its_pin_shape_is_refused():
    """A layout that lost a port's pin shapes must not give a LEF."""
    family, name, params = "lu_nand2", "lu_nand2_x1", {}
    d = draw_cell(family, name, params)
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(name)
    d.insert(ly, c)
    ci = catalog.info(family, name, params, d)
    lef.macro(ly, c, ci, d.devices)  # intact: fine
    c.shapes(ly.layer(8, 2)).clear()
    with pytest.raises(ValueError, match="pin shape"):
        lef.macro(ly, c, ci, d.devices)
