"""The frozen row template (src/lugate/tech/template.json) still matches the kit."""
from __future__ import annotations

import copy
import json

import pytest

from lugate.tech import measure_template as mt
from lugate.tech.template import TEMPLATE_JSON, row_height, site_width, template


@pytest.fixture(scope="module")
def frozen() -> dict:
    return json.loads(TEMPLATE_JSON.read_text())


@pytest.fixture(scope="module")
def measured() -> dict:
    # same normalisation as the CLI: round-trip through the JSON writer
    return json.loads(mt.dumps(mt.measure()))


def test_frozen_template_matches_kit(frozen, measured):
    diffs = mt.compare(frozen, measured)
    assert not diffs, "template.json differs from the kit (re-run " \
        "`python -m lugate.tech.measure_template --write` if the kit changed):\n" + "\n".join(diffs)


@pytest.mark.parametrize("path, value", [
    (("rails", "vdd", "y0"), 3555),
    (("nwell", "y0_spread", "min"), 1600),
    (("ties", "contact", "pitch"), 500),
    (("tracks", "Metal2", "direction"), "H"),
    (("pins", "exceptions", "sg13g2_sdfbbp_1"), ["Metal1"]),
])
def test_compare_reports_planted_change(frozen, path, value):
    planted = copy.deepcopy(frozen)
    node = planted
    for k in path[:-1]:
        node = node[k]
    node[path[-1]] = value
    diffs = mt.compare(planted, frozen)
    key = ".".join(path)
    assert diffs, f"planted change at {key} not reported"
    assert all(d.startswith(key) for d in diffs), diffs
    assert mt.compare(frozen, copy.deepcopy(frozen)) == []


def test_compare_reports_added_and_removed_keys(frozen):
    planted = copy.deepcopy(frozen)
    del planted["grid"]
    planted["site"]["extra"] = 1
    diffs = mt.compare(frozen, planted)
    assert any(d.startswith("grid:") for d in diffs)
    assert any(d.startswith("site.extra:") for d in diffs)


def test_loader(frozen):
    assert site_width() == frozen["site"]["width"] == 480
    assert row_height() == frozen["site"]["height"] == 3780
    t = template()
    assert t is template()  # cached
    assert t["rails"]["ld"] == (8, 0)
    with pytest.raises(TypeError):
        t["grid"] = 1  # read-only
