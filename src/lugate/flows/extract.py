"""Parasitic extraction with klayout-pex (kpex), with its LVS verdict checked.

Two entry points:

* :func:`extract_kit_cell` -- a cell of the kit's sg13g2_stdcell library; its
  layout is cut from the kit GDS at run time into build/ and its reference
  netlist is the one ``.SUBCKT`` taken from the kit CDL.
* :func:`extract` -- any (gds path, cell name, cdl path); this is how lugate
  cells come in.

Engines: ``"cc"`` (default) is kpex 2.5D in CC mode; ``"magic_rc"`` is the
MAGIC engine with R+C.  The MAGIC engine does not run LVS itself, so a 2.5D CC
run (which does) is always made first, and its verdict gates both engines.
kpex exits 0 even when LVS fails; we read the verdict from the LVS database
(every circuit pair must be ``Match``) and from the LVS log, and raise
:class:`ExtractionError` otherwise.

Results are cached under build/extract/<cell>_<engine>_<hash>/, keyed by the
SHA-256 of the GDS, the CDL, the cell name, the engine and the kpex version; a
cache hit costs one hash of the inputs.  Each run extracts into a private
folder (lugate.parallel.run_folder) and publishes it with one atomic rename:
two workers extracting the same cell at once never write one folder, and when
another worker published first, its result is used.

Pins: the returned :class:`Extracted` carries the subckt pin order as written
by the engine (it differs between engines); benches must connect by name.
"""
from __future__ import annotations

import argparse
import gzip
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, asdict
from pathlib import Path

from lugate.parallel import run_folder, write_atomic
from lugate import kit

REPO = Path(__file__).resolve().parents[3]
BUILD = REPO / "build"
ENGINES = ("cc", "magic_rc")


class ExtractionError(RuntimeError):
    pass


@dataclass(frozen=True)
class Extracted:
    netlist: Path      # SPICE file with one .SUBCKT
    subckt: str        # subckt name (== cell name)
    pins: tuple        # subckt pin order as written by the engine
    engine: str
    lvs: str           # "match" (anything else raises)


def kit_root() -> Path:
    return kit.root()


def kit_paths() -> dict:
    k = kit_root() / "libs.ref" / "sg13g2_stdcell"
    return {"gds": k / "gds" / "sg13g2_stdcell.gds",
            "cdl": k / "cdl" / "sg13g2_stdcell.cdl"}


def kpex_path() -> str | None:
    """kpex beside this interpreter (pip installs it into the venv from pyproject), else on PATH."""
    cand = Path(sys.executable).parent / "kpex"
    return str(cand) if cand.exists() else shutil.which("kpex")


def _kpex() -> str:
    exe = kpex_path()
    if not exe:
        raise ExtractionError("kpex not found (expected beside the venv python)")
    return exe


def _kpex_version() -> str:
    try:
        from importlib.metadata import version
        return version("klayout-pex")
    except Exception:  # pragma: no cover
        return "unknown"


def _sha(*parts: bytes) -> str:
    h = hashlib.sha256()
    for p in parts:
        h.update(hashlib.sha256(p).digest())
    return h.hexdigest()[:20]


# ---------------------------------------------------------------- kit inputs
def cut_kit_subckt(cdl_text: str, cell: str) -> str:
    """Return the one ``.SUBCKT cell ... .ENDS`` block (with continuations)."""
    out, inside = [], False
    for line in cdl_text.splitlines():
        toks = line.split()
        if not inside and len(toks) >= 2 and toks[0].upper() == ".SUBCKT" and toks[1] == cell:
            inside = True
        if inside:
            out.append(line)
            if toks and toks[0].upper() == ".ENDS":
                break
    if not out or not out[-1].split() or out[-1].split()[0].upper() != ".ENDS":
        raise ExtractionError(f"subckt {cell} not found in kit CDL")
    return "\n".join(out) + "\n"


def cut_kit_gds(cell: str, dest: Path, src: Path | None = None) -> Path:
    """Write ``cell`` (and its children) from the kit GDS into ``dest``."""
    import klayout.db as db
    src = src or kit_paths()["gds"]
    ly = db.Layout()
    ly.read(str(src))
    c = ly.cell(cell)
    if c is None:
        raise ExtractionError(f"cell {cell} not in {src}")
    keep = {c.cell_index()} | set(c.called_cells())
    for ci in [x.cell_index() for x in ly.each_cell()]:
        if ci not in keep and ly.is_valid_cell_index(ci):
            ly.delete_cell(ci)
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    dest.parent.mkdir(parents=True, exist_ok=True)
    # a private temp folder (threads of one process share the pid) and os.replace
    with tempfile.TemporaryDirectory(dir=dest.parent, prefix=f".{dest.name}.") as tmp:
        ly.write(str(Path(tmp) / dest.name), opt)
        os.replace(Path(tmp) / dest.name, dest)
    return dest


