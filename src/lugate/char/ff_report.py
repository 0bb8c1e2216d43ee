"""Flip-flops and latches over temperature against the kit (issue 14): where the all-static
design holds up.

    python -m lugate.char.ff_report --report reports/flipflops.md [--no-energy] [--resume]
    make char-flipflops                       # the same (FF_ARGS=... adds options)

Rows: every design of ``lugate.cells.seq_designs.NAMES`` (flip-flops: kind dff_*, latches: kind
latch_*; a design added there appears here) and the kit references sg13g2_dfrbp_1 (flip-flops)
and sg13g2_dlhq_1 (latches).  Every cell is extracted with kpex 2.5D CC, LVS checked
(``seq_cells.build_all``, as ``lugate.char.seq_report`` does).  Columns: tt models, 1.20 V, at
-40, 0, 27, 85, 125 °C (``seq_cells.kit_corner``).

One function per figure (``FIGURES``), each ``f(spec, corner) -> dict`` of plain numbers in SI
units (s, W, J, V; fractions of VDD):

* glitch   -- ``lugate.char.glitch``'s own bench at the clock slews of the Liberty (fastest index
  .. max_transition) and the lightest load only; the worst excursion of Q over the slews, the
  slew and window where it occurred.
* clkslew  -- slowest clock edge still captured (``seq_clkslew.slowest``, 2 rounds); flip-flops.
* ckq      -- clock->Q at 23.4 fF, 0.0966 ns clock and data slews (``bench.clk_to_q``; latches:
  the opening GATE edge with D set while closed).
* setup, hold -- ``bench.constraint`` (10 % push-out, 1 ps), rise and fall data edges.
* leakage  -- ``bench.leakage``, mean and max over the forced states.
* vmin     -- ``bench.vmin``.
* energy   -- ``lugate.char.activity.energy(spec, corner, activity)`` at 10 % data activity,
  called through :func:`energy_bench` (this module writes no energy bench of its own).

Each (cell, corner, figure) result is kept as soon as it is complete under
``build/ff_report/done/``, keyed by the cell's extracted netlist (``CellSpec.key``) and the
figure's settings, not by bench code; ``--resume`` reuses them.  The summary section is written
from the numbers by :func:`summary`.
"""
from __future__ import annotations

import argparse
import hashlib
import math
import pickle
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from lugate import parallel
from lugate.cells import seq_designs as sd
from lugate.char import bench, cells, glitch, seq_cells as sc, seq_clkslew
from lugate.flows import extract as _ex

NS, PS, PF, FF = 1e-9, 1e-12, 1e-12, 1e-15
TEMPS = (-40, 0, 27, 85, 125)
CK_SLEW = 0.0966 * NS          # kit Liberty index value
D_SLEW = 0.0966 * NS
LOAD = 0.0234 * PF
ACTIVITY = 0.10                # data activity of the energy figure
SLEW_ROUNDS = 2                # bisection rounds of seq_clkslew.slowest
CACHE = _ex.BUILD / "ff_report"
# gates of the all-static (NOR/AOI/OAI) family; a design made of these only is "static"
STATIC_GATES = frozenset({"inv", "nand2", "nor2", "aoi21", "oai21"})
KIT_REF = {"dff": "sg13g2_dfrbp_1", "latch": "sg13g2_dlhq_1"}


# ---------------------------------------------------------------- the cells
def family(kind: str) -> str:
    return "dff" if kind.startswith("dff") else "latch"


def lugate_names(kinds=("dff", "latch")) -> list[str]:
    """seq_designs.NAMES whose kind is one of ``kinds`` (flip-flops first, then latches)."""
    return [n for k in kinds for n in sd.NAMES if family(sd.design(n).kind) == k]


def is_static(name: str) -> bool:
    """Built from static logic gates only (no transmission gate, no clocked inverter)."""
    return name in sd.NAMES and all(g[0] in STATIC_GATES for g in sd.design(name).gates)


def note(name: str) -> str:
    if name == sd.MAPPED_FF:
        return "mapped"
    if name in sd.DONT_USE:
        return "dont_use"
    if name in KIT_REF.values():
        return "kit"
    return ""


# ---------------------------------------------------------------- energy (another branch)
class EnergyUnavailable(RuntimeError):
    pass


