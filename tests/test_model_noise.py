import math

import numpy as np
import pytest

from model import loop, noise

PHASE = np.arange(64) * 2 * np.pi / 64


# IMPULSE SENSITIVITY

def test_cycle_mean():
    assert noise.cycle_mean(PHASE, np.cos(PHASE) ** 2) == pytest.approx(0.5, abs=1e-12)
    assert noise.cycle_mean(PHASE + 0.3, 2 + np.sin(PHASE)) == pytest.approx(2.0, abs=1e-12)
    with pytest.raises(noise.NoiseError):
        noise.cycle_mean(PHASE[::-1], PHASE)
    with pytest.raises(noise.NoiseError):
        noise.cycle_mean(np.linspace(0, 4 * np.pi, 64), PHASE)


def test_stationary_node_by_hand():
    # isf = a·cos x + b: thermal from a²/2 + b², flicker from b² alone
    a, b, white, corner = 2e14, 3e13, 1e-24, 1e6
    ring = noise.ring_noise(PHASE, a * np.cos(PHASE) + b, white, corner, 4e9, nodes=10)
    assert ring.thermal == pytest.approx(10 * white * (a ** 2 / 2 + b ** 2), rel=1e-12, abs=0)
    assert ring.flicker == pytest.approx(10 * white * b ** 2 * corner, rel=1e-12, abs=0)
    offset = 1e6
    expected = 0.5 * (ring.thermal + ring.flicker / offset) / (2 * np.pi * offset) ** 2
    assert ring.ssb(offset) == pytest.approx(expected, rel=1e-12, abs=0)
    assert ring.ssb(offset, f0=8e9) == pytest.approx(4 * expected, rel=1e-12, abs=0)
    assert ring.corner() == pytest.approx(corner * b ** 2 / (a ** 2 / 2 + b ** 2), rel=1e-12, abs=0)


def test_cyclostationary_node_by_hand():
    # white·(1 + cos x)² under isf = a·cos x: <isf²·white> = 7/8·a²·w, <isf·√white>² = a²·w/4
    a, white = 2e14, 1e-24
    ring = noise.ring_noise(PHASE, a * np.cos(PHASE), white * (1 + np.cos(PHASE)) ** 2, 1e6, 4e9, nodes=1)
    assert ring.thermal == pytest.approx(7 / 8 * a ** 2 * white, rel=1e-12, abs=0)
    assert ring.flicker == pytest.approx(a ** 2 * white / 4 * 1e6, rel=1e-12, abs=0)


def test_kicks_in_any_order():
    a, b, white = 2e14, 3e13, 1e-24 * (1 + 0.5 * np.sin(PHASE))
    ring = noise.ring_noise(PHASE, a * np.cos(PHASE) + b, white, 1e6, 4e9)
    order = np.random.default_rng(1).permutation(64)
    shuffled = noise.ring_noise(PHASE[order] + 2 * np.pi, (a * np.cos(PHASE) + b)[order], white[order], 1e6, 4e9)
    assert shuffled.thermal == pytest.approx(ring.thermal, rel=1e-12, abs=0)
    assert shuffled.flicker == pytest.approx(ring.flicker, rel=1e-12, abs=0)
    with pytest.raises(noise.NoiseError):
        noise.ring_noise(np.append(PHASE[:63], PHASE[5]), np.cos(PHASE), 1e-24, 1e6, 4e9)


@pytest.mark.parametrize("case", ["length", "nan", "negative"])
def test_ring_noise_refuses_garbage(case):
    isf, white = np.cos(PHASE), np.full(64, 1e-24)
    if case == "length":
        white = white[:10]
    elif case == "nan":
        isf[5] = np.nan
    else:
        white[3] = -1e-24
    with pytest.raises(noise.NoiseError):
        noise.ring_noise(PHASE, isf, white, 1e6, 4e9)


# PAPER'S EQUATIONS

