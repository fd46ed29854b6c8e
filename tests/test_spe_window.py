import numpy as np
import pytest

import spe


def pfd(lead_ps, lag_ps, log=None):
    """Flags of a PFD whose lead sets past lead_ps of div after ref and lag past lag_ps of div before."""
    def measure(skews):
        if log is not None:
            log.append(list(skews))
        return [s > lead_ps * 1e-12 for s in skews], [-s > lag_ps * 1e-12 for s in skews]
    return measure


# ONE SIDE

def test_side_threshold_brackets_the_first_set_flag():
    skews = np.array([-40, -30, -20, -10, 0, 10, 20, 30, 40]) * 1e-12
    leads = [False, False, False, False, False, False, False, True, True]
    lags = [True, True, False, False, False, False, False, False, False]
    assert spe.side_threshold(skews, leads, lags, 1) == pytest.approx((20e-12, 30e-12))
    assert spe.side_threshold(skews, leads, lags, -1) == pytest.approx((20e-12, 30e-12))


def test_side_threshold_in_either_order():
    skews = np.array([40, 0, -30, 20, 10, -10, 30, -20]) * 1e-12
    leads = [s > 25e-12 for s in skews]
    lags = [-s > 15e-12 for s in skews]
    for order in (slice(None), slice(None, None, -1)):
        args = (skews[order], leads[order], lags[order])
        assert spe.side_threshold(*args, 1) == pytest.approx((20e-12, 30e-12))
        assert spe.side_threshold(*args, -1) == pytest.approx((10e-12, 20e-12))


def test_side_threshold_refuses_garbled_flags():
    skews = np.array([0, 10, 20, 30]) * 1e-12
    clear = [False] * 4
    with pytest.raises(spe.MeasureError, match="smallest"):
        spe.side_threshold(skews, [True] * 4, clear, 1)
    with pytest.raises(spe.MeasureError, match="clears again"):
        spe.side_threshold(skews, [False, True, False, True], clear, 1)
    with pytest.raises(spe.MeasureError, match="never set"):
        spe.side_threshold(skews, clear, clear, 1)
    with pytest.raises(spe.MeasureError, match="wrong flag"):
        spe.side_threshold(skews, [False, False, True, True], [False, False, False, True], 1)
    with pytest.raises(spe.MeasureError, match="readings"):
        spe.side_threshold(skews, clear[:3], clear, 1)


def test_swapped_inputs_are_refused():
    # a PFD with ref and div swapped sets lag where div comes after ref
    skews = np.array([0, 20, 40, 60]) * 1e-12
    with pytest.raises(spe.MeasureError, match="wrong flag"):
        spe.side_threshold(skews, [False] * 4, [False, False, True, True], 1)


# SEARCH

def test_search_finds_unequal_sides_to_the_resolution():
    found = spe.search_window(pfd(47.3, 61.8))
    lead_clear, lead_set = found[1]
    lag_clear, lag_set = found[-1]
    assert lead_clear < 47.3e-12 <= lead_set and lead_set - lead_clear <= spe.WINDOW_RESOLUTION
    assert lag_clear < 61.8e-12 <= lag_set and lag_set - lag_clear <= spe.WINDOW_RESOLUTION


def test_search_keeps_sides_apart_in_both_orders():
    one = spe.search_window(pfd(35.0, 82.5))
    other = spe.search_window(pfd(82.5, 35.0))
    assert one[1] == pytest.approx(other[-1], abs=0.5e-12)
    assert one[-1] == pytest.approx(other[1], abs=0.5e-12)
    assert one[1][1] == pytest.approx(35e-12, abs=spe.WINDOW_RESOLUTION)
    assert one[-1][1] == pytest.approx(82.5e-12, abs=spe.WINDOW_RESOLUTION)


def test_search_runs_both_signs_and_narrows_each_round():
    log = []
    spe.search_window(pfd(55.5, 44.4, log))
    assert 0.0 in log[0] and min(log[0]) < 0 < max(log[0])
    assert all(20e-12 < abs(s) < 60e-12 for s in log[1])
    assert len(log) <= spe.WINDOW_ROUNDS


def test_search_fails_when_a_flag_never_sets():
    with pytest.raises(spe.MeasureError, match="never set"):
        spe.search_window(pfd(500.0, 50.0))


def test_search_fails_on_short_readings():
    def short(skews):
        return [False] * (len(skews) - 1), [False] * len(skews)
    with pytest.raises(spe.MeasureError, match="readings"):
        spe.search_window(short)


def test_search_fails_when_too_few_rounds():
    with pytest.raises(spe.MeasureError, match="wider than"):
        spe.search_window(pfd(47.3, 61.8), rounds=1)
