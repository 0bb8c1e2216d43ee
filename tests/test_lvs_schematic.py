"""LVS holds each layout to a schematic the layout did not produce, pins paired by name.

The schematics are views/cdl.schematic's (a primitive from its family's gate table, a sequential
or clock cell from its gate-level design): the sign-off tests run them for every cell. Here the
project's LVS entry (flows/lvs.run_lvs_batch, what signoff.lvs calls) must fail damaged copies:

* issue 44's case (tests/fixtures/c-lvs-pin-names): lu_dff_sg_x1 against its netlist with D and
  CLK exchanged on every device line, and with the two ports exchanged in the .SUBCKT line only;
* the same two damages remade from today's schematic, on cells of every kind (a primitive, a
  latch with reset, a clock gate, the clock mux);
* one device's W or L one grid step (5 nm) past the setup's tolerance, up and down: the kit deck
  sets no tolerance for sg13_lv_nmos/pmos, so KLayout compares W and L as numbers; also 1 nm;
* a series stack in the other order than the layout's (a LAYOUT_SWAPS entry left out);
* a plan fault: lu_aoi21 drawn from a copy of its plan with the A1 and B1 gate columns exchanged
  (the cell then computes !((A2&B1)|A1)), against the lu_aoi21 schematic.

The intact schematics in the same run must match (the case just inside every limit).
"""
from __future__ import annotations

import re
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from lugate.build import draw_cell
from lugate.cells import seq_designs, sequential
from lugate.cells.primitives import make_plan
from lugate.flows.lvs import library_ports, parse_subckts, run_lvs_batch
from lugate.geom.draw import realize
from lugate.geom.plan import Gate
from lugate.views.cdl import Dev, render, schematic

CASE = Path(__file__).parent / "fixtures" / "c-lvs-pin-names"
DFF = "lu_dff_sg_x1"


def _gds(build_dir: Path, family: str, name: str, params: dict | None = None) -> Path:
    out = build_dir / "lvs_schematic" / f"{name}.gds"
    if out in _DRAWN:
        return out
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(name)
    draw_cell(family, name, params or {}).insert(ly, c)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    _DRAWN.add(out)
    return out


_DRAWN: set = set()


def exchange(text: str, a: str, b: str) -> str:
    """Issue 44's damage: the whole-word tokens ``a`` and ``b`` exchanged on every line after
    the .SUBCKT line (the port list left as written)."""
    head, _, body = text.partition("\n.SUBCKT")
    first, _, rest = body.partition("\n")
    swap = {a: b, b: a}
    rest = re.sub(rf"\b({re.escape(a)}|{re.escape(b)})\b", lambda m: swap[m.group(1)], rest)
    return f"{head}\n.SUBCKT{first}\n{rest}"


def swap_ports(text: str, a: str, b: str) -> str:
    """The .SUBCKT line with ports ``a`` and ``b`` exchanged, the devices left as written."""
    def fix(m):
        ports = m.group(2).split()
        i, j = ports.index(a), ports.index(b)
        ports[i], ports[j] = ports[j], ports[i]
        return f"{m.group(1)} {' '.join(ports)}"
    return re.sub(r"^(\.SUBCKT \S+) (.*)$", fix, text, count=1, flags=re.M)


def rename(text: str, old: str, new: str) -> str:
    return re.sub(rf"^(\.SUBCKT|\.ENDS) {re.escape(old)}\b", rf"\1 {new}", text, flags=re.M)


def resize(text: str, device: str, key: str, delta_nm: int) -> str:
    """One device's w or l changed by ``delta_nm``."""
    def fix(m):
        return f"{m.group(1)}{key}={int(m.group(2)) + delta_nm}n"
    lines = text.splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.split()[:1] == [device])
    lines[k], n = re.subn(rf"(\s){key}=(\d+)n", fix, lines[k])
    assert n == 1, lines[k]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("damage", ["d_clk_swapped", "header_swapped"])
def test_issue_case_fails(build_dir, damage):
    """The issue's own call: run_lvs_batch({"lu_dff_sg_x1": (gds, damaged_cdl)}, run_dir)."""
    gds = _gds(build_dir, "seq", DFF)
    res = run_lvs_batch({DFF: (gds, CASE / f"{DFF}.{damage}.cdl")},
                        build_dir / "lvs_schematic" / f"case_{damage}")
    r = res[DFF]
    assert not r.match, r
    said = " ".join(r.failed)
    if damage == "d_clk_swapped":   # the two pins named, each paired with the other's name
        assert "layout D <-> schematic CLK" in said and "layout CLK <-> schematic D" in said, said
    else:
        assert ".SUBCKT ports CLK D Q VDD VSS" in said, said