def energy_bench():
    """``lugate.char.activity.energy`` (written on another branch); a clear error until it
    is on this one."""
    import importlib
    try:
        activity = importlib.import_module("lugate.char.activity")
    except ModuleNotFoundError as e:
        if e.name != "lugate.char.activity":
            raise                      # activity exists but an import inside it failed
        raise EnergyUnavailable(
            "lugate.char.activity is not on this branch yet (energy per cycle at a data "
            "activity, issue 14): run with --no-energy until it is merged") from e
    f = getattr(activity, "energy", None)
    if not callable(f):
        raise EnergyUnavailable("lugate.char.activity has no energy(spec, corner, activity)")
    return f


# ---------------------------------------------------------------- one function per figure
def glitch_tag(corner: cells.Corner) -> str:
    """The glitch bench's corner tag of ``corner`` (same models, temperature and supply)."""
    for tag in glitch.CORNERS:
        if glitch.corner(tag) == corner:
            return tag
    raise ValueError(f"{corner.name}: no tag in glitch.CORNERS")


def fig_glitch(spec, corner) -> dict:
    lim = glitch.limits(spec.name, spec.q)
    light = glitch.Limits(lim.slews, (min(lim.loads),), lim.source)
    runs = glitch.run(spec, [glitch_tag(corner)], light)
    w = glitch.worst(runs)
    return {"worst": w.worst, "slew": w.slew, "load": w.load, "window": w.where, "ok": w.ok,
            "per_slew": [(r.slew, r.worst, r.where) for r in runs], "source": lim.source}


def fig_clkslew(spec, corner, rounds=SLEW_ROUNDS) -> dict:
    return dict(seq_clkslew.slowest(spec, corner, rounds))


def fig_ckq(spec, corner) -> dict:
    t = bench.clk_to_q(spec, corner, [CK_SLEW], [LOAD], D_SLEW)
    return {"rise": float(t["cell_rise"][0][0]), "fall": float(t["cell_fall"][0][0]),
            "rise_tr": float(t["rise_transition"][0][0]),
            "fall_tr": float(t["fall_transition"][0][0])}


def _constraint(which, spec, corner) -> dict:
    return {e: bench.constraint(spec, corner, which, e, D_SLEW, CK_SLEW)["value"]
            for e in ("rise", "fall")}


def fig_setup(spec, corner) -> dict:
    return _constraint("setup", spec, corner)


def fig_hold(spec, corner) -> dict:
    return _constraint("hold", spec, corner)


def fig_leakage(spec, corner) -> dict:
    p = [s["power"] for s in bench.leakage(spec, corner)]
    return {"mean": sum(p) / len(p), "max": max(p), "states": len(p)}


def fig_vmin(spec, corner) -> dict:
    return dict(bench.vmin(spec, corner))


def fig_energy(spec, corner, activity=ACTIVITY) -> dict:
    return {k: float(v) for k, v in dict(energy_bench()(spec, corner, activity)).items()
            if isinstance(v, (int, float))}


@dataclass(frozen=True)
class Figure:
    key: str
    fn: object
    settings: str          # part of the cache key
    ff_only: bool = False


FIGURES = {f.key: f for f in (
    Figure("glitch", fig_glitch, f"lightest load, slews of {glitch.LIBERTY.name}, "
           f"N={glitch.N_SLEWS}"),
    Figure("ckq", fig_ckq, f"{CK_SLEW} {D_SLEW} {LOAD}"),
    Figure("leakage", fig_leakage, ""),
    Figure("setup", fig_setup, f"{CK_SLEW} {D_SLEW}"),
    Figure("hold", fig_hold, f"{CK_SLEW} {D_SLEW}"),
    Figure("vmin", fig_vmin, ""),
    Figure("energy", fig_energy, f"activity {ACTIVITY}"),
    Figure("clkslew", fig_clkslew, f"rounds {SLEW_ROUNDS} grid {seq_clkslew.GRID}", ff_only=True),
)}


# ---------------------------------------------------------------- running
@dataclass
class Results:
    cells: list                  # row order
    kinds: dict                  # name -> kind
    temps: list
    figures: list
    slew_temps: list
    values: dict = field(default_factory=dict)   # (cell, temp, figure) -> dict
    reused: int = 0
    run: int = 0

    def get(self, cell, temp, fig):
        v = self.values.get((cell, temp, fig))
        return v if isinstance(v, dict) and "error" not in v else None

    def errors(self):
        return {k: v["error"] for k, v in self.values.items()
                if isinstance(v, dict) and "error" in v}


