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


def test_ripple_deviation_is_spoiled_by_a_settling_ring():
    _, settled, _ = model.ripple_deviation(fm_edges(4e9, 1e6, 50e6, 24e-9), 50e6, 2e-9, 1)
    _, drifting, _ = model.ripple_deviation(fm_edges(4e9, 1e6, 50e6, 24e-9, drift=20e6), 50e6, 2e-9, 1)
    assert settled == pytest.approx(1e6, rel=0.02)
    assert abs(drifting / 1e6 - 1) > 0.1


def test_ripple_run_starts_the_band_switches_settled(monkeypatch, tmp_path):
    decks = []

    def fake_ring(c, folder, name, build):
        decks.append(build(0.0, 1.0))
        t = np.linspace(0, 22e-9, 88001)
        out = 0.35 + 0.35 * np.sin(2 * np.pi * 4e9 * t)
        np.savetxt(folder / f"{name}.dat", np.column_stack([t, out, t, np.full_like(t, 0.7)]))

    monkeypatch.setattr(model, "run_ring", fake_ring)
    monkeypatch.setattr(model.spice, "includes", lambda: "* includes")
    corner = {"vdd": 0.7, "name": "tt"}
    t, edges, vdd = model.ripple_run(corner, tmp_path, 7, 0.45, 4e9, {"xp3": 0.0271, "xn3": 0.0272})
    deck = decks[0]
    assert "Vsupply vdd_src 0 SIN(0.7 0.005 5e+07 1.600000e-09)" in deck
    assert "v(xvco.xb0.xn3)=0.02720" in deck and "v(xvco.xb4.xp3)=0.02710" in deck
    assert deck.index(".ic v(xvco.xb0") < deck.index("* START")
    assert edges.size == 87 and np.all(vdd == 0.7)
    model.ripple_run(corner, tmp_path, 15, 0.45, 4e9, {})
    assert ".ic" not in decks[1].split("* START")[0].split("* BAND SWITCHES SETTLED")[1]


def test_ripple_pushing_from_one_run():
    t = np.linspace(0, 24e-9, 24001)
    vdd = 0.7 + 5e-3 * np.sin(2 * np.pi * 50e6 * (t - 1.6e-9))
    edges = fm_edges(4e9, 4e9 * 0.1 * (5e-3 / 0.7), 50e6, 24e-9)
    pct, f0, deviation, amplitude, _ = model.ripple_pushing({"vdd": 0.7}, (t, edges, vdd))
    assert pct == pytest.approx(0.1, rel=0.02)
    assert amplitude == pytest.approx(5e-3, rel=1e-3)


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
    bypass = {"bias_step_hz": {14: 2e4, 18: -3e4}, "bias_drift_hz": {14: -4e7, 18: -3e7}, "bias_tau_s": 8e-6}
    range_pump = {"iu": 2.9e-6, "up_to_down": 1.02}
    written = json.loads(json.dumps(model.lock_parameters(corner, data, (1.8e6, 43e6, 0.45, 1e-3), bypass,
                                                          range_pump)))
    assert (written["iu_ref100"], written["up_to_down_ref100"]) == (2.9e-6, 1.02)
    params = analog.parameters(written)
    assert params.preset_slew == 1.8e6 and params.corner == "ss"
    assert (params.bias_step, params.bias_drift, params.bias_tau) == (-3e4, -4e7, 8e-6)
    assert params.tuning[2][1][0] == pytest.approx(data["band_tuning"][2][1][0])


# RING SENSITIVITY

VCO = """* VCO
.subckt vco vc b0 b1 b2 b3 vsw vfix byp ck_out div vdd vss
Xlpf vsw vfix vswf vfixf byp vdd vss bias_lpf
Xs0 p0 n0 p1 n1 vc vfixf vbn vdd vss ring_stage
Xs1 p1 n1 p2 n2 vc vfixf vbn vdd vss ring_stage
Xs2 p2 n2 p3 n3 vc vfixf vbn vdd vss ring_stage
Xs3 p3 n3 p4 n4 vc vfixf vbn vdd vss ring_stage
Xs4 p4 n4 n0 p0 vc vfixf vbn vdd vss ring_stage
Xrep vc vfixf vswf vbn vdd vss replica
.ends vco
"""


