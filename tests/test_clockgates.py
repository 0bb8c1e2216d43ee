"""Clock gates and the glitch-free clock mux on their extracted netlists (issue 5), with the two
planted faults.

Benches and criteria: lugate.char.cg_bench (module docstring).  Corners tt 27 °C / 1.20 V and
ss 125 °C / 1.08 V here; ff -40 °C by ``make char-clockgates``.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb
import pytest

from lugate import build, notmet, parallel
from lugate.cells import cg_designs
from lugate.cells.sequential import CLOCK_CELLS
from lugate.char import cg_bench as cb
from lugate.flows import extract as ex
from lugate.flows.lvs import run_lvs
from lugate.geom.draw import LAYERS

CORNERS = cb.DEFAULT_CORNERS
# every drive of every clock-gate family (ff -40 C as well in make char-clockgates-corners)
ICGS = [n for n in CLOCK_CELLS if n.startswith("lu_icg")]
MUXES = [n for n in CLOCK_CELLS if n.startswith("lu_gfmux2")]


def _bench_args(name):
    """(negedge, [(pin toggled, pins held)]) of a clock gate."""
    neg = name.startswith("lu_icgn")
    runs = [("EN", {"SE": 0} if "icgs" in name else None)]
    if "icgs" in name:
        runs.append(("SE", {"EN": 0}))
    return neg, runs


@pytest.fixture(scope="module")
def extracted():
    cache = {}

    def get(name):
        if name not in cache:
            cache[name] = cb.extracted(name)
        return cache[name]
    return get


@pytest.fixture(scope="module")
def glitch_results(extracted):
    """Every clock gate x corner x toggled pin, extracted, simulated in parallel."""
    cells = dict(zip(ICGS, cb.pmap(lambda n: extracted(n), [(n,) for n in ICGS])))
    jobs = []
    for name in ICGS:
        neg, runs = _bench_args(name)
        for corner in CORNERS:
            for pin, held in runs:
                jobs.append((name, corner, pin, neg, held))
    res = cb.pmap(lambda name, corner, pin, neg, held: cb.icg_bench(
        cells[name], corner, negedge=neg, pin=pin, held=held), jobs, workers=parallel.jobs())
    return {(j[0], j[1], j[2]): r for j, r in zip(jobs, res)}


def test_bisect_finds_the_change_and_refuses_a_bad_bracket():
    """The EN setup/hold search (cg_bench._bisect) on known predicates."""
    x = cb._bisect(lambda v: v >= 0.123, -0.4, 0.6)
    assert 0.123 <= x <= 0.123 + 1.0 / 7 ** 3 + 1e-12
    with pytest.raises(ValueError, match="bracket"):
        cb._bisect(lambda v: True, -0.4, 0.6)
    with pytest.raises(ValueError, match="bracket"):
        cb._bisect(lambda v: False, -0.4, 0.6)
    with pytest.raises(ValueError, match="monotone"):
        cb._bisect(lambda v: abs(v - 0.1) < 0.1, -0.4, 0.6)


def test_clock_cells_in_library():
    assert {"lu_icg_x1", "lu_icg_x2", "lu_icg_x4", "lu_icgs_x1", "lu_icgs_x2", "lu_icgn_x1",
            "lu_dgff_x1"} <= set(CLOCK_CELLS)
    # a design held back (cg_designs.HELD_BACK: laid out but failing a bench) is not in it
    assert not set(cg_designs.HELD_BACK) & set(CLOCK_CELLS)


def _glitch_summary(bad: dict) -> str:
    """The failing cycles of the glitch bench, per toggled pin (the first three of each)."""
    def cycle(pin, k, what, msg):
        at = "" if what is None or what[0] == "ref" else \
            f" ({pin} {what[1]}->{1 - what[1]} at {what[0] * 1e12:+.0f} ps from the active edge)"
        return f"cycle {k}{at}: {msg}"
    return "; ".join(f"{pin}: {len(e)} failing cycle(s): " + ", ".join(cycle(pin, *x) for x in e[:3])
                     for pin, e in bad.items())


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", ICGS)
def test_clock_gate_no_glitch(glitch_results, name, corner):
    """Glitch-free at every toggle point: a failing (cell, corner) passes only while its row
    is in NOT_MET.toml (lugate.notmet), and fails once it passes with the row still there."""
    _, runs = _bench_args(name)
    bad = {pin: glitch_results[(name, corner, pin)]["errors"] for pin, _ in runs
           if not glitch_results[(name, corner, pin)]["ok"]}
    notmet.check(f"{name}.glitch.{corner}", not bad, _glitch_summary(bad)[:400] if bad else "pass")


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", MUXES)
def test_clock_mux_glitch_free_and_settles(extracted, name, corner):
    cell = extracted(name)
    cases = list(cb.MUX_CASES)
    res = cb.pmap(lambda c: cb.mux_bench(cell, corner, c, nswitch=2), [(c,) for c in cases])
    for r in res:
        assert r["ok"], (name, corner, r["case"], r["narrow"][:3], r["settle_errors"])


# ---------------------------------------------------------------- planted faults

def test_fault_en_clk_swapped_fails_the_bench(extracted):
    """lu_icg_x1 wired with EN and CLK swapped must fail the clock-gate bench."""
    good = extracted("lu_icg_x1")
    swapped = cb.Cell(good.name, good.netlist, good.subckt, good.pins,
                      {"CLK": "EN", "EN": "CLK"}, "swapped")
    assert cb.icg_bench(good, "tt27", tag="fault_ref")["ok"]
    r = cb.icg_bench(swapped, "tt27", tag="fault_swap")
    assert not r["ok"]


def _cut_feedback(gds: Path, cell: str, net: str, out: Path) -> int:
    """Remove the gate contacts (Cont on GatPoly) of ``net``: the latch feedback input of the
    AOI is left floating.  Returns the number of contacts removed."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    lay = {k: l2n.make_layer(ly.layer(*LAYERS[k]), k) for k in
           ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")}
    txt = l2n.make_text_layer(ly.layer(*LAYERS["Metal1.text"]), "m1txt")
    for k in lay:
        l2n.connect(lay[k])
    for a, b in (("GatPoly", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"), ("Via1", "Metal2"),
                 ("Metal2", "Via2"), ("Via2", "Metal3")):
        l2n.connect(lay[a], lay[b])
    l2n.connect(lay["Metal1"], txt)
    l2n.extract_netlist()
    circ = next(l2n.netlist().each_circuit_top_down())
    n = circ.net_by_name(net)
    if n is None:     # an internal net (no label): probe it at one of its Metal1 pieces
        from lugate.cells import sequential
        b = sequential.drawing(cell).pins[net][0]
        n = l2n.probe_net(lay["Metal1"], kdb.Point((b[0] + b[2]) // 2, (b[1] + b[3]) // 2))
    assert n is not None, f"no net {net} in {cell}"
    conts = l2n.shapes_of_net(n, lay["Cont"], True)
    gate_conts = conts.interacting(kdb.Region(top.begin_shapes_rec(ly.layer(*LAYERS["GatPoly"]))))
    li = ly.layer(*LAYERS["Cont"])
    removed = 0
    for sh in list(top.shapes(li).each()):
        if gate_conts.interacting(kdb.Region(sh.polygon)).count():
            sh.delete()
            removed += 1
    ly.write(str(out))
    return removed


def test_fault_latch_feedback_cut(tmp_path, build_dir):
    """lu_icg_x1 with its latch feedback (FB -> AOI B1 gate) cut in the layout: the kit LVS
    must refuse it, and the extracted (cut) netlist must fail the clock-gate bench."""
    name = "lu_icg_x1"
    gds, cdl = build.write_cell(tmp_path / "good", "seq", name, {"cell": name})
    bad = tmp_path / f"{name}.gds"
    assert _cut_feedback(gds, name, "FB", bad) >= 1
    lvs = run_lvs(bad, cdl, build_dir / "cg_fault_lvs")
    assert not lvs.match, lvs.circuits
    # the same layout against a schematic with the AOI's B1 gates on their own net matches, and
    # that extracted netlist fails the bench (the latch no longer holds)
    text = cdl.read_text()
    cut_text, k = re.subn(r"^(M\S+\s+\S+\s+)FB(\s)", r"\1FB_CUT\2", text, flags=re.M)
    assert k >= 2
    cut_cdl = tmp_path / f"{name}_cut.cdl"
    cut_cdl.write_text(cut_text)
    r = ex.extract(bad, name, cut_cdl, engine="cc")
    assert r.lvs == "match"
    # the floating gate net gets a DC path (1 TOhm to ground) so that ngspice can solve it
    c = cb._from_extracted(name, r, {}, "cut", options="rshunt=1e12")
    res = cb.icg_bench(c, "tt27", tag="fault_cut")
    assert not res["ok"], res


# ---------------------------------------------------------------- heavy GCLK load
HEAVY_LOAD = 0.0648e-12     # F: a kit Liberty load index (about 20 flip-flop clock pins)


@pytest.mark.parametrize("corner", ["tt27", "ss125"])
@pytest.mark.parametrize("name", [n for n in CLOCK_CELLS if n.startswith("lu_icg")])
def test_clock_gate_keeps_enable_under_load(name, corner):
    """EN = 1, 64.8 fF on GCLK (schematic): the gate must pass the clock pulse (GCLK crosses
    half supply; how fast is the Liberty's business).  The latch's
    feedback must not be the loaded GCLK net (the load delays it past the latch's closing)."""
    negedge = cg_designs.design(name).kind == "icg_neg"
    d, w, peak = cb._edge_run(cb.schematic(name), corner, 1, 1, 0.0, load=HEAVY_LOAD,
                              tag="heavy", negedge=negedge)
    assert d is not None, (name, corner, d, w, peak)


def test_fault_loaded_feedback_loses_enable(tmp_path):
    """The planted fault: lu_icg_x1 with GCLK itself as the latch feedback (the layout before
    the fix) must fail the heavy-load check above."""
    from lugate.cells import seq_designs as sd
    d = cg_designs.design("lu_icg_x1")
    d.gates = [g for g in d.gates if g[1] != "N3"]
    d.gates = [(t, i, {k: ("GCLK" if v == "FB" else v) for k, v in pins.items()}, sz)
               for t, i, pins, sz in d.gates]
    nl = tmp_path / "icg_fbgclk.sp"
    nl.write_text(sd.spice_netlist(d))
    c = cb.Cell("lu_icg_x1", nl, "lu_icg_x1", tuple(d.ports) + ("VDD", "VSS"), {}, "fault_fb")
    dl, w, peak = cb._edge_run(c, "tt27", 1, 1, 0.0, load=HEAVY_LOAD, tag="heavy_fault")
    assert dl is None, (dl, w, peak)


# ---------------------------------------------------------------- gated flip-flop

@pytest.mark.parametrize("corner", ["tt27", "ss125"])
def test_dgff_functional_extracted(extracted, corner):
    """lu_dgff_x1 (extracted) on the random-data flip-flop pattern of the sequential cells
    (Q checked against the reference model at every check point)."""
    from lugate.char import cells, seq_cells
    assert "lu_dgff_x1" in CLOCK_CELLS, "lu_dgff_x1 left the library: this test must go with it"
    c = extracted("lu_dgff_x1")
    spec = cells.CellSpec(name=c.name, netlist=c.netlist, subckt=c.subckt, pins=c.pins,
                          inputs=("CLK", "D"), outputs=("Q",), kind="dff_pos", clock="CLK",
                          data="D", q="Q")
    proc, temp, _ = cb.CORNERS[corner]
    res, _, stim = seq_cells.functional(spec, seq_cells.kit_corner(proc, temp), ncyc=24)
    assert res.ok, res.failures[:5]
    # the pattern holds D = Q cycles (clock gated) and D != Q cycles (clock passed)
    assert res.checks >= 24
