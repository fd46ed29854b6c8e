import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import predict, trim

# The case holds measured figures from an ss run, except for the entries below,
# which are synthetic:
# - sensitivity: -3.29, -7.65, +1.66 and +2.0 GHz/V on vc, vfix, vsw and vbn at N = 14,
#   scaled as N/14 for the other N.
# - bias_noise "bias": 150 nV/rtHz on vfix through a 30 kHz pole, with -0.4 times the
#   same on vsw, summed through those sensitivities.
# - bias_noise "replica": 15 nV/rtHz on vbn through a 5 MHz pole.
# - pump_noise_slow 3e-23 and pump_noise_fast 1e-23 A^2/Hz.
CASE = Path(__file__).resolve().parent / "cases" / "model_inputs_ss.json"
SOURCES = ["ring", "bias", "replica", "pump", "resistor", "reference"]


@pytest.fixture(scope="module")
def measured():
    case = json.loads(CASE.read_text())
    case["band_tuning"] = {int(band): points for band, points in case["band_tuning"].items()}
    case["bias_noise"] = {source: {int(n): values for n, values in by_n.items()}
                          for source, by_n in case["bias_noise"].items()}
    case["sensitivity"] = {int(n): slopes for n, slopes in case["sensitivity"].items()}
    return case


def white_bias(measured, density, source="bias"):
    """The case with one bias source of a white frequency noise density at every N and the other silent."""
    size = len(measured["bias_noise_freq"])
    quiet = {name: {n: [0.0] * size for n in predict.NDIV} for name in measured["bias_noise"]}
    quiet[source] = {n: [density] * size for n in predict.NDIV}
    return dict(measured, bias_noise=quiet)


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
    assert len(result["notes"]) == 3 * 5 + 4


def test_rj_by_source_at_every_n(measured, result):
    for row in result["rows"]:
        by_source = row["rj_by_source_ps"]
        assert list(by_source) == SOURCES
        assert math.sqrt(sum(value ** 2 for value in by_source.values())) == \
            pytest.approx(row["rj_ps"], rel=1e-9, abs=0)
        assert by_source["bias"] > 0.1 and by_source["replica"] > 0.1
        assert any(note.startswith(f"N {row['n']} rj by source") and f"bias {by_source['bias']:.2f} ps" in note
                   for note in result["notes"])
        slopes = measured["sensitivity"][row["n"]]
        assert any(note.startswith(f"N {row['n']} ring sensitivity") and f"vfix {slopes['vfix'] / 1e9:+.3f}" in note
                   for note in result["notes"])
    assert list(result["spectrum"]["parts"]) == SOURCES
    assert result["spectrum"]["network"] == ("bias", "replica")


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


def test_dj_floor_from_the_static_pushing_alone(measured, result):
    subset = {key: measured[key] for key in predict.DJ_INPUTS if key != "pushing_ripple_pct"}
    floor = predict.det_jitter_floor(subset)
    static = abs(measured["pushing_static_pct"])
    assert floor == pytest.approx(result["dj_pp_ps"] * static / 0.09, rel=1e-9, abs=0)
    for ripple in (0.0, 0.5 * static, -static, 3 * static, -7 * static):
        full = predict.det_jitter(dict(subset, pushing_ripple_pct=ripple))
        assert floor <= full * (1 + 1e-12)
        if abs(ripple) <= static:
            assert full == pytest.approx(floor, rel=1e-12, abs=0)
    # the floor leaves out a ripple reading that is passed
    assert predict.det_jitter_floor(dict(subset, pushing_ripple_pct=1.0)) == pytest.approx(floor, rel=1e-12, abs=0)
    with pytest.raises(predict.ModelInputError, match="missing measurement"):
        predict.det_jitter_floor({key: value for key, value in subset.items() if key != "pushing_static_pct"})


def test_noise_moves_rj(measured, result):
    louder = dict(measured, node_white=(4 * np.asarray(measured["node_white"])).tolist())
    assert predict.evaluate(louder)["rj_ps"] > 1.3 * result["rj_ps"]
    weaker = dict(measured, iu=0.5 * measured["iu"])
    with pytest.raises(predict.ModelInputError):
        predict.evaluate(dict(weaker, band_f_tap7=(0.5 * np.asarray(measured["band_f_tap7"])).tolist()))
    assert predict.evaluate(weaker)["bw_max_mhz"] < result["bw_min_mhz"]