def test_offset_level_feeds_only_the_stages():
    text = model.offset_level(VCO, "0", "0")
    lines = text.splitlines()
    stages = [line for line in lines if line.startswith("Xs")]
    assert len(stages) == 5 and all(line.split()[6:8] == ["vfixr", "vbnr"] for line in stages)
    assert "Xrep vc vfixf vswf vbn vdd vss replica" in lines
    assert lines.index("Vofx vfixr vfixf 0") < lines.index(".ends vco")
    assert "Ebnb vbnb 0 vbn 0 1" in lines and "Vobn vbnr vbnb 0" in lines


def test_offset_level_refuses_another_vco():
    with pytest.raises(model.MeasureError):
        model.offset_level(VCO.replace("Xs3 p3 n3 p4 n4 vc vfixf vbn", "Xs3 p3 n3 p4 n4 vc vfix vbn"), "0", "0")
    with pytest.raises(model.MeasureError):
        model.offset_level(VCO.replace("Xs4 p4 n4 n0 p0 vc vfixf vbn vdd vss ring_stage\n", ""), "0", "0")


def test_offset_schedule_keeps_each_window_inside_its_segment():
    changes, spans, end = model.offset_schedule(10e-9, 4e9)
    assert [(node, sign) for _, node, sign in changes] == list(model.OFFSET_ORDER)
    starts = [time_ for time_, _, _ in changes] + [end]
    for (start, stop), before, after in zip(spans, starts[:-1], starts[1:]):
        assert before + model.OFFSET_RAMP / 2 < start < stop <= after - model.OFFSET_RAMP / 2
        assert (stop - start) * 4e9 >= model.OFFSET_CYCLES
        # a ring 10% slower than the guess still fills the window
        assert (stop - start) * 0.9 * 4e9 >= model.OFFSET_CYCLES + 0.1


def ring_train(freqs, spans, pattern=None):
    """Crossings of a ring that runs at freqs[k] inside spans[k], ten a cycle with an uneven pattern."""
    pattern = np.array([0, 0.11, 0.19, 0.31, 0.4, 0.5, 0.61, 0.69, 0.81, 0.9]) if pattern is None else pattern
    found = []
    for f, (start, stop) in zip(freqs, spans):
        cycles = np.arange(int((stop - start) * f) + 2)
        found.append(start + ((cycles[:, None] + pattern[None, :]) / f).ravel())
    return np.unique(np.concatenate(found))


def test_crossing_frequency_of_an_uneven_ring():
    spans = [(1e-9, 2e-9), (3e-9, 4e-9)]
    crossings = ring_train([4.1e9, 3.7e9], spans)
    found = model.crossing_frequency(crossings, [(1.05e-9, 1.9e-9), (3.05e-9, 3.9e-9)])
    assert found == pytest.approx([4.1e9, 3.7e9], rel=1e-9)


def test_crossing_frequency_refuses_lost_crossings_drift_and_short_windows():
    crossings = ring_train([4e9], [(1e-9, 3e-9)])
    with pytest.raises(model.MeasureError):
        model.crossing_frequency(np.delete(crossings, 20), [(1.05e-9, 2.5e-9)])
    drifting = 1e-9 + np.cumsum(np.full(60, 25e-12) * (1 + 0.001 * np.arange(60)))
    with pytest.raises(model.MeasureError):
        model.crossing_frequency(drifting, [(drifting[0], drifting[-1])])
    with pytest.raises(model.MeasureError):
        model.crossing_frequency(crossings, [(1.05e-9, 1.3e-9)])
    with pytest.raises(model.MeasureError):
        model.crossing_frequency(crossings[::-1], [(1.05e-9, 2.5e-9)])