def kit_inputs(cell: str, build: Path = BUILD) -> tuple[Path, Path]:
    """Cut a kit cell's GDS and CDL into build/kit_cells/ (idempotent)."""
    d = build / "kit_cells"
    d.mkdir(parents=True, exist_ok=True)
    kp = kit_paths()
    cdl = d / f"{cell}.cdl"
    text = cut_kit_subckt(kp["cdl"].read_text(), cell)
    if not cdl.exists() or cdl.read_text() != text:
        write_atomic(cdl, text)
    gds = d / f"{cell}.gds"
    stamp = d / f"{cell}.gds.src"
    src_id = f"{kp['gds']}:{kp['gds'].stat().st_size}:{kp['gds'].stat().st_mtime_ns}"
    if not gds.exists() or not stamp.exists() or stamp.read_text() != src_id:
        cut_kit_gds(cell, gds)
        write_atomic(stamp, src_id)
    return gds, cdl


# ---------------------------------------------------------------- verdicts
def lvs_verdict(lvsdb: Path, log: Path | None = None) -> tuple[bool, str]:
    """(ok, detail) from a kpex LVS database (+ log when present)."""
    import klayout.db as db
    if not lvsdb.exists():
        return False, f"no LVS database {lvsdb}"
    path = lvsdb
    if lvsdb.suffix == ".gz":  # read through a plain copy, whatever the reader supports
        path = lvsdb.with_suffix("")
        path.write_bytes(gzip.decompress(lvsdb.read_bytes()))
    lvs = db.LayoutVsSchematic()
    lvs.read(str(path))
    bad, n = [], 0
    for pair in lvs.xref().each_circuit_pair():
        n += 1
        if pair.status() != db.NetlistCrossReference.Match:
            a, b = pair.first(), pair.second()
            bad.append(f"{a.name if a else '-'}/{b.name if b else '-'}: {pair.status()}")
    if n == 0:
        return False, "LVS database holds no circuit pair"
    if bad:
        return False, "; ".join(bad)
    if log is not None and log.exists():
        t = log.read_text(errors="replace")
        if "Netlists don't match" in t or "Congratulations! Netlists match" not in t:
            return False, f"LVS log {log} does not report a match"
    return True, "match"


def subckt_pins(netlist: Path, cell: str) -> tuple:
    toks, inside = [], False
    for line in netlist.read_text().splitlines():
        s = line.strip()
        if not inside:
            t = s.split()
            if len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == cell:
                inside = True
                toks = t[2:]
        else:
            if s.startswith("+"):
                toks += s[1:].split()
            else:
                break
    if not inside:
        raise ExtractionError(f".SUBCKT {cell} not in {netlist}")
    return tuple(t for t in toks if "=" not in t)


# ---------------------------------------------------------------- kpex runs
def _run(cmd: list, log: Path, cwd: Path) -> None:
    env = dict(os.environ, PDK="ihp-sg13g2")
    env.setdefault("PDK_ROOT", str(kit_root().parent))
    with open(log, "w") as fh:
        r = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, cwd=cwd, env=env)
    if r.returncode != 0:
        raise ExtractionError(f"kpex exited {r.returncode}: see {log}")


def extract(gds: Path | str, cell: str, cdl: Path | str, engine: str = "cc",
            build: Path = BUILD, force: bool = False) -> Extracted:
    """Extract ``cell`` from ``gds`` against reference ``cdl``; raise on LVS mismatch."""
    if engine not in ENGINES:
        raise ValueError(f"engine must be one of {ENGINES}")
    gds, cdl = Path(gds).resolve(), Path(cdl).resolve()
    key = _sha(gds.read_bytes(), cdl.read_bytes(), cell.encode(), engine.encode(),
               _kpex_version().encode())
    final = build / "extract" / f"{cell}_{engine}_{key}"
    if not force and (r := _cached(final)):
        return r
    # a private folder (its name starts with "." so no glob of published results sees it; a
    # failed run's folder stays, with kpex's logs)
    work = run_folder(build / "extract", f".run-{final.name}")
    net, detail = _extract_in(work, gds, cell, cdl, engine)
    pins = subckt_pins(net, cell)
    net = final / net.relative_to(work)          # where it lives once published
    res = Extracted(net, cell, pins, engine, detail)
    d_ = asdict(res)
    d_["netlist"] = str(net)
    (work / "result.json").write_text(json.dumps(d_, indent=1))
    return _publish(work, final, force) or res


