"""lugate.kit_xor (issue 51): no cell that ``make`` builds is equal to a kit cell, by an XOR of
Activ, GatPoly and Metal1 in every orientation.

* ``make`` (its lib target) runs the check on what it has just built;
* the library as built passes, with a row for every cell;
* the planted case: tests/cases/planted/kit_nand2_renamed.patch (a deliberate test bug) makes a
  copy of src/ build lu_nand2_x1 as the kit's sg13g2_nand2_1 renamed; the check on that copy's
  build must fail naming that cell and no other;
* renamed copies of all 84 standard cells, and one copy moved, in each of the eight
  orientations, as a sub-cell under another prBoundary with other layers, as a sub-cell of a
  cell that is not equal, cut into other polygons, and at another database unit, are all found;
* just inside: a copy with 1 nm² more on one of the three layers (the other two equal) is not
  equal, for each layer;
* the closest kit cell is the least XOR, whichever order the kit cells come in;
* what it reports agrees with a second measurement by KLayout's DRC engine
  (tests/cases/kit_xor/xor_area.drc);
* an input it cannot read is an error (exit 2), never a pass.
"""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from cases_util import patched_src
from lugate import build, kit, kit_xor
from lugate.geom.draw import LAYERS
from lugate.tech import measure_template

ROOT = Path(__file__).resolve().parents[1]
PLANTED = ROOT / "tests/cases/planted/kit_nand2_renamed.patch"
XOR_DECK = ROOT / "tests/cases/kit_xor/xor_area.drc"
INVERSE = {"R0": "R0", "MX": "MX", "MY": "MY", "R180": "R180",
           "R90": "R270", "R270": "R90", "M45": "M45", "M135": "M135"}


def std_gds() -> Path:
    return kit.root() / measure_template.GDS


@pytest.fixture(scope="module")
def std():
    ly = kdb.Layout()
    ly.read(str(std_gds()))
    return ly


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    out = tmp_path_factory.mktemp("lib")
    build.main(["--out", str(out)])
    return out


@pytest.fixture(scope="module")
def library_closest(library):
    return kit_xor.check_library(library)[3]


def write(folder: Path, name: str, fill, dbu: float = 0.001) -> Path:
    """folder/name.gds holding cell ``name``, drawn by ``fill(layout, cell)``."""
    ly = kdb.Layout()
    ly.dbu = dbu
    fill(ly, ly.create_cell(name))
    folder.mkdir(parents=True, exist_ok=True)
    ly.write(str(folder / f"{name}.gds"))
    return folder / f"{name}.gds"


def copy_of(std: kdb.Layout, kit_cell: str, trans=kdb.Trans()):
    """fill(): the kit cell's shapes, flattened, transformed by ``trans``."""
    def fill(ly, cell):
        src = std.cell(kit_cell)
        for li in std.layer_indexes():
            info = std.get_info(li)
            target = cell.shapes(ly.layer(info.layer, info.datatype))
            target.insert(kdb.Region(src.begin_shapes_rec(li)).transformed(trans))
    return fill


def equal_pairs(folder: Path):
    """(equal pairs, closest per cell) of the folder's cells against the kit's standard cells."""
    return kit_xor.check_library(folder, [std_gds()])[2:]


# --- make runs it; the library passes; the planted copy fails --------------------------------

def test_make_runs_the_check_on_what_it_builds():
    for goal in ([], ["lib"]):
        out = subprocess.run(["make", "-n", *goal], cwd=ROOT, capture_output=True, text=True,
                             check=True).stdout
        steps = [line for line in out.splitlines() if "-m lugate." in line]
        assert [s.split("-m ", 1)[1] for s in steps[-2:]] == [
            "lugate.build --out build/lib", "lugate.kit_xor build/lib"], out


def test_no_built_cell_equals_a_kit_cell(library, capsys):
    assert kit_xor.main([str(library)]) == 0
    out = capsys.readouterr().out
    rows = [line.split("|")[1].strip() for line in out.splitlines()
            if line.startswith("| lu_")]
    assert sorted(rows) == sorted(c for _, c, _ in build.fixed_cells(sequential=True, physical=True))
    assert "no cell is equal to a kit cell" in out


