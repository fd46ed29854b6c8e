import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import trim
from tb import analog, expect

CASES = Path(__file__).resolve().parent / "cases"
TT = analog.load(CASES / "logic_params_tt.json")
PERIOD = 1 / TT.fref


def controls(band=7, icode=12, ndiv=16, div_rst=0, psel=0, pre_vc=1, pre_fil=0, loop_en=0, bias_byp=0, irange=0):
    return analog.Controls(band, icode, ndiv, div_rst, psel, pre_vc, pre_fil, loop_en, bias_byp, irange)


def with_bias(step, drift, tau):
    data = json.loads((CASES / "logic_params_tt.json").read_text())
    return analog.parameters(dict(data, bias_step_hz=step, bias_drift_hz=drift, bias_tau_s=tau))


def run(model, setting, spans, first=0):
    events = []
    for k in range(first, first + spans):
        events += model.span(k * PERIOD, (k + 1) * PERIOD, setting)
    return events


# RING

def test_ring_meets_the_measured_points():
    ring = analog.Ring(TT)
    assert ring.frequency(5, 0.255) == pytest.approx(4.462e9, rel=1e-9)
    assert ring.frequency(9, TT.taps[0]) == pytest.approx(3.9446e9, rel=1e-9)
    assert ring.frequency(9, TT.taps[-1]) == pytest.approx(3.1154e9, rel=1e-9)


def test_unmeasured_band_takes_the_nearest_shape():
    # band 0 bends like band 5: s(0.5) = (4.9772 - 4.4620)/(4.9772 - 3.9350)
    share = (4.9772 - 4.4620) / (4.9772 - 3.9350)
    assert analog.Ring(TT).frequency(0, 0.255) == pytest.approx(7.3246e9 - (7.3246e9 - 5.8205e9) * share, rel=1e-9)


def test_ring_beyond_the_window():
    ring = analog.Ring(TT)
    below = ring.frequency(9, TT.taps[0] - 0.02)
    assert ring.frequency(9, TT.taps[0]) < below < ring.frequency(9, TT.taps[0] - 0.05)
    assert ring.frequency(9, 0.0) == ring.frequency(9, TT.taps[0] - analog.TUNING_MARGIN)


# OPEN LOOP

def test_open_loop_count_at_tap_0():
    model = analog.AnalogModel(TT, 0.3)
    events = run(model, controls(psel=0), 200)
    exact = 200 * analog.Ring(TT).frequency(7, TT.taps[0]) / (16 * TT.fref)
    rises = sum(1 for _, name, level in events if name == "div_clk" and level == 1)
    assert exact == pytest.approx(220.56, abs=0.01)
    assert rises in (math.floor(exact), math.ceil(exact))


def test_divider_held_in_reset_then_counts_from_its_start_phase():
    model = analog.AnalogModel(TT, 0.5)
    assert not [e for e in run(model, controls(div_rst=1, psel=0), 10) if e[1] == "div_clk" and e[2] == 1]
    rises = [t for t, name, level in run(model, controls(psel=0), 4, 10) if name == "div_clk" and level == 1]
    frequency = analog.Ring(TT).frequency(7, TT.taps[0])
    assert rises[0] == pytest.approx(10 * PERIOD + 8 / frequency, abs=2e-12)
    assert rises[1] - rises[0] == pytest.approx(16 / frequency, abs=1e-12)


def test_vc_follows_a_tap_alone_within_a_few_nanoseconds():
    model = analog.AnalogModel(TT)
    run(model, controls(psel=7), 2)
    assert model.vc == pytest.approx(TT.taps[7], abs=0.2 * math.exp(-2 * PERIOD / analog.VC_TAU))
    assert model.v_ctl == pytest.approx(TT.taps[4])  # the filter holds


# BIAS FILTER

