import numpy as np
import pytest

import wave as edges


def square(freq, duty=0.5, stop=10e-9, step=1e-12, delay=0.0):
    t = np.arange(0.0, stop, step)
    phase = ((t - delay) * freq) % 1.0
    return t, np.where(phase < duty, 0.7, 0.0)


def test_rising_crossings_of_a_ramp_are_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert edges.crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert edges.crossings(t, v, 0.25, "fall") == pytest.approx([1.75, 3.75])
    assert edges.crossings(t, v, 0.25, "both") == pytest.approx([0.25, 1.75, 2.25, 3.75])


def test_frequency_of_a_4ghz_square():
    t, v = square(4e9)
    assert edges.frequency(t, v, 0.35) == pytest.approx(4e9, rel=1e-3)


def test_frequency_tells_2ghz_from_4ghz():
    t, v = square(2e9)
    assert edges.frequency(t, v, 0.35) == pytest.approx(2e9, rel=1e-3)


def test_differential_frequency_uses_the_difference():
    t = np.linspace(0.0, 5e-9, 20001)
    vp = 0.6 + 0.05 * np.sin(2 * np.pi * 3e9 * t)
    vn = 0.6 - 0.05 * np.sin(2 * np.pi * 3e9 * t)
    assert edges.differential_frequency(t, vp, vn) == pytest.approx(3e9, rel=1e-3)


def test_skip_drops_early_edges():
    t, v = square(4e9, stop=4e-9)
    with pytest.raises(edges.WaveError):
        edges.frequency(t, v, 0.35, skip=3e-9)


def test_garbled_input_fails():
    with pytest.raises(edges.WaveError):
        edges.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(edges.WaveError):
        edges.crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5)
    with pytest.raises(edges.WaveError):
        edges.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(edges.WaveError):
        edges.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")
