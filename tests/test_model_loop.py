import math

import numpy as np
import pytest

from model import loop


# SECOND-ORDER LOOP
# Without C2 and delay, G = K(1 + sτ)/s² with K = Icp·Kv/(N·C1) and τ = R·C1.

ICP, KV, N, C1, R = 20e-6, 4e9, 16, 20e-12, 5e3
K = ICP * KV / (N * C1)
TAU = R * C1


def second_order(**changes):
    values = dict(i_up=ICP, i_dn=ICP, kv=KV, n=N, r=R, c1=C1, c2=0.0, delay=0.0)
    values.update(changes)
    return loop.Loop(**values)


def test_second_order_crossover_and_margin():
    omega_c = math.sqrt((K ** 2 * TAU ** 2 + math.sqrt(K ** 4 * TAU ** 4 + 4 * K ** 2)) / 2)
    model = second_order()
    assert model.crossover() == pytest.approx(omega_c / (2 * math.pi), rel=1e-6, abs=0)
    assert model.phase_margin() == pytest.approx(math.degrees(math.atan(omega_c * TAU)), abs=1e-4)


def test_second_order_bandwidth_and_peaking():
    omega_n = math.sqrt(K)
    zeta = omega_n * TAU / 2
    spread = 1 + 2 * zeta ** 2
    omega_3 = omega_n * math.sqrt(spread + math.sqrt(spread ** 2 + 1))
    f3, peak = second_order().bandwidth()
    assert f3 == pytest.approx(omega_3 / (2 * math.pi), rel=1e-6, abs=0)
    omega = np.linspace(0.01, 3, 300001) * omega_n
    closed = np.abs((2 * zeta * omega_n * 1j * omega + omega_n ** 2)
                    / (-omega ** 2 + 2j * zeta * omega_n * omega + omega_n ** 2))
    assert peak == pytest.approx(20 * math.log10(closed.max()), abs=1e-4)


def test_delay_costs_phase_only():
    bare = second_order()
    delayed = second_order(delay=2e-9)
    assert delayed.crossover() == pytest.approx(bare.crossover(), rel=1e-9, abs=0)
    assert delayed.phase_margin() == pytest.approx(bare.phase_margin() - 360 * bare.crossover() * 2e-9, abs=1e-6)
    assert loop.Loop(ICP, ICP, KV, N, R, C1, C1 / 10).delay == pytest.approx(2e-9, rel=1e-6, abs=0)


def test_error_and_closed_transfers_sum_to_one():
    model = loop.size_filter(30e-6, 4.6e9, 16)
    f = np.logspace(4, 8, 50)
    gain = model.open_loop(f)
    assert np.allclose(gain / (1 + gain) + model.error_transfer(f), 1.0)
    assert np.allclose(model.closed_loop(f), np.abs(1 - model.error_transfer(f)))
    assert abs(model.error_transfer(1e4)) < 1e-3
    assert abs(model.error_transfer(5e7)) == pytest.approx(1.0, abs=0.1)


# PRODUCT FILTER

def test_product_filter():
    model = loop.size_filter(30e-6, 4.6e9, 16)
    assert model.c1 == pytest.approx(27.4e-12, rel=2e-3, abs=0)
    assert model.c2 == pytest.approx(2.74e-12, rel=2e-3, abs=0)
    assert model.r == pytest.approx(3.93e3, rel=2e-3, abs=0)
    assert model.crossover() == pytest.approx(4.9e6, rel=1e-6, abs=0)
    assert model.phase_margin() == pytest.approx(52.9, abs=0.05)
    f3, peak = model.bandwidth()
    assert f3 == pytest.approx(8.39e6, rel=2e-3, abs=0)
    assert peak == pytest.approx(2.15, abs=0.02)


def test_gain_is_the_mean_of_up_and_down():
    model = loop.size_filter(30e-6, 4.6e9, 16)
    unequal = [loop.Loop(i_up, i_dn, 4.6e9, 16, model.r, model.c1, model.c2)
               for i_up, i_dn in ((20e-6, 40e-6), (40e-6, 20e-6))]
    for other in unequal:
        assert other.crossover() == pytest.approx(model.crossover(), rel=1e-9, abs=0)
    doubled = loop.Loop(60e-6, 60e-6, 4.6e9, 16, model.r, model.c1, model.c2)
    assert doubled.crossover() > 1.6 * model.crossover()
    assert doubled.phase_margin() < model.phase_margin() - 5


# BAD INPUT

@pytest.mark.parametrize("field, value", [("i_up", 0.0), ("kv", -4e9), ("c1", float("nan")), ("n", "16x"),
                                          ("r", float("inf")), ("delay", -1e-9)])
def test_bad_input(field, value):
    values = dict(i_up=ICP, i_dn=ICP, kv=KV, n=N, r=R, c1=C1, c2=C1 / 10)
    values[field] = value
    with pytest.raises((loop.LoopError, ValueError)):
        loop.Loop(**values)


def test_no_crossing_is_an_error():
    with pytest.raises(loop.LoopError):
        loop.Loop(1e-12, 1e-12, 1.0, 16, 1.0, 1e-6, 1e-7).crossover()