def test_the_planted_renamed_kit_cell_fails(tmp_path):
    env = patched_src(PLANTED, tmp_path)
    lib = tmp_path / "lib"
    subprocess.run([sys.executable, "-m", "lugate.build", "--out", str(lib)], cwd=tmp_path,
                   env=env, check=True, capture_output=True)
    r = subprocess.run([sys.executable, "-m", "lugate.kit_xor", str(lib)], cwd=tmp_path, env=env,
                       capture_output=True, text=True)
    assert r.returncode == 1, r.stdout + r.stderr
    named = [line for line in r.stderr.splitlines() if " is equal to " in line]
    assert named == ["kit_xor: lu_nand2_x1 is equal to the kit's sg13g2_stdcell.gds:sg13g2_nand2_1 "
                     "(R0): Activ, GatPoly and Metal1 XORs all empty"], r.stderr


# --- what counts as equal ---------------------------------------------------------------------

def test_renamed_copies_of_every_standard_cell_are_found(std, tmp_path):
    names = [c.name for c in std.top_cells()]
    assert len(names) == 84
    for n in names:
        write(tmp_path, f"copy_{n}", copy_of(std, n))
    equal, _ = equal_pairs(tmp_path)
    found = {(p.cell, p.kit_cell) for p in equal if p.orient == "R0"}
    missed = [n for n in names if (f"copy_{n}", f"sg13g2_stdcell.gds:{n}") not in found]
    assert not missed
    assert kit_xor.main([str(tmp_path), "--kit-gds", str(std_gds())]) == 1


@pytest.mark.parametrize("orient", list(kit_xor.ORIENTATIONS))
def test_a_moved_copy_is_found_in_each_orientation(std, tmp_path, orient):
    t = kdb.Trans(1234, -567) * kit_xor.ORIENTATIONS[orient]
    write(tmp_path, "lu_moved", copy_of(std, "sg13g2_nand2_1", t))
    equal, _ = equal_pairs(tmp_path)
    assert ("sg13g2_stdcell.gds:sg13g2_nand2_1", INVERSE[orient]) in {
        (p.kit_cell, p.orient) for p in equal}


def test_a_copy_in_sub_cells_with_another_boundary_and_layers_is_found(std, tmp_path):
    """The kit cell's Activ and GatPoly in one sub-cell and its Metal1 in another (neither equal
    to a kit cell alone), both placed mirrored under another prBoundary, with Metal2 and a text
    added: equal once flattened."""
    def fill(ly, cell):
        src = std.cell("sg13g2_nand2_1")
        for part, names in (("lu_part_a", ("Activ", "GatPoly")), ("lu_part_b", ("Metal1",))):
            inner = ly.create_cell(part)
            for n in names:
                inner.shapes(ly.layer(*LAYERS[n])).insert(
                    kdb.Region(src.begin_shapes_rec(std.layer(*LAYERS[n]))))
            cell.insert(kdb.CellInstArray(inner.cell_index(), kdb.Trans(kdb.Trans.M90, 5000, 200)))
        cell.shapes(ly.layer(*LAYERS["prBoundary"])).insert(kdb.Box(-3000, 0, 9000, 3780))
        cell.shapes(ly.layer(*LAYERS["Metal2"])).insert(kdb.Box(-2000, 100, 8000, 300))
        cell.shapes(ly.layer(*LAYERS["Metal1"])).insert(kdb.Text("A", 4000, 1000))
    write(tmp_path, "lu_wrapped", fill)
    equal, closest = equal_pairs(tmp_path)
    assert [(p.cell, p.kit_cell, p.orient) for p in equal] == [
        ("lu_wrapped", "sg13g2_stdcell.gds:sg13g2_nand2_1", "MY")]
    assert set(closest) == {"lu_wrapped", "lu_wrapped.gds:lu_part_a", "lu_wrapped.gds:lu_part_b"}


def test_a_copy_placed_inside_a_cell_of_its_own_is_found(std, tmp_path):
    """The file's own cell is not equal (it has more than the kit cell); the kit cell under
    another name, placed inside it, is."""
    def fill(ly, cell):
        inner = ly.create_cell("lu_inner")
        copy_of(std, "sg13g2_nand2_1")(ly, inner)
        cell.insert(kdb.CellInstArray(inner.cell_index(), kdb.Trans(480, 0)))
        cell.shapes(ly.layer(*LAYERS["Activ"])).insert(kdb.Box(0, 1000, 300, 1500))
    write(tmp_path, "lu_host", fill)
    equal, closest = equal_pairs(tmp_path)
    assert [(p.cell, p.kit_cell, p.orient) for p in equal] == [
        ("lu_host.gds:lu_inner", "sg13g2_stdcell.gds:sg13g2_nand2_1", "R0")]
    assert set(closest) == {"lu_host", "lu_host.gds:lu_inner"}


