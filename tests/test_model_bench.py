import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).resolve().parent / "cases"

# benches/model.py shares its name with the model package, so it is loaded by path
_spec = importlib.util.spec_from_file_location("model_bench", CASES.parent.parent / "benches" / "model.py")
model = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model)
T = 250e-12


# IMPULSE SENSITIVITY

def kicked_train(isf, charge, kicks, count=120, start=0.0):
    """Rising edges of a ring whose phase steps by isf(phase)·charge at each kick."""
    edges = start + T * np.arange(count)
    node_rises = start - 0.3 * T + T * np.arange(count + 2)
    for kick in kicks:
        phase = 2 * np.pi * np.mod((kick - node_rises[node_rises < kick][-1]) / T, 1.0)
        shift = -isf(phase) * charge * T / (2 * np.pi)
        edges[edges > kick + 0.1 * T] += shift
    return edges, node_rises


def test_isf_recovers_a_known_sensitivity():
    isf = lambda phase: 2e13 * np.sin(phase) + 4e12  # noqa: E731 rad/C
    kicks = 2 * T + (3 + 1 / 20) * T * np.arange(20) + 0.05 * T
    edges, rises = kicked_train(isf, 5e-15, kicks)
    phase, dphi, period = model.isf_from_edges(edges, kicks, rises, 5e-15)
    assert period == pytest.approx(T, rel=1e-6)
    assert dphi == pytest.approx(isf(phase), rel=1e-6, abs=1e9)
    assert np.all(np.diff(phase) >= 0)
    assert phase.min() >= 0 and phase.max() < 2 * np.pi


SPREAD = 2 * T + 3.382 * T * np.arange(12)


def test_isf_sign_follows_the_edges():
    kicks = SPREAD
    edges, rises = kicked_train(lambda phase: 1e13, 5e-15, kicks)
    _, dphi, _ = model.isf_from_edges(edges, kicks, rises, 5e-15)
    assert np.all(dphi == pytest.approx(1e13, rel=1e-6))
    late, rises = kicked_train(lambda phase: -1e13, 5e-15, kicks)
    _, dphi, _ = model.isf_from_edges(late, kicks, rises, 5e-15)
    assert np.all(dphi == pytest.approx(-1e13, rel=1e-6))


def test_isf_scales_with_the_charge():
    kicks = SPREAD
    edges, rises = kicked_train(lambda phase: 1e13, 5e-15, kicks)
    _, dphi, _ = model.isf_from_edges(edges, kicks, rises, 10e-15)
    assert np.all(dphi == pytest.approx(0.5e13, rel=1e-6))


def test_isf_kick_phase_against_the_node():
    fractions = np.array([0.2, 0.95, 0.45, 0.7, 0.05, 0.3, 0.55, 0.8])
    kicks = 2.7 * T + 4 * T * np.arange(fractions.size) + fractions * T  # the node rises at 2.7 T + k T
    edges, rises = kicked_train(lambda phase: 1e13, 5e-15, kicks)
    phase, _, _ = model.isf_from_edges(edges, kicks, rises, 5e-15)
    assert phase == pytest.approx(2 * np.pi * np.sort(fractions), abs=1e-6)


def test_isf_refuses_bunched_kicks():
    kicks = 2 * T + 3.5 * T * np.arange(12)  # two phases only
    edges, rises = kicked_train(lambda phase: 1e13, 5e-15, kicks)
    with pytest.raises(model.MeasureError):
        model.isf_from_edges(edges, kicks, rises, 5e-15)


def test_isf_refuses_garbled_edges():
    kicks = SPREAD
    edges, rises = kicked_train(lambda phase: 1e13, 5e-15, kicks)
    broken = edges.copy()
    broken[10] = np.nan
    with pytest.raises(model.MeasureError):
        model.isf_from_edges(broken, kicks, rises, 5e-15)
    with pytest.raises(model.MeasureError):
        model.isf_from_edges(np.delete(edges, 30), kicks, rises, 5e-15)  # a lost edge
    with pytest.raises(model.MeasureError):
        model.isf_from_edges(edges, kicks, rises, 0.0)
    with pytest.raises(model.MeasureError):
        model.isf_from_edges(edges, kicks, rises[rises > kicks[0]], 5e-15)


# RIPPLE PUSHING

