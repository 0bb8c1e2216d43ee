"""Laid-out sequential cells on the characterisation harness (issue 4).

* :func:`lugate_seq_cell` builds a lugate sequential cell from its PCell (``lugate.build.write_cell``,
  as ``make`` does), extracts it with kpex 2.5D CC (kpex's LVS verdict checked by
  ``lugate.flows.extract``) and describes it as a :class:`~lugate.char.cells.CellSpec`.
* :func:`kit_seq_cell` does the same for the kit's sg13g2_dfrbp_1 / sg13g2_dlhq_1.
* :func:`functional` simulates a random data pattern on an extracted cell and compares Q with the
  reference model of the sequential designs (``lugate.cells.seq_sizing.make_stim``, the model the
  sizing used: flip-flop Q takes D at the rising CLK; latch transparent while GATE=1 / GATE_N=0;
  Q=0 while RESET_B=0).
* :func:`area` reads the cell's prBoundary (189/4) from its GDS: width / 0.48 µm = sites.
* :func:`prelayout_cell` describes a design of ``seq_designs`` from its schematic netlist (pre-layout
  comparisons of designs not yet laid out).
"""
from __future__ import annotations

import hashlib
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from lugate import parallel
from lugate.char import bench, cells
from lugate.flows import extract as _ex
from lugate.flows import ngspice

SITE_W = 0.48          # µm, sg13g2 core site width
PR_BOUNDARY = (189, 4)

# pin roles of the laid-out lugate sequential cells (RESET_B held inactive for the timing benches)
SEQ_ROLES = {
    "lu_dff_sg_x1": dict(inputs=("CLK", "D"), outputs=("Q",), kind="dff_pos", clock="CLK",
                         data="D", q="Q"),
    "lu_dff_tg_x1": dict(inputs=("CLK", "D"), outputs=("Q",), kind="dff_pos", clock="CLK",
                         data="D", q="Q"),
    "lu_dff_sgb_x1": dict(inputs=("CLK", "D"), outputs=("Q",), kind="dff_pos", clock="CLK",
                          data="D", q="Q"),
    "lu_dlat_sg_x1": dict(inputs=("GATE", "D"), outputs=("Q",), kind="latch_high", clock="GATE",
                          data="D", q="Q"),
    "lu_dlat_sg_x2": dict(inputs=("GATE", "D"), outputs=("Q",), kind="latch_high", clock="GATE",
                          data="D", q="Q"),
    "lu_dlatn_sg_x1": dict(inputs=("GATE_N", "D"), outputs=("Q",), kind="latch_low",
                           clock="GATE_N", data="D", q="Q"),
    "lu_dlatr_sg_x1": dict(inputs=("GATE", "D", "RESET_B"), outputs=("Q",), kind="latch_high",
                           clock="GATE", data="D", q="Q", held={"RESET_B": 1}),
    "lu_dlat_tg_x1": dict(inputs=("GATE", "D"), outputs=("Q",), kind="latch_high", clock="GATE",
                          data="D", q="Q"),
    # the self-gating flip-flop of cells/cg_designs.py (a flip-flop on the glitch bench too)
    "lu_dgff_x1": dict(inputs=("CLK", "D"), outputs=("Q",), kind="dff_pos", clock="CLK",
                       data="D", q="Q"),
}


def roles(name: str) -> dict:
    """Pin roles of a lugate sequential cell: SEQ_ROLES, else read from its seq_designs design
    (ports, kind, and the Liberty function: clocked_on / enable is the clock, next_state /
    data_in the data, an active-low clear or preset "!X" is held at 1), so that a design added
    to seq_designs can be built and benched without a row here."""
    if name in SEQ_ROLES:
        return SEQ_ROLES[name]
    from lugate.cells import seq_designs as sd
    d = sd.design(name)
    f = d.function
    held = {}
    for k in ("clear", "preset"):
        if k in f:
            x = f[k]
            held[x.lstrip("!")] = 1 if x.startswith("!") else 0
    return dict(inputs=tuple(p for p, io in d.ports.items() if io == "input"),
                outputs=tuple(p for p, io in d.ports.items() if io == "output"),
                kind=d.kind, clock=(f.get("clocked_on") or f["enable"]).lstrip("!"),
                data=f.get("next_state") or f["data_in"], q="Q", **({"held": held} if held else {}))


LAID_OUT = ("lu_dff_sg_x1", "lu_dlat_sg_x1", "lu_dlat_sg_x2", "lu_dlatn_sg_x1", "lu_dlatr_sg_x1",
            "lu_dlat_tg_x1", "lu_dff_tg_x1", "lu_dff_sgb_x1")