@pytest.mark.parametrize("sign", [1, -1])
def test_bias_drift_moves_a_32_cycle_count(sign):
    # band 7 at tap 4 runs near 3.6 GHz, so an eighth of it adds about 3.6 to the count
    f = float(analog.Ring(TT).frequency(7, TT.taps[4]))
    params = with_bias(0.0, sign * f / 8, 1e-12)
    start_phase = 0.3
    counts = []
    for setting in (TT, params):
        model = analog.AnalogModel(setting, start_phase)
        events = run(model, controls(psel=4), 32)
        counts.append(sum(1 for _, name, level in events if name == "div_clk" and level == 1))
    needed = 16 * (1 - start_phase)
    expected = [math.floor((32 * PERIOD * rate - needed) / 16) + 1 for rate in (f, f * (1 + sign / 8))]
    assert counts == expected
    assert abs(counts[1] - counts[0] - sign * 32 * f / 8 / (16 * TT.fref)) < 1


def test_bias_offset_follows_its_time_constant():
    params = with_bias(0.0, -20e6, 5e-6)
    assert analog.bias_offset(params, 0.0) == 0.0
    assert analog.bias_offset(params, 5e-6) == pytest.approx(-20e6 * 0.6321, rel=1e-4)
    assert analog.bias_offset(params, 1.0) == pytest.approx(-20e6)
    stepped = with_bias(3e5, -20e6, 5e-6)
    assert analog.bias_offset(stepped, 0.0) == pytest.approx(3e5)
    assert analog.bias_offset(stepped, 5e-6) == pytest.approx(3e5 / math.e - 20e6 * 0.6321, rel=1e-4)
    assert analog.mean_bias_offset(params, 0.0, 15e-6) == pytest.approx(-20e6 * (1 - (1 - math.exp(-3)) / 3))


def test_ring_takes_the_offset_from_the_fall_of_the_bypass():
    # tau of 40 periods; the divider's period at t = tau after the fall shows 63% of the drift
    f = float(analog.Ring(TT).frequency(7, TT.taps[4]))
    drift, tau = f / 10, 40 * PERIOD
    model = analog.AnalogModel(with_bias(0.0, drift, tau), 0.3)
    run(model, controls(psel=4, bias_byp=1), 10)
    assert model.offset == 0.0
    events = run(model, controls(psel=4), 60, 10)
    rises = np.array([t for t, name, level in events if name == "div_clk" and level == 1])
    after = rises - 10 * PERIOD
    k = int(np.searchsorted(after, tau))
    measured = 16 / (after[k] - after[k - 1]) - f
    middle = 0.5 * (after[k] + after[k - 1])
    assert measured == pytest.approx(float(analog.bias_offset(model.params, middle)), rel=2e-3)
    assert float(analog.bias_offset(model.params, tau)) == pytest.approx(0.6321 * drift, rel=1e-4)


def test_bypass_takes_the_offset_away_at_once_and_restarts_it():
    model = analog.AnalogModel(with_bias(1e6, 20e6, 10 * PERIOD), 0.3)
    run(model, controls(psel=4), 30)
    assert model.offset == pytest.approx(analog.mean_bias_offset(model.params, 29 * PERIOD, 30 * PERIOD))
    assert model.offset > 18e6
    run(model, controls(psel=4, bias_byp=1), 1, 30)
    assert model.offset == 0.0
    run(model, controls(psel=4), 1, 31)
    assert model.offset == pytest.approx(analog.mean_bias_offset(model.params, 0.0, PERIOD))
    assert model.offset < 3e6


def test_closed_loop_takes_up_the_drift():
    # the same lock as test_loop_pulls_in_to_the_lock_point with 20 MHz more from the bias filter
    model = analog.AnalogModel(with_bias(0.0, 20e6, 20 * PERIOD), 0.55)
    run(model, controls(band=7, psel=3, pre_fil=1, bias_byp=1), 20)
    run(model, controls(band=7, icode=12, pre_vc=0, loop_en=1), 300, 20)
    ring = analog.Ring(TT)
    assert abs(model.error) < 2e-12
    assert model.offset == pytest.approx(20e6, rel=1e-4)
    assert ring.frequency(7, model.vc) + 20e6 == pytest.approx(16 * TT.fref, rel=1e-5)


