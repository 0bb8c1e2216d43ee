"""Thin wrapper around the kit LVS runner (``libs.tech/klayout/tech/lvs/run_lvs.py``).

The runner exits 0 even when the netlists do not match, so the verdict is
always read from the ``.lvsdb`` cross-reference: a run matches only if every
circuit pair has status ``Match``.

The kit deck pairs pins by connectivity and leaves their names to the setup: a
schematic whose D and CLK are exchanged on every device still "matches" a
flip-flop. So a cell matches here only if, in addition, every pin pair of its
circuit pairs joins a layout pin and a schematic pin of the same name
(:func:`pin_name_errors`; an unnamed pin fails, and so does an unpaired one,
except in the cells below a routed block's top: see there), and its
schematic's .SUBCKT line lists the ports in the library's order (the order
every view writes, ``views.cdl.pin_order``; :func:`port_order_error`): a
.SUBCKT line with two ports exchanged describes a cell that a netlist
instantiating it by position would wire wrongly.

:func:`run_lvs_batch` checks many cells in one kit run (~4 s fixed cost per
run): the cells are packed into one top cell (:func:`lugate.flows.drc.pack`),
a top CDL instantiates each cell's subcircuit on nets of its own, and each
cell's verdict is read from its own circuit pair in the cross-reference.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Union

import klayout.db as kdb

from .. import kit
from .drc import kit_python, kit_root, pack, run_kit

PathOrCell = Union[Path, str, kdb.Cell]


def run_lvs_script(name: str = kit.NAME) -> Path:
    return kit_root(name) / "libs.tech/klayout/tech/lvs/run_lvs.py"


@dataclass
class LvsResult:
    match: bool
    circuits: dict[str, str]  # circuit name -> xref status ("Match", "Mismatch", ...)
    lvsdb: Path
    log: Path
    seconds: float
    # The circuits that were not matched, then any pin-name or port-order error.
    failed: list[str] = field(default_factory=list)


_STATUS = {
    kdb.NetlistCrossReference.Match: "Match",
    kdb.NetlistCrossReference.MatchWithWarning: "MatchWithWarning",
    kdb.NetlistCrossReference.Mismatch: "Mismatch",
    kdb.NetlistCrossReference.NoMatch: "NoMatch",
    kdb.NetlistCrossReference.Skipped: "Skipped",
    kdb.NetlistCrossReference.None_: "None",
}


def _status_name(st) -> str:
    for k, v in _STATUS.items():
        if st == k:
            return v
    return str(st)


def _pair_name(a, b) -> str:
    """Layout name first (the SPICE reader upper-cases schematic names)."""
    if a is not None and b is not None and a.name.upper() != b.name.upper():
        return f"{a.name}/{b.name}"
    return (a or b).name


def read_lvsdb(lvsdb: Path) -> tuple[dict[str, str], kdb.LayoutVsSchematic]:
    """Circuit name -> xref status string for every circuit pair."""
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    if xref is None:
        raise RuntimeError(f"{lvsdb} holds no cross-reference (comparison not run)")
    circuits: dict[str, str] = {}
    for pair in xref.each_circuit_pair():
        circuits[_pair_name(pair.first(), pair.second())] = _status_name(pair.status())
    return circuits, lvs


def _pin_name(pin) -> str | None:
    if pin is None:
        return None
    return pin.name() or None          # extracted pins without a label have no name


def pin_name_errors(lvs: kdb.LayoutVsSchematic, strict: set[str] | None = None,
                    lenient: bool = False) -> list[str]:
    """The pin pairs of the cross-reference that do not join a layout pin and a schematic pin of
    one name: ``"<circuit>: layout D <-> schematic CLK"`` ("?": no name, or no partner).

    ``strict``: the circuits (layout or schematic name, upper case; None = all) whose every pin
    must be paired with a pin of its own name. With ``lenient``, the other circuits are checked
    too, but a pin without a partner passes there: in a routed block, hierarchical extraction
    gives a cell no pin for a net that nothing outside connects (a tap cell's unused output),
    and the kit's compare has accepted that."""
    xref = lvs.xref()
    out = []
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        names = {c.name.upper() for c in (a, b) if c is not None}
        must = strict is None or bool(names & strict)
        if not must and not lenient:
            continue
        for pp in xref.each_pin_pair(cp):
            pa, pb = pp.first(), pp.second()
            if not must and (pa is None or pb is None):
                continue
            la, sb = _pin_name(pa), _pin_name(pb)
            if la is None or sb is None or la.upper() != sb.upper():
                out.append(f"{(a or b).name}: layout {la or '?'} <-> schematic {sb or '?'}")
    return out


def port_order_error(name: str, cdl_pins: list[str], expected: list[str]) -> str | None:
    """The schematic's .SUBCKT port list against the library's port order, or None if equal."""
    if [p.upper() for p in cdl_pins] == [p.upper() for p in expected]:
        return None
    return f"{name}: .SUBCKT ports {' '.join(cdl_pins)} != the library's order {' '.join(expected)}"


def library_ports(name: str) -> list[str] | None:
    """The library's port order of fixed cell ``name`` (views.cdl.pin_order of its spec's ports),
    or None when ``name`` is not a fixed cell of the library."""
    from ..views.catalog import all_cells, info
    from ..views.cdl import pin_order
    for family, cell, params in all_cells():
        if cell == name:
            return pin_order(info(family, cell, params).ports)
    return None


def _expected_ports(name: str, given: dict | None) -> list[str]:
    if given and name in given:
        return list(given[name])
    lib = library_ports(name)
    if lib is None:
        raise ValueError(f"ports: {name!r} is not a fixed cell of the library, so its .SUBCKT "
                         f"port order must be given (ports={{{name!r}: [...]}}, the order of "
                         f"views.cdl.pin_order)")
    return lib


def _invoke(gds: Path, cdl: Path, run_dir: Path, topcell: str | None,
            kit_name: str = kit.NAME) -> tuple[Path, Path, float]:
    script = run_lvs_script(kit_name)  # KitError before anything is written
    gds = Path(gds).resolve()
    cdl = Path(cdl).resolve()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lvsdb"):
        old.unlink()
    cmd = [
        kit_python(), str(script),
        f"--layout={gds}", f"--netlist={cdl}", f"--run_dir={run_dir}", "--run_mode=deep",
    ]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    proc, seconds = run_kit(cmd, run_dir, "run_lvs")
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if not dbs:
        tail = "\n".join((proc.stdout + proc.stderr).splitlines()[-30:])
        raise RuntimeError(
            f"kit LVS produced no .lvsdb (exit {proc.returncode}) for {gds}; log in {run_dir}:\n{tail}"
        )
    log = run_dir / f"{gds.stem}.log"
    if not log.exists():
        log = run_dir / "run_lvs.stdout"
    return dbs[0], log, seconds


def run_lvs(gds: Path, cdl: Path, run_dir: Path, topcell: str | None = None,
            kit_name: str = kit.NAME, ports: list[str] | None = None,
            check_port_order: bool = True) -> LvsResult:
    """Kit LVS (``--run_mode=deep``); match only if every circuit pair matches, every pin pair
    joins equal names (:func:`pin_name_errors`: every pin of the top cell paired, in the cells
    below a pin may stay unpaired), and the top .SUBCKT lists its ports in the
    order ``ports`` (default: the library's order of the top cell, which must then be a fixed
    cell). ``check_port_order=False`` is for a netlist whose top port order has nothing to be
    held to (a routed block's, written from its own database by OpenROAD write_cdl)."""
    run_lvs_script(kit_name)  # KitError before any input is read or anything written
    if check_port_order:
        name = topcell or Path(gds).stem
        text = _cdl_text(Path(cdl))
        subs = parse_subckts(text)
        expected = _expected_ports(name, {name: ports} if ports else None)
    lvsdb, log, seconds = _invoke(gds, cdl, run_dir, topcell, kit_name)
    circuits, lvs = read_lvsdb(lvsdb)
    failed = [c for c, s in circuits.items() if s != "Match"]
    nl = lvs.netlist()
    tops = {c.name.upper() for c in list(nl.each_circuit_top_down())[:nl.top_circuit_count()]}
    failed += pin_name_errors(lvs, tops, lenient=True)
    if check_port_order:
        top = next((k for k in subs if k.upper() == name.upper()), None)
        err = (f"{name}: no .SUBCKT {name} in {cdl}" if top is None
               else port_order_error(name, subs[top][0], expected))
        failed += [err] if err else []
    return LvsResult(bool(circuits) and not failed, circuits, lvsdb, log, seconds, failed)


# ---------------------------------------------------------------- batching

_SUBCKT_RE = re.compile(r"^\s*\.subckt\s+(\S+)(.*)$", re.IGNORECASE)
_ENDS_RE = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


def _join_continuations(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def parse_subckts(text: str) -> dict[str, tuple[list[str], str]]:
    """Subcircuit name -> (pin names, full text from .SUBCKT to .ENDS)."""
    out: dict[str, tuple[list[str], str]] = {}
    cur: str | None = None
    pins: list[str] = []
    body: list[str] = []
    for line in _join_continuations(text):
        m = _SUBCKT_RE.match(line)
        if m and cur is None:
            cur = m.group(1)
            pins = [p for p in m.group(2).split() if "=" not in p]
            body = [line]
            continue
        if cur is not None:
            body.append(line)
            if _ENDS_RE.match(line):
                out[cur] = (pins, "\n".join(body) + "\n")
                cur = None
    return out


def _cdl_text(src: str | Path) -> str:
    if isinstance(src, Path):
        return src.read_text()
    if ".subckt" in src.lower():
        return src
    return Path(src).read_text()


def _copy_cell(target: kdb.Layout, name: str, src: PathOrCell) -> kdb.Cell:
    """Copy the cell (with its hierarchy) into ``target`` under ``name``."""
    if isinstance(src, kdb.Cell):
        src_cell = src
    else:
        ly = kdb.Layout()
        ly.read(str(src))
        src_cell = ly.cell(name)
        if src_cell is None:
            tops = ly.top_cells()
            if len(tops) != 1:
                raise ValueError(f"{src}: no cell {name!r} and {len(tops)} top cells")
            src_cell = tops[0]
    if abs(src_cell.layout().dbu - target.dbu) > 1e-12:
        raise ValueError(f"{name}: dbu {src_cell.layout().dbu} != {target.dbu}")
    new = target.create_cell(name)
    new.copy_tree(src_cell)
    return new


def _label_pins(layout: kdb.Layout, top: kdb.Cell, inst: kdb.Instance, name: str, pins: list[str]) -> None:
    """Expose the instance's pins to the top level.

    Hierarchical extraction makes a subcircuit pin only for a net that is
    connected from outside the cell; unrouted instances would otherwise show
    just the substrate pin. For each label of the cell (its own shapes) whose
    text is a .SUBCKT pin, a copy with text ``<cell>__<pin>`` is placed at the
    same spot in the top cell on the same label layer. A label adds no
    geometry: it can only name the net already under it.
    """
    cell = inst.cell
    pinset = {p.upper() for p in pins}
    for li in layout.layer_indexes():
        for sh in cell.shapes(li).each(kdb.Shapes.STexts):
            txt = sh.text_string
            if txt.upper() not in pinset:
                continue
            t = sh.text.transformed(inst.trans)
            t.string = f"{name}__{txt}"
            top.shapes(li).insert(t)


def run_lvs_batch(
    cells: dict[str, tuple[PathOrCell, str | Path]], run_dir: Path, top_name: str = "LVS_BATCH",
    ports: dict[str, list[str]] | None = None,
) -> dict[str, LvsResult]:
    """Check several cells in ONE kit LVS run.

    ``cells`` maps a cell name (= layout cell name = .SUBCKT name) to
    ``(layout, cdl)``: layout is a GDS path (cell ``name`` in it, or its only
    top cell) or a ``klayout.db.Cell``; cdl is CDL text or a path to a CDL file
    holding that .SUBCKT (and any subcircuits it calls). Each layout is placed
    once in a top cell (latch-up-safe gaps, so instances do not touch), and a
    top CDL instantiates each subcircuit on nets of its own
    (``<cell>__<pin>``), matching the layout where every instance's pins are
    separate nets.

    Returns one :class:`LvsResult` per cell: ``match`` is True only if the
    cell's own circuit pair and those of every subcircuit it calls are
    ``Match``, every pin pair of those joins equal names, and the cell's
    .SUBCKT lists its ports in the order ``ports[name]`` (default: the
    library's order; a cell the library does not have needs it given, else
    ValueError before anything runs). ``circuits`` holds the statuses only,
    ``failed`` the failures; ``lvsdb``/``log``/``seconds`` are those of the
    shared run. Raises RuntimeError if no report.

    Pins: unrouted instances expose only nets connected from outside, so each
    cell's pin labels are repeated at the top as ``<cell>__<pin>`` (see
    :func:`_label_pins`); a pin the layout does not label stays missing and
    the cell mismatches, as it should.

    Not a verdict: the top circuit's own pair. Every instance's substrate
    ties land on the one global substrate net, so the layout top joins the
    VSS of all instances while the top CDL keeps them apart; the top pair is
    therefore NoMatch and the runner logs "Netlists don't match" even when
    every cell matches. Cells without devices (fillers) are dropped by the
    kit's simplification on both sides and come back as status "Absent",
    match False: they cannot be verified this way.
    """
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    if top_name in cells:
        raise ValueError(f"top name {top_name!r} clashes with a cell")
    layout = kdb.Layout()
    layout.dbu = 0.001
    placed: dict[str, kdb.Cell] = {}
    subckts: dict[str, str] = {}
    pins_of: dict[str, list[str]] = {}
    expected = {name: _expected_ports(name, ports) for name in cells}
    for name, (src, cdl) in cells.items():
        placed[name] = _copy_cell(layout, name, src)
        parsed = parse_subckts(_cdl_text(cdl))
        if name not in parsed:
            raise ValueError(f"CDL for {name!r} has no .SUBCKT {name}")
        pins_of[name] = parsed[name][0]
        for sub, (_, text) in parsed.items():
            if sub in subckts and subckts[sub] != text and sub in cells and sub != name:
                raise ValueError(f"conflicting .SUBCKT {sub} definitions")
            subckts.setdefault(sub, text)
            if sub == name:
                subckts[sub] = text  # a cell's own CDL wins over a copy elsewhere
    top, _regions = pack(layout, placed, top_name)
    for inst in top.each_inst():
        name = inst.cell.name
        _label_pins(layout, top, inst, name, pins_of[name])
    gds = run_dir / f"{top_name}.gds"
    opt = kdb.SaveLayoutOptions()
    opt.write_context_info = False
    opt.select_cell(top.cell_index())
    layout.write(str(gds), opt)

    lines = [f"* lugate LVS batch: {len(cells)} cells\n"]
    lines += [subckts[s] for s in subckts]
    lines.append(f".SUBCKT {top_name}")
    for i, name in enumerate(cells):
        nets = " ".join(f"{name}__{p}" for p in pins_of[name])
        lines.append(f"X{i} {nets} {name}")
    lines.append(".ENDS\n")
    cdl = run_dir / f"{top_name}.cdl"
    cdl.write_text("\n".join(lines))

    lvsdb, log, seconds = _invoke(gds, cdl, run_dir, top_name)
    all_status, lvs = read_lvsdb(lvsdb)

    # hierarchy below each cell, from the schematic netlist (fall back to layout)
    def below(netlist: kdb.Netlist | None, name: str) -> set[str]:
        seen: set[str] = set()
        if netlist is None:
            return seen
        todo = [netlist.circuit_by_name(name)]
        while todo:
            c = todo.pop()
            if c is None or c.name in seen:
                continue
            seen.add(c.name)
            for sc in c.each_subcircuit():
                todo.append(sc.circuit_ref())
        return seen

    results: dict[str, LvsResult] = {}
    for name in cells:
        names = {n.upper() for n in below(lvs.reference, name) | below(lvs.netlist(), name)}
        names.add(name.upper())
        # a key is "layout" or "layout/schematic" when the names differ
        mine = {k: s for k, s in all_status.items() if {p.upper() for p in k.split("/")} & names}
        if not any(k.split("/")[0].upper() == name.upper() for k in mine):
            mine[name] = "Absent"  # no pair for the cell itself (flattened, renamed...)
        failed = [k for k, s in mine.items() if s != "Match"]
        failed += pin_name_errors(lvs, names)
        err = port_order_error(name, pins_of[name], expected[name])
        failed += [err] if err else []
        results[name] = LvsResult(not failed, mine, lvsdb, log, seconds, failed)
    return results
