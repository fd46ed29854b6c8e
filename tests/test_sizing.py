import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import build  # noqa: E402


def sweep(gm_id_values, currents):
    return [{"vgs": 0.01 * k, "gm_id": g, "id_ua": i, "ft_ghz": 100.0 + k, "cgg_af": 40.0 + k,
             "gm_us": g * i, "gds_us": 1.0}
            for k, (g, i) in enumerate(zip(gm_id_values, currents))]


def test_interpolates_between_points():
    rows = sweep([20, 15, 10, 5], [1.0, 3.0, 9.0, 20.0])
    point = build.at_gm_id(rows, 12.5)
    assert point["id_ua"] == pytest.approx(6.0)
    assert point["vgs"] == pytest.approx(0.015)
    assert point["gain"] == pytest.approx(67.5)


def test_uses_the_strong_inversion_side_of_the_peak():
    # below the peak gm/ID rises with VGS; the same gm/ID there must be ignored
    rows = sweep([8, 14, 20, 15, 10, 5], [0.01, 0.1, 1.0, 3.0, 9.0, 20.0])
    point = build.at_gm_id(rows, 10)
    assert point["id_ua"] == pytest.approx(9.0)
    assert point["vgs"] == pytest.approx(0.04)


def test_out_of_range_gives_none():
    rows = sweep([12, 10, 8], [1.0, 2.0, 4.0])
    assert build.at_gm_id(rows, 15) is None
    assert build.at_gm_id(rows, 5) is None


def test_garbled_sweep_fails():
    rows = sweep([np.nan, np.nan], [1.0, 2.0])
    with pytest.raises(ValueError, match="no finite gm/ID"):
        build.at_gm_id(rows, 10)
