from pathlib import Path

import numpy as np
import pytest

import pumpq
import spice

CASES = Path(__file__).parent / "cases"
PULSES = [("up", 2e-9), ("dn", 6e-9)]


def trace():
    return spice.read_wrdata(CASES / "pumpq_pulses.txt", 1)


# CHARGE PER PULSE

def test_charge_of_each_pulse_less_background():
    t, (current,) = trace()
    q_up, q_dn = pumpq.charges(t, current, PULSES, 100e-12)
    assert q_up == pytest.approx(3.15e-15, rel=1e-6)
    assert q_dn == pytest.approx(2.7e-15, rel=1e-6)


def test_background_is_removed():
    t, (current,) = trace()
    charge = pumpq.pulse_charge(t, current, 5.9e-9, 6.6e-9, (5e-9, 5.9e-9))
    assert charge == pytest.approx(2.7e-15, rel=1e-6)
    shifted = pumpq.pulse_charge(t, current + 1e-6, 5.9e-9, 6.6e-9, (5e-9, 5.9e-9))
    assert shifted == pytest.approx(2.7e-15, rel=1e-6)


def test_reversed_pump_fails():
    t, (current,) = trace()
    with pytest.raises(pumpq.MeasureError, match="wrong sign"):
        pumpq.charges(t, -current, PULSES, 100e-12)
    with pytest.raises(pumpq.MeasureError, match="wrong sign"):
        pumpq.charges(t, current, [("dn", 2e-9), ("up", 6e-9)], 100e-12)


def test_dead_pump_fails():
    t, (current,) = trace()
    with pytest.raises(pumpq.MeasureError, match="wrong sign or none"):
        pumpq.charges(t, np.full_like(current, 0.5e-6), PULSES, 100e-12)


def test_garbled_trace_fails():
    t, (current,) = trace()
    with pytest.raises(pumpq.MeasureError, match="equal 1-D arrays"):
        pumpq.charges(t, current[:-1], PULSES, 100e-12)
    with pytest.raises(pumpq.MeasureError, match="not increasing"):
        pumpq.charges(t[::-1], current, PULSES, 100e-12)
    current = current.copy()
    current[4] = np.nan
    with pytest.raises(pumpq.MeasureError, match="non-finite"):
        pumpq.charges(t, current, PULSES, 100e-12)


def test_window_outside_the_run_fails():
    t, (current,) = trace()
    with pytest.raises(pumpq.MeasureError, match="outside the run"):
        pumpq.charges(t, current, [("dn", 6.8e-9)], 100e-12)


def test_garbled_or_missing_file_fails():
    with pytest.raises(spice.SimError, match="garbled"):
        spice.read_wrdata(CASES / "spe_garbled.txt", 1)
    with pytest.raises(spice.SimError, match="missing"):
        spice.read_wrdata(CASES / "pumpq_absent.txt", 1)


# CURRENTS

def test_summary_in_both_orders():
    found = pumpq.summary(3.0e-15, 2.4e-15, 100e-12, 12)
    assert found["i_up"] == pytest.approx(30e-6)
    assert found["i_dn"] == pytest.approx(24e-6)
    assert found["iu"] == pytest.approx(1.35e-6)
    swapped = pumpq.summary(2.4e-15, 3.0e-15, 100e-12, 12)
    assert (swapped["i_up"], swapped["i_dn"]) == pytest.approx((24e-6, 30e-6))
    assert swapped["iu"] == pytest.approx(1.35e-6)


def test_summary_out_of_range_fails():
    with pytest.raises(pumpq.MeasureError, match="out of range"):
        pumpq.summary(3e-15, 3e-15, 0.0, 12)
    with pytest.raises(pumpq.MeasureError, match="out of range"):
        pumpq.summary(3e-15, 3e-15, 100e-12, 32)


# STEERING INPUTS

def test_steering_crosses_half_supply_at_the_pulse_edges():
    text = pumpq.steering([("up", 2e-9), ("dn", 6e-9)], "up", 100e-12, 0.7, inverted=False)
    values = [float(word) for word in text[4:-1].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.interp(2e-9, times, levels) == pytest.approx(0.35)
    assert np.interp(2.1e-9, times, levels) == pytest.approx(0.35)
    assert np.interp(2.05e-9, times, levels) == pytest.approx(0.7)
    assert np.interp(6.05e-9, times, levels) == pytest.approx(0.0)
    inverted = pumpq.steering([("up", 2e-9)], "up", 100e-12, 0.7, inverted=True)
    assert inverted.startswith("PWL(0 0.7 ") and " 0)" not in inverted
