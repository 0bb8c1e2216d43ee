"""Bad parameters raise an error naming the parameter and the rule; nothing is drawn."""
import klayout.db as kdb
import pytest

import lugate
from lugate.errors import ParamError


@pytest.mark.parametrize("family,params,param,rule", [
    ("lu_inv", {"wn": "0.1u"}, "wn", "Cnt.c"),          # below the minimum
    ("lu_inv", {"wp": "5u"}, "wp", "row height"),        # too wide for the row
    ("lu_nand2", {"wn": "2u"}, "wn", "row height"),
    ("lu_inv", {"fingers": 0}, "fingers", "count"),
    ("lu_mos_stack", {"fingers": 0}, "fingers", "count"),
    ("lu_mos_stack", {"n": 0}, "n", "count"),
    ("lu_mos_stack", {"n": 9}, "n", "tracks"),
    ("lu_inv", {"fingers": 500}, "fingers", "cell width"),
    ("lu_inv", {"l": "0.12u"}, "l", "Gat.a"),            # L below 0.13 µm
    ("lu_inv", {"l": "100n"}, "l", "Gat.a"),
    ("lu_inv", {"wn": "0.74q"}, "wn", "format"),          # unknown unit
    ("lu_inv", {"wn": "0.74mm"}, "wn", "format"),
    ("lu_inv", {"wn": "wide"}, "wn", "format"),           # not a number
    ("lu_inv", {"wp": ""}, "wp", "format"),
    ("lu_inv", {"wn": "0.742u"}, "wn", "grid"),           # off the 5 nm grid
    ("lu_mos_stack", {"type": "bjt"}, "type", "device"),
    ("lu_mos_stack", {"connection": "star"}, "connection", "topology"),
    ("lu_aoi21", {"wn": "0.5u"}, "wn", "Cnt.b/M1.b"),     # no room for a contact clear of the trunk
    ("lu_inv", {"fingers": "two"}, "fingers", "format"),
    ("lu_inv", {"colour": "red"}, "colour", "parameters"),
])
def test_bad_parameter(family, params, param, rule):
    ly = kdb.Layout()
    with pytest.raises(ParamError) as e:
        lugate.create(ly, family, params)
    assert e.value.param == param
    assert rule in e.value.rule
    assert f"'{param}'" in str(e.value) and rule in str(e.value)
    assert ly.cells() == 0, "a cell was written for an illegal parameter"


@pytest.mark.parametrize("text,dbu", [("0.74u", 740), ("740n", 740), ("0.74", 740), ("0.74um", 740),
                                      ("1.12u", 1120), ("130nm", 130), (" 2u ", 2000)])
def test_lengths(text, dbu):
    from lugate.geom.units import parse_length
    assert parse_length("w", text) == dbu


def test_good_parameters_draw():
    ly = kdb.Layout()
    c = lugate.create(ly, "lu_inv", {"wn": "740n", "wp": "1.12u", "fingers": 2})
    assert c.bbox().height() > 0