def offset_rows(s_fix, s_tail, f0=4e9, x0=-0.44, y0=0.44, sag=0.6, bend=0.0):
    """(f, vfix - vdd, vbn) of the offset segments for a ring with known slopes.

    A vbn offset reaches the stages at sag of its size, and a vfix offset
    moves vbn by a millivolt, as the replica does.
    """
    rows = []
    for node, sign in model.OFFSET_ORDER:
        dx = sign * model.OFFSET if node == "vfix" else 0.0
        dy = sign * model.OFFSET * sag if node == "vbn" else -0.05 * dx
        rows.append((f0 + s_fix * dx + s_tail * dy + bend * dx ** 2, x0 + dx, y0 + dy))
    return (f0, x0, y0), rows


@pytest.mark.parametrize("s_fix, s_tail", [(-10.2e9, -3.3e9), (7e9, 2e9), (-1e9, 6e9)])
def test_open_sensitivities_recover_known_slopes(s_fix, s_tail):
    nominal, rows = offset_rows(s_fix, s_tail)
    found = model.open_sensitivities(nominal, rows)
    assert found["vfix"] == pytest.approx(s_fix, rel=1e-9)
    assert found["vbn"] == pytest.approx(s_tail, rel=1e-9)
    assert found["one_sided"]["vfix"] == pytest.approx((s_fix, s_fix), rel=1e-9)


def test_open_sensitivities_ignore_the_bend_and_show_it():
    nominal, rows = offset_rows(-10e9, -3e9, bend=2e12)
    found = model.open_sensitivities(nominal, rows)
    assert found["vfix"] == pytest.approx(-10e9, rel=1e-9)
    forward, backward = found["one_sided"]["vfix"]
    assert forward - backward == pytest.approx(2 * 2e12 * model.OFFSET, rel=1e-6)


def test_open_sensitivities_refuse_a_lost_offset_and_garbled_rows():
    nominal, rows = offset_rows(-10e9, -3e9, sag=0.1)  # the vbn offset never reached the stages
    with pytest.raises(model.MeasureError):
        model.open_sensitivities(nominal, rows)
    nominal, rows = offset_rows(-10e9, -3e9)
    rows[0], rows[1] = rows[1], rows[0]  # signs swapped
    with pytest.raises(model.MeasureError):
        model.open_sensitivities(nominal, rows)
    nominal, rows = offset_rows(-10e9, -3e9)
    rows[2] = (float("nan"), *rows[2][1:])
    with pytest.raises(model.MeasureError):
        model.open_sensitivities(nominal, rows)
    with pytest.raises(model.MeasureError):
        model.open_sensitivities(nominal, rows[:3])


# DEVICE NOISE

BOLTZMANN = 1.380649e-23


def coherent_run(tmp_path, w1, w2):
    import spice

    deck = (CASES / "coherent_noise.sp").read_text()
    deck += model.sense_source({"a": w1, "b": w2, "c": 1.0})
    deck += ".control\n" + model.noise_parts("sense", "vin", "dec 1 1e3 1e5", "coherent.raw") + "quit\n.endc\n.end\n"
    spice.run(deck, "coherent", tmp_path)
    return model.read_noise_parts(tmp_path / "coherent.raw")


def test_weighted_sum_adds_one_source_coherently(tmp_path):
    freq, total, parts, gain = coherent_run(tmp_path, 2.0, 3.0)
    unit = math.sqrt(4 * BOLTZMANN * 300.15 * 1e3)
    h1, h2 = 0.75 * 0.5, 0.75 * 0.75
    assert set(parts) == {"rn", "rq"}
    assert parts["rn"] == pytest.approx(np.full(freq.size, (2 * h1 + 3 * h2) * unit), rel=1e-3)
    assert abs(parts["rn"][0] / unit - math.hypot(2 * h1, 3 * h2)) > 0.5  # not the RSS
    assert parts["rq"] == pytest.approx(np.full(freq.size, 0.5 * unit), rel=1e-3)
    assert total ** 2 == pytest.approx(parts["rn"] ** 2 + parts["rq"] ** 2, rel=1e-6)
    assert gain == pytest.approx(0.5, rel=1e-6)


def test_weighted_sum_cancels_when_the_weights_cancel(tmp_path):
    _, _, parts, _ = coherent_run(tmp_path, 3.0, -2.0)
    unit = math.sqrt(4 * BOLTZMANN * 300.15 * 1e3)
    assert np.all(parts["rn"] < 1e-6 * unit)
    assert parts["rq"][0] == pytest.approx(0.5 * unit, rel=1e-3)
    _, _, parts, _ = coherent_run(tmp_path, 3.0, 2.0)
    assert parts["rn"][0] == pytest.approx((3 * 0.375 + 2 * 0.5625) * unit, rel=1e-3)