# PRESET PATH

def test_small_preset_step_rings_as_a_second_order_system():
    natural, damping, step = TT.preset_natural, TT.preset_damping, 1e-3
    times, values, _ = analog.preset_response(0.0, 0.0, step, 60e-9, 1e12, natural, damping)
    damped = natural * math.sqrt(1 - damping ** 2)
    exact = 1 - np.exp(-damping * natural * times) * (np.cos(damped * times) +
                                                     damping / math.sqrt(1 - damping ** 2) * np.sin(damped * times))
    assert np.max(np.abs(values / step - exact)) < 0.01


def test_large_preset_step_slews():
    times, values, rate = analog.preset_response(0.2, 0.0, 0.314, 30e-9, TT.preset_slew, TT.preset_natural,
                                                 TT.preset_damping)
    assert rate == pytest.approx(TT.preset_slew)
    assert values[-1] - 0.2 == pytest.approx(TT.preset_slew * 30e-9, rel=0.15)
    assert values[-1] < 0.314


def test_preset_charges_the_filter_through_vpre():
    model = analog.AnalogModel(TT)
    run(model, controls(psel=0), 10)
    run(model, controls(psel=7, pre_fil=1), 8, 10)
    assert TT.taps[4] < model.v_ctl == model.v_x == model.vc < TT.taps[7]
    run(model, controls(psel=7, pre_fil=1), 40, 18)
    assert model.v_ctl == pytest.approx(TT.taps[7], abs=2e-3)


# PFD FLAGS

@pytest.mark.parametrize("late, lead", [(40e-12, 0), (70e-12, 1), (200e-12, 1)])
def test_lead_when_the_divider_comes_late(late, lead):
    model = analog.AnalogModel(TT)
    events = model.pfd_flags(0.0, PERIOD, [late])
    assert [(name, level) for _, name, level in sorted(events)] == [("lead", lead), ("lag", 0)]
    assert model.error == pytest.approx(late)


@pytest.mark.parametrize("early, lag", [(40e-12, 0), (70e-12, 1)])
def test_lag_when_the_divider_comes_early(early, lag):
    # the first edge answers the reference at 0, the second comes before the next one
    model = analog.AnalogModel(TT)
    events = model.pfd_flags(0.0, PERIOD, [5e-12, PERIOD - early])
    assert [(name, level) for _, name, level in sorted(events)] == [("lead", 0), ("lag", 0), ("lag", lag)]
    events = model.pfd_flags(PERIOD, 2 * PERIOD, [])
    assert [(name, level) for _, name, level in events] == [("lead", 0)]
    assert model.error == pytest.approx(-early)


# CLOSED LOOP

def test_loop_pulls_in_to_the_lock_point():
    model = analog.AnalogModel(TT, 0.55)
    run(model, controls(band=7, psel=3, pre_fil=1), 20)
    events = run(model, controls(band=7, icode=12, pre_vc=0, loop_en=1), 200, 20)
    ring = analog.Ring(TT)
    assert abs(model.error) < 2e-12
    assert ring.frequency(7, model.vc) == pytest.approx(16 * TT.fref, rel=1e-4)
    assert not [e for e in events if e[0] > 150 * PERIOD and e[1] in ("lead", "lag") and e[2]]


# PARAMETERS

def test_parameter_set_records_its_source():
    for corner in ("tt", "ss", "ff", "ss_wire2x"):
        params = analog.load(CASES / f"logic_params_{corner}.json")
        assert params.corner == corner and "908ac99" in params.source


@pytest.mark.parametrize("change", [
    {"iu": None}, {"band_f_tap0": [1.0] * 15}, {"tap_vc": [0.3, 0.2] * 4}, {"band_tuning": {"5": [[0.1], [1e9]]}},
    {"c1": "27p"}, {"preset_slew": -1.0}, {"source": ""}, {"spare": 1},
])
def test_garbled_parameter_set(change):
    data = json.loads((CASES / "logic_params_tt.json").read_text())
    for key, value in change.items():
        if value is None:
            del data[key]
        else:
            data[key] = value
    with pytest.raises(analog.ParameterError):
        analog.parameters(data)


