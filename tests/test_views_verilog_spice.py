"""Verilog models against the cells' extracted SPICE netlists, on the same vectors.

A sample of cells is built from its PCell (``lugate.build.write_cell``, as ``make`` does),
extracted with kpex 2.5D CC (kpex's LVS verdict must be "match") and simulated with ngspice at
tt 27 °C / 1.20 V; its Verilog model (``lugate.views.verilog``) runs in Icarus on the same
vectors, and the two must agree at every sample point:

* combinational cells (lu_inv_x1, lu_nand2_x1, lu_aoi21_x1): every input vector, held 1 ns
  (50 ps ramps), output sampled at the end of each step;
* ties (lu_tiehi, lu_tielo): a transient from all nodes at 0 V with VDD ramped up in 1 ns,
  the output sampled 2 ns later against the model's constant;
* sequential cells (lu_dlat_sg_x1, lu_dff_sg_x1, and the transmission-gate references
  lu_dlat_tg_x1, lu_dff_tg_x1): the random 20-cycle pattern of the sequential harness
  (``lugate.char.seq_cells.functional_deck``: 2 ns period, 60 ps ramps, 10 fF on Q), Q sampled
  twice per cycle; the Verilog inputs switch at the ramps' midpoints.

A SPICE sample counts as 1 above 90 % of VDD and 0 below 10 %; anything between fails.
Slow (builds, extractions, ngspice): run by ``make views-check`` (LUGATE_VIEWS_CHECK=1).
"""
from __future__ import annotations

import itertools
import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

pytestmark = [pytest.mark.kit, pytest.mark.skipif(
    os.environ.get("LUGATE_VIEWS_CHECK") != "1" or shutil.which("ngspice") is None
    or shutil.which("iverilog") is None,
    reason="slow: run with make views-check (needs ngspice, iverilog, the kit)")]

from lugate.views import catalog, verilog  # noqa: E402

from test_views_verilog import run_iverilog  # noqa: E402

COMB = ("lu_inv_x1", "lu_nand2_x1", "lu_aoi21_x1")
SEQ = ("lu_dlat_sg_x1", "lu_dff_sg_x1", "lu_dlat_tg_x1", "lu_dff_tg_x1")
TIES = ("lu_tiehi", "lu_tielo")
STEP = 1e-9     # s per combinational vector
RAMP = 50e-12


def _logic(v: float, vdd: float) -> str:
    return "1" if v > 0.9 * vdd else "0" if v < 0.1 * vdd else "?"


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    from lugate.build import fixed_cells, write_cell
    from lugate.char import cells as cc
    from lugate.flows import extract as ex
    tmp = tmp_path_factory.mktemp("vspice")
    known = {n: (f, p) for f, n, p in fixed_cells(sequential=True, physical=True)}
    missing = [n for n in COMB + SEQ + TIES if n not in known]
    assert not missing, f"not in build.fixed_cells: {missing}"

    def one(name):
        fam, params = known[name]
        gds, cdl = write_cell(tmp / "lib", fam, name, params)
        r = ex.extract(gds, name, cdl, engine="cc", build=tmp / "x")
        assert r.lvs == "match", (name, r.lvs)
        ci = catalog.info(fam, name, params)
        return name, (r, ci)

    with ThreadPoolExecutor(4) as pool:
        return dict(pool.map(one, COMB + SEQ + TIES)), tmp


def _verilog_file(ci, out: Path, mutate=None) -> Path:
    m = verilog.model(ci)
    if mutate:
        m["body"] = [mutate(b) for b in m["body"]]
    f = out / f"{ci.name}.v"
    f.write_text(verilog.render([m]))
    return f