def test_sense_source_refuses_garbled_weights():
    assert model.sense_source({"vfixf": -1e10, "vbn": 2e9}) == \
        "Bsense sense 0 V=(-1.00000000e+10)*v(vfixf) + (2.00000000e+09)*v(vbn)\n"
    for weights in ({}, {"vfixf": float("nan")}, {"vbn": "2e9"}):
        with pytest.raises(model.MeasureError):
            model.sense_source(weights)


RAW = """Title: test
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 7
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_n.xbias.npdf\tvoltage-density
\t3\tonoise_n.xbias.npdf_id\tvoltage-density
\t4\tonoise_r.xrep.rx\tvoltage-density
\t5\tonoise_nib\tvoltage-density
\t6\tonoise_spectrum\tvoltage-density
Values:
 0\t1e3\n\t2\n\t3\n\t3\n\t4\n\t0\n\t5
 1\t1e4\n\t1\n\t0.6\n\t0.6\n\t0.8\n\t0\n\t1
"""


def test_noise_parts_from_a_raw_file(tmp_path):
    path = tmp_path / "parts.raw"
    path.write_text(RAW)
    freq, total, parts, gain = model.read_noise_parts(path)
    assert list(freq) == [1e3, 1e4] and list(total) == [5, 1]
    assert set(parts) == {"n.xbias.npdf", "r.xrep.rx", "nib"}
    assert gain == pytest.approx(2.5)
    groups = model.group_noise(parts, {"bias": ("xbias",), "replica": ("xrep",)})
    assert groups["bias"] == pytest.approx([9, 0.36]) and groups["replica"] == pytest.approx([16, 0.64])
    assert groups["bench"] == pytest.approx([0, 0])


def test_noise_parts_refuse_a_garbled_file(tmp_path):
    path = tmp_path / "parts.raw"
    path.write_text(RAW.replace("\t4\n\t0\n\t5", "\t4\n\t0\n\t6"))  # parts no longer add up
    with pytest.raises(model.MeasureError):
        model.read_noise_parts(path)
    path.write_text(RAW.replace(" 1\t1e4\n\t1\n\t0.6\n", " 1\t1e4\n\t1\n"))  # a short row
    with pytest.raises(model.MeasureError):
        model.read_noise_parts(path)
    path.write_text(RAW.replace("\t0.8\n", "\tx\n"))
    with pytest.raises(model.MeasureError):
        model.read_noise_parts(path)
    with pytest.raises(model.MeasureError):
        model.read_noise_parts(tmp_path / "absent.raw")


def test_group_noise_refuses_an_unknown_instance():
    with pytest.raises(model.MeasureError):
        model.group_noise({"n.xcp.nsk0": np.ones(2)}, {"bias": ("xbias",)})
    assert model.device_path("n.xvco.xs0.ntail") == ("xvco", "xs0", "ntail")
    assert model.device_path("rsupply") == ("rsupply",)
    with pytest.raises(model.MeasureError):
        model.device_path("n..nib")


# CLOSED SENSITIVITIES

def test_sweep_slope_both_signs_and_a_bend():
    assert model.sweep_slope([0.43, 0.44, 0.45], 0.01) == pytest.approx(1.0)
    assert model.sweep_slope([0.45, 0.44, 0.43], 0.01) == pytest.approx(-1.0)
    assert model.sweep_slope([0.43, 0.4408, 0.45], 0.01) == pytest.approx(1.0)  # an 8% bend
    with pytest.raises(model.MeasureError):
        model.sweep_slope([0.43, 0.4415, 0.45], 0.01)  # 15%, as the replica with its load gate on vss
    with pytest.raises(model.MeasureError):
        model.sweep_slope([0.45, 0.4385, 0.43], 0.01)
    with pytest.raises(model.MeasureError):
        model.sweep_slope([0.43, 0.46, 0.45], 0.01)
    with pytest.raises(model.MeasureError):
        model.sweep_slope([0.43, float("nan"), 0.45], 0.01)