def kept(cache: Path, spec, corner, fig: Figure) -> Path:
    h = hashlib.sha1(f"{spec.key()} {fig.settings}".encode()).hexdigest()[:12]
    return cache / "done" / f"{spec.name}_{corner.tag}_{fig.key}_{h}.pkl"


def _one(spec, corner, fig: Figure, cache: Path, resume: bool):
    """(result, reused) of one (cell, corner, figure); kept when it did not fail."""
    p = kept(cache, spec, corner, fig)
    if resume and p.exists():
        return pickle.loads(p.read_bytes()), True
    try:
        v = fig.fn(spec, corner)
    except EnergyUnavailable:
        raise
    except Exception as e:       # reported in the table, not dropped, not kept
        return {"error": f"{type(e).__name__}: {str(e)[:200]}"}, False
    parallel.write_atomic(p, pickle.dumps(v))
    return v, False


def build(names, lib: Path, build_dir: Path = _ex.BUILD) -> dict:
    """{name: CellSpec} of the lugate ``names`` and their kit references, extracted."""
    refs = sorted({KIT_REF[family(sd.design(n).kind)] for n in names})
    built = sc.build_all(Path(lib), build_dir, names=tuple(names), kit=tuple(refs))
    return {n: b.spec for n, b in built.items()}


def measure(specs: dict, temps=TEMPS, figures=tuple(FIGURES), slew_temps=None,
            cache: Path = CACHE, resume: bool = False) -> Results:
    """Every figure of every cell at tt 1.20 V and each temperature.  ``specs``: {name:
    CellSpec} (lugate cells in seq_designs order, kit references after their family);
    clkslew only at ``slew_temps`` (default: ``temps``)."""
    for f in figures:
        if f not in FIGURES:
            raise ValueError(f"figure {f!r}: not one of {', '.join(FIGURES)}")
    if "energy" in figures:
        energy_bench()           # fail now, not after hours of the other figures
    kinds = {n: s.kind for n, s in specs.items()}
    order = []
    for fam in ("dff", "latch"):
        order += [n for n in specs if n in sd.NAMES and family(kinds[n]) == fam]
        order += [n for n in specs if n == KIT_REF[fam]]
    order += [n for n in specs if n not in order]
    slew_temps = list(temps if slew_temps is None else slew_temps)
    res = Results(order, kinds, list(temps), list(figures), slew_temps)
    jobs = []
    for fk in figures:           # submission order: the short figures first, clkslew last
        fig = FIGURES[fk]
        for t in (slew_temps if fig.ff_only else temps):
            for n in order:
                if fig.ff_only and family(kinds[n]) != "dff":
                    continue
                jobs.append((n, t, fig))
    # these threads only wait (on nested futures and on the ngspice slots, parallel.jobs() of
    # them, which cap the ngspice processes)
    with ThreadPoolExecutor(max_workers=max(8, 4 * parallel.jobs())) as ex:
        futs = {(n, t, fig.key): ex.submit(_one, specs[n], sc.kit_corner("tt", t), fig, cache,
                                           resume) for n, t, fig in jobs}
        for k, fu in futs.items():
            v, reused = fu.result()
            res.values[k] = v
            res.reused += reused
            res.run += not reused
    return res


# ---------------------------------------------------------------- formatting
def _num(x, scale, fmt):
    return "n/a" if x is None or not math.isfinite(x) else fmt.format(x / scale)


def _ps(x):
    return _num(x, PS, "{:.1f}")


def _label(n):
    t = note(n)
    return f"{n} ({t})" if t else n


def _temp(t):
    return f"{t:g} °C"


def cell_text(res: Results, n, t, fk) -> str:
    """The table cell of one (cell, temperature, figure)."""
    if (n, t, fk) not in res.values:
        return "–"
    v = res.get(n, t, fk)
    if v is None:
        return "error"
    if fk == "glitch":
        mark = "" if v["ok"] else " ✗"
        return f"{v['worst'] * 100:.1f} %{mark} @ {v['slew'] / NS:.3g} ns, {v['window']}"
    if fk == "clkslew":
        if v["slew"] is None:
            return v.get("note", "fails")
        s = f"{v['slew'] / NS:.3g} ns"
        if "note" in v:
            s = "≥ " + s
        if v.get("fail"):
            s += f" (fails at {v['fail'] / NS:.3g})"
        if v.get("later_pass"):
            s += " (passes again at " + ", ".join(f"{x / NS:g}" for x in v["later_pass"]) + " ns)"
        return s
    if fk in ("ckq", "setup", "hold"):
        return f"{_ps(v['rise'])} / {_ps(v['fall'])}"
    if fk == "leakage":
        return f"{_num(v['mean'], PF, '{:.1f}')} ({_num(v['max'], PF, '{:.1f}')})"
    if fk == "vmin":
        return _num(v["vmin"], 1, "{:.3f}")
    if fk == "energy":
        return (f"{_num(v.get('vdd'), FF, '{:.2f}')} ({_num(v.get('clock'), FF, '{:.2f}')})")
    raise ValueError(fk)