def test_parameter_set_without_bias_keys_has_no_offset():
    assert TT.bias_step == TT.bias_drift == 0.0
    params = with_bias(-3e5, 2e7, 5e-6)
    assert (params.bias_step, params.bias_drift, params.bias_tau) == (-3e5, 2e7, 5e-6)


@pytest.mark.parametrize("change", [
    {"bias_step_hz": 0.0}, {"bias_step_hz": 0.0, "bias_drift_hz": 1e6},
    {"bias_step_hz": 0.0, "bias_drift_hz": 1e6, "bias_tau_s": 0.0},
    {"bias_step_hz": 0.0, "bias_drift_hz": 1e6, "bias_tau_s": -5e-6},
    {"bias_step_hz": float("nan"), "bias_drift_hz": 1e6, "bias_tau_s": 5e-6},
    {"bias_step_hz": 0.0, "bias_drift_hz": float("inf"), "bias_tau_s": 5e-6},
    {"bias_step_hz": 0.0, "bias_drift_hz": "1e6", "bias_tau_s": 5e-6},
    {"bias_step_hz": 0.0, "bias_drift_hz": 1e6, "bias_tau_s": True},
    {"bias_step_hz": None, "bias_drift_hz": 1e6, "bias_tau_s": 5e-6},
])
def test_garbled_bias_keys(change):
    data = json.loads((CASES / "logic_params_tt.json").read_text())
    with pytest.raises(analog.ParameterError):
        analog.parameters(dict(data, **change))