def fm_edges(f0, deviation, fm, stop, drift=0.0, tau=30e-9):
    """Rising edges of a carrier at f0 + deviation·sin(2·pi·fm·t) + drift·exp(-t/tau)."""
    t = np.linspace(0, stop, 2_000_001)
    cycles = f0 * t + deviation / (2 * np.pi * fm) * (1 - np.cos(2 * np.pi * fm * t)) \
        + drift * tau * (1 - np.exp(-t / tau))
    return np.interp(np.arange(1, int(cycles[-1])), cycles, t)


def test_ripple_deviation_of_a_known_fm():
    edges = fm_edges(4e9, 2e6, 50e6, 24e-9)
    f0, deviation, phase = model.ripple_deviation(edges, 50e6, 2e-9, 1)
    assert f0 == pytest.approx(4e9, rel=1e-5)
    assert deviation == pytest.approx(2e6, rel=0.01)
    assert phase == pytest.approx(0.0, abs=0.05)


def test_ripple_deviation_reads_the_phase():
    edges = fm_edges(4e9, -1e6, 50e6, 24e-9)
    _, deviation, phase = model.ripple_deviation(edges, 50e6, 2e-9, 1)
    assert deviation == pytest.approx(1e6, rel=0.01)
    assert abs(phase) == pytest.approx(np.pi, abs=0.05)


def test_ripple_deviation_takes_out_a_shared_drift():
    up = fm_edges(4e9, 1e6, 50e6, 24e-9, drift=20e6)
    down = fm_edges(4e9, -1e6, 50e6, 24e-9, drift=20e6)
    f0, deviation, phase = model.ripple_deviation(up, 50e6, 2e-9, 1, reference=down)
    assert deviation == pytest.approx(1e6, rel=0.02)
    assert phase == pytest.approx(0.0, abs=0.05)
    _, alone, _ = model.ripple_deviation(up, 50e6, 2e-9, 1)
    assert abs(alone / 1e6 - 1) > 0.1  # the drift spoils a lone run


def test_ripple_deviation_needs_the_whole_span():
    edges = fm_edges(4e9, 2e6, 50e6, 15e-9)
    with pytest.raises(model.MeasureError):
        model.ripple_deviation(edges, 50e6, 2e-9, 1)
    with pytest.raises(model.MeasureError):
        model.ripple_deviation(edges[::-1], 50e6, 2e-9, 1)


def test_tone_amplitude():
    t = np.linspace(0, 40e-9, 4001)
    v = 0.7 + 5e-3 * np.sin(2 * np.pi * 50e6 * t + 0.3)
    assert model.tone_amplitude(t, v, 50e6, 2e-9, 1) == pytest.approx(5e-3, rel=1e-3)
    with pytest.raises(model.MeasureError):
        model.tone_amplitude(t, v, 50e6, 30e-9, 1)


def test_static_pushing_sign_and_size():
    assert model.central_pushing(3.996e9, 4.004e9) == pytest.approx(0.1)
    assert model.central_pushing(4.004e9, 3.996e9) == pytest.approx(-0.1)
    with pytest.raises(model.MeasureError):
        model.central_pushing(float("nan"), 4e9)


def test_worse_pushing_in_both_orders():
    assert model.worst_pushing(0.02, -0.05) == (0.05, "ripple")
    assert model.worst_pushing(-0.05, 0.02) == (0.05, "static")
    with pytest.raises(model.MeasureError):
        model.worst_pushing(float("nan"), 0.02)


# FILTER

def impedance(freq, r, c1, c2):
    s = 2j * np.pi * freq
    return 1 / (s * c2 + s * c1 / (1 + s * r * c1))


def test_filter_fit_of_a_known_impedance():
    freq = np.logspace(5, 9, 61)
    r, c1, c2 = model.filter_fit(freq, impedance(freq, 3.93e3, 27.4e-12, 2.74e-12))
    assert (r, c1, c2) == (pytest.approx(3.93e3, rel=1e-3), pytest.approx(27.4e-12, rel=1e-3),
                           pytest.approx(2.74e-12, rel=1e-3))


def test_filter_fit_tells_the_capacitors_apart():
    freq = np.logspace(5, 9, 61)
    r, c1, c2 = model.filter_fit(freq, impedance(freq, 5.4e3, 10e-12, 5e-12))
    assert c1 == pytest.approx(10e-12, rel=1e-3) and c2 == pytest.approx(5e-12, rel=1e-3)