def _aoi21_plan_fault():
    """A copy of lu_aoi21's plan with the gate columns of A1 and B1 exchanged (made here, on a
    copy: the product's plan is not touched)."""
    plan = make_plan("lu_aoi21", {}, "aoi_fault")
    cols = list(plan.columns)
    ia = next(i for i, c in enumerate(cols) if isinstance(c, Gate) and c.n == "A1")
    ib = next(i for i, c in enumerate(cols) if isinstance(c, Gate) and c.n == "B1")
    cols[ia], cols[ib] = (replace(cols[ia], n="B1", p="B1"), replace(cols[ib], n="A1", p="A1"))
    return replace(plan, columns=cols)


def _stack_fault() -> str:
    """lu_dff_sg_x1's schematic with N1's PMOS stack in the design's order, not the layout's."""
    d = sequential.design(DFF)
    assert "N1" in d.swapped
    d.swapped = tuple(g for g in d.swapped if g != "N1")
    return render("dff_stack", d.ports, [Dev(f"M{x[0]}", *x[1:]) for x in seq_designs.devices(d)],
                  "test: N1 stack as the design orders it")


@pytest.fixture(scope="module")
def damaged(build_dir):
    """Every damaged copy and its intact twin in one kit LVS run: {name: LvsResult}."""
    cells, ports, expect = {}, {}, {}

    def add(name, cell, family, params, text, ok, why=""):
        src = _gds(build_dir, family, cell, params)
        cells[name] = (src, rename(text, cell, name))
        ports[name] = library_ports(cell)
        expect[name] = (ok, why)

    kinds = {DFF: "seq", "lu_nand2_x1": "lu_nand2", "lu_dlatr_sg_x1": "seq", "lu_icg_x1": "seq",
             "lu_gfmux2_x1": "seq", "lu_aoi21_x1": "lu_aoi21"}
    good = {c: schematic(f, c, {}) for c, f in kinds.items()}
    for c, f in kinds.items():
        add(f"ok_{c}", c, f, {}, good[c], True)
    # input pins exchanged on every device line (asymmetric pairs of each cell)
    for c, a, b in [(DFF, "D", "CLK"), ("lu_nand2_x1", "A", "B"), ("lu_dlatr_sg_x1", "GATE", "RESET_B"),
                    ("lu_icg_x1", "CLK", "EN"), ("lu_gfmux2_x1", "CLK0", "S"), ("lu_aoi21_x1", "A1", "B1")]:
        add(f"pins_{c}", c, kinds[c], {}, exchange(good[c], a, b), False, f"layout {a} <-> schematic {b}")
    # two ports exchanged in the .SUBCKT line only
    for c, a, b in [(DFF, "D", "CLK"), ("lu_nand2_x1", "A", "B"), ("lu_icg_x1", "CLK", "EN")]:
        add(f"hdr_{c}", c, kinds[c], {}, swap_ports(good[c], a, b), False, ".SUBCKT ports")
    # one device's W or L past the tolerance (the N1 input NOR's rail-side PMOS of the flip-flop)
    dev = "MPN1_P1"
    assert dev in good[DFF]
    for key, delta in [("w", 5), ("w", -5), ("l", 5), ("l", -5), ("w", 1)]:
        add(f"{key}{delta:+d}_{DFF}".replace("+", "p").replace("-", "m"), DFF, "seq", {},
            resize(good[DFF], dev, key, delta), False, "")
    add("stack_dff", DFF, "seq", {}, rename(_stack_fault(), "dff_stack", DFF), False, "")
    # the plan fault: its own layout, the intact schematic
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("aoi_fault")
    realize(_aoi21_plan_fault()).insert(ly, c)
    cells["aoi_fault"] = (c, rename(good["lu_aoi21_x1"], "lu_aoi21_x1", "aoi_fault"))
    ports["aoi_fault"] = library_ports("lu_aoi21_x1")
    expect["aoi_fault"] = (False, "schematic B1")
    res = run_lvs_batch(cells, build_dir / "lvs_schematic" / "damaged", ports=ports)
    return res, expect


def test_every_intact_copy_matches(damaged):
    res, expect = damaged
    ok = {n: res[n].failed for n, (want, _) in expect.items() if want}
    assert len(ok) == 6 and all(not f for f in ok.values()), ok


@pytest.mark.parametrize("kind", ["pins", "hdr", "wp5", "wm5", "lp5", "lm5", "wp1", "stack", "aoi"])
def test_every_damage_fails(damaged, kind):
    res, expect = damaged
    names = [n for n in expect if n.startswith(kind)]
    assert names
    for n in names:
        want, why = expect[n]
        assert not want
        assert not res[n].match, (n, res[n].circuits, res[n].failed)
        assert why in " ".join(res[n].failed) + " " + " ".join(res[n].circuits), (n, res[n].failed)