def write_sweep(path, fix, tail, weights):
    steps = np.array([-0.01, 0.0, 0.01])
    rows = []
    for outer in steps:
        for inner in steps:
            x, y = fix(inner, outer), tail(inner, outer)
            s = weights["vfixf"] * x + weights["vbn"] * y
            rows.append(f"{inner:.8e} {x:.12e} {inner:.8e} {y:.12e} {inner:.8e} {s:.12e}")
    path.write_text("\n".join(rows) + "\n")


def test_read_sweep_gives_the_closed_sensitivities(tmp_path):
    weights = {"vfixf": -10e9, "vbn": -3e9}
    path = tmp_path / "sweep.dat"
    # vsw moves vbn by -0.5 V/V; vfix moves vfixf 1:1 and vbn by -0.4 V/V
    write_sweep(path, lambda sw, fx: 0.228 + fx, lambda sw, fx: 0.445 - 0.5 * sw - 0.4 * fx, weights)
    found = model.read_sweep(path, weights)
    assert found["vsw"] == pytest.approx(1.5e9, rel=1e-6)
    assert found["vfix"] == pytest.approx(-10e9 + 1.2e9, rel=1e-6)
    write_sweep(path, lambda sw, fx: 0.228 + fx, lambda sw, fx: 0.445 + 0.5 * sw - 0.4 * fx, weights)
    assert model.read_sweep(path, weights)["vsw"] == pytest.approx(-1.5e9, rel=1e-6)


def test_read_sweep_refuses_a_short_or_inconsistent_sweep(tmp_path):
    weights = {"vfixf": -10e9, "vbn": -3e9}
    path = tmp_path / "sweep.dat"
    write_sweep(path, lambda sw, fx: 0.228 + fx, lambda sw, fx: 0.445 - 0.5 * sw, weights)
    path.write_text("\n".join(path.read_text().splitlines()[:6]) + "\n")
    with pytest.raises(model.MeasureError):
        model.read_sweep(path, weights)
    write_sweep(path, lambda sw, fx: 0.228 + fx, lambda sw, fx: 0.445 - 0.5 * sw, weights)
    with pytest.raises(model.MeasureError):
        model.read_sweep(path, {"vfixf": -10e9, "vbn": 3e9})  # v(sense) built with other weights


# PUMP NOISE SPLIT

def test_pump_split_by_name_and_by_fall():
    freq = np.logspace(3, 10, 36)
    filtered = 1e-11 / np.sqrt(1 + (freq / 2e6) ** 2)  # behind a 2 MHz pole
    flicker = 1e-11 * np.sqrt(1 + 1e6 / freq)  # the switch's own, white above 1 MHz
    parts = {"n.xcp.nsk0": filtered, "n.xcp.nwn1": flicker, "n.xbias.npdf": flicker, "r.xcp.rgf": flicker}
    slow, fast, names, flat = model.split_pump(freq, parts)
    assert set(names) == {"n.xcp.nsk0", "n.xbias.npdf", "r.xcp.rgf"}
    assert set(flat) == {"n.xbias.npdf", "r.xcp.rgf"}  # slow by name, yet not band-limited
    assert slow == pytest.approx(filtered ** 2 + 2 * flicker ** 2)
    assert fast == pytest.approx(flicker ** 2)


def test_pump_split_keeps_a_gentle_fall_fast():
    freq = np.logspace(3, 10, 36)
    gentle = 1e-11 / np.sqrt(1 + (freq / 2e8) ** 2)  # 14 dB down at 1 GHz
    slow, fast, names, flat = model.split_pump(freq, {"n.xcp.nsg5": gentle})
    assert names == [] and flat == [] and fast == pytest.approx(gentle ** 2) and not slow.any()


def test_pump_split_refuses_a_short_or_garbled_spectrum():
    freq = np.logspace(3, 8, 26)
    with pytest.raises(model.MeasureError):
        model.split_pump(freq, {"n.xcp.nsk0": np.ones(26)})
    freq = np.logspace(3, 10, 36)
    broken = np.ones(36)
    broken[4] = np.nan
    with pytest.raises(model.MeasureError):
        model.split_pump(freq, {"n.xcp.nsk0": broken})
    with pytest.raises(model.MeasureError):
        model.split_pump(freq, {})


