"""The one process kit lugate is built for, and where it is found.

lugate draws, checks and simulates for IHP SG13G2 only: ``$PDK_ROOT/ihp-sg13g2`` (PDK_ROOT
defaults to /opt/pdk). Every kit tool wrapper (flows.drc, flows.lvs, flows.extract,
flows.ngspice) finds the kit through :func:`root`, which raises :class:`KitError` naming the
kit and the folder it looked in, before anything is run or written.
"""
from __future__ import annotations

import os
from pathlib import Path

NAME = "ihp-sg13g2"
# files a kit folder must hold for lugate's wrappers (relative to the kit root)
NEEDED = ("libs.tech/klayout/tech/drc/run_drc.py", "libs.tech/klayout/tech/lvs/run_lvs.py",
          "libs.tech/ngspice/.spiceinit", "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")


class KitError(RuntimeError):
    """The kit asked for is not the one lugate supports, or is not where it was looked for."""


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def root(name: str = NAME) -> Path:
    """The kit's folder, ``$PDK_ROOT/<name>``; raises KitError unless it is SG13G2 and complete."""
    path = pdk_root() / name
    if not path.is_dir():
        raise KitError(f"kit '{name}' not found: looked for the folder {path} "
                       f"(PDK_ROOT={pdk_root()}); lugate needs {NAME} there")
    if name != NAME:
        raise KitError(f"kit '{name}' (at {path}) is not supported: lugate is built for {NAME} only")
    missing = [f for f in NEEDED if not (path / f).exists()]
    if missing:
        raise KitError(f"kit '{name}' at {path} is incomplete: missing {', '.join(missing)}")
    return path