def test_a_copy_cut_into_other_polygons_is_found(std, tmp_path):
    def fill(ly, cell):
        src = std.cell("sg13g2_nand2_1")
        for name in kit_xor.COMPARED:
            target = cell.shapes(ly.layer(*LAYERS[name]))
            for poly in kdb.Region(src.begin_shapes_rec(std.layer(*LAYERS[name]))).each():
                b, one = poly.bbox(), kdb.Region(poly)
                x = b.center().x                # two pieces, overlapping by 10 nm
                target.insert(one & kdb.Region(kdb.Box(b.left, b.bottom, x + 5, b.top)))
                target.insert(one & kdb.Region(kdb.Box(x - 5, b.bottom, b.right, b.top)))
    write(tmp_path, "lu_cut", fill)
    equal, _ = equal_pairs(tmp_path)
    assert ("sg13g2_stdcell.gds:sg13g2_nand2_1", "R0") in {(p.kit_cell, p.orient) for p in equal}


def test_a_copy_at_another_database_unit_is_found(std, tmp_path):
    # 0.5 nm units: every coordinate doubled, the same shapes in µm
    write(tmp_path, "lu_fine", copy_of(std, "sg13g2_nand2_1", kdb.ICplxTrans(2.0)), dbu=0.0005)
    equal, _ = equal_pairs(tmp_path)
    assert ("sg13g2_stdcell.gds:sg13g2_nand2_1", "R0") in {(p.kit_cell, p.orient) for p in equal}


def _inner_corner(region: kdb.Region, box: kdb.Box) -> kdb.Box:
    """A 1 nm × 1 nm square on the top-left corner of a shape of ``region`` that lies inside
    ``box`` by more than 1 nm (so the square leaves the cell's box as it is), outside the shape."""
    for p in region.each():
        b = p.bbox()
        if b.left > box.left + 1 and b.top < box.top - 1:
            return kdb.Box(b.left - 1, b.top, b.left, b.top + 1)
    raise AssertionError("no shape inside the box")


@pytest.mark.parametrize("layer", kit_xor.COMPARED)
def test_one_square_nanometre_more_on_one_layer_is_not_equal(std, tmp_path, layer):
    """Just inside the verdict: the copy with 1 nm² added on ``layer`` alone is not equal, and
    its XOR is that 1 nm² on that layer and nothing on the other two."""
    ref = kit_xor.shapes_of(std, std.cell("sg13g2_nand2_1"), "kit")
    extra = _inner_corner(ref.layers[layer], ref.box())

    def fill(ly, cell):
        copy_of(std, "sg13g2_nand2_1")(ly, cell)
        cell.shapes(ly.layer(*LAYERS[layer])).insert(extra)
    write(tmp_path, "lu_near", fill)
    equal, closest = equal_pairs(tmp_path)
    assert equal == []
    p = closest["lu_near"]
    assert (p.kit_cell, p.orient) == ("sg13g2_stdcell.gds:sg13g2_nand2_1", "R0")
    assert p.xor == {k: (pytest.approx(1e-6, rel=1e-6) if k == layer else 0)
                     for k in kit_xor.COMPARED}


@pytest.mark.parametrize("order", [1, -1])
def test_the_closest_kit_cell_is_the_least_xor_in_either_order(std, tmp_path, order):
    ref = kit_xor.shapes_of(std, std.cell("sg13g2_nand2_1"), "kit")
    a = _inner_corner(ref.layers["Activ"], ref.box())
    b = _inner_corner(ref.layers["Metal1"], ref.box())

    def with_squares(*squares):
        layers = {k: r.dup() for k, r in ref.layers.items()}
        for layer, sq in squares:
            layers[layer].insert(sq)
        return {k: r.merged() for k, r in layers.items()}

    cell = kit_xor.Shapes("lu.gds:lu", "lu", with_squares(("Activ", a)))
    near = kit_xor.Shapes("kit.gds:near", "near", ref.layers)                   # 1 nm² off
    far = kit_xor.Shapes("kit.gds:far", "far", with_squares(("Metal1", b)))     # 2 nm² off
    equal, closest = kit_xor.check([cell], [near, far][::order])
    assert equal == []
    assert closest["lu"].kit_cell == "kit.gds:near"
    assert closest["lu"].total == pytest.approx(1e-6, rel=1e-6)