def test_ring_equation_by_hand():
    # 8·5/(3·0.75) · k·300/1 mW · (1/0.1 + 1/0.25) · (1 GHz/1 MHz)²
    ssb = noise.ring_equation(1e6, 1e9, 1e-3, 1.0, 0.25, 300.0, vchar=0.1)
    assert 10 * math.log10(ssb) == pytest.approx(-89.868, abs=0.005)
    assert noise.ring_equation(2e6, 1e9, 2e-3, 1.0, 0.25, 300.0, vchar=0.1) == pytest.approx(ssb / 8, rel=1e-6, abs=0)


def test_period_jitter_by_hand():
    # -100 dBc/Hz at 1 MHz from 1 GHz: c = 1e-10·1e-6 s, J = sqrt(1e-16·1e-9)
    assert noise.period_jitter(1e-10, 1e6, 1e9) == pytest.approx(math.sqrt(1e-25), rel=1e-12, abs=0)


# TRANSFERS AND INTEGRATION

def test_integrated_one_over_f_squared():
    f = noise.grid(points=4000)
    ssb = 1e3 / f ** 2
    expected = math.sqrt(2 * 1e3 * (1 / 1e4 - 1 / 1e8)) / (2 * np.pi * 4e9)
    assert noise.rms_jitter(f, ssb, 4e9) == pytest.approx(expected, rel=1e-5, abs=0)


QUIET_RING = noise.RingNoise(0.0, 0.0, 4e9)


def second_order(c2=0.0):
    return loop.Loop(20e-6, 20e-6, 4e9, 16, 5e3, 20e-12, c2, delay=0.0)


def test_white_reference_through_the_closed_loop():
    # ∫|H|² df over all f is ωn(1 + 4ζ²)/(8ζ) for H = (2ζωn·s + ωn²)/(s² + 2ζωn·s + ωn²)
    model = second_order()
    omega_n, zeta = model.natural()
    band = (1.0, 1e11)
    f = noise.grid(band, points=20000)
    ssb = noise.output_noise(model, f, 4e9, QUIET_RING, {}, 0.0, 0.0, 0.0, 300.0)["reference"]
    area = 10 ** (noise.REFERENCE_FLOOR / 10) * 16 ** 2 * omega_n * (1 + 4 * zeta ** 2) / (8 * zeta)
    assert noise.rms_jitter(f, ssb, 4e9, band) == pytest.approx(math.sqrt(2 * area) / (2 * np.pi * 4e9), rel=1e-3, abs=0)


def test_pump_and_resistor_transfers():
    model = second_order()
    f = np.array([1e2, 1e8])
    parts = noise.output_noise(model, f, 4e9, QUIET_RING, {}, 0.0, 1e-22, 0.01, 300.0)
    # the pump's current reaches the output as 2πN/Icp inside the loop's band
    assert parts["pump"][0] == pytest.approx(0.5 * 1e-22 * 0.01 * (2 * np.pi * 16 / 20e-6) ** 2, rel=1e-6, abs=0)
    # the resistor's voltage reaches the oscillator whole without C2, times Kv/f and the error transfer
    omega = 2 * np.pi * 1e8
    gain, zero = 20e-6 * 4e9 / (16 * 20e-12), 5e3 * 20e-12
    error = omega ** 2 / math.hypot(gain - omega ** 2, gain * zero * omega)
    expected = 0.5 * 4 * noise.BOLTZMANN * 300 * 5e3 * (4e9 / 1e8) ** 2 * error ** 2
    assert parts["resistor"][1] == pytest.approx(expected, rel=1e-9, abs=0)
    shunted = noise.output_noise(second_order(2e-12), f, 4e9, QUIET_RING, {}, 0.0, 1e-22, 0.01, 300.0)
    assert shunted["resistor"][1] < 0.6 * expected


