"""The frozen row template (template.json, written by ``lugate.tech.measure_template``).

    from lugate.tech.template import template, site_width, row_height
    t = template()            # read-only mapping, nested mappings / tuples inside
    t["rails"]["vdd"]["y0"]   # 3560 (dbu)

All lengths are integer dbu (1 dbu = 1 nm).
"""
from __future__ import annotations

import json
from functools import lru_cache
from pathlib import Path
from types import MappingProxyType
from typing import Any, Mapping

TEMPLATE_JSON = Path(__file__).with_name("template.json")


def _freeze(v: Any) -> Any:
    if isinstance(v, dict):
        return MappingProxyType({k: _freeze(x) for k, x in v.items()})
    if isinstance(v, list):
        return tuple(_freeze(x) for x in v)
    return v


@lru_cache(maxsize=None)
def template() -> Mapping[str, Any]:
    """The frozen template as a read-only mapping (lists become tuples)."""
    return _freeze(json.loads(TEMPLATE_JSON.read_text()))


def site_width() -> int:
    return template()["site"]["width"]


def row_height() -> int:
    return template()["site"]["height"]
