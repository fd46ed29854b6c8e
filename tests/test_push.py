import pytest

import push


# PUSHING

def test_pushing_of_a_known_change():
    worst, down, up = push.pushing_pct(4.0e9, 3.996e9, 4.004e9)
    assert worst == pytest.approx(0.1)  # 0.1% of frequency per 1% of VDD
    assert up == pytest.approx(0.1)
    assert down == pytest.approx(0.1)


def test_pushing_takes_the_worse_direction_either_way():
    worst, down, up = push.pushing_pct(4.0e9, 3.992e9, 4.002e9)
    assert worst == pytest.approx(0.2)
    assert (down, up) == (pytest.approx(0.2), pytest.approx(0.05))
    worst, down, up = push.pushing_pct(4.0e9, 3.998e9, 4.008e9)
    assert worst == pytest.approx(0.2)
    assert (down, up) == (pytest.approx(0.05), pytest.approx(0.2))


def test_pushing_keeps_the_sign():
    worst, down, up = push.pushing_pct(4.0e9, 4.004e9, 3.996e9)
    assert worst == pytest.approx(0.1)
    assert up == pytest.approx(-0.1) and down == pytest.approx(-0.1)


def test_pushing_scales_with_the_supply_step():
    assert push.pushing_pct(4.0e9, 3.992e9, 4.008e9, step=0.02)[0] == pytest.approx(0.1)


@pytest.mark.parametrize("values", [(0.0, 4e9, 4e9), (4e9, float("nan"), 4e9), (4e9, 4e9, -1.0)])
def test_pushing_refuses_bad_frequencies(values):
    with pytest.raises(push.MeasureError):
        push.pushing_pct(*values)


def test_pushing_refuses_a_bad_step():
    with pytest.raises(push.MeasureError):
        push.pushing_pct(4e9, 4e9, 4e9, step=0.0)


# WORKING POINT

def test_solve_vsg_interpolates():
    points = [(0.345, 3.6e9), (0.545, 4.6e9)]
    assert push.solve_vsg(points, 4.0e9) == pytest.approx(0.425)
    assert push.solve_vsg(points[::-1], 4.0e9) == pytest.approx(0.425)


def test_solve_vsg_uses_the_nearest_points():
    points = [(0.345, 3.6e9), (0.545, 4.6e9), (0.43, 3.98e9), (0.44, 4.03e9)]
    assert push.solve_vsg(points, 4.0e9) == pytest.approx(0.434)


def test_solve_vsg_stays_in_the_window():
    assert push.solve_vsg([(0.345, 3.6e9), (0.545, 4.6e9)], 5.0e9) == pytest.approx(0.545)


def test_solve_vsg_refuses_a_wrong_slope():
    with pytest.raises(push.MeasureError, match="falls"):
        push.solve_vsg([(0.345, 4.6e9), (0.545, 3.6e9)], 4.0e9)
    with pytest.raises(push.MeasureError):
        push.solve_vsg([(0.345, 4.0e9)], 4.0e9)


# BAND SEARCH

def test_next_band_walks_toward_the_target():
    assert push.next_band({6: (3.9e9, 5.0e9)}, 4.0e9) == 7  # middle above the target: slower band
    assert push.next_band({6: (3.0e9, 3.8e9)}, 4.0e9) == 5


def test_next_band_stops_once_the_target_is_bracketed():
    spans = {6: (3.9e9, 5.0e9), 7: (3.6e9, 4.4e9)}
    assert push.next_band(spans, 4.0e9) is None
    spans = {7: (3.6e9, 4.4e9), 6: (3.9e9, 5.0e9)}
    assert push.next_band(spans, 4.0e9) is None


def test_next_band_stops_at_the_last_band():
    assert push.next_band({15: (4.5e9, 5.0e9)}, 4.0e9) is None
    assert push.next_band({0: (3.0e9, 3.5e9)}, 4.0e9) is None


def test_next_band_needs_a_band():
    with pytest.raises(push.MeasureError):
        push.next_band({}, 4.0e9)


def test_predicted_band_of_a_model_ladder():
    def fast(band):
        return 7.0e9 / (1 + push.CODE_STEP * band)

    for wanted in (2, 7, 11):
        target = 0.5 * (1 + 0.8) * fast(wanted)  # middle of the wanted band
        assert push.predicted_band(fast(6), 6, target, span=0.8) == wanted
        assert push.predicted_band(fast(13), 13, target, span=0.8) == wanted


def test_predicted_band_is_clipped_to_the_bank():
    assert push.predicted_band(7.0e9, 0, 20e9) == 0
    assert push.predicted_band(7.0e9, 0, 0.5e9) == 15
    with pytest.raises(push.MeasureError):
        push.predicted_band(0.0, 6, 4.0e9)


# SUPPLY RUNS AT ONE STEP

class Runner:
    """Stands for the supply runs: f rises 0.01% a percent of VDD, and stalls end runs at smaller steps."""

    def __init__(self, stalls=()):
        self.stalls = dict(stalls)  # (label, step) -> step the run ends at
        self.calls = []

    def __call__(self, label, scale, step):
        self.calls.append((label, step))
        used = self.stalls.get((label, step), step)
        return 4.0e9 * (1 + 0.01 * (scale - 1)) + used * 1e18, used  # 1 MHz a ps of step


def test_supply_runs_reuse_the_nominal_run():
    runner = Runner()
    found = push.supply_runs(runner, 3e-12, nominal=(4.003e9, 3e-12))
    assert runner.calls == [("low", 3e-12), ("high", 3e-12)]
    assert found["nominal"] == pytest.approx(4.003e9)
    assert found["high"] - found["low"] == pytest.approx(4.0e9 * 0.01 * 0.02)


def test_supply_runs_share_the_step_after_a_stall():
    runner = Runner({("low", 3e-12): 2e-12})
    found = push.supply_runs(runner, 3e-12, nominal=(4.003e9, 3e-12))
    assert runner.calls == [("low", 3e-12), ("high", 2e-12), ("nominal", 2e-12)]
    assert found["nominal"] == pytest.approx(4.002e9)
    assert found["low"] == pytest.approx(4.002e9 - 4.0e9 * 0.0001)


def test_supply_runs_go_back_for_an_earlier_run():
    runner = Runner({("high", 3e-12): 1.5e-12})
    found = push.supply_runs(runner, 3e-12)
    assert runner.calls == [("nominal", 3e-12), ("low", 3e-12), ("high", 3e-12), ("nominal", 1.5e-12),
                            ("low", 1.5e-12)]
    assert found["low"] < found["nominal"] < found["high"]
    assert found["nominal"] == pytest.approx(4.0015e9)


def test_supply_runs_fail_without_a_common_step():
    class Shrinking(Runner):
        def __call__(self, label, scale, step):
            self.calls.append((label, step))
            return 4.0e9, step * 0.9

    with pytest.raises(push.MeasureError, match="no common step"):
        push.supply_runs(Shrinking(), 3e-12)