def test_pump_slow_part_goes_as_duty_squared_and_fast_as_duty():
    model = second_order()
    f = np.array([1e2])
    gain = 0.5 * (2 * np.pi * 16 / 20e-6) ** 2
    for duty in (0.01, 0.02):
        slow = noise.output_noise(model, f, 4e9, QUIET_RING, {}, 3e-22, 0.0, duty, 300.0)["pump"][0]
        fast = noise.output_noise(model, f, 4e9, QUIET_RING, {}, 0.0, 3e-22, duty, 300.0)["pump"][0]
        assert slow == pytest.approx(3e-22 * duty ** 2 * gain, rel=1e-6, abs=0)
        assert fast == pytest.approx(3e-22 * duty * gain, rel=1e-6, abs=0)
    assert noise.pump_density(3e-22, 0.0, 0.02) == pytest.approx(4 * noise.pump_density(3e-22, 0.0, 0.01), rel=1e-12)
    assert noise.pump_density(0.0, 3e-22, 0.02) == pytest.approx(2 * noise.pump_density(0.0, 3e-22, 0.01), rel=1e-12)
    assert noise.pump_density(1e-22, 2e-22, 0.1) == pytest.approx(1e-24 + 2e-23, rel=1e-12, abs=0)


# BIAS NETWORK

def test_node_through_its_sensitivity():
    # 100 nV/rtHz on vfix at -7.65 GHz/V: 765 Hz/rtHz
    assert noise.node_frequency_noise(-7.65e9, 1e-14) == pytest.approx(765.0 ** 2, rel=1e-12, abs=0)
    assert noise.frequency_ssb(1e5, 765.0 ** 2) == pytest.approx(0.5 * 765.0 ** 2 / 1e10, rel=1e-12, abs=0)


def test_nodes_of_one_source_add_as_amplitudes():
    one = noise.node_frequency_noise(5e9, (100e-9) ** 2)
    same = noise.coherent_frequency_noise({"vfix": 5e9, "vsw": 5e9}, {"vfix": 100e-9, "vsw": 100e-9})
    assert same == pytest.approx(4 * one, rel=1e-12, abs=0)
    assert noise.coherent_frequency_noise({"vfix": 5e9, "vsw": -5e9}, {"vfix": 100e-9, "vsw": 100e-9}) == \
        pytest.approx(0.0, abs=1e-12 * one)
    assert noise.coherent_frequency_noise({"vfix": 5e9, "vsw": 5e9}, {"vfix": 100e-9, "vsw": -100e-9}) == \
        pytest.approx(0.0, abs=1e-12 * one)

    # unequal weights in both orders, signed and in quadrature
    slopes = {"vfix": -7.65e9, "vsw": 1.66e9}
    for amplitudes in ({"vfix": 150e-9, "vsw": -60e-9}, {"vsw": -60e-9, "vfix": 150e-9}):
        assert noise.coherent_frequency_noise(slopes, amplitudes) == \
            pytest.approx((7.65e9 * 150e-9 + 1.66e9 * 60e-9) ** 2, rel=1e-12, abs=0)
    assert noise.coherent_frequency_noise(slopes, {"vfix": 150e-9, "vsw": 60e-9j}) == \
        pytest.approx((7.65e9 * 150e-9) ** 2 + (1.66e9 * 60e-9) ** 2, rel=1e-12, abs=0)

    # a source that reaches one node of the two
    assert noise.coherent_frequency_noise(slopes, {"vsw": 60e-9}) == \
        pytest.approx(noise.node_frequency_noise(1.66e9, (60e-9) ** 2), rel=1e-12, abs=0)
    with pytest.raises(noise.NoiseError, match="vbn"):
        noise.coherent_frequency_noise(slopes, {"vbn": 1e-8})


def test_independent_sources_add_in_power():
    slopes = {"vfix": 5e9, "vsw": 5e9, "vbn": 2e9}
    one = noise.node_frequency_noise(5e9, (100e-9) ** 2)
    apart = noise.frequency_noise(slopes, {"bias": {"vfix": 100e-9}, "core": {"vsw": 100e-9}})
    assert apart == pytest.approx(2 * one, rel=1e-12, abs=0)
    mixed = noise.frequency_noise(slopes, {"bias": {"vfix": 100e-9, "vsw": 100e-9}, "replica": {"vbn": 50e-9}})
    assert mixed == pytest.approx(4 * one + (2e9 * 50e-9) ** 2, rel=1e-12, abs=0)


