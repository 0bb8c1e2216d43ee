"""Every external program the tests and flows call: checked, versioned, installed where Debian can.

``python -m lugate.tools [--install]`` (``make tools``, run by ``make test`` before the tests)
runs each tool's version command and prints one line per tool.  With ``--install`` a tool that
is missing from PATH and that Debian packages is installed with ``apt-get`` (``apt-get update``
first, once); one that Debian does not have (OpenROAD, OpenSTA, the kit, ORFS) makes the check
fail with a message naming it.  Exit status 1 when any tool is missing or does not run.

The tests call no program that is not listed here: a tool missing at test time is an error of
this check, never a skipped test.
"""
from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .flows.extract import kpex_path


@dataclass(frozen=True)
class Tool:
    name: str             # the program on PATH (or a label for a folder / interpreter)
    version: tuple        # the command that prints its version ("{exe}" = the resolved path)
    deb: str | None       # Debian package that provides it, if any
    used_by: str          # what in lugate calls it


def path_of(t: Tool) -> str | None:
    """Where a listed program runs from: kpex where flows.extract finds it, the rest on PATH."""
    return kpex_path() if t.name == "kpex" else shutil.which(t.name)


PROGRAMS = (
    Tool("ngspice", ("{exe}", "-v"), "ngspice", "characterisation benches (lugate.flows.ngspice)"),
    Tool("klayout", ("{exe}", "-v"), "klayout", "the KLayout application (make klayout, tests/test_library.py)"),
    Tool("kpex", ("{exe}", "--version"), None, "extraction (lugate.flows.extract); pip, from pyproject.toml"),
    Tool("magic", ("{exe}", "--version"), None, "kpex's MAGIC engine (lugate.flows.extract, engine magic_rc)"),
    Tool("openroad", ("{exe}", "-version"), None, "ORFS block flow, pin access, LEF read-back"),
    Tool("sta", ("{exe}", "-version"), None, "OpenSTA: Liberty read-back, block STA"),
    Tool("yosys", ("{exe}", "-V"), "yosys", "ORFS synthesis, Liberty read-back, clockgate -liberty"),
    Tool("iverilog", ("{exe}", "-V"), "iverilog", "Verilog models, gate-level simulation"),
    Tool("vvp", ("{exe}", "-V"), "iverilog", "Verilog models, gate-level simulation"),
    Tool("make", ("{exe}", "--version"), "make", "the Makefile and the ORFS flow"),
    Tool("git", ("{exe}", "--version"), "git", "route and release steps"),
)


@dataclass
class Result:
    name: str
    ok: bool
    detail: str           # version line, or what is wrong


def _first_line(text: str) -> str:
    lines = [ln.strip(" *") for ln in text.splitlines() if ln.strip(" *")]
    return lines[0] if lines else ""


def _run_version(cmd: list[str]) -> tuple[bool, str]:
    try:
        p = subprocess.run(cmd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as e:
        return False, f"does not run: {e}"
    out = _first_line(p.stdout) or _first_line(p.stderr)
    if p.returncode != 0:
        return False, f"`{' '.join(cmd)}` exited {p.returncode}: {out}"
    return True, out


def check_program(t: Tool) -> Result:
    exe = path_of(t)
    if exe is None:
        how = f"Debian package {t.deb}" if t.deb else "no Debian package: install it by hand"
        return Result(t.name, False, f"{t.name} not found on PATH (needed for {t.used_by}; {how})")
    ok, out = _run_version([a.replace("{exe}", exe) for a in t.version])
    return Result(t.name, ok, f"{out} ({exe})" if ok else f"{t.name}: {out}")


def check_kit_python() -> Result:
    """$PYTHON_EXE with the klayout module: what the kit's run_drc.py / run_lvs.py run under."""
    exe = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    if not Path(exe).exists() and not shutil.which(exe):
        return Result("PYTHON_EXE", False, f"PYTHON_EXE={exe} not found (the kit DRC/LVS runners need "
                                           "a Python with the klayout module)")
    ok, out = _run_version([exe, "-c", "import klayout.db, klayout; print('klayout', klayout.__version__)"])
    if not ok:
        return Result("PYTHON_EXE", False, f"PYTHON_EXE={exe} cannot import klayout: {out}")
    return Result("PYTHON_EXE", True, f"{out} ({exe})")


def check_kit() -> Result:
    try:
        path = kit.root()
    except kit.KitError as e:
        return Result(kit.NAME, False, str(e))
    return Result(kit.NAME, True, str(path))


def check_orfs() -> Result:
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    need = [home / "Makefile", home / "platforms" / kit.NAME / "config.mk"]
    missing = [str(p) for p in need if not p.exists()]
    if missing:
        return Result("ORFS", False, f"OpenROAD-flow-scripts not found (FLOW_HOME={home}): "
                                     f"missing {', '.join(missing)}")
    return Result("ORFS", True, str(home))


def check_all() -> list[Result]:
    return ([check_program(t) for t in PROGRAMS]
            + [check_kit_python(), check_kit(), check_orfs()])


def install_missing(results: list[Result]) -> list[str]:
    """apt-get install the Debian packages of the programs that are missing; returns them."""
    by_name = {t.name: t for t in PROGRAMS}
    pkgs = sorted({by_name[r.name].deb for r in results
                   if not r.ok and r.name in by_name and by_name[r.name].deb
                   and shutil.which(r.name) is None})
    if not pkgs:
        return []
    if shutil.which("apt-get") is None or os.geteuid() != 0:
        print(f"tools: cannot install {' '.join(pkgs)}: needs apt-get as root", file=sys.stderr)
        return []
    env = dict(os.environ, DEBIAN_FRONTEND="noninteractive")
    print(f"tools: apt-get install {' '.join(pkgs)}", flush=True)
    subprocess.run(["apt-get", "update", "-q"], check=False, env=env)
    subprocess.run(["apt-get", "install", "-y", "-q", "--no-install-recommends", *pkgs],
                   check=False, env=env)
    return pkgs


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Check every external tool lugate's tests call.")
    ap.add_argument("--install", action="store_true",
                    help="apt-get install what is missing and Debian packages")
    a = ap.parse_args(argv)
    results = check_all()
    if a.install and install_missing(results):
        results = check_all()
    for r in results:
        print(f"{'ok     ' if r.ok else 'MISSING'} {r.name:10s} {r.detail}")
    bad = [r.name for r in results if not r.ok]
    if bad:
        print(f"tools: missing or broken: {', '.join(bad)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
