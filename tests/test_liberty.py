"""Liberty view (issue 6): the committed files lib/lugate_*.lib (written by `make liberty`).

* every file parses back with liberty-parser, reads in OpenSTA (read_liberty) and in yosys
  (read_liberty -lib) without errors, and carries every lugate fixed cell;
* spot-check: for a sample of arcs in each file, a fresh, independent simulation (its own
  ngspice deck, not the harness bench) of the freshly built and extracted cell agrees with the
  table value within SPOT_TOL;
* leakage: the files' cell_leakage_power equals a fresh .op of the same extracted cell at each
  corner (sample cells), and leakage rises -40 -> 27 -> 125 C at one process and supply (the
  three files differ in process and supply too; see the leakage section);
* planted fault: with the 125 C leakage replaced by the 27 C value the file check fails.
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lugate.char import liberty as kl
from lugate.flows import ngspice
from lugate.views import liberty_char as lc


ROOT = Path(__file__).resolve().parents[1]
LIB_DIR = ROOT / "lib"
ORDER = ("ff", "tt", "ss")          # -40, 27, 125 C
FILES = {k: LIB_DIR / f"{lc.CORNERS[k][1]}.lib" for k in ORDER}
# fresh simulation vs table: the larger of 3 % and 2 ps (same netlist; the independent deck
# differs from the harness in time step and ramp breakpoints)
SPOT_REL, SPOT_ABS = 0.03, 0.002   # -, ns


@pytest.fixture(scope="module")
def libs():
    return {k: kl.load(str(p)) for k, p in FILES.items()}


def _cells(lib) -> dict:
    return {str(c.args[0]).strip('"'): c for c in lib.get_groups("cell")}


@pytest.mark.parametrize("corner", ORDER)
def test_parses_with_every_cell(libs, corner):
    lib = libs[corner]
    names = set(_cells(lib))
    want = {c.name for c in lc.cell_list()}
    assert want <= names, f"missing cells: {sorted(want - names)}"
    c, _ = lc.CORNERS[corner]
    assert float(lib["nom_temperature"]) == c.temp and float(lib["nom_voltage"]) == c.vdd


@pytest.mark.parametrize("corner", ORDER)
def test_reads_in_opensta(corner, tmp_path):
    tcl = tmp_path / "r.tcl"
    tcl.write_text(f"read_liberty {FILES[corner]}\nputs \"CELLS [llength [get_lib_cells */*]]\"\n"
                   "exit\n")
    r = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True,
                       timeout=60)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    assert not re.search(r"^(Error|Warning)", out, re.M), out
    n = int(re.search(r"CELLS (\d+)", out).group(1))
    assert n == len(lc.cell_list())


@pytest.mark.parametrize("corner", ORDER)
def test_reads_in_yosys(corner):
    r = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {FILES[corner]}; stat"],
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "ERROR" not in r.stdout + r.stderr


# ------------------------------------------------------------------ leakage
# The three files are three different processes and supplies (ff 1.32 V at -40 C, tt 1.20 V at
# 27 C, ss 1.08 V at 125 C), so a cell's cell_leakage_power need not rise from file to file: the
# kit's own sg13g2_tiehi gives 230.9 / 58.1 / 14.3 pW (fast / typ / slow), because a tie cell has
# no off transistor and its leakage is gate tunnelling, which follows supply and process, not
# temperature.  Temperature alone is checked at one process and supply (tt, 1.20 V) on fresh
# .op runs of the extracted cells; the files are checked against fresh .op runs at their own
# corners, which is what catches a 125 C value copied from 27 C.
LEAK_CELLS = ("lu_nand2_x1", "lu_tiehi", "lu_dff_sg_x1")
LEAK_REL = 0.02          # file vs fresh .op (same netlist, same states; rounding only)


@pytest.fixture(scope="module")
def leak_cells():
    from concurrent.futures import ThreadPoolExecutor
    want = [c for c in lc.cell_list() if c.name in LEAK_CELLS]
    with ThreadPoolExecutor(len(want)) as ex:
        got = list(ex.map(lambda c: lc.prepare(c, ROOT / "build" / "tests" / "liberty_cells"), want))
    return {p.cell.name: p for p in got}


def fresh_leakage(p, corner) -> float:
    """Mean supply leakage in pW over the cell's forced states (the Liberty's cell_leakage)."""
    from lugate.char import bench
    rows = bench.leakage(p.leak_spec or p.spec, corner)
    return float(np.mean([r["power"] for r in rows])) * 1e12


def leakage_mismatches(libs: dict, leak_cells: dict) -> list:
    """[(corner, cell, file pW, fresh pW)] where a file's cell_leakage_power is not the fresh
    .op value of the same extracted cell at that file's corner."""
    bad = []
    for k, lib in libs.items():
        cells = _cells(lib)
        for name, p in leak_cells.items():
            v = float(cells[name]["cell_leakage_power"])
            f = fresh_leakage(p, lc.CORNERS[k][0])
            if abs(v - f) > LEAK_REL * f:
                bad.append((k, name, v, f))
    return bad