def test_filter_fit_refuses_other_networks():
    freq = np.logspace(5, 9, 61)
    with pytest.raises(model.MeasureError):
        model.filter_fit(freq, np.full(freq.size, 1e3 + 0j))  # a resistor
    with pytest.raises(model.MeasureError):
        model.filter_fit(freq[:4], impedance(freq[:4], 3.93e3, 27.4e-12, 2.74e-12))
    broken = impedance(freq, 3.93e3, 27.4e-12, 2.74e-12)
    broken[7] = np.nan
    with pytest.raises(model.MeasureError):
        model.filter_fit(freq, broken)


# BAND TABLE AND TUNING

def binary_bands(f0=7.3e9, unit=0.013e-9):
    return {code: 1 / (1 / f0 + unit * code) for code in model.BIT_CODES}


def test_band_table_from_the_bit_weights():
    table, miss = model.band_table(binary_bands())
    assert miss == pytest.approx(0.0, abs=1e-12)
    assert table[11] == pytest.approx(1 / (1 / 7.3e9 + 0.013e-9 * 11))
    assert np.all(np.diff(table) < 0)


def test_band_table_check_code_catches_a_wrong_weight():
    found = binary_bands()
    found[8] = 1 / (1 / 7.3e9 + 0.013e-9 * 10)  # bit 3 a quarter too heavy
    with pytest.raises(model.MeasureError):
        model.band_table(found)


def test_band_table_refuses_missing_and_garbled_codes():
    found = binary_bands()
    del found[4]
    with pytest.raises(model.MeasureError):
        model.band_table(found)
    found = binary_bands()
    found[2] = float("nan")
    with pytest.raises(model.MeasureError):
        model.band_table(found)
    found = binary_bands()
    found[1], found[0] = found[0], found[1]  # a bank bit that speeds the ring
    with pytest.raises(model.MeasureError):
        model.band_table(found)


def test_segment_frequencies():
    edges = np.concatenate([1e-9 + T * np.arange(12), 5e-9 + 200e-12 * np.arange(12)])
    found = model.segment_frequencies(edges, [(1.5e-9, 3.8e-9), (5.5e-9, 7.3e-9)])
    assert found == pytest.approx([4e9, 5e9])
    with pytest.raises(model.MeasureError):
        model.segment_frequencies(edges, [(1.5e-9, 1.8e-9)])  # too short
    drifting = 1e-9 + np.cumsum(T * (1 + 0.01 * np.arange(12)))
    with pytest.raises(model.MeasureError):
        model.segment_frequencies(drifting, [(drifting[0], drifting[-1])])


def test_local_gain_on_a_known_curve():
    curve = lambda vc: 5e9 - 4.6e9 * (vc - 0.155) + 2e9 * (vc - 0.155) ** 2  # noqa: E731
    points = [(vc, curve(vc)) for vc in (0.355, 0.155, 0.255)]
    lock, slope = model.local_gain(points, 4.6e9)
    assert curve(lock) == pytest.approx(4.6e9)
    assert slope == pytest.approx(-4.6e9 + 4e9 * (lock - 0.155))


def test_local_gain_refuses_a_rising_curve_and_a_missed_target():
    with pytest.raises(model.MeasureError):
        model.local_gain([(0.155, 4e9), (0.255, 4.5e9), (0.355, 5e9)], 4.5e9)
    with pytest.raises(model.MeasureError):
        model.local_gain([(0.155, 5e9), (0.255, 4.5e9), (0.355, 4e9)], 6e9)


# NOISE

def test_node_noise_white_and_corner():
    freq = np.logspace(3, 10, 36)
    phases = 2 * np.pi * np.arange(8) / 8
    white = 5e-22 * (1 + 0.5 * np.cos(phases))
    psd = white[:, None] * (1 + 4e5 / freq[None, :])
    at_isf, corner = model.node_noise(freq, psd, phases, np.array([0.0, np.pi, 2 * np.pi - 1e-9]))
    assert at_isf[:2] == pytest.approx([7.5e-22, 2.5e-22], rel=0.01)
    assert corner == pytest.approx(4e5, rel=0.02)