# --- a second measurement -------------------------------------------------------------------

@pytest.mark.parametrize("cell, kit_cell, orient", [
    ("lu_inv_x1", "sg13g2_inv_1", "R0"), ("lu_tiehi", "sg13g2_inv_1", "MY"),
    ("lu_nstack2_x1", "sg13g2_nand2_1", "R180"), ("lu_aoi21_x1", "sg13g2_a21oi_1", "MY"),
    ("lu_fill_x1", "sg13g2_fill_1", "R0")])
def test_reported_xor_areas_agree_with_the_drc_engine(library, library_closest, cell, kit_cell,
                                                     orient):
    """Each closest pair in the printed table (its kit cell and orientation as the check chose
    them) re-measured by KLayout's DRC engine from the two GDS files."""
    p = library_closest[cell]
    assert (p.kit_cell, p.orient) == (f"sg13g2_stdcell.gds:{kit_cell}", orient)
    r = subprocess.run(["klayout", "-b", "-r", str(XOR_DECK),
                        "-rd", f"gds_a={library / (cell + '.gds')}", "-rd", f"cell_a={cell}",
                        "-rd", f"gds_b={std_gds()}", "-rd", f"cell_b={kit_cell}",
                        "-rd", f"orient={orient}"], capture_output=True, text=True, check=True)
    drc = {k: float(v) for k, v in (line.split() for line in r.stdout.splitlines())}
    assert set(drc) == set(kit_xor.COMPARED)
    for k in kit_xor.COMPARED:
        assert p.xor[k] == pytest.approx(drc[k], abs=1e-6), k
    assert sum(drc.values()) > 0.3, drc         # none of these pairs is near equal


# --- what it cannot read ----------------------------------------------------------------------

def _metal2_only(ly, cell):
    cell.shapes(ly.layer(*LAYERS["Metal2"])).insert(kdb.Box(0, 0, 1000, 1000))


def _one_activ_box(ly, cell):
    cell.shapes(ly.layer(*LAYERS["Activ"])).insert(kdb.Box(0, 0, 500, 500))


def _garbled(path: Path, data: bytes) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(data)
    return path


def _cannot(case: str, d: Path) -> tuple[list[str], str]:
    """(argv, words the error must hold) for each input the check cannot read."""
    lib = d / "lib"
    if case == "folder missing":
        return [str(d / "none")], "not found"
    if case == "folder empty":
        lib.mkdir(parents=True)
        return [str(lib)], "no .gds file"
    if case == "garbled GDS":
        _garbled(lib / "lu_x.gds", b"\0\6\0\2garbled")
        return [str(lib)], "not a readable GDS"
    if case == "cell not named by its file":
        write(lib, "lu_other", _one_activ_box).rename(lib / "lu_x.gds")
        return [str(lib)], "no cell named lu_x"
    if case == "none of the three layers":
        write(lib, "lu_x", _metal2_only)
        return [str(lib)], "no Activ, GatPoly or Metal1"
    write(lib, "lu_x", _one_activ_box)
    if case == "kit GDS missing":
        return [str(lib), "--kit-gds", str(d / "none.gds")], "no such GDS file"
    if case == "kit GDS garbled":
        return [str(lib), "--kit-gds", str(_garbled(d / "k.gds", b"garbled"))], "not a readable GDS"
    if case == "kit GDS without the three layers":
        return [str(lib), "--kit-gds", str(write(d, "k", _metal2_only))], \
            "no cell with Activ, GatPoly or Metal1"
    raise AssertionError(case)


CANNOT = ["folder missing", "folder empty", "garbled GDS", "cell not named by its file",
          "none of the three layers", "kit GDS missing", "kit GDS garbled",
          "kit GDS without the three layers"]


@pytest.mark.parametrize("case", CANNOT)
def test_an_input_it_cannot_read_is_an_error(tmp_path, capsys, case):
    argv, words = _cannot(case, tmp_path)
    assert kit_xor.main(argv) == 2
    err = capsys.readouterr().err
    assert "cannot compare" in err and words in err, err


def test_no_kit_is_an_error(tmp_path, capsys, monkeypatch):
    write(tmp_path / "lib", "lu_x", _one_activ_box)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert kit_xor.main([str(tmp_path / "lib")]) == 2
    err = capsys.readouterr().err
    assert "ihp-sg13g2" in err and "not found" in err, err