# BYPASS

def bypass_wave(step, level=0.2134, ramp=2e-6 / 1e-9):
    t = np.linspace(0, model.BYPASS_STOP, 271)
    after = t > model.BYPASS_FALL
    node = np.where(after, level + step + ramp * (t - model.BYPASS_FALL), level)
    ring = after & (t < model.BYPASS_FALL + 1.5e-9)
    node[ring] += 3 * step * np.sin(2 * np.pi * (t[ring] - model.BYPASS_FALL) / 0.5e-9)
    return t, node


@pytest.mark.parametrize("step", [2.3e-6, -1.7e-6])
def test_bypass_step_through_the_ramp(step):
    t, node = bypass_wave(step)
    found, held = model.bypass_step(t, node)
    assert found == pytest.approx(step, rel=1e-3)
    assert held == pytest.approx(0.2134)


def test_bypass_step_refuses_a_short_or_garbled_run():
    t, offset = bypass_wave(2.3e-6)
    with pytest.raises(model.MeasureError):
        model.bypass_step(t[t < 20e-9], offset[t < 20e-9])
    offset[100] = np.nan
    with pytest.raises(model.MeasureError):
        model.bypass_step(t, offset)


def test_corner_tau_of_a_low_pass():
    freq = np.logspace(3, 8, 101)
    tau = 7.9e-6
    assert model.corner_tau(freq, 1 / (1 + 2j * np.pi * freq * tau)) == pytest.approx(tau, rel=2e-3)
    assert model.corner_tau(freq, 1.003 / (1 + 2j * np.pi * freq * 2e-7)) == pytest.approx(2e-7, rel=2e-3)
    with pytest.raises(model.MeasureError):
        model.corner_tau(freq, 1 / (1 + 2j * np.pi * freq * 1e-9))  # no -3 dB inside
    with pytest.raises(model.MeasureError):
        model.corner_tau(freq[::-1], 1 / (1 + 2j * np.pi * freq * tau))


def test_bypass_effect_in_hertz():
    volts = {"step": {"vfix": 60e-6, "vsw": -20e-6}, "open": {"vfix": 15e-3, "vsw": -0.3e-3},
             "closed": {"vfix": 0.1e-3, "vsw": 0.0}, "tau": 7.9e-6}
    closed = {14: {"vfix": -7.7e9, "vsw": 1.5e9}, 18: {"vfix": -9e9, "vsw": -1e9}}
    found = model.bypass_effect(volts, closed)
    assert found["bias_step_hz"][14] == pytest.approx(-7.7e9 * 60e-6 - 1.5e9 * 20e-6)
    assert found["bias_drift_hz"][14] == pytest.approx(-7.7e9 * 14.9e-3 - 1.5e9 * 0.3e-3)
    assert found["bias_drift_hz"][18] == pytest.approx(-9e9 * 14.9e-3 + 1e9 * 0.3e-3)
    assert found["bias_tau_s"] == 7.9e-6
    with pytest.raises(model.MeasureError):
        model.bypass_effect(volts, {14: {"vfix": -7.7e9}})


def test_ring_crossings_both_ways_after_the_start():
    t = np.linspace(0, 2e-9, 20001)
    pairs = [(0.5 + 0.1 * np.sin(2 * np.pi * 4e9 * t - k * np.pi / 5), 0.5 + 0.0 * t) for k in range(5)]
    found = model.ring_crossings(t, pairs, after=0.5e-9)
    assert found.min() > 0.5e-9 and np.all(np.diff(found) > 0)
    assert found.size == pytest.approx(10 * 4e9 * 1.5e-9, abs=2)
    assert model.crossing_frequency(found, [(0.6e-9, 1.9e-9)]) == pytest.approx([4e9], rel=1e-4)