def test_node_noise_refuses_garbled_spectra():
    freq = np.logspace(3, 10, 36)
    psd = np.full((8, 36), 1e-22)
    psd[3, 5] = -1.0
    with pytest.raises(model.MeasureError):
        model.node_noise(freq, psd, np.arange(8), np.zeros(3))
    with pytest.raises(model.MeasureError):
        model.node_noise(freq, np.full((7, 36), 1e-22), np.arange(8), np.zeros(3))


def test_spectrum_reader_refuses_a_garbled_file(tmp_path):
    with pytest.raises(model.MeasureError):
        model.read_spectrum(CASES / "model_noise_garbled.dat")
    with pytest.raises(model.MeasureError):
        model.read_spectrum(tmp_path / "absent.dat")


def test_pulse_width():
    t = np.linspace(0, 2e-9, 2001)
    v = np.where((t > 1.0e-9) & (t < 1.04e-9), 0.7, 0.0)
    assert model.pulse_width(t, v, 0.35, 0.5e-9) == pytest.approx(40e-12, abs=2e-12)
    with pytest.raises(model.MeasureError):
        model.pulse_width(t, v, 0.35, 1.5e-9)
    assert math.isfinite(model.first_guess({"vdd": 0.665}))


def test_equivalent_white_of_a_flicker_spectrum():
    freq = np.logspace(3, 10, 36)
    psd = 2e-21 * (1 + 1e5 / freq)
    expected = 2e-21 * (1 + 1e5 * np.log(1e7 / 1e4) / (1e7 - 1e4))
    assert model.equivalent_white(freq, psd, (1e4, 1e7)) == pytest.approx(expected, rel=0.01)
    with pytest.raises(model.MeasureError):
        model.equivalent_white(freq, psd, (1e2, 1e7))


def test_node_noise_refuses_a_stray_snapshot():
    freq = np.logspace(3, 10, 36)
    psd = np.full((8, 36), 5e-22)
    psd[2] = 1.6e-17
    with pytest.raises(model.MeasureError):
        model.node_noise(freq, psd, 2 * np.pi * np.arange(8) / 8, np.zeros(3))


# PRESET PATH

def preset_wave(slew, natural, damping, start=20e-9, first=0.2, target=0.314):
    from tb import analog

    times, values, _ = analog.preset_response(first, 0.0, target, 200e-9, slew, natural, damping, step=10e-12)
    t = np.concatenate([[0.0], start + times])
    return t, np.concatenate([[first], values])


@pytest.mark.parametrize("slew, natural, damping", [(2.6e6, 69e6, 0.38), (1.76e6, 43e6, 0.45)])
def test_preset_fit_recovers_a_known_response(slew, natural, damping):
    t, v = preset_wave(slew, natural, damping)
    found = model.preset_fit(t, v, 20e-9, 0.314)
    assert found[0] == pytest.approx(slew, rel=0.03)
    assert found[1] == pytest.approx(natural, rel=0.03)
    assert found[2] == pytest.approx(damping, rel=0.05)
    assert found[3] < 0.5e-3


def test_preset_fit_tells_a_slow_buffer():
    slow = model.preset_fit(*preset_wave(1.3e6, 69e6, 0.38), 20e-9, 0.314)
    assert slow[0] < 0.55 * 2.6e6


@pytest.mark.parametrize("change", ["nan", "short", "flat", "away"])
def test_preset_fit_refuses_a_bad_run(change):
    t, v = preset_wave(2.6e6, 69e6, 0.38)
    if change == "nan":
        v[40] = np.nan
    elif change == "short":
        t, v = t[:200], v[:200]
    elif change == "flat":
        v = np.full_like(v, 0.2)
    else:
        v = 0.2 - 0.3e6 * t  # moves away from its tap
    with pytest.raises(model.MeasureError):
        model.preset_fit(t, v, 20e-9, 0.314 if change != "flat" else 0.21)


def test_lock_parameters_load_as_a_parameter_set():
    import json

    from tb import analog

    data = json.loads((CASES / "model_inputs_ss.json").read_text())
    data["band_tuning"] = {int(band): points for band, points in data["band_tuning"].items()}
    corner = {"name": "ss", "vdd": 0.665}
    params = analog.parameters(json.loads(json.dumps(model.lock_parameters(corner, data, (1.8e6, 43e6, 0.45, 1e-3)))))
    assert params.preset_slew == 1.8e6 and params.corner == "ss"
    assert params.tuning[2][1][0] == pytest.approx(data["band_tuning"][2][1][0])