def _comb(name, r, ci, tmp):
    from lugate.char import bench, cells as cc
    from lugate.flows import ngspice
    corner = cc.corner("tt", 27, 1.2)
    ins = [p for p, d in ci.ports.items() if d == "input"]
    (out,) = [p for p, d in ci.ports.items() if d == "output"]
    spec = cc.CellSpec(name=name, netlist=r.netlist, subckt=r.subckt, pins=r.pins,
                       inputs=tuple(ins), outputs=(out,))
    vecs = [dict(zip(ins, bits)) for bits in itertools.product((0, 1), repeat=len(ins))]
    vdd = corner.vdd
    node = lambda p: "0" if p == "VSS" else ("vdd" if p == "VDD" else p.lower())
    lines = [f"* {name} vectors", f".lib cornerMOSlv.lib {corner.lib}",
             f".include {bench.sim_netlist(spec)}", f".temp {corner.temp}",
             f".option {bench.OPTIONS}", f"VDD vdd 0 DC {vdd}"]
    for p in ins:
        pts = [f"0 {vecs[0][p] * vdd}"]
        for k in range(1, len(vecs)):
            t = k * STEP
            pts += [f"{t:.4e} {vecs[k - 1][p] * vdd}", f"{t + RAMP:.4e} {vecs[k][p] * vdd}"]
        lines.append(f"V{p} {p.lower()} 0 PWL({' '.join(pts)})")
    lines.append(f"CL {out.lower()} 0 5f")
    lines.append("X0 " + " ".join(node(p) for p in r.pins) + f" {r.subckt}")
    meas = [f"meas tran c{k} find v({out.lower()}) at={(k + 0.9) * STEP:.4e}" for k in range(len(vecs))]
    res = [f'echo "@@RES c{k} $&c{k}"' for k in range(len(vecs))]
    lines += [".control", "set noaskquit", f"tran 5p {len(vecs) * STEP:.4e}", *meas, *res, ".endc", ".end"]
    got = ngspice.run_deck("\n".join(lines) + "\n", tmp / "sp" / name / "vec.sp")
    spice = [_logic(got[f"c{k}"], vdd) for k in range(len(vecs))]
    # Verilog on the same vectors
    vdir = tmp / "v" / name
    vdir.mkdir(parents=True, exist_ok=True)
    tb = vdir / "tb.v"
    body = "".join("    " + " ".join(f"{p} = 1'b{v[p]};" for p in ins)
                   + f" #1 $display(\"V {k} %b\", {out});\n" for k, v in enumerate(vecs))
    tb.write_text("`timescale 1ns/1ps\nmodule tb;\n" + "".join(f"  reg {p};\n" for p in ins)
                  + f"  wire {out};\n  {name} dut ({', '.join(f'.{p}({p})' for p in ci.ports)});\n"
                  f"  initial begin\n{body}  end\nendmodule\n")
    ver = [b for _, b in re.findall(r"^V (\d+) (\S+)$", run_iverilog([_verilog_file(ci, vdir), tb], "tb", vdir), re.M)]
    return spice, ver


def test_combinational_models_match_extracted_spice(extracted):
    data, tmp = extracted
    bad = {}
    for name in COMB:
        r, ci = data[name]
        spice, ver = _comb(name, r, ci, tmp)
        assert len(spice) == len(ver) == 2 ** len([p for p, d in ci.ports.items() if d == "input"])
        if spice != ver:
            bad[name] = (spice, ver)
    assert not bad, bad


def _seq(name, r, ci, tmp, mutate=None):
    from lugate.char import cells as cc
    from lugate.char import seq_cells as sc
    spec = cc.CellSpec(name=name, netlist=r.netlist, subckt=r.subckt, pins=r.pins, **sc.SEQ_ROLES[name])
    corner = sc.kit_corner("tt", 27)
    deck, stim, vdd = sc.functional_deck(spec, corner, ncyc=20)
    from lugate.flows import ngspice
    got = ngspice.run_deck(deck, tmp / "sp" / name / "func.sp")
    slew = 60e-12
    # Verilog: the same waves, switching at the ramps' midpoints (ps)
    ev = sorted((round((t + (slew / 2 if i else 0)) * 1e12), p, v)
                for p, w in stim.waves.items() for i, (t, v) in enumerate(w))
    held = {p: v for p, v in spec.held.items()}
    checks = [round(t * 1e12) for t, _ in stim.checks]
    ins = [p for p, d in ci.ports.items() if d == "input"]
    vdir = tmp / "v" / name
    vdir.mkdir(parents=True, exist_ok=True)
    lines = ["`timescale 1ns/1ps", "module tb;"] + [f"  reg {p};" for p in ins] + ["  wire Q;"]
    lines.append(f"  {name} dut ({', '.join(f'.{p}({p})' for p in ci.ports)});")
    lines.append("  initial begin")
    lines += [f"    {p} = 1'b{v};" for p, v in held.items()]
    timeline = sorted([(t, 0, p, v) for t, p, v in ev] + [(t, 1, k, None) for k, t in enumerate(checks)])
    now = 0
    for t, kind, a, v in timeline:
        if t > now:
            lines.append(f"    #{(t - now) / 1000:.3f};")
            now = t
        lines.append(f"    {a} = 1'b{v};" if kind == 0 else f"    $display(\"C {a} %b\", Q);")
    lines += ["    $finish;", "  end", "endmodule"]
    tb = vdir / "tb.v"
    tb.write_text("\n".join(lines) + "\n")
    ver = dict(re.findall(r"^C (\d+) (\S+)$", run_iverilog([_verilog_file(ci, vdir, mutate), tb], "tb", vdir), re.M))
    out = []
    for k, (t, model) in enumerate(stim.checks):
        if model is None:  # the harness's own model has no value yet (before the first capture)
            continue
        out.append((t, _logic(got.get(f"c{k}", float("nan")), vdd), ver.get(str(k))))
    return out