def test_offset_includes_write_the_offset_copy(tmp_path, monkeypatch):
    import spice

    level = tmp_path / "vco.sp"
    level.write_text(VCO)
    monkeypatch.setattr(spice, "includes", lambda: f".include {tmp_path / 'header.spice'}\n.include {level}")
    changes = [(2e-9, None, 0), (3e-9, "vbn", 1), (4e-9, "vbn", -1), (5e-9, "vfix", 1), (6e-9, "vfix", -1)]
    text = model.offset_includes(tmp_path, "run", changes)
    assert f".include {tmp_path / 'offset_vco_run.sp'}" in text and f".include {level}" not in text
    copy = (tmp_path / "offset_vco_run.sp").read_text()
    fix = next(line for line in copy.splitlines() if line.startswith("Vofx"))
    tail = next(line for line in copy.splitlines() if line.startswith("Vobn"))
    assert "4.985000e-09 0" in fix and "5.015000e-09 0.02" in fix and "6.015000e-09 -0.02" in fix
    assert "3.015000e-09 0.02" in tail and "4.015000e-09 -0.02" in tail and "5.015000e-09 0" in tail
    monkeypatch.setattr(spice, "includes", lambda: f".include {tmp_path / 'header.spice'}")
    with pytest.raises(model.MeasureError):
        model.offset_includes(tmp_path, "run", changes)


def test_lock_gain_is_the_signed_local_slope():
    import json

    from model import trim

    data = json.loads((CASES / "model_inputs_ss.json").read_text())
    fast, slow = data["band_f_tap0"], data["band_f_tap7"]
    tuning = {band: ([0.12, 0.22, 0.32], [fast[band], 0.51 * (fast[band] + slow[band]), slow[band]])
              for band in range(16)}
    bands = trim.Bands(np.array(data["band_f_tap0"]), np.array(data["band_f_tap7"]), data["tap_vc"][0],
                       data["tap_vc"][-1])
    band, vc, slope = model.lock_gain(bands, tuning, 14)
    expected = model.local_gain(list(zip(*tuning[band])), 14 * model.FREF)
    assert (vc, slope) == pytest.approx(expected) and slope < 0
    assert model.lock_point(bands, tuning, 14) == (band, vc)
    del tuning[band]
    with pytest.raises(model.MeasureError):
        model.lock_gain(bands, tuning, 14)


# OPERATING POINT STEPPING

def test_source_stepping_sets_the_options_line():
    deck = f"title\nR1 a 0 1\n{model.OPTIONS}\n.control\n.endc\n"
    assert model.with_stepping(deck, "gmin") == deck
    assert f"{model.OPTIONS} gminsteps=0\n" in model.with_stepping(deck, "source")
    with pytest.raises(model.MeasureError):
        model.with_stepping("title\nR1 a 0 1\n.end\n", "source")
    with pytest.raises(model.MeasureError):
        model.with_stepping(deck, "newton")


def test_ring_run_falls_back_to_gmin_stepping_and_keeps_it_first(monkeypatch, tmp_path):
    decks = []

    def fake_stepped(build, name, folder):
        deck = build(1.0)
        decks.append(deck)
        if "gminsteps=0" in deck:
            raise model.spice.SimError(f"{name}: Error: Transient op failed, timestep too small")

    monkeypatch.setattr(model.loop, "run_stepped", fake_stepped)
    monkeypatch.setattr(model, "OP_STEPPING", ["source", "gmin"])
    monkeypatch.setattr(model, "STEP_SCALE", [1.0])
    build = lambda nudge, scale: f"ring\n{model.OPTIONS}\n.end\n"
    model.run_ring({}, tmp_path, "ring", build)
    assert ["gminsteps=0" in deck for deck in decks] == [True, False]
    assert model.OP_STEPPING == ["gmin", "source"]
    model.run_ring({}, tmp_path, "ring", build)
    assert "gminsteps=0" not in decks[-1] and len(decks) == 3


def test_ring_run_raises_a_stall_at_once(monkeypatch, tmp_path):
    def fake_stepped(build, name, folder):
        build(1.0)
        raise model.spice.SimError(f"{name}: timestep too small")

    monkeypatch.setattr(model.loop, "run_stepped", fake_stepped)
    monkeypatch.setattr(model, "OP_STEPPING", ["source", "gmin"])
    with pytest.raises(model.spice.SimError):
        model.run_ring({}, tmp_path, "ring", lambda nudge, scale: f"ring\n{model.OPTIONS}\n.end\n")


