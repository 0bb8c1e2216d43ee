"""Every rule the drawing code uses is read from the kit deck, and agrees with it."""
import re

import pytest

from lugate.tech import rules as R


@pytest.mark.parametrize("name", R.USED)
def test_rule_matches_deck(name):
    js, mx = R.deck_json(), R.deck_maximal()
    assert name in js or name in mx, f"{name} is not in the kit deck"
    v = R.deck_value(name)
    if name in js and name in mx:  # written twice in the kit: both must agree
        assert js[name] == pytest.approx(mx[name]), f"{name}: json {js[name]} vs maximal.drc {mx[name]}"
    got = getattr(R.rules(), name)
    if name in R.AREA_RULES:
        assert got == pytest.approx(v)
    else:
        assert got == round(v * 1000), f"{name}: table {got} dbu vs deck {v} µm"


def test_rules_the_deck_enforces_are_the_ones_used():
    """The deck scripts read their values by these names (drc_rules['Gat_b']) or print them."""
    deck = R.deck_dir()
    text = "".join(p.read_text() for p in deck.rglob("*.drc"))
    for name in R.USED:
        dotted = name.replace("_", ".", 1)
        assert f"'{name}'" in text or f'"{dotted}"' in text or f"'{dotted}'" in text, \
            f"{name} is never enforced by the kit deck"


def test_table_fails_on_unknown_rule():
    with pytest.raises(KeyError, match="Gat_zz"):
        R.deck_value("Gat_zz")


def test_cnt_f_comes_from_maximal_deck():
    # Cnt.f lives only in sg13g2_maximal.drc in this kit release
    assert R.deck_maximal()["Cnt_f"] == pytest.approx(0.11)
    assert re.search(r'output\("Cnt\.f"', (R.deck_dir() / "sg13g2_maximal.drc").read_text())