def test_unknown_cell_needs_its_port_order(build_dir):
    """A check that cannot run fails: a cell the library does not have, without a port order."""
    gds = _gds(build_dir, "lu_nand2", "lu_nand2_x1")
    with pytest.raises(ValueError, match="ports"):
        run_lvs_batch({"not_a_cell": (gds, rename(schematic("lu_nand2", "lu_nand2_x1", {}),
                                                    "lu_nand2_x1", "not_a_cell"))},
                      build_dir / "lvs_schematic" / "unknown")


def test_garbled_schematic_fails(build_dir):
    """A schematic without the cell's .SUBCKT, or with a device line cut short, is no match."""
    gds = _gds(build_dir, "lu_nand2", "lu_nand2_x1")
    text = schematic("lu_nand2", "lu_nand2_x1", {})
    with pytest.raises(ValueError, match="no .SUBCKT"):
        run_lvs_batch({"lu_nand2_x1": (gds, rename(text, "lu_nand2_x1", "other"))},
                      build_dir / "lvs_schematic" / "garbled0")
    cut = "\n".join(ln for ln in text.splitlines() if not ln.startswith("MP1")) + "\n"
    r = run_lvs_batch({"lu_nand2_x1": (gds, cut)}, build_dir / "lvs_schematic" / "garbled1")
    assert not r["lu_nand2_x1"].match


def test_schematic_port_order_is_the_librarys():
    """Every fixed cell's schematic lists its ports in the library's order, and no schematic is
    a copy of the drawing's device list (its header names the design source)."""
    from lugate.build import fixed_cells
    for fam, name, params in fixed_cells(sequential=True, physical=True):
        text = schematic(fam, name, params)
        pins, _ = parse_subckts(text)[name]
        assert pins == library_ports(name), name
        assert "not from the layout" in text.splitlines()[0]


def _nand_in_a_block(build_dir: Path, tag: str, schematic_text: str):
    """A top cell TWO with one lu_nand2_x1 whose A and B are wired out (top labels IN_A, IN_B,
    VDD, VSS over the cell's pins) and whose Y is left unconnected: the routed block's case of a
    cell output nothing uses. Returns (gds, cdl)."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    nand = ly.create_cell("lu_nand2_x1")
    draw_cell("lu_nand2", "lu_nand2_x1", {}).insert(ly, nand)
    top = ly.create_cell("TWO")
    top.insert(kdb.CellInstArray(nand.cell_index(), kdb.Trans()))
    out_name = {"A": "IN_A", "B": "IN_B", "VDD": "VDD", "VSS": "VSS"}
    for li in ly.layer_indexes():
        for sh in nand.shapes(li).each(kdb.Shapes.STexts):
            if sh.text_string in out_name:
                t = sh.text.dup()
                t.string = out_name[sh.text_string]
                top.shapes(li).insert(t)
    d = build_dir / "lvs_schematic" / f"two_{tag}"
    d.mkdir(parents=True, exist_ok=True)
    gds = d / "TWO.gds"
    ly.write(str(gds))
    cdl = d / "TWO.cdl"
    cdl.write_text(schematic_text + "\n.SUBCKT TWO IN_A IN_B VDD VSS\nX1 IN_A IN_B nc VDD VSS "
                   "lu_nand2_x1\n.ENDS TWO\n")
    return gds, cdl


@pytest.mark.parametrize("swapped", [False, True])
def test_block_cell_pins_by_name(build_dir, swapped):
    """run_lvs (the block's LVS): a cell's pin that nothing outside connects stays unpaired and
    passes; the same cell with A and B exchanged in its schematic fails by name."""
    from lugate.flows.lvs import run_lvs
    text = schematic("lu_nand2", "lu_nand2_x1", {})
    gds, cdl = _nand_in_a_block(build_dir, str(swapped), exchange(text, "A", "B") if swapped else text)
    r = run_lvs(gds, cdl, build_dir / "lvs_schematic" / f"two_{swapped}" / "lvs", topcell="TWO",
                ports=["IN_A", "IN_B", "VDD", "VSS"])
    assert r.circuits.get("lu_nand2_x1") == "Match", r.circuits
    if swapped:
        assert not r.match and "lu_nand2_x1: layout A <-> schematic B" in r.failed, r.failed
    else:
        assert r.match, r.failed
        # held strictly (as a lone cell's pins are), the unconnected Y is reported unpaired
        from lugate.flows.lvs import pin_name_errors, read_lvsdb
        assert pin_name_errors(read_lvsdb(r.lvsdb)[1]) == ["lu_nand2_x1: layout ? <-> schematic Y"]