def test_white_bias_voltage_through_the_error_transfer():
    # With E = s²/(s² + 2ζωn·s + ωn²), ∫|E|²/f² df over all f is 2π·π/(4ζωn) = π²/(2ζωn)
    model = second_order()
    omega_n, zeta = model.natural()
    density = noise.node_frequency_noise(-7.65e9, (100e-9) ** 2)
    band = (1.0, 1e11)
    f = noise.grid(band, points=20000)
    parts = noise.output_noise(model, f, 4e9, QUIET_RING, {"bias": np.full(f.size, density)}, 0.0, 0.0, 0.0, 300.0)
    area = 0.5 * density * np.pi ** 2 / (2 * zeta * omega_n)
    expected = math.sqrt(2 * area) / (2 * np.pi * 4e9)
    assert noise.rms_jitter(f, parts["bias"], 4e9, band) == pytest.approx(expected, rel=1e-3, abs=0)
    assert list(parts) == ["ring", "bias", "pump", "resistor", "reference"]


def test_white_bias_voltage_over_the_jitter_band():
    # the same loop's |E|² by hand, integrated by quad over 10 kHz to 100 MHz
    from scipy.integrate import quad

    model = second_order()
    omega_n, zeta = model.natural()
    density = noise.node_frequency_noise(1.66e9, (80e-9) ** 2)

    def integrand(log_f):
        f = math.exp(log_f)
        omega = 2 * np.pi * f
        error = omega ** 4 / ((omega_n ** 2 - omega ** 2) ** 2 + (2 * zeta * omega_n * omega) ** 2)
        return 0.5 * density / f ** 2 * error * f

    area = quad(integrand, math.log(1e4), math.log(1e8), limit=400, epsabs=0, epsrel=1e-10)[0]
    f = noise.grid()
    parts = noise.output_noise(model, f, 4e9, QUIET_RING, {"replica": np.full(f.size, density)}, 0.0, 0.0, 0.0, 300.0)
    assert noise.rms_jitter(f, parts["replica"], 4e9) == \
        pytest.approx(math.sqrt(2 * area) / (2 * np.pi * 4e9), rel=1e-4, abs=0)


def test_bias_source_may_not_take_another_part_name():
    f = noise.grid(points=50)
    with pytest.raises(noise.NoiseError, match="pump"):
        noise.output_noise(second_order(), f, 4e9, QUIET_RING, {"pump": np.ones(f.size)}, 0.0, 0.0, 0.0, 300.0)


def test_resample_on_log_axes():
    freq = np.logspace(3, 9, 7)
    f = np.logspace(3.5, 8.5, 11)
    assert noise.loglog_resample(f, freq, 1e12 / freq ** 2) == pytest.approx(1e12 / f ** 2, rel=1e-12, abs=0)
    assert noise.loglog_resample(freq, freq, 3 * freq) == pytest.approx(3 * freq, rel=1e-12, abs=0)

    # a segment that ends in zero is read linearly against log f
    psd = np.array([4.0, 2.0, 0.0, 0.0, 1.0, 1.0, 1.0])
    between = noise.loglog_resample([math.sqrt(1e4 * 1e5), math.sqrt(1e6 * 1e7)], freq, psd)
    assert between == pytest.approx([1.0, 0.5], rel=1e-12, abs=0)
    with pytest.raises(noise.NoiseError):
        noise.loglog_resample([5e2], freq, psd)


def test_jitter_needs_the_band():
    f = noise.grid((1e5, 1e8))
    with pytest.raises(noise.NoiseError):
        noise.rms_jitter(f[:10], 1 / f[:10] ** 2, 4e9)
    with pytest.raises(noise.NoiseError):
        noise.rms_jitter(f, np.where(f > 1e6, np.nan, 1.0), 4e9)


def test_plot_writes_a_png(tmp_path):
    f = noise.grid(points=50)
    parts = {"ring": 1e3 / f ** 2, "bias": 1e1 / f ** 2, "replica": np.zeros(f.size),
             "reference": np.full(f.size, 1e-13)}
    noise.plot(tmp_path / "noise.png", f, parts, "test", network=("bias", "replica"))
    assert (tmp_path / "noise.png").read_bytes()[:4] == b"\x89PNG"