def test_white_bias_noise_by_hand(measured):
    # L = 0.5·S_df/f²·|E|² of each row's loops, integrated by quad on its own points
    from scipy.integrate import quad

    density = 1e4  # Hz^2/Hz, synthetic
    result = predict.evaluate(white_bias(measured, density))
    data = predict.validate(measured)
    for row, loops in zip(result["rows"], (trimmed.loops for trimmed in predict.trimmed_rows(data))):
        f0 = row["n"] * predict.FREF
        expected = []
        for loop in loops:
            area = quad(lambda x: 0.5 * density / math.exp(x) * abs(loop.error_transfer(math.exp(x))) ** 2,
                        math.log(1e4), math.log(1e8), limit=400, epsabs=0, epsrel=1e-9)[0]
            expected.append(math.sqrt(2 * area) / (2 * math.pi * f0) * 1e12)
        assert min(abs(row["rj_by_source_ps"]["bias"] / value - 1) for value in expected) < 1e-3
        assert row["rj_by_source_ps"]["replica"] == 0.0


def test_bias_sources_add_in_power(measured, result):
    doubled = predict.evaluate(dict(measured, bias_noise={
        source: {n: (4 * np.asarray(values)).tolist() for n, values in by_n.items()}
        for source, by_n in measured["bias_noise"].items()}))
    for before, after in zip(result["rows"], doubled["rows"]):
        for source in ("bias", "replica"):
            assert after["rj_by_source_ps"][source] == \
                pytest.approx(2 * before["rj_by_source_ps"][source], rel=1e-2, abs=0)

    # two sources of equal density: each alone as before, the total up by one of them in power
    one = predict.evaluate(white_bias(measured, 1e5, "bias"))["rows"][0]
    both = white_bias(measured, 1e5, "bias")
    both["bias_noise"]["replica"] = both["bias_noise"]["bias"]
    both = predict.evaluate(both)["rows"][0]
    alone = one["rj_by_source_ps"]["bias"]
    assert both["rj_by_source_ps"]["replica"] == pytest.approx(alone, rel=1e-9, abs=0)
    assert both["rj_ps"] ** 2 == pytest.approx(one["rj_ps"] ** 2 + alone ** 2, rel=1e-9, abs=0)


def test_pump_splits_by_duty(measured):
    # in lock the pump is on for the reset width times 1.04, the up-to-down ratio of the case
    duty = measured["reset_width"] * measured["up_to_down"] * predict.FREF
    slow = predict.evaluate(dict(measured, pump_noise_slow=1e-22, pump_noise_fast=0.0))
    fast = predict.evaluate(dict(measured, pump_noise_slow=0.0, pump_noise_fast=1e-22 * duty))
    for one, other in zip(slow["rows"], fast["rows"]):
        assert one["rj_by_source_ps"]["pump"] == pytest.approx(other["rj_by_source_ps"]["pump"], rel=1e-2, abs=0)
    fast_whole = predict.evaluate(dict(measured, pump_noise_slow=0.0, pump_noise_fast=1e-22))
    ratio = fast_whole["rows"][0]["rj_by_source_ps"]["pump"] / slow["rows"][0]["rj_by_source_ps"]["pump"]
    assert ratio == pytest.approx(1 / math.sqrt(duty), rel=1e-2)


def test_plot(result, tmp_path):
    predict.plot(result, tmp_path / "noise.png", "ss")
    assert (tmp_path / "noise.png").stat().st_size > 1000


# REFUSED INPUT

REQUIRED = sorted(set(predict.SCALARS) | set(predict.ARRAYS) | set(predict.BIAS) | {"band_tuning"})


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
    ("spare", 1.0), ("pump_noise", 4e-23), ("pump_noise_slow", -1e-23), ("pump_noise_fast", float("inf")),
    ("bias_noise_freq", np.logspace(4.5, 8, 31).tolist()), ("bias_noise_freq", np.logspace(4, 7.5, 31).tolist()),
    ("bias_noise_freq", np.logspace(9, 3, 31).tolist()), ("bias_noise_freq", np.logspace(3, 9, 12).tolist()),
    ("bias_noise", {}), ("bias_noise", [1.0]), ("sensitivity", {}), ("sensitivity", [1.0]),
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


