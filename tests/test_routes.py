"""Frozen in-cell routes (geom/route_store.py, `make routes`).

* every library cell draws from its frozen route, written by this router (a design, size,
  placement, router-code or deck change without `make routes` leaves a stale file);
* for the cells in FULL_SEARCH, the router's whole search is run afresh and must write the
  committed file byte for byte (what `make routes` does for them);
* for every library cell, each frozen key's recorded pass is run again on the drawing the current
  source makes and must draw the frozen metal box for box (route_store.check). The failing
  passes before it, and the searches behind the `fail` records, are re-run in CI only for the
  FULL_SEARCH cells: for the others they cost 4 to 12 CPU-minutes a cell (`make routes`);
* damaged copies fail: a moved box, a dropped box, a garbled line, a missing file, a cut net
  order, a router edit made without `make routes` (tests/cases/routes/router_edit.patch), and
  the route files of 6b62e3f that issue 45 found stale (tests/fixtures/c-frozen-routes/).
The frozen metal itself is signed off by the kit DRC/LVS of every library cell
(test_sequential_signoff.py, test_clockgates.py).
"""
from __future__ import annotations

import multiprocessing
import pickle
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from cases_util import patched_src
from lugate.cells import composite, sequential
from lugate.errors import ParamError
from lugate.geom import route_store
from lugate.parallel import jobs

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "routes"
ISSUE45 = ROOT / "tests" / "fixtures" / "c-frozen-routes"
# cells whose whole search `make routes` ran in under 20 CPU-s each (route_store --write prints
# each cell's CPU-s); the other cells' searches took 257 to 711 CPU-s each (issue 45's run)
FULL_SEARCH = ("lu_dff_sg_x1", "lu_dlat_sg_x1", "lu_dlat_sg_x2", "lu_dlatn_sg_x1",
               "lu_dlatr_sg_x1", "lu_dlat_tg_x1", "lu_icg_x1", "lu_icg_x2", "lu_icgs_x1",
               "lu_icgs_x2")


def _pool(fn, args):
    ctx = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(jobs(len(args)), mp_context=ctx) as ex:
        return list(ex.map(fn, args))


@pytest.mark.parametrize("cell", sequential.LIBRARY)
def test_library_cell_uses_frozen_route(cell):
    f = route_store.STORE / f"{cell}.route"
    assert f.exists(), f"{cell}: no frozen route (run `make routes`)"
    router, entries = route_store.read(f)
    assert router == route_store.router_hash(), (
        f"{cell}: written by router {router}, this router is {route_store.router_hash()} "
        "(run `make routes`)")
    k = route_store.plan_key(sequential.plan_sequential(cell))
    assert entries.get(k) is not None, f"{cell}: frozen route is stale (run `make routes`)"


def test_full_search_list_is_library_cells():
    assert set(FULL_SEARCH) < set(sequential.LIBRARY)


def _record(args):
    cell, store = args
    return route_store.record(cell, Path(store))[0]


def test_whole_search_writes_the_committed_file(tmp_path):
    """`make routes` for the FULL_SEARCH cells, into a scratch folder: the committed files."""
    _pool(_record, [(c, str(tmp_path)) for c in FULL_SEARCH])
    differ = [c for c in FULL_SEARCH if (tmp_path / f"{c}.route").read_text()
              != (route_store.STORE / f"{c}.route").read_text()]
    assert not differ, f"the router's whole search writes other files for {differ}"


def test_every_frozen_pass_draws_the_frozen_metal():
    problems = [p for ps in _pool(route_store.check, list(sequential.LIBRARY)) for p in ps]
    assert not problems, "\n".join(problems)


# ---- damaged copies: each must fail ---------------------------------------------------------

@pytest.fixture
def store_copy(tmp_path, monkeypatch):
    """A copy of the route files that route_store reads in this process."""
    copy = tmp_path / "routes"
    shutil.copytree(route_store.STORE, copy)
    monkeypatch.setattr(route_store, "STORE", copy)
    monkeypatch.setattr(route_store, "_cache", {})
    return copy


def _lines(f):
    return f.read_text().splitlines(keepends=True)


CHEAP = "lu_icg_x2"   # routes in seconds


def test_check_passes_on_an_undamaged_copy(store_copy):
    assert route_store.check(CHEAP) == []