def _cached(final: Path) -> Extracted | None:
    """The published result in ``final``, if complete."""
    meta = final / "result.json"
    if not meta.exists():
        return None
    m = json.loads(meta.read_text())
    r = Extracted(Path(m["netlist"]), m["subckt"], tuple(m["pins"]), m["engine"], m["lvs"])
    return r if r.netlist.exists() else None


def _publish(work: Path, final: Path, force: bool) -> Extracted | None:
    """Rename ``work`` to ``final`` (atomic).  When ``final`` exists: a complete result published
    by another worker is returned and ``work`` dropped (None: ours is now the published one);
    an incomplete one, or any with ``force``, is moved aside and replaced."""
    for _ in range(3):
        try:
            os.rename(work, final)
            return None
        except OSError:           # final exists (ENOTEMPTY / EEXIST)
            pass
        if not force and (theirs := _cached(final)):
            shutil.rmtree(work, ignore_errors=True)
            return theirs
        old = run_folder(final.parent, f".old-{final.name}")
        try:
            os.replace(final, old / final.name)
        except FileNotFoundError:
            pass
        shutil.rmtree(old, ignore_errors=True)
    raise ExtractionError(f"could not publish {work} as {final}")


def _extract_in(work: Path, gds: Path, cell: str, cdl: Path, engine: str) -> tuple[Path, str]:
    """Run kpex in ``work`` (CC, and MAGIC RC for engine "magic_rc"); (netlist, LVS detail)."""
    # Private copies: kpex names its output folder after the GDS file.
    g = work / f"{cell}.gds"
    c = work / f"{cell}.cdl"
    shutil.copyfile(gds, g)
    shutil.copyfile(cdl, c)

    # 2.5D CC always: it carries kpex's LVS step, whose verdict gates everything.
    out_cc = work / "cc"
    _run([_kpex(), "extract", "--pdk", "ihp-sg13g2", "--gds", str(g), "--schematic", str(c),
          "--cell", cell, "--2.5D", "--mode", "CC", "--out-dir", str(out_cc)],
         work / "kpex_cc.log", work)
    d = out_cc / f"{g.stem}__{cell}"
    ok, detail = lvs_verdict(d / f"{cell}.lvsdb.gz", d / f"{cell}_lvs.log")
    if not ok:
        raise ExtractionError(f"kpex LVS failed for {cell} ({gds} vs {cdl}): {detail}")
    if engine == "cc":
        net = d / f"{cell}_k25d_pex_netlist.spice"
    else:
        out_m = work / "magic"
        _run([_kpex(), "extract", "--tool-version-checks", "warn", "--pdk", "ihp-sg13g2",
              "--gds", str(g), "--schematic", str(c), "--cell", cell, "--magic",
              "--magic-mode", "RC", "--magicrc",
              str(kit_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"),
              "--out-dir", str(out_m)], work / "kpex_magic.log", work)
        net = out_m / f"{g.stem}__{cell}" / "magic_RC" / f"{cell}.pex.spice"
    if not net.exists():
        raise ExtractionError(f"kpex wrote no netlist {net}")
    return net, detail


def extract_kit_cell(cell: str, engine: str = "cc", build: Path = BUILD,
                     force: bool = False) -> Extracted:
    gds, cdl = kit_inputs(cell, build)
    return extract(gds, cell, cdl, engine=engine, build=build, force=force)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--gds")
    ap.add_argument("--cdl")
    ap.add_argument("--engine", default="cc", choices=ENGINES)
    ap.add_argument("--force", action="store_true")
    a = ap.parse_args(argv)
    if a.gds:
        r = extract(a.gds, a.cell, a.cdl, a.engine, force=a.force)
    else:
        r = extract_kit_cell(a.cell, a.engine, force=a.force)
    print(r.netlist)
    print("pins:", " ".join(r.pins), "| lvs:", r.lvs)


if __name__ == "__main__":
    main()