HEADINGS = {
    "glitch": ("Glitch on Q", "largest excursion of Q from the rail it must hold, % of VDD "
               "(✗: ≥ {:.0f} %), over the clock slews at the lightest load; @ the slew and window "
               "where it occurred"),
    "clkslew": ("Slowest clock edge still captured (flip-flops)", "20-80 % clock slew, "
                "seq_clkslew.slowest ({} rounds)"),
    "ckq": ("Clock→Q at 23.4 fF", "rise / fall, ps; latches: GATE opening edge → Q"),
    "setup": ("Setup", "data rise / fall, ps"),
    "hold": ("Hold", "data rise / fall, ps"),
    "leakage": ("Leakage", "mean over the stored states (max), pW, VDD only"),
    "vmin": ("Vmin", "V, bench.vmin"),
    "energy": ("Energy per cycle at 10 % data activity", "from VDD (clock source), fJ/cycle"),
}


def table(res: Results, fk) -> list[str]:
    title, unit = HEADINGS[fk]
    unit = unit.format(glitch.GLITCH * 100 if fk == "glitch" else SLEW_ROUNDS)
    temps = res.slew_temps if FIGURES[fk].ff_only else res.temps
    rows = [n for n in res.cells if any((n, t, fk) in res.values for t in temps)]
    L = [f"### {title}", "", f"{unit}.", "",
         "| cell | " + " | ".join(_temp(t) for t in temps) + " |",
         "|---|" + "---|" * len(temps)]
    for n in rows:
        L.append(f"| {_label(n)} | " + " | ".join(cell_text(res, n, t, fk) for t in temps) + " |")
    bad = [(k, e) for k, e in res.errors().items() if k[2] == fk]
    for (n, t, _), e in bad:
        L.append(f"\n- {n} at {_temp(t)}: {e}")
    return L + [""]


def glitch_by_slew(res: Results) -> list[str]:
    """Worst excursion per clock slew over the temperatures (and the temperature)."""
    slews = sorted({s for (n, t, f), v in res.values.items() if f == "glitch"
                    and res.get(n, t, f) for s, _, _ in v["per_slew"]})
    if not slews:
        return []
    L = ["Per clock slew (worst over the temperatures, % of VDD, at the temperature):", "",
         "| cell | " + " | ".join(f"{s / NS:.3g} ns" for s in slews) + " |",
         "|---|" + "---|" * len(slews)]
    for n in res.cells:
        row = []
        for s in slews:
            xs = [(w, t) for t in res.temps if res.get(n, t, "glitch")
                  for s_, w, _ in res.get(n, t, "glitch")["per_slew"] if s_ == s]
            if not xs:
                row.append("–")
                continue
            w, t = max(xs)
            row.append(f"{w * 100:.1f}{' ✗' if w >= glitch.GLITCH else ''} ({_temp(t)})")
        if any(x != "–" for x in row):
            L.append(f"| {_label(n)} | " + " | ".join(row) + " |")
    return L + [""]


def _worst_ckq(v):
    return None if v is None else max(v["rise"], v["fall"])


def _list(xs):
    xs = list(xs)
    if not xs:
        return ""
    return xs[0] if len(xs) == 1 else ", ".join(xs[:-1]) + " and " + xs[-1]


