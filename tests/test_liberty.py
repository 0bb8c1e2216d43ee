"""Liberty view (issue 6): the committed files lib/lugate_*.lib (written by `make liberty`).

* every file parses back with liberty-parser, reads in OpenSTA (read_liberty) and in yosys
  (read_liberty -lib) without errors, and carries every lugate fixed cell;
* spot-check: for a sample of arcs in each file, a fresh, independent simulation (its own
  ngspice deck, not the harness bench) of the freshly built and extracted cell agrees with the
  table value within SPOT_TOL;
* leakage: the files' cell_leakage_power equals a fresh .op of the same extracted cell at each
  corner (sample cells), and leakage rises -40 -> 27 -> 125 C at one process and supply (the
  three files differ in process and supply too; see the leakage section);
* planted fault: with the 125 C leakage replaced by the 27 C value the file check fails;
* the glitch-free clock mux lu_gfmux2: its model's structure (CLK0/CLK1 -> CLK_OUT arcs with
  their `when`, no arc on S, 8 leakage states, dont_use) in every file, and one arc of each
  clock spot-checked at tt against an independent simulation of the settled cell.

LUGATE_LIB_DIR=<dir> runs every check on the three files in <dir> instead of lib/.
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lugate import parallel
from lugate.char import liberty as kl
from lugate.flows import ngspice
from lugate.views import liberty_char as lc


ROOT = Path(__file__).resolve().parents[1]
# LUGATE_LIB_DIR: check another set of the three files (e.g. a spliced copy) instead of lib/
LIB_DIR = Path(os.environ.get("LUGATE_LIB_DIR", ROOT / "lib"))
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
    r = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    assert not re.search(r"^(Error|Warning)", out, re.M), out
    n = int(re.search(r"CELLS (\d+)", out).group(1))
    assert n == len(lc.cell_list())


@pytest.mark.parametrize("corner", ORDER)
def test_reads_in_yosys(corner):
    r = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {FILES[corner]}; stat"],
                       capture_output=True, text=True)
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
    with ThreadPoolExecutor(parallel.jobs(len(want))) as ex:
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
def test_yosys_clockgate_picks_lu_icg(corner):
    """yosys `clockgate -liberty` must select one of our clock gates for an enabled register."""
    v = ROOT / "tests" / "cases" / "cg_posedge_en.v"
    r = subprocess.run(["yosys", "-p", f"read_verilog {v}; proc; opt; "
                        f"clockgate -liberty {FILES[corner]}; stat"],
                       capture_output=True, text=True)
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


# ------------------------------------------------------------------ glitch-free clock mux
MUX_CELLS = ("lu_gfmux2_x1", "lu_gfmux2_x2")
MUX_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def _s(x) -> str:
    return str(x).strip('"')


def _when_states(expr: str) -> set:
    import itertools
    return {bits for bits in itertools.product((0, 1), repeat=3)
            if kl.eval_when(expr, dict(zip(("CLK0", "CLK1", "S"), bits)))}


@pytest.mark.parametrize("corner", ORDER)
def test_gfmux_model(libs, corner):
    """lu_gfmux2_x1/_x2: CLK0 -> CLK_OUT (when !S) and CLK1 -> CLK_OUT (when S), positive_unate,
    combinational, on the grid of the other combinational cells (lu_inv_x1's A->Y), finite and
    positive, delays and transitions growing with the load; S with a capacitance and no timing
    arc; clocks marked; one leakage value per settled state (all 8); internal power of both
    clocks; dont_use (the function is the settled mux only)."""
    lib = libs[corner]
    cells = _cells(lib)
    ri1, ri2, _ = kl.table(lib, "lu_inv_x1", "Y", "A", "combinational", "cell_rise")
    for name in MUX_CELLS:
        assert name in cells, f"{name} missing from {FILES[corner]}"
        c = cells[name]
        assert _s(c["dont_use"]) == "true", name
        out = kl.pin(c, "CLK_OUT")
        assert _s(out["function"]).replace(" ", "") == "(CLK0&!S)|(CLK1&S)", name
        arcs = {_s(t["related_pin"]): t for t in out.get_groups("timing")}
        assert set(arcs) == {"CLK0", "CLK1"}, (name, set(arcs))
        for ck, when in (("CLK0", "!S"), ("CLK1", "S")):
            t = arcs[ck]
            assert _s(t["timing_sense"]) == "positive_unate" and \
                _s(t["timing_type"]) == "combinational" and _s(t["when"]) == when, (name, ck)
            for what in MUX_TABLES:
                i1, i2, v = kl.table(lib, name, "CLK_OUT", ck, "combinational", what)
                assert np.allclose(i1, ri1) and np.allclose(i2, ri2), (name, ck, what, i1, i2)
                assert v.shape == (len(i1), len(i2)) and np.all(np.isfinite(v)) and np.all(v > 0)
                assert np.all(np.diff(v, axis=1) > 0), (name, ck, what, v)   # grows with load
        s = kl.pin(c, "S")
        assert not s.get_groups("timing") and float(s["capacitance"]) > 0, name
        for ck in ("CLK0", "CLK1"):
            p = kl.pin(c, ck)
            assert _s(p["clock"]) == "true" and float(p["capacitance"]) > 0, (name, ck)
            assert p.get_groups("internal_power"), (name, ck)   # while not selected
        leak = c.get_groups("leakage_power")
        covered = [_when_states(_s(lp["when"])) for lp in leak]
        assert len(leak) == 8 and all(len(x) == 1 for x in covered) and \
            set().union(*covered) == _when_states("CLK0|!CLK0"), name
        vals = [float(lp["value"]) for lp in leak]
        assert min(vals) > 0
        assert abs(float(c["cell_leakage_power"]) - np.mean(vals)) <= 1e-3 * np.mean(vals)
        related = {_s(ip["related_pin"]) for ip in out.get_groups("internal_power")}
        assert related == {"CLK0", "CLK1"}, (name, related)


MUX_DECK = """* spot-check {cell} {arc} at {corner}: settle, then one measured edge
.lib cornerMOSlv.lib {lib}
.include {net}
.temp {temp}
.option reltol=1e-4
VDD vdd 0 DC {vdd}
VS s 0 DC {s}
VSEL {sel} 0 {selwave}
VOTH {oth} 0 {othwave}
CL clk_out 0 {load}p
X0 {pins} {subckt}
.control
set noaskquit
tran 4p {tstop}n
meas tran d trig v({sel}) val={half} {e}=1 td={td}n targ v(clk_out) val={half} {e}=1 td={td}n
meas tran s trig v(clk_out) val={lo} {e}=1 td={td}n targ v(clk_out) val={hi} {e}=1 td={td}n
meas tran pk max v(clk_out) from={pa}n to={pb}n
echo "@@RES d $&d"
echo "@@RES s $&s"
echo "@@RES pk $&pk"
.endc
.end
"""


def fresh_mux_arc(spec, corner, clock, rising, slew_ns, load_pf) -> tuple:
    """(delay, transition) ns of clock -> CLK_OUT from this test's own deck: the two clocks run
    5 cycles with S held (periods 1.7 / 2.3 ns, 40 ps linear ramps, the other clock first; not
    the harness's schedule), the other clock then gives a lone pulse that must not reach
    CLK_OUT, and the selected clock makes one edge of the given 20-80 % slew (the Liberty's
    stimulus shape, bench.driver_shape) from a long low (rise) or high (fall) level."""
    from lugate.char import bench
    vdd = corner.vdd
    sel = clock.lower()
    oth = "clk1" if sel == "clk0" else "clk0"
    ramp = 0.04

    def clocks(t0, per, n):
        pts = [(0.0, 0.0)]
        for k in range(n):
            r = t0 + k * per
            pts += [(r, 0.0), (r + ramp, vdd), (r + per / 2, vdd), (r + per / 2 + ramp, 0.0)]
        return pts, t0 + (n - 1) * per + per / 2 + ramp

    opts, oend = clocks(0.2, 2.3 if sel == "clk0" else 1.7, 5)
    spts, send = clocks(0.9, 1.7 if sel == "clk0" else 2.3, 5)
    pa = max(oend, send) + 0.5                       # lone pulse of the other clock
    opts += [(pa, 0.0), (pa + ramp, vdd), (pa + 1.0, vdd), (pa + 1.0 + ramp, 0.0)]
    pb = pa + 1.6
    t50 = pb + 0.5 + bench.EDGE_PRE * slew_ns        # the measured edge (50 % point)
    w = bench.Wave(0, vdd)
    if not rising:                                   # a long high level first, then the edge
        w.to(1, (pb + 0.2) * 1e-9, 0.0966e-9)
        t50 += 1.5
    w.to(1 if rising else 0, t50 * 1e-9, slew_ns * 1e-9)
    edge = w.pwl(bench.driver_shape(corner))[4:-1].split()
    pts = [(float(a) * 1e9, float(b)) for a, b in zip(edge[::2], edge[1::2])]
    pwl = lambda p: "PWL(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in p) + ")"
    lo, hi = (0.2 * vdd, 0.8 * vdd) if rising else (0.8 * vdd, 0.2 * vdd)
    node = lambda p: "0" if p == "VSS" else p.lower()
    dk = MUX_DECK.format(cell=spec.name, arc=f"{clock}->CLK_OUT", corner=corner.name,
                         lib=corner.lib, net=bench.sim_netlist(spec), temp=corner.temp, vdd=vdd,
                         s=vdd if sel == "clk1" else 0, sel=sel, oth=oth,
                         selwave=pwl(spts + [p for p in pts if p[0] > send]),
                         othwave=pwl(opts), load=load_pf,
                         pins=" ".join(node(p) for p in spec.pins), subckt=spec.subckt,
                         tstop=t50 + 3 * slew_ns + 2 + 40 * load_pf, half=vdd / 2,
                         e="rise" if rising else "fall", td=t50 - 2 * slew_ns - 0.1, lo=lo, hi=hi,
                         pa=pa, pb=pb)
    r = ngspice.run_deck(dk, ROOT / "build" / "tests" / "liberty_spot" / corner.tag /
                         f"{spec.name}_{clock}_{os.getpid()}_{int(rising)}.sp")
    assert r["pk"] < 0.1 * vdd, (spec.name, clock, "the other clock reached CLK_OUT", r["pk"])
    return r["d"] * 1e9, r["s"] * 1e9


@pytest.fixture(scope="module")
def gfmux(tmp_path_factory):
    c = next(c for c in lc.cell_list() if c.name == "lu_gfmux2_x1")
    return lc.prepare(c, ROOT / "build" / "tests" / "liberty_cells")


@pytest.mark.kit
def test_gfmux_spot_check_fresh_simulation(libs, gfmux):
    """lu_gfmux2_x1 at tt: CLK1 -> CLK_OUT cell_rise / rise_transition (S = 1) and CLK0 ->
    CLK_OUT cell_fall / fall_transition (S = 0), at grid points off the diagonal, from an
    independent deck of the settled cell, within max(3 %, 2 ps) of the table."""
    from concurrent.futures import ThreadPoolExecutor
    c, _ = lc.CORNERS["tt"]
    lib = libs["tt"]
    checks = [("CLK1", True, "cell_rise", "rise_transition", 1, 0),
              ("CLK0", False, "cell_fall", "fall_transition", 0, 1)]
    jobs = []
    for ck, rising, dname, sname, si, li in checks:
        i1, i2, dv = kl.table(lib, "lu_gfmux2_x1", "CLK_OUT", ck, "combinational", dname)
        _, _, sv = kl.table(lib, "lu_gfmux2_x1", "CLK_OUT", ck, "combinational", sname)
        si, li = min(si, len(i1) - 1), min(li, len(i2) - 1)
        jobs.append((ck, rising, float(i1[si]), float(i2[li]), dname, dv[si, li], sname,
                     sv[si, li]))
    with ThreadPoolExecutor(parallel.jobs(len(jobs))) as ex:
        got = list(ex.map(lambda j: fresh_mux_arc(gfmux.spec, c, j[0], j[1], j[2], j[3]), jobs))
    for (ck, _, sl, ld, dname, dtab, sname, stab), (d, s) in zip(jobs, got):
        for what, fresh, tab in ((dname, d, dtab), (sname, s, stab)):
            tol = max(SPOT_REL * abs(tab), SPOT_ABS)
            assert abs(fresh - tab) <= tol, (ck, what, sl, ld, fresh, tab)
        # the check can tell grid points apart: the delay at the other load is out of tolerance
        i1, i2, dv = kl.table(lib, "lu_gfmux2_x1", "CLK_OUT", ck, "combinational", dname)
        si, li = int(np.argmin(abs(i1 - sl))), int(np.argmin(abs(i2 - ld)))
        assert abs(d - dv[si, len(i2) - 1 - li]) > max(SPOT_REL * abs(dtab), SPOT_ABS), (ck, dname)


@pytest.mark.parametrize("corner", ORDER)
def test_dont_use_follows_seq_designs(libs, corner):
    """Every cell of seq_designs.DONT_USE is dont_use in every file, its reason in a comment
    beside it; the flip-flop synthesis maps to and the latches held to targets are not."""
    from lugate.cells import seq_designs as sd
    cells = _cells(libs[corner])
    text = FILES[corner].read_text()
    for name, reason in sd.DONT_USE.items():
        assert _s(cells[name]["dont_use"]) == "true", (corner, name)
        body = text[text.index(f"cell ({name})"):]
        head = body[:body.index("dont_use : true")]
        assert " ".join(reason.split()[:4]) in " ".join(head.split()), (corner, name, reason)
    for name in (sd.MAPPED_FF, *sd.LATCHES):
        assert cells[name]["dont_use"] is None, (corner, name)