def broken_bias(measured, source, n, values):
    broken = copy.deepcopy(measured)
    broken["bias_noise"][source][n] = values
    return broken


@pytest.mark.parametrize("change", ["negative", "nan", "short", "text", "missing n", "extra n", "string n",
                                    "named ring", "empty source"])
def test_garbled_bias_noise(measured, change):
    broken = copy.deepcopy(measured)
    values = list(broken["bias_noise"]["replica"][16])
    if change == "negative":
        values[20] = -values[20]
    elif change == "nan":
        values[3] = float("nan")
    elif change == "short":
        values = values[:-1]
    elif change == "text":
        values = "loud"
    broken["bias_noise"]["replica"][16] = values
    if change == "missing n":
        del broken["bias_noise"]["bias"][14]
    elif change == "extra n":
        broken["bias_noise"]["bias"][19] = values
    elif change == "string n":
        broken["bias_noise"]["bias"]["14"] = broken["bias_noise"]["bias"].pop(14)
    elif change == "named ring":
        broken["bias_noise"]["ring"] = broken["bias_noise"].pop("replica")
    elif change == "empty source":
        broken["bias_noise"]["replica"] = {}
    with pytest.raises(predict.ModelInputError, match="bias_noise"):
        predict.evaluate(broken)


def test_bias_noise_may_be_zero(measured):
    size = len(measured["bias_noise_freq"])
    quiet = dict(measured, bias_noise={"bias": {n: [0.0] * size for n in predict.NDIV}})
    row = predict.evaluate(quiet)["rows"][0]
    assert row["rj_by_source_ps"]["bias"] == 0.0 and "replica" not in row["rj_by_source_ps"]


@pytest.mark.parametrize("change", ["missing n", "missing node", "extra node", "nan", "text", "bool"])
def test_garbled_sensitivity(measured, change):
    broken = copy.deepcopy(measured)
    slopes = broken["sensitivity"][15]
    if change == "missing n":
        del broken["sensitivity"][15]
    elif change == "missing node":
        del slopes["vbn"]
    elif change == "extra node":
        slopes["vdd"] = 1e9
    elif change == "nan":
        slopes["vsw"] = float("nan")
    elif change == "text":
        slopes["vfix"] = "-7.65e9"
    else:
        slopes["vc"] = True
    with pytest.raises(predict.ModelInputError, match="sensitivity"):
        predict.evaluate(broken)


@pytest.mark.parametrize("inside", [9, 15, 16])
def test_bias_noise_needs_16_points_in_the_band(measured, inside):
    freq = np.concatenate(([1e3], np.logspace(4, 8, inside), [1e9]))
    resampled = dict(measured, bias_noise_freq=freq.tolist(), bias_noise={
        source: {n: np.exp(np.interp(np.log(freq), np.log(measured["bias_noise_freq"]), np.log(values))).tolist()
                 for n, values in by_n.items()} for source, by_n in measured["bias_noise"].items()})
    if inside >= 16:
        assert predict.evaluate(resampled)["rj_ps"] > 1
    else:
        with pytest.raises(predict.ModelInputError, match="16 points"):
            predict.evaluate(resampled)


# 100 MHZ REFERENCE MODE

def ref100_pump(measured):
    """The integer mode's pump with a doubled unit, as the range bit should give."""
    return {"iu": 2 * measured["iu"], "up_to_down": measured["up_to_down"],
            "pump_noise_slow": 4 * measured["pump_noise_slow"], "pump_noise_fast": 2 * measured["pump_noise_fast"],
            "reset_width": measured["reset_width"]}


@pytest.fixture(scope="module")
def ref100(measured):
    return predict.ref100_inputs(measured, ref100_pump(measured))


@pytest.fixture(scope="module")
def ref100_result(ref100):
    return predict.evaluate(ref100)


def test_ref100_figures(ref100, ref100_result):
    rows = ref100_result["rows"]
    assert [row["n"] for row in rows] == list(range(35, 46))
    assert ref100_result["bw_min_mhz"] == min(row["bw_mhz"][0] for row in rows)
    assert ref100_result["pm_min_deg"] == min(row["pm_deg"] for row in rows)
    assert ref100_result["rj_ps"] == pytest.approx(max(row["rj_ps"] for row in rows), rel=1e-6, abs=0)
    assert any("-150 dBc/Hz at 100 MHz" in note for note in ref100_result["notes"])
    # the loop figures come first, from the loop's inputs alone
    early = predict.loop_limits({key: ref100[key] for key in predict.LOOP_INPUTS + ("mode", "fref", "ns")})
    for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "gain"):
        assert early[name] == ref100_result[name]


