"""Datasheets (views/datasheet.py): pages for a combinational cell, a flip-flop and a clock
gate. Every figure on a page (``data-v``) equals the value read from the Liberty file by
lugate.char.liberty (ours in lib/, the kit's in place) at the point the page states; the layout
picture exists; a corner missing from lib/ reads "not characterised at this corner"."""
from __future__ import annotations

import re
import shutil

import pytest

from lugate.char import liberty as kl
from lugate.views import catalog, datasheet as ds

CELLS = ("lu_nand2_x1", "lu_dff_sg_x1", "lu_icg_x1")


def _spec(cell):
    return next((f, n, p) for f, n, p in catalog.all_cells() if n == cell)


def _values(page: str) -> dict:
    return {m[0]: float(m[1]) for m in re.findall(r'id="([^"]+)" data-v="([^"]+)"', page)}


@pytest.fixture(scope="module")
def pages(tmp_path_factory):
    out = tmp_path_factory.mktemp("datasheets")
    sheets = [ds.sheet(*_spec(n), out / "gds", out / "img") for n in CELLS]
    ds.write_pages(sheets, out, "test")
    return out


def _corner(name):
    return next(c for c in ds.CORNERS if c[0] == name)


@pytest.mark.parametrize("cell,pin,rel,ttype,kit_rel", [
    ("lu_nand2_x1", "Y", "A", "combinational", "A"),
    ("lu_dff_sg_x1", "Q", "CLK", "rising_edge", "CLK"),
    ("lu_icg_x1", "GCLK", "CLK", "combinational", "CLK"),
])
def test_figures_equal_liberty(pages, cell, pin, rel, ttype, kit_rel):
    page = (pages / f"{cell}.html").read_text()
    v = _values(page)
    m = re.search(r"([0-9.]+) ns input transition, ([0-9.]+) pF load", page)
    slew, load = float(m[1]), float(m[2])
    kit = ds.KIT_EQUIV[cell][0]
    for corner in ("ff", "tt", "ss"):
        _, _, _, ours_lib, kit_lib, _ = _corner(corner)
        lib = kl.load(str(ds.LIB_DIR / ours_lib))
        klib = kl.load(kit_lib)
        for what in ("cell_rise", "cell_fall"):
            key = f"{rel}-{pin}-{ttype}-{what}"
            assert v[f"ours-{corner}-{key}"] == kl.lookup(lib, cell, pin, rel, ttype, what, slew, load)
            # the kit's clock-gate arc has no timing_type (combinational by default)
            kt = ttype if kit != "sg13g2_lgcp_1" else "None"
            assert v[f"kit-{corner}-{key}"] == kl.lookup(klib, kit, pin, kit_rel, kt, what, slew, load)
        assert v[f"ours-{corner}-leakage"] == kl.leakage(lib, cell)["total"]
        assert v[f"kit-{corner}-leakage"] == kl.leakage(klib, kit)["total"]
        for p, d in catalog.info(*_spec(cell)).ports.items():
            if d == "input":
                assert v[f"ours-{corner}-{p}-cap"] == kl.capacitance(lib, cell, p)
    if cell == "lu_dff_sg_x1":      # setup/hold at the single constraint point of lib/
        lib = kl.load(str(ds.LIB_DIR / _corner("tt")[3]))
        for tt in ("setup_rising", "hold_rising"):
            for what in ("rise_constraint", "fall_constraint"):
                assert v[f"ours-tt-D-CLK-{tt}-{what}"] == kl.lookup(
                    lib, cell, "D", "CLK", tt, what, 0.0186, 0.0186)


def test_page_parts(pages):
    assert (pages / "index.html").is_file()
    for cell in CELLS:
        page = (pages / f"{cell}.html").read_text()
        png = pages / "img" / f"{cell}.png"
        assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and png.stat().st_size > 2000
        assert f'src="img/{cell}.png"' in page
        assert "differ in process and supply as well as temperature" in page
        assert page.count("<svg") == 2
        assert f'href="{cell}.html"' in (pages / "index.html").read_text()
        area = float(re.search(r'data-area="([0-9.]+)"', page)[1])
        sites = int(re.search(r'data-sites="([0-9]+)"', page)[1])
        assert area == pytest.approx(sites * 0.48 * 3.78, abs=1e-3)
        lib_area = float(kl.cell(kl.load(str(ds.LIB_DIR / _corner("tt")[3])), cell)["area"])
        # the drawn area; lib/ may predate a re-route, and then the page says so
        assert area == pytest.approx(lib_area, abs=1e-3) or f"gives area {lib_area:g}" in page


def test_missing_corner(tmp_path):
    libs = tmp_path / "lib"
    libs.mkdir()
    for c in ds.CORNERS[:2]:                  # our own ff and tt files only: no ss
        shutil.copy(ds.LIB_DIR / c[3], libs / c[3])
    s = ds.sheet(*_spec("lu_inv_x1"), tmp_path / "gds", tmp_path / "img", libs)
    ds.write_pages([s], tmp_path, "test")
    page = (tmp_path / "lu_inv_x1.html").read_text()
    assert 'id="ours-ss-leakage">not characterised at this corner<' in page
    assert 'id="ours-tt-leakage" data-v=' in page
