"""Length parameters given as text ("0.74u", "740n", "0.74") -> integer dbu.

A bare number is read as micrometres (the unit of every lugate PCell parameter).
Accepted suffixes: 'u'/'um' (µm), 'n'/'nm' (nm). Anything else raises ParamError.
"""
from __future__ import annotations

import re

from ..errors import ParamError
from ..tech.rules import GRID

_LEN = re.compile(r"^\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*(u|um|n|nm)?\s*$")
_SCALE = {None: 1000.0, "u": 1000.0, "um": 1000.0, "n": 1.0, "nm": 1.0}  # -> dbu (nm)


def parse_length(param: str, text) -> int:
    """Parse a length; returns dbu. Must sit on the 5 nm manufacturing grid."""
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        text = repr(float(text))
    if not isinstance(text, str):
        raise ParamError(param, "format", f"expected a length such as '0.74u' or '740n', got {text!r}")
    m = _LEN.match(text)
    if not m:
        unit = re.sub(r"^[\s0-9.eE+-]*", "", text).strip()
        why = f"unknown unit '{unit}'" if unit and re.match(r"^\s*[0-9.]", text) else "not a number"
        raise ParamError(param, "format", f"{why} in {text!r}; write e.g. '0.74u' or '740n'")
    dbu = float(m.group(1)) * _SCALE[m.group(2)]
    if abs(dbu - round(dbu)) > 1e-6 or round(dbu) % GRID:
        raise ParamError(param, "grid", f"{text!r} is not on the {GRID} nm manufacturing grid")
    return int(round(dbu))


def fmt_si(dbu: int) -> str:
    """dbu -> SPICE SI text, e.g. 740 -> '740n' (what the kit LVS reads)."""
    return f"{dbu}n"