def summary(res: Results, static=None) -> list[str]:
    """Two sentences written from the measured numbers: the glitch bench at every temperature,
    and clk->Q / leakage of the static cells against their kit reference at the coldest and
    hottest temperature.  ``static``: the cells called static (default: :func:`is_static`)."""
    static = [n for n in res.cells if (is_static(n) if static is None else n in static)]
    temps = res.temps
    out = []
    if "glitch" in res.figures:
        ok, bad, missing = [], [], []
        for n in res.cells:
            vs = [(t, res.get(n, t, "glitch")) for t in temps]
            if any(v is None for _, v in vs):
                missing.append(n)
                continue
            tw, w = max(vs, key=lambda x: x[1]["worst"])
            if all(v["ok"] for _, v in vs):
                ok.append(f"{n} (worst {w['worst'] * 100:.1f} % at {_temp(tw)})")
            else:
                fl = [(t, v) for t, v in vs if not v["ok"]]
                pc = [v["worst"] * 100 for _, v in fl]
                if len(fl) == len(vs) > 1:
                    where = f"{min(pc):.1f}–{max(pc):.1f} % at every temperature"
                else:
                    where = ", ".join(f"{x:.1f} % at {_temp(t)}" for x, (t, _) in zip(pc, fl))
                sl = sorted({v["slew"] for _, v in fl})
                over = {x for _, v in vs for x, w, _ in v["per_slew"] if w >= glitch.GLITCH}
                every = {x for _, v in vs for x, _, _ in v["per_slew"]}
                bad.append(f"{n} ({where}; above {glitch.GLITCH * 100:.0f} % at {len(over)} of "
                           f"{len(every)} clock slews, worst at "
                           f"{_list([f'{x / NS:.3g}' for x in sl])} ns)")
        span = _temp(temps[0]) if len(temps) == 1 else f"{_temp(temps[0])} to {_temp(temps[-1])}"
        s = (f"On the glitch bench (lightest load, every clock slew, tt 1.20 V, {span}) Q stays "
             f"within {glitch.GLITCH * 100:.0f} % of VDD at every temperature in "
             f"{_list(ok) if ok else 'no cell'}")
        s += f"; it does not in {_list(bad)}" if bad else ""
        s += f" (not measured: {_list(missing)})" if missing else ""
        out.append(s + ".")
    ends = sorted({temps[0], temps[-1]})

    def compare(n, ref, fk, value, unit, scale):
        xs = []
        for t in ends:
            a, b = res.get(n, t, fk), res.get(ref, t, fk)
            if a and b:
                a, b = value(a), value(b)
                xs.append(f"{a / b:.2f}× at {_temp(t)} ({a / scale:.1f} vs {b / scale:.1f} {unit})")
        return f"{'clk→Q' if fk == 'ckq' else fk} " + " and ".join(xs) if xs else None

    parts = []
    for n in static:
        ref = KIT_REF[family(res.kinds[n])]
        p = [x for x in (compare(n, ref, "ckq", _worst_ckq, "ps", PS),
                         compare(n, ref, "leakage", lambda v: v["mean"], "pW", PF)) if x]
        if p:
            parts.append(f"{n} vs {ref}: " + ", ".join(p))
    if parts:
        out.append("Against their kit reference (worst of rise/fall clk→Q at 23.4 fF, for "
                   "latches GATE→Q; mean leakage) the all-static cells measure " +
                   "; ".join(parts) + ".")
    elif "ckq" in res.figures or "leakage" in res.figures:
        out.append("No all-static cell has clk→Q or leakage figures beside its kit reference in "
                   "this run.")
    return out