@pytest.mark.kit
def test_leakage_in_files_matches_fresh_op(libs, leak_cells):
    assert not leakage_mismatches(libs, leak_cells)


@pytest.mark.kit
def test_leakage_rises_with_temperature(leak_cells):
    """-40 -> 27 -> 125 C at one process and supply (tt, 1.20 V): every forced state of each
    sample cell (combinational, tie, flip-flop) leaks more when hotter."""
    from lugate.char import bench, cells
    for name, p in leak_cells.items():
        rows = {t: bench.leakage(p.leak_spec or p.spec, cells.corner("tt", t, 1.2))
                for t in (-40, 27, 125)}
        for i in range(len(rows[27])):
            v = [rows[t][i]["power"] for t in (-40, 27, 125)]
            assert v[0] < v[1] < v[2], (name, rows[27][i]["state"], v)


@pytest.mark.kit
def test_planted_fault_leakage_125_equals_27(libs, leak_cells):
    """The 125 C file with every cell_leakage_power replaced by the 27 C value must fail."""
    tt = _cells(libs["tt"])
    faulty = kl.load.__wrapped__(str(FILES["ss"]))   # a private copy to modify
    n = 0
    for name, c in _cells(faulty).items():
        if c["cell_leakage_power"] is not None and name in tt:
            c["cell_leakage_power"] = tt[name]["cell_leakage_power"]
            n += 1
    assert n > 0
    bad = leakage_mismatches({"ss": faulty}, leak_cells)
    assert {b[1] for b in bad} == set(LEAK_CELLS), bad


# ------------------------------------------------------------------ spot-check
DECK = """* spot-check {cell} {arc} at {corner}
.lib cornerMOSlv.lib {lib}
.include {net}
.temp {temp}
.option reltol=1e-4
VDD vdd 0 DC {vdd}
{sources}
CL {out} 0 {load}p
X0 {pins} {subckt}
.control
set noaskquit
tran 1p {tstop}n
meas tran d trig v({inp}) val={half} {ein}=1 targ v({out}) val={half} {eout}=1
meas tran s trig v({out}) val={lo} {eout}=1 targ v({out}) val={hi} {eout}=1
echo "@@RES d $&d"
echo "@@RES s $&s"
.endc
.end
"""


def fresh_arc(spec, corner, inp, out, rest, in_rise, slew_ns, load_pf, out_rise) -> tuple:
    """(delay, transition) in ns from an independent deck: one input edge, 20-80 % = slew."""
    vdd = corner.vdd
    full = slew_ns / 0.6
    t0 = 0.2
    # the input edge has the Liberty's stimulus shape (the kit inv_1's output edge scaled to the
    # slew, bench.driver_shape); deck and measurement are this test's own
    from lugate.char import bench
    wave = bench.Wave(0 if in_rise else 1, vdd).to(1 if in_rise else 0, (t0 + full / 2) * 1e-9,
                                                   slew_ns * 1e-9)
    src = [f"VIN {inp.lower()} 0 {wave.pwl(bench.driver_shape(corner))}"]
    src += [f"V{p} {p.lower()} 0 DC {vdd * v}" for p, v in rest.items()]
    node = lambda p: "0" if p == "VSS" else p.lower()
    lo, hi = (0.2 * vdd, 0.8 * vdd) if out_rise else (0.8 * vdd, 0.2 * vdd)
    dk = DECK.format(cell=spec.name, arc=f"{inp}->{out}", corner=corner.name, lib=corner.lib,
                     net=spec.netlist, temp=corner.temp, vdd=vdd, sources="\n".join(src),
                     inp=inp.lower(), out=out.lower(), load=load_pf, pins=" ".join(node(p) for p in spec.pins),
                     subckt=spec.subckt, tstop=t0 + full + 2 + 40 * load_pf, half=vdd / 2,
                     ein="rise" if in_rise else "fall", eout="rise" if out_rise else "fall",
                     lo=lo, hi=hi)
    r = ngspice.run_deck(dk, ROOT / "build" / "tests" / "liberty_spot" / corner.tag /
                         f"{spec.name}_{inp}_{out}_{os.getpid()}.sp")
    return r["d"] * 1e9, r["s"] * 1e9