KIT_SEQ = ("sg13g2_dfrbp_1", "sg13g2_dlhq_1")


def kit_corner(proc: str, temp: float) -> cells.Corner:
    """Supply as the kit Liberty corners use it: 1.08 V at ss, 1.32 V at ff, 1.2 V at tt."""
    return cells.corner(proc, temp, {"tt": 1.2, "ss": 1.08, "ff": 1.32}[proc])


@dataclass(frozen=True)
class Built:
    spec: cells.CellSpec
    gds: Path | None
    cdl: Path | None


def build_one(out: str, name: str) -> tuple[str, str]:
    """Write one lugate sequential cell (GDS + reference CDL); process-pool friendly."""
    from lugate.build import write_cell
    g, c = write_cell(Path(out), "seq", name, {})
    return str(g), str(c)


def lugate_seq_cell(name: str, gds: Path, cdl: Path, build: Path = _ex.BUILD) -> Built:
    r = _ex.extract(gds, name, cdl, engine="cc", build=build)
    if r.lvs != "match":
        raise _ex.ExtractionError(f"{name}: LVS verdict {r.lvs}")
    return Built(cells.CellSpec(name=name, netlist=r.netlist, subckt=r.subckt, pins=r.pins,
                                **roles(name)), Path(gds), Path(cdl))


def kit_seq_cell(name: str, build: Path = _ex.BUILD) -> Built:
    r = _ex.extract_kit_cell(name, engine="cc", build=build)
    if r.lvs != "match":
        raise _ex.ExtractionError(f"{name}: LVS verdict {r.lvs}")
    gds, cdl = _ex.kit_inputs(name, build)
    return Built(cells.CellSpec(name=name, netlist=r.netlist, subckt=r.subckt, pins=r.pins,
                                **cells.KIT_ROLES[name]), gds, cdl)


def design_spec(d, roles_of: str, build: Path = _ex.BUILD) -> cells.CellSpec:
    """CellSpec of a Design's schematic netlist (no parasitics), with the pin roles of the cell
    ``roles_of``; written under build/seq_prelayout/, named by its content (candidates of one
    design with other sizes or gate orders never share a file)."""
    from lugate.cells import seq_designs as sd
    text = sd.spice_netlist(d)
    key = hashlib.sha256(text.encode()).hexdigest()[:12]
    p = parallel.update(build / "seq_prelayout" / f"{d.name}_{key}.sp", text)
    return cells.spec_from_netlist(d.name, p, **roles(roles_of))


def prelayout_cell(name: str, build: Path = _ex.BUILD) -> Built:
    """Schematic netlist of a seq_designs design (no parasitics) -- PRE-LAYOUT."""
    from lugate.cells import seq_designs as sd
    return Built(design_spec(sd.design(name), name, build), None, None)


def build_all(out: Path, build: Path, names=LAID_OUT, kit=KIT_SEQ, workers: int = 8) -> dict:
    """Build (process pool) and extract (threads) every cell, parallel.jobs(workers) at a time;
    {name: Built}."""
    from concurrent.futures import ProcessPoolExecutor
    import multiprocessing as mp
    out.mkdir(parents=True, exist_ok=True)
    workers = parallel.jobs(workers)
    with ProcessPoolExecutor(max_workers=min(workers, len(names) or 1),
                             mp_context=mp.get_context("spawn")) as px:
        files = dict(zip(names, px.map(build_one, [str(out)] * len(names), names)))
    with ThreadPoolExecutor(max_workers=workers) as tx:
        fl = {n: tx.submit(lugate_seq_cell, n, Path(g), Path(c), build) for n, (g, c) in files.items()}
        fk = {n: tx.submit(kit_seq_cell, n, build) for n in kit}
        return {n: f.result() for n, f in {**fl, **fk}.items()}


