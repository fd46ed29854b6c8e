import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import predict, trim

CASE = Path(__file__).resolve().parent / "cases" / "model_inputs_ss.json"


@pytest.fixture(scope="module")
def measured():
    case = json.loads(CASE.read_text())
    case["band_tuning"] = {int(band): points for band, points in case["band_tuning"].items()}
    return case


@pytest.fixture(scope="module")
def result(measured):
    return predict.evaluate(measured)


def test_figures(measured, result):
    assert [row["n"] for row in result["rows"]] == [14, 15, 16, 17, 18]
    assert result["bw_min_mhz"] == min(row["bw_mhz"][0] for row in result["rows"])
    assert result["bw_max_mhz"] == max(row["bw_mhz"][1] for row in result["rows"])
    assert result["pm_min_deg"] == min(row["pm_deg"] for row in result["rows"])
    assert result["rj_ps"] == pytest.approx(max(row["rj_ps"] for row in result["rows"]), rel=1e-6, abs=0)
    assert 6 < result["bw_min_mhz"] < result["bw_max_mhz"] < 12
    assert 1 < result["rj_ps"] < 4
    assert len(result["notes"]) == 9


def test_figures_follow_the_trim(measured, result):
    data = predict.validate(measured)
    rows = trim.after_trim(predict.table(data), data["ns"], data["iu"], predict.local_kv(data["band_tuning"]),
                           data["r"], data["c1"], data["c2"], data["up_to_down"])
    low, high, margin = trim.limits(rows)
    assert result["bw_min_mhz"] == pytest.approx(low / 1e6, rel=1e-12, abs=0)
    assert result["bw_max_mhz"] == pytest.approx(high / 1e6, rel=1e-12, abs=0)
    assert result["pm_min_deg"] == pytest.approx(margin, rel=1e-12, abs=0)
    assert predict.needed_bands(measured["band_f_tap0"], measured["band_f_tap7"], measured["tap_vc"]) == \
        sorted({row.band for row in rows})


def test_dj_takes_the_worse_pushing_in_both_orders(measured, result):
    data = predict.validate(measured)
    rows = trim.after_trim(predict.table(data), data["ns"], data["iu"], predict.local_kv(data["band_tuning"]),
                           data["r"], data["c1"], data["c2"], data["up_to_down"])
    error = max(abs(each.error_transfer(50e6)) for row in rows for each in row.loops)
    expected = 0.09 * 5e-3 / (math.pi * measured["vdd"] * 50e6) * error * 1e12
    assert result["dj_pp_ps"] == pytest.approx(expected, rel=1e-9, abs=0)
    swapped = dict(measured, pushing_static_pct=measured["pushing_ripple_pct"],
                   pushing_ripple_pct=measured["pushing_static_pct"])
    assert predict.evaluate(swapped)["dj_pp_ps"] == pytest.approx(result["dj_pp_ps"], rel=1e-12, abs=0)


def test_dj_alone_before_the_noise_runs(measured, result):
    subset = {key: measured[key] for key in predict.DJ_INPUTS}
    assert predict.det_jitter(subset) == pytest.approx(result["dj_pp_ps"], rel=1e-12, abs=0)
    doubled = dict(subset, pushing_static_pct=2 * subset["pushing_static_pct"],
                   pushing_ripple_pct=2 * subset["pushing_ripple_pct"])
    assert predict.det_jitter(doubled) == pytest.approx(2 * result["dj_pp_ps"], rel=1e-12, abs=0)
    with pytest.raises(predict.ModelInputError, match="missing measurement"):
        predict.det_jitter({key: value for key, value in subset.items() if key != "iu"})
    with pytest.raises(predict.ModelInputError, match="unknown measurement"):
        predict.det_jitter(dict(subset, isf=measured["isf"]))


def test_noise_moves_rj(measured, result):
    louder = dict(measured, node_white=(4 * np.asarray(measured["node_white"])).tolist())
    assert predict.evaluate(louder)["rj_ps"] > 1.3 * result["rj_ps"]
    weaker = dict(measured, iu=0.5 * measured["iu"])
    with pytest.raises(predict.ModelInputError):
        predict.evaluate(dict(weaker, band_f_tap7=(0.5 * np.asarray(measured["band_f_tap7"])).tolist()))
    assert predict.evaluate(weaker)["bw_max_mhz"] < result["bw_min_mhz"]


def test_plot(result, tmp_path):
    predict.plot(result, tmp_path / "noise.png", "ss")
    assert (tmp_path / "noise.png").stat().st_size > 1000


# REFUSED INPUT

REQUIRED = sorted(set(predict.SCALARS) | set(predict.ARRAYS) | {"band_tuning"})


@pytest.mark.parametrize("key", REQUIRED)
def test_missing_entry(measured, key):
    broken = copy.deepcopy(measured)
    del broken[key]
    with pytest.raises(predict.ModelInputError, match=key):
        predict.evaluate(broken)


@pytest.mark.parametrize("key, value", [
    ("vdd", "0.665"), ("vdd", float("nan")), ("iu", -1e-6), ("r", 0.0), ("temp_c", None), ("isf_f0", True),
    ("band_f_tap0", [4e9] * 15), ("band_f_tap7", [4e9] * 15 + [float("nan")]), ("tap_vc", [0.3] * 8),
    ("isf", [1.0, 2.0]), ("node_white", [1e-24, 2e-24]), ("band_tuning", {3: [[0.2, 0.3], [4e9, 3.9e9]]}),
    ("band_tuning", {"3": [[0.2, 0.25, 0.3], [4e9, 3.95e9, 3.9e9]]}), ("band_tuning", {}), ("ns", [14, "15"]),
    ("spare", 1.0),
])
def test_garbled_entry(measured, key, value):
    broken = copy.deepcopy(measured)
    broken[key] = value
    with pytest.raises(predict.ModelInputError):
        predict.evaluate(broken)


def test_missing_band_tuning(measured):
    broken = copy.deepcopy(measured)
    del broken["band_tuning"][2]
    with pytest.raises(predict.ModelInputError, match="band 2"):
        predict.evaluate(broken)
