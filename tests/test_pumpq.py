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


# WORST PICK

def test_largest_in_both_orders():
    assert pumpq.largest({"a": 0.02, "b": -0.05}) == "b"
    assert pumpq.largest({"b": -0.05, "a": 0.02}) == "b"
    assert pumpq.largest({"a": 0.06, "b": -0.05}) == "a"
    assert pumpq.largest({"b": -0.05, "a": 0.06}) == "a"


def test_largest_of_nothing_or_nan_fails():
    with pytest.raises(pumpq.MeasureError, match="nothing"):
        pumpq.largest({})
    with pytest.raises(pumpq.MeasureError, match="not finite"):
        pumpq.largest({"a": 0.01, "b": float("nan")})


# DOUBLED RANGE

def test_summary_divides_by_the_doubled_units():
    found = pumpq.summary(10.8e-15, 10.8e-15, 100e-12, 28, irange=1)
    assert found["iu"] == pytest.approx(1.5e-6)
    assert pumpq.summary(10.8e-15, 10.8e-15, 100e-12, 28)["iu"] == pytest.approx(3e-6)


def test_units_refuse_a_bad_code_or_range():
    assert pumpq.units(21, 0) == 29 and pumpq.units(28, 1) == 72
    for icode, irange in ((32, 0), (-1, 0), (8, 2), (8, True), (7.5, 0)):
        with pytest.raises(pumpq.MeasureError, match="out of range"):
            pumpq.units(icode, irange)


def at_code(icode, irange, i_up, i_dn):
    return pumpq.summary(i_up * 100e-12, i_dn * 100e-12, 100e-12, icode, irange)


def test_unit_over_two_codes_of_the_doubled_range():
    low, high = 2 * 16 * 1.5e-6, 2 * 36 * 1.5e-6
    found = {8: at_code(8, 1, 1.02 * low, low), 28: at_code(28, 1, 1.02 * high, high)}
    iu, up_to_down = pumpq.unit_at_codes(found)
    assert iu == pytest.approx(1.515e-6)
    assert up_to_down == pytest.approx(1.02)
    swapped = {28: at_code(28, 1, high, 1.02 * high), 8: at_code(8, 1, low, 1.02 * low)}
    assert pumpq.unit_at_codes(swapped) == pytest.approx((1.515e-6, 1 / 1.02))


def test_unit_of_unequal_codes_is_their_mean():
    found = {8: at_code(8, 1, 2 * 16 * 1.4e-6, 2 * 16 * 1.4e-6), 28: at_code(28, 1, 2 * 36 * 1.6e-6, 2 * 36 * 1.6e-6)}
    assert pumpq.unit_at_codes(found) == pytest.approx((1.5e-6, 1.0))


def test_unit_of_mixed_ranges_or_nothing_fails():
    with pytest.raises(pumpq.MeasureError, match="more than one range"):
        pumpq.unit_at_codes({8: at_code(8, 1, 48e-6, 48e-6), 21: at_code(21, 0, 43e-6, 43e-6)})
    with pytest.raises(pumpq.MeasureError, match="no pump codes"):
        pumpq.unit_at_codes({})
    with pytest.raises(pumpq.MeasureError, match="positive"):
        pumpq.unit_at_codes({8: at_code(8, 1, 48e-6, float("nan"))})


def test_deck_drives_the_range_bit(monkeypatch):
    for name in ("HEADER", "NETLIST"):
        monkeypatch.setenv(f"SIGNOFF_{name}", f"{name.lower()}.spice")
    c = {"vdd": 0.7}
    pulses = [("up", 2e-9), ("dn", 6e-9)]
    for irange, source in ((0, "Virange irange_drv 0 0\n"), (1, "Virange irange_drv 0 {vdd}\n")):
        text = pumpq.deck(c, 0.25, 28, pulses, 100e-12, "data.txt", irange)
        assert "\nXcp up upb dn dnb vctl ib icode0 icode1 icode2 icode3 icode4 irange vdd 0 cp\n" in text
        assert source in text and "Xirange irange_in irange vddl 0 ctl_buf\n" in text
    assert pumpq.run_name("pumpq", 28, 1, 0.25) != pumpq.run_name("pumpq", 28, 0, 0.25)


# LOCK VC

def params_with_band(points, corner="tt"):
    data = pumpq.read_params(corner)
    band, _ = pumpq.lock_vc(data)
    return {**data, "band_tuning": {str(band): points}}, band


def test_lock_vc_on_a_known_curve():
    vc = np.array([0.155, 0.255, 0.355])
    f = 4.0e9 - 4.0e9 * (vc - 0.2) + 5e9 * (vc - 0.2) ** 2
    data, band = params_with_band([list(vc), list(f)])
    assert pumpq.lock_vc(data) == (band, pytest.approx(0.2, abs=1e-9))
    data["fref"] = 2 * data["fref"]
    with pytest.raises(pumpq.MeasureError):
        pumpq.lock_vc(data)


def test_lock_vc_of_the_model_parameters():
    assert pumpq.lock_vc(pumpq.read_params("ss")) == (3, pytest.approx(0.1694, abs=1e-4))


def test_lock_vc_of_garbled_parameters_fails():
    vc = [0.155, 0.255, 0.355]
    data, _ = params_with_band([vc, [3.6e9, 4.0e9, 4.4e9]])
    with pytest.raises(pumpq.MeasureError, match="falling frequency"):
        pumpq.lock_vc(data)
    data, _ = params_with_band([vc[:2], [4.4e9, 3.6e9]])
    with pytest.raises(pumpq.MeasureError, match="three rising vc"):
        pumpq.lock_vc(data)
    data = pumpq.read_params("tt")
    data["band_tuning"] = {}
    with pytest.raises(pumpq.MeasureError, match="no tuning points"):
        pumpq.lock_vc(data)
    del data["band_f_tap0"]
    with pytest.raises(pumpq.MeasureError, match="no usable band table"):
        pumpq.lock_vc(data)
    with pytest.raises(pumpq.MeasureError, match="cannot read"):
        pumpq.read_params("nokit")
