import numpy as np
import pytest

import bias_check


# SUPPLY SENSITIVITY

def test_square_root_law_gives_one_half():
    vdd = 0.7
    values = [np.sqrt(vdd * s) for s in (0.99, 1.0, 1.01)]
    assert bias_check.supply_sensitivity(*values) == pytest.approx(0.5, rel=0.01)


def test_falling_quantity_is_negative():
    values = [1.0 / (0.7 * s) for s in (0.99, 1.0, 1.01)]
    assert bias_check.supply_sensitivity(*values) == pytest.approx(-1.0, rel=0.02)


def test_worse_side_is_taken_in_either_order():
    # 0.1% below, 0.3% above: the upper side is the worse
    assert bias_check.supply_sensitivity(0.999, 1.0, 1.003) == pytest.approx(0.3)
    # and mirrored, so the lower side is the worse
    assert bias_check.supply_sensitivity(0.997, 1.0, 1.001) == pytest.approx(0.3)


def test_step_scales_the_answer():
    assert bias_check.supply_sensitivity(0.98, 1.0, 1.02, step=0.02) == pytest.approx(1.0)


@pytest.mark.parametrize("points", [(np.nan, 1.0, 1.0), (1.0, 0.0, 1.0), (1.0, 1.0, np.inf)])
def test_unusable_points_raise(points):
    with pytest.raises(bias_check.MeasureError):
        bias_check.supply_sensitivity(*points)


# SETTLING

def exponential(tau, stop=2e-6, step=1e-10, final=0.45):
    t = np.arange(0.0, stop, step)
    return t, final * (1.0 - np.exp(-t / tau))


def test_settle_time_of_an_exponential():
    t, v = exponential(50e-9)
    expected = 50e-9 * np.log(0.45 / 1e-3)
    assert bias_check.settle_time(t, v, 0.45, 1e-3) == pytest.approx(expected, abs=1e-9)


def test_settle_time_tells_twice_the_time_constant():
    t, fast = exponential(50e-9)
    _, slow = exponential(100e-9)
    ratio = bias_check.settle_time(t, slow, 0.45, 1e-3) / bias_check.settle_time(t, fast, 0.45, 1e-3)
    assert ratio == pytest.approx(2.0, rel=0.01)


def test_settle_time_counts_from_start():
    t, v = exponential(50e-9)
    late = np.interp(t - 300e-9, t, v, left=0.0)
    assert bias_check.settle_time(t, late, 0.45, 1e-3, start=300e-9) == pytest.approx(
        50e-9 * np.log(0.45 / 1e-3), abs=1e-9)


def test_settle_time_sees_a_late_excursion():
    t, v = exponential(50e-9)
    v = v.copy()
    v[(t > 1.5e-6) & (t < 1.51e-6)] += 5e-3
    assert bias_check.settle_time(t, v, 0.45, 1e-3) > 1.5e-6


def test_unsettled_run_raises():
    t, v = exponential(1e-6)
    with pytest.raises(bias_check.MeasureError, match="end of the run"):
        bias_check.settle_time(t, v, 0.45, 1e-3)


def test_garbled_waveform_raises():
    t, v = exponential(50e-9)
    with pytest.raises(bias_check.MeasureError):
        bias_check.settle_time(t, v[:-1], 0.45, 1e-3)
    v = v.copy()
    v[10] = np.nan
    with pytest.raises(bias_check.MeasureError):
        bias_check.settle_time(t, v, 0.45, 1e-3)


# SLEWING

def test_move_time_of_a_rising_ramp():
    t = np.linspace(0.0, 200e-9, 2001)
    v = 0.2 + np.clip(t - 50e-9, 0.0, None) * 3e6  # 3 V/us from 50 ns
    assert bias_check.move_time(t, v, 0.1, 50e-9) == pytest.approx(0.1 / 3e6, abs=2e-10)


def test_move_time_of_a_falling_ramp_needs_a_negative_distance():
    t = np.linspace(0.0, 200e-9, 2001)
    v = 0.33 - np.clip(t - 50e-9, 0.0, None) * 2e6
    assert bias_check.move_time(t, v, -0.1, 50e-9) == pytest.approx(50e-9, abs=2e-10)
    with pytest.raises(bias_check.MeasureError, match="never moves"):
        bias_check.move_time(t, v, 0.1, 50e-9)


def test_move_time_outside_the_run_raises():
    t = np.linspace(0.0, 200e-9, 2001)
    with pytest.raises(bias_check.MeasureError):
        bias_check.move_time(t, t, 0.1, 300e-9)


# TAPS

def test_taps_span_the_window():
    assert bias_check.tap_drop(0) == pytest.approx(0.545)
    assert bias_check.tap_drop(7) == pytest.approx(0.345)
    assert bias_check.tap_drop(3) > bias_check.tap_drop(4)
