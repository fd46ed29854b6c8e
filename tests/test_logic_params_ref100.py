import json
from pathlib import Path

import pytest

from tb import analog

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ("tt", "ss", "ff", "ss_wire2x")


def data(corner="tt"):
    return json.loads((CASES / f"logic_params_{corner}.json").read_text())


def test_every_corner_carries_the_doubled_range():
    for corner in CORNERS:
        params = analog.load(CASES / f"logic_params_{corner}.json")
        # current per unit of (8 + icode) with irange high: twice the integer unit, within the pump's spread
        assert 1.7 * params.iu < params.iu_ref100 < 2.3 * params.iu
        assert 0.9 < params.up_to_down_ref100 < 1.1
        assert "pumpq" in params.source


def test_set_without_the_doubled_range_leaves_it_unset():
    found = data()
    del found["iu_ref100"], found["up_to_down_ref100"]
    params = analog.parameters(found)
    assert params.iu_ref100 is None and params.up_to_down_ref100 is None


def test_half_or_bad_doubled_range_fails():
    for key in ("iu_ref100", "up_to_down_ref100"):
        found = data()
        del found[key]
        with pytest.raises(analog.ParameterError, match="both of"):
            analog.parameters(found)
    for value in (0.0, -1.4e-6, "1.4e-6", float("nan"), True):
        with pytest.raises(analog.ParameterError, match="iu_ref100"):
            analog.parameters(dict(data(), iu_ref100=value))