def _moved(lines):
    """The first Metal2 box one grid step to the right."""
    i = next(i for i, ln in enumerate(lines) if ln.startswith("Metal2 "))
    w = lines[i].split()
    w[1], w[3] = str(int(w[1]) + 20), str(int(w[3]) + 20)
    return lines[:i] + [" ".join(w) + "\n"] + lines[i + 1:]


def _dropped(lines):
    """The last Metal1 box left out."""
    i = max(i for i, ln in enumerate(lines) if ln.startswith("Metal1 "))
    return lines[:i] + lines[i + 1:]


@pytest.mark.parametrize("damage, in_file", [(_moved, 1), (_dropped, 0)])
def test_damaged_metal_fails_the_check(store_copy, damage, in_file):
    f = store_copy / f"{CHEAP}.route"
    f.write_text("".join(damage(_lines(f))))
    problems = route_store.check(CHEAP)
    assert len(problems) == 1 and "1 only in the pass" in problems[0] \
        and f"{in_file} only in the file" in problems[0], problems


def test_garbled_line_fails(store_copy):
    f = store_copy / f"{CHEAP}.route"
    lines = _lines(f)
    i = next(i for i, ln in enumerate(lines) if ln.startswith("Metal1 "))
    lines[i] = lines[i].split()[0] + " 740 1600 960\n"      # a coordinate lost
    f.write_text("".join(lines))
    with pytest.raises(ValueError, match=rf"{CHEAP}\.route:{i + 1}:"):
        route_store.check(CHEAP)
    with pytest.raises(ValueError, match=rf"{CHEAP}\.route:{i + 1}:"):
        route_store.read(f)


def test_missing_file_fails_the_check(store_copy):
    (store_copy / f"{CHEAP}.route").unlink()
    problems = route_store.check(CHEAP)
    assert problems and "no frozen route" in problems[0], problems


def test_pass_that_no_longer_routes_fails_the_check(store_copy):
    """The recorded pass's net order cut to its first net: the other nets are left unjoined and
    the metal differs (or the pass fails); either way the check reports it."""
    f = store_copy / f"{CHEAP}.route"
    lines = _lines(f)
    i = next(i for i, ln in enumerate(lines) if ln.startswith("route "))
    w = lines[i].split()
    w[6] = w[6].split(",")[0]
    lines[i] = " ".join(w) + "\n"
    f.write_text("".join(lines))
    assert route_store.check(CHEAP)


def test_router_edit_without_make_routes_is_stale(tmp_path):
    """A copy of src/ with a router change (the patch) and no `make routes`: every route file is
    another router's, so no cell replays it (and test_library_cell_uses_frozen_route fails)."""
    probe = ("from lugate.cells import sequential; from lugate.geom import route_store as rs; "
             "print(rs.router_hash(), sum(1 for c in sequential.LIBRARY if rs._read(c)))")
    out = {}
    for name, patch in (("unpatched", None), ("patched", CASES / "router_edit.patch")):
        r = subprocess.run([sys.executable, "-c", probe], capture_output=True, text=True,
                           env=patched_src(patch, tmp_path / name))
        assert r.returncode == 0, f"{name}: {r.stderr[-2000:]}"
        out[name] = r.stdout.split()
    n = str(len(sequential.LIBRARY))
    assert out["unpatched"] == [route_store.router_hash(), n]
    assert out["patched"][0] != route_store.router_hash() and out["patched"][1] == "0"


def _ok_metal(path) -> list[list[str]]:
    """The shape lines under each ok record of a route file (old format or new), in order."""
    blocks, cur = [], None
    for ln in path.read_text().splitlines(keepends=True):
        if ln.startswith("route "):
            cur = [] if ln.split()[2] == "ok" else None
            if cur is not None:
                blocks.append(cur)
        elif cur is not None and not ln.startswith(("#", "router ")):
            cur.append(ln)
    return blocks


def _with_metal(store, cell, today, metal: dict) -> None:
    """Today's file of ``cell`` (text ``today``) with the shapes under its ok record i replaced
    by ``metal[i]`` (keys and passes as today)."""
    out, i, skip = [], -1, False
    for ln in today.splitlines(keepends=True):
        if ln.startswith("route "):
            out.append(ln)
            ok = ln.split()[2] == "ok"
            i += ok
            skip = ok and i in metal
            if skip:
                out += metal[i]
        elif not (skip and not ln.startswith("#")):
            out.append(ln)
    (store / f"{cell}.route").write_text("".join(out))
    route_store._cache.clear()


