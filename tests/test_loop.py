import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402

PERIOD = 4e-9
REF = 1e-9 + PERIOD * np.arange(20)


# PHASE ERROR

def test_divider_lagging_reads_positive():
    errors = loop.phase_errors(REF, REF + 12e-12, PERIOD)
    assert errors == pytest.approx(np.full(20, 12e-12), abs=1e-16)


def test_divider_leading_reads_negative():
    errors = loop.phase_errors(REF, REF - 7e-12, PERIOD)
    assert errors == pytest.approx(np.full(20, -7e-12), abs=1e-16)


def test_nearest_edge_is_paired():
    div = np.sort(np.concatenate([REF + 30e-12, REF[:-1] + 0.5 * PERIOD + 400e-12]))
    errors = loop.phase_errors(REF, div, PERIOD)
    assert errors == pytest.approx(np.full(20, 30e-12), abs=1e-16)


def test_dead_divider_fails():
    with pytest.raises(loop.MeasureError, match="no divider edge"):
        loop.phase_errors(REF, REF[:5], PERIOD)


@pytest.mark.parametrize("div", [[], [1e-9, np.nan], [2e-9, 1e-9]])
def test_garbled_edges_fail(div):
    with pytest.raises(loop.MeasureError):
        loop.phase_errors(REF, div, PERIOD)


def test_worst_error_both_orders():
    errors = np.array([100, 50, 3, -9, 4, 2]) * 1e-12
    assert loop.worst_error(errors, 4) == pytest.approx(9e-12)
    assert loop.worst_error(errors[::-1], 4) == pytest.approx(100e-12)
    with pytest.raises(loop.MeasureError):
        loop.worst_error(errors, 16)


def test_settling_ringdown():
    cycles = np.arange(300)
    lag = 500e-12 * np.exp(-cycles / 20) * np.cos(cycles / 15) + 3e-12
    ref = 1e-9 + PERIOD * cycles
    errors = loop.phase_errors(ref, ref + lag, PERIOD)
    assert errors == pytest.approx(lag, abs=1e-16)
    assert loop.worst_error(errors, 16) == pytest.approx(3e-12, abs=0.1e-12)


# EDGE COUNT

def test_count_matches():
    assert loop.count_error(REF, REF + 20e-12, 0.0, REF[-1] + 2e-9) == 0


def test_count_both_orders():
    assert loop.count_error(REF, REF[:-2] + 5e-12, 0.0, REF[-1] + 2e-9) == 2
    extra = np.sort(np.concatenate([REF, REF[:3] + 2e-9]))
    assert loop.count_error(REF, extra, 0.0, REF[-1] + 1e-9) == 3


def test_count_window_checked():
    with pytest.raises(loop.MeasureError):
        loop.count_error(REF, REF, 5e-9, 5e-9)
    with pytest.raises(loop.MeasureError):
        loop.count_error(REF, REF, 200e-9, 300e-9)


# SUPPLY POWER

def test_power_of_pulsed_current():
    t = np.linspace(0, 40e-9, 40001)
    amps = np.where((t % 4e-9) < 1e-9, 20e-3, 4e-3)  # 8 mA mean
    volts = np.full_like(t, 0.7)
    assert loop.average_power(t, volts, amps, 0.0, 40e-9) == pytest.approx(5.6e-3, rel=2e-3)


def test_power_sign_and_window():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(loop.MeasureError, match="sign"):
        loop.average_power(t, np.full_like(t, 0.7), np.full_like(t, -1e-3), 0.0, 10e-9)
    with pytest.raises(loop.MeasureError):
        loop.average_power(t, np.full_like(t, 0.7), np.full_like(t, 1e-3), 0.0, 20e-9)


# REFERENCE SPUR

def _tones(lower, upper, square=False):
    t = np.arange(0, 40e-9, 0.5e-12)
    carrier = 4e9
    wave = (np.sin(2 * np.pi * carrier * t)
            + lower * np.sin(2 * np.pi * (carrier - 250e6) * t)
            + upper * np.sin(2 * np.pi * (carrier + 250e6) * t))
    if square:
        wave = np.tanh(8 * wave)
    return t, wave


def test_spur_reads_larger_sideband_both_orders():
    t, wave = _tones(0.01, 0.001)
    assert loop.spur_dbc(t, wave, 4e9, 250e6, 4e-9, 36e-9) == pytest.approx(-40.0, abs=0.2)
    t, wave = _tones(0.001, 0.01)
    assert loop.spur_dbc(t, wave, 4e9, 250e6, 4e-9, 36e-9) == pytest.approx(-40.0, abs=0.2)


def test_spur_of_phase_modulated_square():
    t = np.arange(0, 40e-9, 0.5e-12)
    beta = 0.02  # sidebands at J1/J0 = beta/2, -40 dBc
    wave = np.tanh(10 * np.sin(2 * np.pi * 4e9 * t + beta * np.sin(2 * np.pi * 250e6 * t)))
    assert loop.spur_dbc(t, wave, 4e9, 250e6, 4e-9, 36e-9) == pytest.approx(-40.0, abs=0.3)


def test_spur_needs_long_record():
    t, wave = _tones(0.01, 0.01)
    with pytest.raises(loop.MeasureError):
        loop.spur_dbc(t, wave, 4e9, 250e6, 4e-9, 12e-9)
    with pytest.raises(loop.MeasureError):
        loop.spur_dbc(t, np.where(t > 1e-9, np.nan, wave), 4e9, 250e6, 4e-9, 36e-9)
