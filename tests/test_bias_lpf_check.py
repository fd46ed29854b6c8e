import numpy as np
import pytest

import bias_lpf_check as check
import osc

CORNER = {"name": "tt", "vdd": 0.7, "temp": 25.0, "rscale": 1.0, "cscale": 1.0, "cwire": 1.5e-16}


# POLE

def first_order(f, pole, gain=1.0):
    return gain / np.sqrt(1 + (f / pole) ** 2)


@pytest.mark.parametrize("pole", [30e3, 60e3, 4.8e6])
def test_pole_of_a_first_order_lowpass(pole):
    f = np.logspace(1, 8, 141)
    assert check.pole(f, first_order(f, pole)) == pytest.approx(pole, rel=0.01)


def test_pole_is_taken_against_the_lowest_frequency():
    f = np.logspace(1, 8, 141)
    assert check.pole(f, first_order(f, 30e3, gain=0.97)) == pytest.approx(30e3, rel=0.01)


def test_first_crossing_is_taken():
    f = np.logspace(1, 8, 141)
    h = first_order(f, 30e3) + first_order(f, 3e6) * (f > 1e5)
    assert check.pole(f, h) == pytest.approx(30e3, rel=0.01)


def test_transfer_that_never_falls_is_refused():
    f = np.logspace(1, 5, 81)
    with pytest.raises(check.MeasureError, match="stays above"):
        check.pole(f, first_order(f, 1e6))


@pytest.mark.parametrize("f, h", [
    (np.array([10.0, 100.0, 50.0]), np.array([1.0, 0.5, 0.1])),
    (np.array([10.0, 100.0]), np.array([1.0, np.nan])),
    (np.array([10.0]), np.array([1.0])),
    (np.array([10.0, 100.0]), np.array([0.0, 0.0])),
    (np.array([0.0, 100.0]), np.array([1.0, 0.1])),
])
def test_garbled_transfer_is_refused(f, h):
    with pytest.raises(check.MeasureError):
        check.pole(f, h)


# STEP AT AN EDGE

def edge_wave(step, slope, edge=1.5e-6, level=0.25):
    t = np.linspace(1.0e-6, 2.0e-6, 2001)
    v = np.where(t < edge, level, level + step + slope * (t - edge))
    return t, v


@pytest.mark.parametrize("step", [20e-6, -35e-6])
def test_step_is_found_under_a_drift(step):
    t, v = edge_wave(step, 1.5e3)
    size, slope = check.edge_step(t, v, 1.5e-6)
    assert size == pytest.approx(step, abs=0.2e-6)
    assert slope == pytest.approx(1.5e3, rel=1e-3)


def test_plain_difference_would_count_the_drift():
    # 1.5 mV/us over the 450 ns window is 675 uV, far above the 20 uV step
    t, v = edge_wave(20e-6, 1.5e3)
    size, _ = check.edge_step(t, v, 1.5e-6)
    assert abs(size - 20e-6) < 1e-6 < abs(v[-1] - v[0] - 20e-6)


def test_run_that_ends_inside_the_fit_is_refused():
    t, v = edge_wave(20e-6, 0.0)
    keep = t < 1.8e-6
    with pytest.raises(check.MeasureError, match="edge"):
        check.edge_step(t[keep], v[keep], 1.5e-6)


def test_non_finite_wave_is_refused():
    t, v = edge_wave(20e-6, 0.0)
    v[5] = np.nan
    with pytest.raises(check.MeasureError):
        check.edge_step(t, v, 1.5e-6)


# SENSITIVITY AND SHIFT

def test_sensitivity_keeps_its_sign():
    assert check.sensitivity(4.04e9, 3.96e9, offset=5e-3) == pytest.approx(-8e9)
    assert check.sensitivity(3.96e9, 4.04e9, offset=5e-3) == pytest.approx(8e9)


