import numpy as np
import pytest

from duty import duty_cycle, high_fractions
from wave import WaveError


def clock(freq, duty, stop=5e-9, step=0.5e-12, delay=0.0, start_high=False):
    t = np.arange(0.0, stop, step)
    phase = ((t - delay) * freq) % 1.0
    high = phase < duty
    if start_high:
        high = ~high
        return t, np.where(high, 0.7, 0.0), 100.0 * (1.0 - duty)
    return t, np.where(high, 0.7, 0.0), 100.0 * duty


def test_known_duty_of_a_4ghz_clock():
    t, v, expected = clock(4e9, 0.40)
    assert duty_cycle(t, v, 0.35) == pytest.approx(expected, abs=0.2)


def test_duty_is_high_time_not_low_time():
    t, v, _ = clock(4e9, 0.30)
    assert duty_cycle(t, v, 0.35) == pytest.approx(30.0, abs=0.2)
    assert duty_cycle(t, 0.7 - v, 0.35) == pytest.approx(70.0, abs=0.2)


@pytest.mark.parametrize("start_high", [False, True])
def test_either_first_edge(start_high):
    t, v, expected = clock(6.9e9, 0.45, delay=37e-12, start_high=start_high)
    assert expected == pytest.approx(55.0 if start_high else 45.0)
    assert duty_cycle(t, v, 0.35) == pytest.approx(expected, abs=0.3)


def test_each_period_is_measured_alone():
    t = np.arange(0.0, 2.0e-9, 0.25e-12)
    period = 250e-12
    phase = (t % period) / period
    cycle = np.floor(t / period)
    duty = np.where(cycle % 2 == 0, 0.40, 0.60)
    v = np.where(phase < duty, 0.7, 0.0)
    fractions = high_fractions(t, v, 0.35)
    assert fractions[0] == pytest.approx(0.60, abs=0.01)
    assert fractions[1] == pytest.approx(0.40, abs=0.01)
    assert duty_cycle(t, v, 0.35) == pytest.approx(100.0 * np.mean(fractions))


def test_sine_around_the_level_is_half():
    t = np.linspace(0.0, 3e-9, 30001)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * 8.3e9 * t)
    assert duty_cycle(t, v, 0.35) == pytest.approx(50.0, abs=0.2)


def test_skip_leaves_too_few_periods():
    t, v, _ = clock(2.4e9, 0.5, stop=3e-9)
    with pytest.raises(WaveError, match="whole periods"):
        duty_cycle(t, v, 0.35, skip=2.0e-9)


def test_flat_input_fails():
    t = np.linspace(0.0, 1e-9, 1001)
    with pytest.raises(WaveError, match="whole periods"):
        duty_cycle(t, np.full_like(t, 0.7), 0.35)


def test_glitch_in_the_high_time_fails():
    t, v, _ = clock(4e9, 0.5)
    v = v.copy()
    v[(t > 1.050e-9) & (t < 1.055e-9)] = 0.0
    with pytest.raises(WaveError, match="median"):
        duty_cycle(t, v, 0.35)


def test_missed_edge_fails():
    t, v, _ = clock(4e9, 0.5)
    v = v.copy()
    v[(t > 1.2e-9) & (t < 1.45e-9)] = 0.0
    with pytest.raises(WaveError, match="median"):
        duty_cycle(t, v, 0.35)


def test_garbled_samples_fail():
    t, v, _ = clock(4e9, 0.5)
    v = v.copy()
    v[100] = np.nan
    with pytest.raises(WaveError, match="non-finite"):
        duty_cycle(t, v, 0.35)
    with pytest.raises(WaveError, match="equal 1-D"):
        duty_cycle(t, v[:-5], 0.35)