def test_sequential_models_match_extracted_spice(extracted):
    data, tmp = extracted
    bad, counts = {}, {}
    for name in SEQ:
        r, ci = data[name]
        rows = _seq(name, r, ci, tmp)
        counts[name] = len(rows)
        diff = [row for row in rows if row[1] != row[2]]
        if diff or len(rows) < 30:
            bad[name] = diff[:5] or f"only {len(rows)} samples"
        assert len({row[1] for row in rows}) == 2, (name, "Q never moves")
    print("samples per cell:", counts)
    assert not bad, bad


def test_a_wrong_model_fails_against_spice(extracted):
    """Not vacuous: the flip-flop model clocked on the falling edge disagrees with the cell."""
    data, tmp = extracted
    r, ci = data["lu_dff_sg_x1"]
    rows = _seq("lu_dff_sg_x1", r, ci, tmp / "wrong", mutate=lambda b: b.replace("posedge", "negedge"))
    assert sum(row[1] != row[2] for row in rows) > 5


def test_tie_models_match_extracted_spice(extracted):
    from lugate.char import bench, cells as cc
    from lugate.flows import ngspice
    data, tmp = extracted
    corner = cc.corner("tt", 27, 1.2)
    bad = {}
    for name in TIES:
        r, ci = data[name]
        (out, value), = ci.function.items()
        spec = cc.CellSpec(name=name, netlist=r.netlist, subckt=r.subckt, pins=r.pins,
                           inputs=(), outputs=(out,))
        node = lambda p: "0" if p == "VSS" else ("vdd" if p == "VDD" else p.lower())
        deck = "\n".join([
            f"* {name} power-up", f".lib cornerMOSlv.lib {corner.lib}",
            f".include {bench.sim_netlist(spec)}", f".temp {corner.temp}", f".option {bench.OPTIONS}",
            f"VDD vdd 0 PWL(0 0 1n {corner.vdd})", f"CL {out.lower()} 0 5f",
            "X0 " + " ".join(node(p) for p in r.pins) + f" {r.subckt}",
            ".control", "set noaskquit", "tran 5p 3n uic",
            f"meas tran c0 find v({out.lower()}) at=3n", 'echo "@@RES c0 $&c0"', ".endc", ".end"]) + "\n"
        got = ngspice.run_deck(deck, tmp / "sp" / name / "pwrup.sp")
        spice = _logic(got["c0"], corner.vdd)
        vdir = tmp / "v" / name
        vdir.mkdir(parents=True, exist_ok=True)
        tb = vdir / "tb.v"
        tb.write_text(f"`timescale 1ns/1ps\nmodule tb;\n  wire {out};\n  {name} dut (.{out}({out}));\n"
                      f"  initial #1 $display(\"T %b\", {out});\nendmodule\n")
        ver = re.search(r"^T (\S+)$", run_iverilog([_verilog_file(ci, vdir), tb], "tb", vdir), re.M).group(1)
        print(f"{name}: V({out}) = {got['c0']:.4f} V after power-up (VDD {corner.vdd} V); model {ver}")
        if not (spice == ver == value):
            bad[name] = (got["c0"], spice, ver, value)
    assert not bad, bad