@pytest.mark.parametrize("low, high, offset", [(np.nan, 4e9, 5e-3), (4e9, 0.0, 5e-3), (4e9, 4.1e9, 0.0)])
def test_unusable_sensitivity_is_refused(low, high, offset):
    with pytest.raises(check.MeasureError):
        check.sensitivity(low, high, offset)


def test_shift_adds_both_nodes():
    assert check.shift(-7.65e9, 1.66e9, 2e-3, -3e-3) == pytest.approx(-15.3e6 - 4.98e6)


# SPREAD AND JUDGE

def test_spread_is_the_sample_deviation():
    assert check.spread([1e-3, 2e-3, 3e-3]) == pytest.approx((2e-3, 1e-3))


@pytest.mark.parametrize("values", [[1e-3], [1e-3, np.nan], []])
def test_spread_needs_two_finite_values(values):
    with pytest.raises(check.MeasureError):
        check.spread(values)


def test_judge_takes_the_magnitude(capsys):
    assert check.judge("x", -30e6, 40e6, "MHz", 1e-6)
    assert not check.judge("x", -50e6, 40e6, "MHz", 1e-6)
    assert "MISS" in capsys.readouterr().out


# DECKS

@pytest.fixture
def bench_env(clean_env, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


def test_load_deck_drives_byp_and_takes_another_netlist(bench_env):
    text = check.load_deck(CORNER, "t", "0.7", "0.7", "op", ac="vfix", netlist=bench_env / "seed.spice")
    assert "Vbyp sbyp 0 0.7" in text and "Xbyp abyp byp vdd 0 ctl_buf" in text and "Cbyp abyp 0 5f" in text
    assert "Cpsel0 apsel0 0 1p" in text and "Vpsel2 spsel2 0 0.7" in text and "Vpsel0 spsel0 0 0.0" in text
    assert "Vfxs vfix vfixi 0 AC 1" in text and "Vsws vsw vswi 0\n" in text
    assert str(bench_env / "seed.spice") in text and str(bench_env / "cells.spice") not in text
    assert text.count("ring_stage\n") == check.STAGES


def test_osc_deck_bypass_and_offsets(bench_env):
    plain = osc.deck(CORNER, 4, 0.445, 2e-12, 2e-9, "x.dat")
    assert "Xvco vc b0 b1 b2 b3 vsw vfix byp" in plain and "Vbyp byp_drv 0 0" in plain and "Vfixo" not in plain
    shifted = osc.deck(CORNER, 4, 0.445, 2e-12, 2e-9, "x.dat", bypass=1, offsets=(0.0, 5e-3))
    assert "Xvco vc b0 b1 b2 b3 vswo vfixo byp" in shifted and "Vbyp byp_drv 0 {vdd}" in shifted
    assert "Vfixo vfixo vfix 0.005000" in shifted and "Vswo vswo vsw 0.000000" in shifted


def test_bypass_level_reaches_the_nodeset():
    nodes = {"vdd": 0.697, "vc": 0.255, "vc_drv": 0.255}
    for net, bit in osc.control_bits(8).items():
        level = 0.7 if bit else 0.0
        nodes.update({net: level, f"{net}_drv": level, f"{net}_in": level, f"x{net}.mid": 0.7 - level})
    line = osc.point_nodeset((8, nodes), 8, 0.445, 0.7, bypass=1)
    assert "v(byp)=0.700000" in line and "v(xbyp.mid)=0.000000" in line


def test_ripple_deck_puts_the_stimulus_on_the_supply(bench_env):
    text = check.load_deck(CORNER, "t", "0.7", "0", check.ripple_control(), ac="vdd")
    text = text.replace("Vbyp sbyp 0 0\n", "")
    assert "Vdd vdd 0 0.7 AC 1" in text and "AC 1" not in text.split("Vdd vdd 0 0.7 AC 1")[1].split(".control")[0]
    assert "ac lin 1 5e+07 5e+07" in text