def test_unreadable_parameter_file(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"corner": "tt",')
    with pytest.raises(analog.ParameterError):
        analog.load(path)
    with pytest.raises(analog.ParameterError):
        analog.load(tmp_path / "none.json")


# EXPECTATIONS

def test_search_path():
    assert expect.search_path(np.full(16, 40)) == [8, 12, 14, 15]
    assert expect.search_path(np.full(16, 20)) == [8, 4, 2, 1, 0]


def test_search_keeps_the_nearer_band_and_the_faster_on_a_tie():
    ring = analog.Ring(TT)
    band, path = expect.searched_band(ring, [(8, 29), (4, 38), (6, 33), (7, 31)], 16, TT.fref, TT.taps)
    assert (band, path) == (6, [8, 4, 6, 7])
    band, _ = expect.searched_band(ring, [(8, 29), (4, 38), (6, 34), (7, 31)], 16, TT.fref, TT.taps)
    assert band == 7


def test_trim_outcomes_over_both_readings():
    ring = analog.Ring(TT)
    assert expect.trim_outcomes(ring, 8, 16, TT.fref, TT.taps) == {8}
    # band 9's tap 0 count is 63.11, which reads 63 (too slow) or 64
    assert expect.trim_outcomes(ring, 9, 16, TT.fref, TT.taps) == {8, 9}
    assert expect.trim_outcomes(ring, 15, 14, 0.9 * TT.f_tap7[15] / 14, TT.taps) == {None}
    assert trim.delta_counts(TT.f_tap0[8], TT.f_tap7[8], 16, TT.fref) == (13, 15)


def test_search_trials_from_records():
    from types import SimpleNamespace as Row

    rows = [Row(state=state, controls=Row(band=band), search_count=count) for state, band, count in
            [(0, 8, 0), (1, 8, 0), (1, 8, 0), (1, 4, 29), (1, 4, 29), (1, 6, 38), (2, 6, 33), (2, 6, 33)]]
    assert expect.search_trials(rows) == [(8, 29), (4, 38), (6, 33)]


def test_pump_charges_a_held_filter_while_the_trim_counts():
    # at tap 0 the divider runs 17% fast, so DN pulses raise vctl until the pump runs out of headroom
    held = analog.AnalogModel(TT, 0.3)
    pumped = analog.AnalogModel(TT, 0.3, pump_in_hold=True)
    for model in (held, pumped):
        run(model, controls(band=6, psel=4, pre_fil=1), 20)
        run(model, controls(band=6, psel=0), 73, 20)
    assert held.v_ctl == pytest.approx(TT.taps[4])
    assert TT.taps[-1] + 0.05 < pumped.v_ctl <= TT.taps[-1] + analog.COMPLIANCE
    run(pumped, controls(band=6, psel=7), 73, 93)
    assert pumped.v_ctl < TT.taps[4] - 0.01  # UP pulses at tap 7 bring it back and past


def test_trim_outcomes_with_the_bias_offset():
    # 62.5 MHz adds one to a 64-cycle count at N = 16: band 9's tap 0 count becomes 64.11
    ring = analog.Ring(TT)
    one = 16 * TT.fref / 64
    assert expect.trim_outcomes(ring, 9, 16, TT.fref, TT.taps, (one, one)) == {9}
    assert expect.trim_outcomes(ring, 9, 16, TT.fref, TT.taps, (-one, 0.0)) == {8, 9}
    assert expect.delta_range(TT.f_tap0[8], TT.f_tap7[8], 16, TT.fref) == (13, 15)
    assert expect.delta_range(TT.f_tap0[8], TT.f_tap7[8], 16, TT.fref, (0.0, one)) == (12, 16)
    assert expect.delta_range(TT.f_tap0[8], TT.f_tap7[8], 16, TT.fref, (one, one)) == (13, 15)


def bypass_rows(rows):
    from types import SimpleNamespace as Row

    return [Row(cycle=k, rst_n=rst_n, state=state, controls=Row(bias_byp=byp)) for k, (rst_n, state, byp)
            in enumerate(rows)]


def test_bypass_follows_reset_and_start():
    rows = [(0, 0, 1), (1, 0, 1), (1, 1, 0), (1, 2, 0), (1, 6, 0), (1, 0, 1), (1, 1, 0)]
    assert expect.bypass(bypass_rows(rows)) == []


@pytest.mark.parametrize("rows, word", [
    ([(0, 0, 1), (1, 0, 0), (1, 1, 0)], "cycle 1 in state 0"),  # opened in start
    ([(0, 0, 1), (1, 0, 1), (1, 1, 1)], "cycle 2 in state 1"),  # still closed in search
    ([(0, 0, 1), (1, 6, 0), (1, 0, 0), (1, 1, 0)], "cycle 2 in state 0"),  # not closed again after a restart
    ([(1, 0, 1), (1, 1, 0)], "never read 1 in reset"),
])
def test_bypass_misses(rows, word):
    misses = expect.bypass(bypass_rows(rows))
    assert any(word in miss for miss in misses), misses


# LEAD AND LAG THRESHOLD

def test_threshold_from_each_corner_set():
    found = {corner: analog.load(CASES / f"logic_params_{corner}.json") for corner in ("tt", "ss", "ff", "ss_wire2x")}
    figures = {corner: (round(p.lead_threshold * 1e12, 3), round(p.lag_threshold * 1e12, 3))
               for corner, p in found.items()}
    assert figures == {"tt": (55.6, 59.4), "ss": (70.6, 71.85), "ff": (50.6, 50.6), "ss_wire2x": (80.6, 79.4)}
    assert all("spe bench window search" in p.threshold_source for p in found.values())


def test_set_without_a_threshold_takes_the_default():
    data = json.loads((CASES / "logic_params_tt.json").read_text())
    del data[analog.THRESHOLD_KEY]
    params = analog.parameters(data)
    assert params.lead_threshold == params.lag_threshold == analog.LEAD_LAG_THRESHOLD


@pytest.mark.parametrize("late, lead", [(79e-12, 0), (82e-12, 1)])
def test_lead_at_the_corner_threshold(late, lead):
    model = analog.AnalogModel(analog.load(CASES / "logic_params_ss_wire2x.json"))
    events = model.pfd_flags(0.0, PERIOD, [late])
    assert [(name, level) for _, name, level in sorted(events)] == [("lead", lead), ("lag", 0)]


@pytest.mark.parametrize("early, lag", [(79e-12, 0), (80e-12, 1)])
def test_lag_at_its_own_threshold(early, lag):
    # lag's threshold at ss_wire2x is 79.4 ps, lead's 80.6 ps
    model = analog.AnalogModel(analog.load(CASES / "logic_params_ss_wire2x.json"))
    events = model.pfd_flags(0.0, PERIOD, [5e-12, PERIOD - early])
    assert [(name, level) for _, name, level in sorted(events)][-1] == ("lag", lag)


@pytest.mark.parametrize("entry", [
    "32.5 ps", {"lead_s": [3e-11, 3.5e-11], "lag_s": [3e-11, 3.5e-11]},
    {"lead_s": [3e-11, 3.5e-11], "lag_s": [3e-11, 3.5e-11], "source": ""},
    {"lead_s": [3e-11, 3.5e-11], "lag_s": [3e-11, 3.5e-11], "source": "run", "spare": 1},
    {"lead_s": [3e-11], "lag_s": [3e-11, 3.5e-11], "source": "run"},
    {"lead_s": [3.5e-11, 3e-11], "lag_s": [3e-11, 3.5e-11], "source": "run"},
    {"lead_s": [0.0, 3e-11], "lag_s": [3e-11, 3.5e-11], "source": "run"},
    {"lead_s": [30, 35], "lag_s": [30, 35], "source": "run"},
    {"lead_s": [3e-11, float("nan")], "lag_s": [3e-11, 3.5e-11], "source": "run"},
    {"lead_s": [3e-11, 3.5e-11], "lag_s": ["3e-11", 3.5e-11], "source": "run"},
])
def test_garbled_threshold(entry):
    data = json.loads((CASES / "logic_params_tt.json").read_text())
    with pytest.raises(analog.ParameterError):
        analog.parameters(dict(data, **{analog.THRESHOLD_KEY: entry}))


# STOPPED REFERENCE

def locked_model():
    model = analog.AnalogModel(TT, 0.55)
    run(model, controls(band=7, psel=3, pre_fil=1), 20)
    run(model, controls(band=7, icode=12, pre_vc=0, loop_en=1), 200, 20)
    return model


def test_dn_runs_vc_to_the_pump_headroom_while_the_reference_is_stopped():
    model = locked_model()
    start, begin = 220 * PERIOD, model.vc
    closed = controls(band=7, icode=12, pre_vc=0, loop_en=1)
    events = []
    for k in range(40):
        events += model.span(start + k * 1e-9, start + (k + 1) * 1e-9, closed, reference=False, next_edge=1.0)
    rises = [t for t, name, level in events if name == "div_clk" and level == 1]
    assert model.down and not model.up
    assert not [event for event in events if event[1] == "lead"]
    assert 8 <= len(rises) <= 10
    assert model.vc > begin + 0.02
    for k in range(40, 400):
        model.span(start + k * 1e-9, start + (k + 1) * 1e-9, closed, reference=False, next_edge=1.0)
    assert model.v_ctl == pytest.approx(TT.taps[-1] + analog.COMPLIANCE)


def test_divider_keeps_running_on_the_held_tap():
    model = locked_model()
    start = 220 * PERIOD
    held = controls(band=8, icode=12, psel=4, pre_vc=1, pre_fil=1, bias_byp=1)
    events = []
    for k in range(400):
        events += model.span(start + k * 1e-9, start + (k + 1) * 1e-9, held, reference=False, next_edge=1.0)
    assert model.vc == pytest.approx(TT.taps[4], abs=1e-4)
    late = [t for t, name, level in events if name == "div_clk" and level == 1 and t > start + 200e-9]
    f = analog.Ring(TT).frequency(8, TT.taps[4])
    assert 16 / np.mean(np.diff(late)) == pytest.approx(f, rel=1e-3)


def test_lag_waits_for_the_returning_reference():
    # a DN pulse set 40 ps before the reference returns stays below the 59.4 ps threshold
    model = analog.AnalogModel(TT)
    events = model.pfd_flags(0.0, 1e-9, [0.5e-9], reference=False, next_edge=0.5e-9 + 40e-12)
    assert [(name, level) for _, name, level in events] == [("lag", 0)]
    model = analog.AnalogModel(TT)
    events = model.pfd_flags(0.0, 1e-9, [0.5e-9], reference=False, next_edge=0.5e-9 + 70e-12)
    assert model.down and [(name, level) for _, name, level in events] == [("lag", 1)]


# 100 MHZ REFERENCE

def with_range(iu, ratio):
    # a synthetic range, not a measured one
    data = json.loads((CASES / "logic_params_tt.json").read_text())
    return analog.parameters(dict(data, iu_ref100=iu, up_to_down_ref100=ratio))


def test_pump_takes_the_range_unit_with_irange_high():
    params = with_range(2 * TT.iu, 1.5)
    model = analog.AnalogModel(params)
    i_up, i_dn = model.pump(12, 1)
    assert (i_up + i_dn) / 2 == pytest.approx(20 * 2 * TT.iu) and i_up / i_dn == pytest.approx(1.5)
    i_up, i_dn = model.pump(12, 0)
    assert (i_up + i_dn) / 2 == pytest.approx(20 * TT.iu) and i_up / i_dn == pytest.approx(TT.up_to_down)


def test_set_without_the_range_cannot_run_the_100_mhz_mode():
    data = json.loads((CASES / "logic_params_tt.json").read_text())
    bare = analog.parameters({key: value for key, value in data.items() if not key.endswith("_ref100")})
    assert TT.iu_ref100 is not None and bare.iu_ref100 is None
    with pytest.raises(analog.ParameterError, match="iu_ref100"):
        analog.require_range(bare)
    model = analog.AnalogModel(bare)
    with pytest.raises(analog.ParameterError):
        model.pump(12, 1)
    run(model, controls(band=7, psel=3, pre_fil=1, irange=1), 4)
    with pytest.raises(analog.ParameterError):
        run(model, controls(band=7, pre_vc=0, loop_en=1, irange=1), 1, 4)


@pytest.mark.parametrize("change", [
    {"iu_ref100": 3e-6}, {"up_to_down_ref100": 1.0}, {"iu_ref100": 0.0, "up_to_down_ref100": 1.0},
    {"iu_ref100": "3u", "up_to_down_ref100": 1.0}, {"iu_ref100": 3e-6, "up_to_down_ref100": float("nan")},
])
def test_garbled_range_keys(change):
    data = json.loads((CASES / "logic_params_tt.json").read_text())
    data = {key: value for key, value in data.items() if not key.endswith("_ref100")}
    with pytest.raises(analog.ParameterError):
        analog.parameters(dict(data, **change))


def test_new_ratio_starts_at_the_next_divider_edge():
    # vc driven to tap 3 on band 7: the cycle in progress ends at 16 ring cycles and every later one takes 40
    model = analog.AnalogModel(TT, 0.0)
    setting = controls(band=7, psel=3, pre_vc=1, pre_fil=1)
    run(model, setting, 600)
    f = float(analog.Ring(TT).frequency(7, model.vc))
    events = run(model, setting, 1, 600) + run(model, controls(band=7, ndiv=40, psel=3, pre_vc=1, pre_fil=1), 12, 601)
    rises = [t for t, name, level in events if name == "div_clk" and level == 1]
    switch = 601 * PERIOD
    before = [t for t in rises if t < switch]
    after = [t for t in rises if t >= switch]
    assert before and len(after) >= 3
    assert after[0] - before[-1] == pytest.approx(16 / f, rel=1e-6)
    assert np.diff(after) == pytest.approx(40 / f, rel=1e-6)


def test_counts_of_each_mode():
    assert expect.counting(16) == expect.Counting(16, 32, 32, 64, 64)
    assert expect.counting(40, True) == expect.Counting(16, 16, 40, 32, 80, True)
    # at 100 MHz a 32-cycle count at ratio 16 reads 2·f/100 MHz: 80 and 62 exactly, 80.4 either way
    count = expect.counting(40, True)
    assert expect.delta_range(4.0e9, 3.1e9, 40, 100e6, count=count) == (18, 18)
    assert expect.delta_range(4.02e9, 3.1e9, 40, 100e6, count=count) == (18, 19)
    assert expect.rule(40, 18, True) == trim.pick_icode_ref100(40, 18) == 16
    assert expect.rule(40, 18) == trim.pick_icode(18)


def test_search_at_100_mhz_against_n():
    ring = analog.Ring(TT)
    count = expect.counting(40, True)
    # band 6 reads 41 and band 7 38 against 40, so band 6 is nearer
    band, path = expect.searched_band(ring, [(8, 36), (4, 45), (6, 41), (7, 38)], 40, 100e6, TT.taps, count=count)
    assert (band, path) == (6, [8, 4, 6, 7])
    band, _ = expect.searched_band(ring, [(8, 36), (4, 45), (6, 42), (7, 39)], 40, 100e6, TT.taps, count=count)
    assert band == 7


def ratio_rows(rows):
    from types import SimpleNamespace as Row

    return [Row(cycle=k, rst_n=1, state=state, controls=Row(ndiv=ndiv, irange=irange))
            for k, (state, ndiv, irange) in enumerate(rows)]


def test_ratio_follows_the_state_in_the_100_mhz_mode():
    good = [(0, 16, 1), (1, 16, 1), (2, 16, 1), (3, 38, 1), (4, 38, 1), (6, 38, 1)]
    assert expect.ratios(ratio_rows(good), 38, True) == []
    assert expect.counting_ratio(ratio_rows(good)) == []
    assert expect.ratios(ratio_rows([(1, 15, 0), (3, 15, 0), (6, 15, 0)]), 15) == []
    for wrong in ([(1, 16, 1), (2, 38, 1)], [(1, 16, 1), (3, 16, 1)], [(1, 16, 0), (3, 38, 0)]):
        assert expect.ratios(ratio_rows(wrong), 38, True)
    assert expect.counting_ratio(ratio_rows([(2, 38, 1)])) and expect.counting_ratio(ratio_rows([(6, 16, 1)]))
    assert expect.ratios(ratio_rows([(6, 15, 1)]), 15)


def test_lock_time_lists_of_each_mode():
    from tb import test_lock

    integer, ref100 = test_lock.cases(), test_lock.cases("ref100")
    assert len(integer) == 20 and len(ref100) == 44
    assert ref100[0].name == "lock100_n35_phase0" and ref100[-1].name == "lock100_n45_phase3"
    assert all(case.ref100 and 35 <= case.n <= 45 for case in ref100) and not any(c.ref100 for c in integer)
    assert not {case.name for case in integer} & {case.name for case in ref100}
    phases = sorted(case.start_phase for case in ref100 if case.n == 40)
    assert phases == pytest.approx([0.0625, 0.3125, 0.5625, 0.8125])
    with pytest.raises(ValueError):
        test_lock.cases("fractional")


def test_synthetic_range_is_twice_the_integer_unit():
    from tb import cases

    for corner in ("tt", "ss", "ff", "ss_wire2x"):
        measured = analog.load(CASES / f"logic_params_{corner}.json")
        params = cases.parameters(corner, pump_range="synthetic")
        assert params.iu_ref100 == pytest.approx(2 * measured.iu, rel=1e-6)
        assert params.up_to_down_ref100 == measured.up_to_down
    assert "synthetic" in json.loads(cases.SYNTHETIC_RANGE.read_text())["source"]
    with pytest.raises(analog.ParameterError):
        cases.parameters("tt", pump_range="measured")
    with pytest.raises(analog.ParameterError):
        cases.synthetic_range("nokit", "synthetic")


def test_every_100_mhz_logic_case_takes_the_measured_pump_range():
    from tb import test_logic

    ref100 = [case for case in test_logic.CASES if case.ref100 or case.kind == "mode_change"]
    assert len(ref100) == 44 + 8
    assert not any("pump_range" in case.options for case in ref100)
