"""Read figures from the kit Liberty files (liberty-parser)."""
from __future__ import annotations

import functools
import os
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty


def kit_lib_dir() -> Path:
    return (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref"
            / "sg13g2_stdcell" / "lib")


@functools.lru_cache(maxsize=8)
def load(fname: str):
    p = Path(fname)
    if not p.is_absolute():
        p = kit_lib_dir() / fname
    return parse_liberty(p.read_text())


def _s(x) -> str:
    return str(x).strip('"')


def thresholds(lib) -> dict:
    keys = ["input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
            "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
            "slew_upper_threshold_pct_rise", "slew_lower_threshold_pct_fall",
            "slew_upper_threshold_pct_fall", "slew_derate_from_library", "nom_voltage",
            "nom_temperature"]
    return {k: float(lib[k]) for k in keys if lib[k] is not None}


def cell(lib, name: str):
    for c in lib.get_groups("cell"):
        if _s(c.args[0]) == name:
            return c
    raise KeyError(name)


def pin(c, name: str):
    for p in c.get_groups("pin"):
        if _s(p.args[0]) == name:
            return p
    raise KeyError(name)


def table(lib, cname: str, pname: str, related: str, timing_type: str, what: str):
    """(index_1, index_2 or None, values 2-D) of a timing table; time in ns, cap in pF."""
    p = pin(cell(lib, cname), pname)
    for t in p.get_groups("timing"):
        if _s(t["related_pin"]) == related and _s(t["timing_type"]) == timing_type:
            for g in t.groups:
                if g.group_name == what:
                    i1 = np.array(g.get_array("index_1")).ravel()
                    try:
                        i2 = np.array(g.get_array("index_2")).ravel()
                    except Exception:
                        i2 = None
                    return i1, i2, np.array(g.get_array("values"))
    raise KeyError((cname, pname, related, timing_type, what))


def lookup(lib, cname, pname, related, timing_type, what, x1, x2=None) -> float:
    """Value at an index point of the table (must be on the grid)."""
    i1, i2, v = table(lib, cname, pname, related, timing_type, what)
    a = int(np.argmin(abs(i1 - x1)))
    assert abs(i1[a] - x1) < 1e-6, (x1, i1)
    if i2 is None or v.shape[-1] == 1 and x2 is None:
        return float(v.ravel()[a])
    b = int(np.argmin(abs(i2 - x2)))
    assert abs(i2[b] - x2) < 1e-6, (x2, i2)
    return float(v[a, b])


def leakage(lib, cname: str) -> dict:
    """{'total': cell_leakage_power, when-string: value} in the library's unit (pW here)."""
    c = cell(lib, cname)
    out = {"total": float(c["cell_leakage_power"])}
    for lp in c.get_groups("leakage_power"):
        out[_s(lp["when"])] = float(lp["value"])
    return out


def capacitance(lib, cname: str, pname: str) -> float:
    return float(pin(cell(lib, cname), pname)["capacitance"])


def eval_when(expr: str, state: dict) -> bool:
    """Evaluate a Liberty `when` string ('!A&B', '*' = and) on a {pin: 0/1} state."""
    e = expr.replace("*", "&").replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return bool(eval(e, {}, {k: bool(v) for k, v in state.items()}))