def write(res: Results, path, cmd: str, seconds: float, no_energy: bool) -> str:
    L = ["# Flip-flops and latches over temperature against the kit", ""]
    if no_energy:
        L += ["**Made with `--no-energy`: the energy table is missing (lugate.char.activity is "
              "not merged yet); regenerate after the merge.**", ""]
    L += [f"Made by: `{cmd}` ({seconds:.0f} s on {parallel.jobs()} ngspice slots; "
          f"`make char-flipflops`; {res.reused} (cell, temperature, figure) results reused from "
          f"build/ff_report, {res.run} run).", "",
          "Cells: the designs of lugate.cells.seq_designs (flip-flops: kind dff_*; latches: "
          "latch_*), against sg13g2_dfrbp_1 (flip-flops, RESET_B held high) and sg13g2_dlhq_1 "
          "(latches); (mapped) = seq_designs.MAPPED_FF, (dont_use) = seq_designs.DONT_USE. "
          "Every cell built from its PCell or cut from the kit GDS and extracted with kpex 2.5D "
          "CC, kpex LVS matched. tt models (cornerMOSlv.lib mos_tt), VDD 1.20 V. Benches: "
          "glitch: lugate.char.glitch (its own decks: ideal clock ramps at the clock slews "
          "read from lib/lugate_typ_1p20V_27C.lib — the fastest slew index to max_transition "
          f"in {glitch.N_SLEWS} geometric steps, the library defaults for the kit cells, "
          "which are the same values — at the lightest load index only); slowest clock edge: "
          "lugate.char.seq_clkslew.slowest (two-stage shift register, grid then "
          f"{SLEW_ROUNDS} bisection rounds); clock→Q, setup, hold, leakage, Vmin: "
          f"lugate.char.bench (clock and data slews {CK_SLEW / NS:g} ns, clock→Q at "
          f"{LOAD / PF * 1000:g} fF, constraints by 10 % clock→Q push-out to 1 ps at "
          f"{bench.CONSTRAINT_LOAD / PF * 1000:g} fF; leakage from VDD per forced stored state; "
          f"Vmin: {bench.VMIN_PERIOD / NS:g} ns period pattern, 3 rounds of 8 supplies); energy: "
          f"lugate.char.activity.energy at {ACTIVITY * 100:g} % data activity.", ""]
    if res.slew_temps != res.temps:
        L += [f"The slowest clock edge was measured at {', '.join(_temp(t) for t in res.slew_temps)} "
              "only (its decks are long).", ""]
    L += ["## Where the all-static design holds up", "",
          "All-static cells (static logic gates only, no transmission gate or clocked inverter): "
          f"{_list([n for n in res.cells if is_static(n)]) or 'none in this run'}. "
          "Written from the tables below by lugate.char.ff_report.summary.", ""]
    L += [" ".join(summary(res)), "", "## Tables", ""]
    for fk in FIGURES:
        if fk in res.figures:
            L += table(res, fk)
            if fk == "glitch":
                L += glitch_by_slew(res)
    if no_energy:
        L += ["### Energy per cycle at 10 % data activity", "",
              "Not measured in this run (`--no-energy`).", ""]
    text = "\n".join(L) + "\n"
    if path:
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(text)
    return text


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--report", default="reports/flipflops.md")
    ap.add_argument("--no-energy", action="store_true",
                    help="leave out the energy figure (lugate.char.activity not merged yet)")
    ap.add_argument("--temps", default=",".join(str(t) for t in TEMPS), help="°C, comma-separated")
    ap.add_argument("--slew-temps", default=None,
                    help="°C at which the slowest clock edge is measured (default: --temps)")
    ap.add_argument("--figures", default=None, help=f"subset of {','.join(FIGURES)}")
    ap.add_argument("--cells", default=None, help="lugate cells (default: every seq_designs name)")
    ap.add_argument("--resume", action="store_true",
                    help="reuse the (cell, corner, figure) results a cut-short run kept")
    ap.add_argument("--lib", default=str(CACHE / "lib"))
    ap.add_argument("--rewrite", action="store_true",
                    help="rewrite the report from the results kept by the last complete run "
                         "(its command and run time; no simulation)")
    a = ap.parse_args(argv)
    argv = argv if argv is not None else sys.argv[1:]
    cmd = "python -m lugate.char.ff_report " + " ".join(argv)
    last = CACHE / "last_run.pkl"
    if a.rewrite:
        d = pickle.loads(last.read_bytes())
        write(d["res"], a.report, d["cmd"], d["seconds"], d["no_energy"])
        return 0
    temps = [float(t) if "." in t else int(t) for t in a.temps.split(",")]
    slew_temps = None if a.slew_temps is None else [int(t) for t in a.slew_temps.split(",")]
    figures = a.figures.split(",") if a.figures else list(FIGURES)
    if a.no_energy:
        figures = [f for f in figures if f != "energy"]
    names = a.cells.split(",") if a.cells else lugate_names()
    t0 = time.time()
    if "energy" in figures:
        energy_bench()
    specs = build(names, Path(a.lib))
    print(f"built + extracted {len(specs)} cells in {time.time() - t0:.0f} s", flush=True)
    res = measure(specs, temps, figures, slew_temps, resume=a.resume)
    dt = time.time() - t0
    parallel.write_atomic(last, pickle.dumps(dict(res=res, cmd=cmd, seconds=dt,
                                                  no_energy=a.no_energy)))
    write(res, a.report, cmd, dt, a.no_energy)
    print(f"{a.report} in {dt:.0f} s ({res.run} figures run, {res.reused} reused, "
          f"{len(res.errors())} failed)")
    return 1 if res.errors() else 0


if __name__ == "__main__":
    sys.exit(main())