def test_issue45_files_of_6b62e3f(store_copy):
    """Issue 45's files. As committed at 6b62e3f, lu_icg_x4 and lu_gfmux2_x1 no longer read (no
    router line, no recorded pass). Their metal under today's keys and passes:
    - lu_gfmux2_x1: the case's regenerated join (drawn by the router of 6b62e3f, without the
      wide-rail keep-out that its commit 29f8ea7 had dropped) fails the check; the metal of
      6b62e3f (frozen before 29f8ea7) passes it: today's router draws it again;
    - lu_icg_x4: today's file has two ok records, the narrowest searched placement (passed over:
      it leaves CLK without access, tests/test_views_lef.py) and the placement the library
      takes. The case's regenerated metal (which the router of 6b62e3f drew for the first) and
      the 6b62e3f metal (of the second) pass the check each under its own record; either under
      the other record fails it."""
    for cell in ("lu_gfmux2_x1", "lu_icg_x4"):
        with pytest.raises(ValueError, match="not a router, route or shape line"):
            route_store.read(ISSUE45 / f"{cell}.committed-6b62e3f.route")
    old = {(c, src): _ok_metal(ISSUE45 / f"{c}.{src}.route") for c in ("lu_gfmux2_x1", "lu_icg_x4")
           for src in ("committed-6b62e3f", "regenerated")}
    today = {c: (store_copy / f"{c}.route").read_text() for c in ("lu_icg_x4", "lu_gfmux2_x1")}

    def check(cell, metal):
        _with_metal(store_copy, cell, today[cell], metal)
        return route_store.check(cell)

    gf = "lu_gfmux2_x1"
    assert check(gf, dict(enumerate(old[gf, "committed-6b62e3f"]))) == []
    assert any("only in the file" in p for p in check(gf, dict(enumerate(old[gf, "regenerated"]))))
    icg = "lu_icg_x4"
    (first,), (chosen,) = old[icg, "regenerated"], old[icg, "committed-6b62e3f"]
    assert check(icg, {0: first, 1: chosen}) == []
    assert any("only in the file" in p for p in check(icg, {0: chosen}))
    assert any("only in the file" in p for p in check(icg, {1: first}))


def test_changed_drawing_is_not_replayed():
    """A wider PMOS in the cell changes the key: the frozen file does not apply (the drawing
    would be routed afresh), while the library's own plan finds its key."""
    from lugate.cells import seq_designs as sd
    cell = "lu_dlat_tg_x1"
    entries = route_store._read(cell)
    d = sd.design(cell)
    gates = [(g[0], g[1], g[2], {**g[3], "wp": g[3]["wp"] + 20}) if i == 0 else g
             for i, g in enumerate(d.gates)]
    assert route_store.plan_key(sequential.plan_sequential(cell)) in entries
    for wider in composite.candidates(cell, gates, d.ports, sequential.SEARCHED):
        for quick in (False, True):
            assert route_store.plan_key(replace(wider, route_quick=quick)) not in entries


# ---- make routes reports a cell that does not route ------------------------------------------

def test_param_error_survives_a_worker():
    e = pickle.loads(pickle.dumps(ParamError("layout", "route", "lu_x: cannot join net S")))
    assert (e.param, e.rule, e.message) == ("layout", "route", "lu_x: cannot join net S")
    assert str(e) == "parameter 'layout': lu_x: cannot join net S [rule route]"


def _record_standin(cell, store=None):
    """route_store.record in the test below: lu_icg_x2 raises as an unroutable cell would."""
    if cell == "lu_icg_x2":
        raise ParamError("layout", "route", f"{cell}: cannot join the parts' net S")
    return cell, 1, f"/nowhere/{cell}.route", 0.0


def test_make_routes_names_a_cell_that_does_not_route(monkeypatch, capsys):
    monkeypatch.setattr(route_store, "record", _record_standin)
    with pytest.raises(SystemExit, match="1 cell.*not routed.*lu_icg_x2"):
        route_store.main(["--write", "--cells", "lu_icg_x1", "lu_icg_x2", "--jobs", "2"])
    out = capsys.readouterr().out
    assert "lu_icg_x2: NOT WRITTEN: parameter 'layout': lu_icg_x2: cannot join the parts' net S " \
           "[rule route]" in out and "lu_icg_x1: 1 bytes" in out


def test_make_routes_refuses_an_unknown_cell(capsys):
    with pytest.raises(SystemExit):
        route_store.main(["--write", "--cells", "lu_nosuch_x1"])
    assert "--cells" in capsys.readouterr().err
