"""Reference netlists (CDL with M-devices, SI units) written from a cell's Drawing."""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).with_name("templates")


@lru_cache(maxsize=1)
def env() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), keep_trailing_newline=True,
                              undefined=jinja2.StrictUndefined)


def pin_order(ports: dict) -> list[str]:
    """Inputs, then outputs/inouts, then VDD, VSS."""
    sig = [p for p in ports if p not in ("VDD", "VSS")]
    ins = [p for p in sig if ports[p] == "input"]
    rest = [p for p in sig if ports[p] != "input"]
    return ins + rest + ["VDD", "VSS"]


def cdl_text(drawing, source: str = "") -> str:
    return env().get_template("cell.cdl.j2").render(
        name=drawing.name, pins=pin_order(drawing.ports), devices=drawing.devices, source=source)
