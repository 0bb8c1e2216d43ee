"""Design-rule table, read from the kit's own DRC deck.

Values come from ``libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json``
(the file the kit deck loads) under the deck's own names (``Gat_b``, ``Cnt_f``...).
Rules that live only in ``sg13g2_maximal.drc`` (written there as
``output("Cnt.f", "... = 0.11")``) are read from that file's message text.

Units: the deck speaks micrometres; everything handed to drawing code is integer
database units (1 dbu = 1 nm, the kit's 0.001 µm grid). Areas are kept in µm²
(they are only ever compared, never drawn).
"""
from __future__ import annotations

import json
import re
from functools import lru_cache
from pathlib import Path

from .. import kit

DBU_PER_UM = 1000  # kit layout database unit: 0.001 µm
GRID = 5  # manufacturing grid, dbu (0.005 µm)

# Every rule the drawing code uses. The test compares each against the deck.
USED = (
    "Act_a", "Act_b", "Act_c", "Act_d",
    "Gat_a", "Gat_b", "Gat_c", "Gat_d", "Gat_e",
    "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f", "Cnt_g1", "Cnt_g2",
    "M1_a", "M1_b", "M1_c1", "M1_d",
    "NW_c", "NW_d", "NW_e", "NW_f",
    "pSD_c", "pSD_d", "pSD_i", "pSD_j", "pSD_k",
    "V1_a", "V1_b", "V1_c", "V1_c1", "Mn_a", "Mn_b", "M2_c1", "M2_d",
)
AREA_RULES = {"Act_d", "Gat_e", "M1_d", "pSD_k", "M2_d"}


def kit_root() -> Path:
    return kit.root()


def deck_dir() -> Path:
    return kit_root() / "libs.tech/klayout/tech/drc/rule_decks"


@lru_cache(maxsize=1)
def deck_json() -> dict[str, float]:
    with open(deck_dir() / "sg13g2_tech_default.json") as f:
        return json.load(f)["drc_rules"]


_MAXIMAL_OUT = re.compile(r'output\("([A-Za-z0-9]+)\.([A-Za-z0-9_.]+)",\s*"[^"]*=\s*([0-9.]+)"\)')


@lru_cache(maxsize=1)
def deck_maximal() -> dict[str, float]:
    """Rule values written literally into sg13g2_maximal.drc, keyed Xxx_y."""
    text = (deck_dir() / "sg13g2_maximal.drc").read_text()
    return {f"{a}_{b}": float(v) for a, b, v in _MAXIMAL_OUT.findall(text)}


def deck_value(name: str) -> float:
    """A rule's value in µm (or µm² for area rules), from the deck."""
    js, mx = deck_json(), deck_maximal()
    if name in js:
        return float(js[name])
    if name in mx:
        return mx[name]
    raise KeyError(f"rule {name} is in neither sg13g2_tech_default.json nor sg13g2_maximal.drc")


def to_dbu(um: float) -> int:
    return int(round(um * DBU_PER_UM))


class Rules:
    """Attribute access to the used rules: lengths in dbu, areas in µm²."""

    def __init__(self) -> None:
        for name in USED:
            v = deck_value(name)
            setattr(self, name, v if name in AREA_RULES else to_dbu(v))

    def __repr__(self) -> str:  # pragma: no cover - debugging aid
        return "Rules(" + ", ".join(f"{n}={getattr(self, n)}" for n in USED) + ")"


@lru_cache(maxsize=1)
def rules() -> Rules:
    return Rules()