# 100 MHZ REFERENCE MODE

def test_picked_codes_of_each_mode():
    import json

    from model import trim

    data = json.loads((CASES / "model_inputs_ss.json").read_text())
    bands = trim.Bands(np.array(data["band_f_tap0"]), np.array(data["band_f_tap7"]), data["tap_vc"][0],
                       data["tap_vc"][-1])
    expected = set()
    for n in range(35, 46):
        band = trim.trimmed_band_ref100(bands, n)
        low, high = trim.delta_counts_ref100(bands.f_fast[band], bands.f_slow[band])
        expected |= {trim.pick_icode_ref100(n, delta) for delta in range(low, high + 1)}
    assert model.picked_codes(bands, model.REF100_RATIOS, "ref100") == sorted(expected)
    assert model.picked_codes(bands, model.REF100_RATIOS, "ref100") != model.picked_codes(bands, model.RATIOS)
    slow = trim.Bands(bands.f_fast, bands.f_fast - 0.45 * (bands.f_fast - bands.f_slow), bands.vc_fast, bands.vc_slow)
    with pytest.raises(model.MeasureError, match="outside 8 to 28"):
        model.picked_codes(slow, model.REF100_RATIOS, "ref100")


def test_pump_unit_from_two_codes():
    pumps = {8: {"i_up": 16 * 2.0e-6, "i_dn": 16 * 1.9e-6}, 24: {"i_up": 32 * 2.2e-6, "i_dn": 32 * 2.1e-6}}
    iu, ratio = model.pump_unit(pumps)
    assert iu == pytest.approx(0.5 * (2.1e-6 + 2.0e-6), rel=1e-12, abs=0)
    assert ratio == pytest.approx(2.1 / 2.0, rel=1e-12, abs=0)
    assert model.pump_unit({24: pumps[24], 8: pumps[8]}) == (iu, ratio)


def test_locked_rows_of_the_mode(tmp_path):
    assert model.locked_row("ref100_bandwidth_low") == ("min", 5.0)
    assert model.locked_row("ref100_phase_margin") == ("min", 45.0)
    assert model.locked_row("ref100_bandwidth_high") == ("max", 12.0)
    assert model.misses(4.99, ("min", 5.0)) and not model.misses(5.01, ("min", 5.0))
    assert model.misses(12.1, ("max", 12.0)) and not model.misses(11.9, ("max", 12.0))
    with pytest.raises(model.MeasureError):
        model.locked_row("no_such_row")
    garbled = tmp_path / "limits.toml"
    garbled.write_text('[[spec]]\nname = "ref100_phase_margin"\nmin = 45\nmax = 90\n')
    with pytest.raises(model.MeasureError):
        model.locked_row("ref100_phase_margin", garbled)
    garbled.write_text("[[spec]\n")
    with pytest.raises(model.MeasureError):
        model.locked_row("ref100_phase_margin", garbled)


def test_pump_noise_deck_sets_the_range_bit(monkeypatch):
    monkeypatch.setattr(model.spice, "includes", lambda: "* includes")
    corner = {"name": "tt", "vdd": 0.7}
    for irange in (0, 1):
        deck = model.pump_noise_deck(corner, 0.25, 20, irange)
        assert "icode4 irange vdd 0 cp" in deck
        assert f"Virange irange_drv 0 {'{vdd}' if irange else '0'}" in deck
        assert f"write {'pump_noise_range' if irange else 'pump_noise'}.raw" in deck


def test_lock_names_of_each_mode(monkeypatch):
    from tb import test_lock

    names = model.lock_names("ref100")
    assert len(names) == 11 * test_lock.PHASES and "lock100_n40_phase2" in names
    assert all(name.startswith("lock_n") for name in model.lock_names("integer"))
    short = [case for case in test_lock.cases("ref100") if case.n != 45]
    monkeypatch.setattr(test_lock, "cases", lambda mode: short)
    with pytest.raises(model.MeasureError, match="45"):
        model.lock_names("ref100")