def _table(lib, cell, pin, related, what):
    i1, i2, v = kl.table(lib, cell, pin, related, "combinational", what)
    return i1, i2, v


@pytest.fixture(scope="module")
def nand2(leak_cells):
    return leak_cells["lu_nand2_x1"]


@pytest.mark.kit
@pytest.mark.parametrize("corner", ORDER)
def test_spot_check_fresh_simulation(libs, nand2, corner):
    """lu_nand2_x1 B->Y (A=1): cell_fall / fall_transition at an off-diagonal grid point (a
    transposed or shifted table fails) and cell_rise at another."""
    c, _ = lc.CORNERS[corner]
    lib = libs[corner]
    # (slew index, load index) off the diagonal, mirrored between the two edges
    checks = [("cell_fall", "fall_transition", False, 1, 0), ("cell_rise", "rise_transition", True, 0, 1)]
    for dname, sname, out_rise, si, li in checks:
        i1, i2, dv = _table(lib, "lu_nand2_x1", "Y", "B", dname)
        _, _, sv = _table(lib, "lu_nand2_x1", "Y", "B", sname)
        si, li = min(si, len(i1) - 1), min(li, len(i2) - 1)
        d, s = fresh_arc(nand2.spec, c, "B", "Y", {"A": 1}, not out_rise, float(i1[si]),
                         float(i2[li]), out_rise)
        for what, fresh, tab in ((dname, d, dv[si, li]), (sname, s, sv[si, li])):
            tol = max(SPOT_REL * abs(tab), SPOT_ABS)
            assert abs(fresh - tab) <= tol, (corner, what, float(i1[si]), float(i2[li]), fresh, tab)


@pytest.mark.parametrize("corner", ORDER)
def test_yosys_clockgate_picks_lu_icg(corner, tmp_path):
    """yosys `clockgate -liberty` must select one of our clock gates for an enabled register."""
    v = tmp_path / "cg.v"
    v.write_text("module t(input clk, input en, input [3:0] d, output reg [3:0] q);\n"
                 "always @(posedge clk) if (en) q <= d;\nendmodule\n")
    r = subprocess.run(["yosys", "-p", f"read_verilog {v}; proc; opt; "
                        f"clockgate -liberty {FILES[corner]}; stat"],
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stdout + r.stderr
    assert re.search(r"Selected rising edge ICG \\lu_icg", r.stdout), r.stdout[-2000:]


def test_splice_replaces_cells_and_keeps_the_rest():
    """liberty.splice (cells re-characterised on their own put into the committed file)."""
    from lugate.views import liberty as lv

    base = (LIB_DIR / "lugate_typ_1p20V_27C.lib").read_text()
    cells = lv._groups(base, "cell")
    assert "lu_icg_x1" in cells and "lu_inv_x1" in cells and len(cells) >= 31
    assert lv.splice(base, base, "same") == "/* same */\n" + base
    a, b = cells["lu_icg_x1"]
    new = base[:a] + base[a:b].replace("area : ", "area : 1") + base[b:]
    out = lv.splice(base, new, "x")
    assert lv._groups(out, "cell").keys() == cells.keys()
    x, y = lv._groups(out, "cell")["lu_icg_x1"]
    assert "area : 1" in out[x:y]
    x, y = lv._groups(out, "cell")["lu_inv_x1"]
    assert out[x:y] == base[slice(*cells["lu_inv_x1"])]
    other = base.replace("library (lugate_typ_1p20V_27C)", "library (lugate_slow_1p08V_125C)")
    with pytest.raises(ValueError, match="different libraries"):
        lv.splice(base, other, "x")