def test_ref100_follows_its_own_rule(ref100, ref100_result):
    data = predict.validate(ref100)
    rows = trim.after_trim_ref100(predict.table(data), data["ns"], data["iu"], predict.local_kv(data["band_tuning"]),
                                  data["r"], data["c1"], data["c2"], data["up_to_down"])
    low, high, margin = trim.limits(rows)
    assert ref100_result["bw_min_mhz"] == pytest.approx(low / 1e6, rel=1e-12, abs=0)
    assert ref100_result["pm_min_deg"] == pytest.approx(margin, rel=1e-12, abs=0)
    assert all(each.fref == 100e6 and each.delay == 5e-9 for row in rows for each in row.loops)
    # the gain over N stays within the rule's spread, where the integer rule's would go as 1/N
    gains = [row["gain"] for row in ref100_result["rows"]]
    assert max(high for _, high in gains) / min(low for low, _ in gains) < 1.3


def test_ref100_reference_term_goes_with_n_squared(ref100, ref100_result):
    # L = 10^(-150/10)·N²·|H|² on the model's grid, integrated by hand for each trim outcome
    data = predict.validate(ref100)
    f = np.logspace(4, 8, 2000)
    for row, trimmed in zip(ref100_result["rows"], predict.trimmed_rows(data)):
        n = trimmed.n
        expected = [math.sqrt(2 * np.trapezoid(1e-15 * n ** 2 * each.closed_loop(f) ** 2, f)) / (2 * np.pi * n * 100e6)
                    * 1e12 for each in trimmed.loops]
        # a factor of 2 in the density is 41% in jitter
        found = row["rj_by_source_ps"]["reference"]
        assert min(abs(found / value - 1) for value in expected) < 2e-3


def test_ref100_bias_noise_from_the_neighbours(measured, ref100):
    for n, around in ((35, [14]), (40, [16]), (45, [18]), (36, [14, 15]), (39, [15, 16]), (44, [17, 18])):
        assert predict.neighbours(n * 100e6) == around
        for source in measured["bias_noise"]:
            expected = np.max([measured["bias_noise"][source][m] for m in around], axis=0)
            assert np.array_equal(ref100["bias_noise"][source][n], expected)
    assert ref100["sensitivity"][36] == measured["sensitivity"][14]
    assert ref100["sensitivity"][39] == measured["sensitivity"][16]  # 3.9 GHz lies nearer 4.0 than 3.75
    with pytest.raises(predict.ModelInputError):
        predict.neighbours(4.6e9)


def test_ref100_pump_moves_its_figures(measured, ref100_result):
    single = dict(ref100_pump(measured), iu=measured["iu"])
    result = predict.evaluate(predict.ref100_inputs(measured, single))
    assert result["bw_min_mhz"] < 0.75 * ref100_result["bw_min_mhz"]
    louder = dict(ref100_pump(measured), pump_noise_slow=100 * measured["pump_noise_slow"],
                  pump_noise_fast=100 * measured["pump_noise_fast"])
    assert predict.evaluate(predict.ref100_inputs(measured, louder))["rj_ps"] > ref100_result["rj_ps"]


@pytest.mark.parametrize("change", ["no pump entry", "extra pump entry", "integer fref", "integer ratio"])
def test_ref100_refuses_garbage(measured, ref100, change):
    if change == "no pump entry":
        pump = ref100_pump(measured)
        del pump["iu"]
        with pytest.raises(predict.ModelInputError, match="range bit"):
            predict.ref100_inputs(measured, pump)
        return
    if change == "extra pump entry":
        with pytest.raises(predict.ModelInputError, match="range bit"):
            predict.ref100_inputs(measured, dict(ref100_pump(measured), irange=1))
        return
    broken = dict(ref100, fref=250e6) if change == "integer fref" else dict(ref100, ns=[16, 40])
    with pytest.raises(predict.ModelInputError, match="100 MHz mode"):
        predict.evaluate(broken)