def area(gds: Path, cell: str) -> dict:
    """prBoundary of `cell`: width, height (µm), area (µm²), sites = width / 0.48."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    li = ly.find_layer(*PR_BOUNDARY)
    if li is None:
        raise ValueError(f"{gds}: no prBoundary {PR_BOUNDARY}")
    r = c.dbbox_per_layer(li)
    if r.empty():
        raise ValueError(f"{gds}/{cell}: empty prBoundary")
    w, h = r.width(), r.height()
    return {"w": w, "h": h, "um2": w * h, "sites": w / SITE_W}


# ---------------------------------------------------------------- functional pattern
def _bench_cell(spec: cells.CellSpec, test_reset: bool):
    from lugate.cells import seq_sizing as ss
    rst = "RESET_B" if "RESET_B" in spec.inputs else None
    return ss.BenchCell(spec.name, spec.kind, list(spec.pins), "", [], spec.clock, rst,
                        bool(test_reset and rst))


@dataclass
class FuncResult:
    cell: str
    corner: str
    checks: int
    failures: list          # [(t, expected, V(Q))]
    reset_tested: bool

    @property
    def ok(self) -> bool:
        return self.checks > 0 and not self.failures


def functional_deck(spec: cells.CellSpec, corner: cells.Corner, ncyc=20, period=2e-9,
                    slew=60e-12, seed=4, load=10e-15, test_reset=False, ck_slew=None):
    """(deck text, stim, vdd).  slew = 0-100 % ramp of D (and RESET_B); ck_slew of the clock.
    test_reset: pulse RESET_B low in cycles 3, 9, 15 (else it is held high)."""
    from lugate.cells import seq_sizing as ss
    bc = _bench_cell(spec, test_reset)
    stim = ss.make_stim(bc, ncyc, period, slew, seed)
    waves, slews = dict(stim.waves), {}
    if ck_slew is not None and spec.clock in waves:
        s = ck_slew
        waves[spec.clock] = [(t + slew / 2 - s / 2, v) if i else (t, v)
                             for i, (t, v) in enumerate(waves[spec.clock])]
        slews[spec.clock] = s
    deck = waves_deck(spec, corner, waves, spec.q, [t for t, _ in stim.checks], stim.tstop,
                      slew=slew, load=load, slews=slews)
    return deck, stim, corner.vdd


def waves_deck(spec: cells.CellSpec, corner: cells.Corner, waves: dict, probe: str, checks,
               tstop: float, slew=60e-12, load=10e-15, slews=None, title="functional") -> str:
    """A transient deck: each input of ``spec`` follows its wave ([(0, level), (ramp start,
    level), ...], ramps of ``slew`` or ``slews[pin]`` 0-100 %) or is held at ``spec.held``;
    ``load`` on ``probe``, whose voltage at each check time k is reported as ``c<k>``."""
    from lugate.cells import seq_sizing as ss
    vdd = corner.vdd
    node = lambda p: "0" if p == spec.vss else ("vdd" if p == spec.vdd else p.lower())
    lines = [f"* {title} {spec.name} {corner.name}", f".lib cornerMOSlv.lib {corner.lib}",
             f".include {bench.sim_netlist(spec)}", f".temp {corner.temp}",
             f".option {bench.OPTIONS}", f"VDD vdd 0 DC {vdd:.6g}"]
    for p in spec.inputs:
        if p in waves:
            lines.append(f"V{p} {p.lower()} 0 {ss._pwl(waves[p], vdd, (slews or {}).get(p, slew))}")
        else:
            lines.append(f"V{p} {p.lower()} 0 DC {vdd * spec.held[p]:.6g}")
    lines.append(f"CLQ {probe.lower()} 0 {load:.4e}")
    lines.append("X0 " + " ".join(node(p) for p in spec.pins) + f" {spec.subckt}")
    meas, res = [], []
    for k, t in enumerate(checks):
        meas.append(f"meas tran c{k} find v({probe.lower()}) at={t:.6e}")
        res.append(f'echo "@@RES c{k} $&c{k}"')
    lines += [".control", "set noaskquit",
              f"tran {bench.SEQ_STEP:.3e} {tstop:.6e}", *meas, *res, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def judge(stim, r: dict, vdd: float) -> tuple[int, list]:
    """(number of checks, failures).  A check passes when V(Q) is within 10 % of VDD of the
    model's value.  Checks before Q is defined by the model (None) are not counted."""
    n, bad = 0, []
    for k, (t, e) in enumerate(stim.checks):
        if e is None:
            continue
        n += 1
        v = r.get(f"c{k}", math.nan)
        if not abs(v - vdd * e) < 0.1 * vdd:
            bad.append((t, e, v))
    return n, bad


def functional(spec, corner, tag="func", **kw) -> tuple[FuncResult, dict, object]:
    dk, stim, vdd = functional_deck(spec, corner, **kw)
    r = ngspice.run_deck(dk, bench.WORK / spec.name / corner.tag / f"{tag}_{bench.os.getpid()}_"
                         f"{next(bench._ids)}.sp")
    n, bad = judge(stim, r, vdd)
    return FuncResult(spec.name, corner.name, n, bad, any(
        v == 0 for p, w in stim.waves.items() if p == "RESET_B" for _, v in w)), r, stim
