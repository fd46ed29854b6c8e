import math

import pytest

from model import loop as model_loop


def with_gain(reference, icp, delay=None):
    return model_loop.Loop(icp, icp, reference.kv, reference.n, reference.r, reference.c1, reference.c2,
                           delay=delay)


# REFERENCE CASE: ICP = 25 UA, KV = 4 GHZ/V, N = 16

def test_filter_values():
    loop = model_loop.size_filter(25e-6, 4e9, 16)
    assert loop.c1 + loop.c2 == pytest.approx(21.87e-12, rel=2e-3)
    assert loop.c1 == pytest.approx(19.88e-12, rel=2e-3)
    assert loop.c2 == pytest.approx(loop.c1 / 10)
    assert loop.r == pytest.approx(5.42e3, rel=2e-3)


def test_crossover_and_margin():
    loop = model_loop.size_filter(25e-6, 4e9, 16)
    assert loop.crossover() == pytest.approx(4.9e6, rel=1e-3)
    assert loop.phase_margin() == pytest.approx(52.9, abs=0.1)
    lead = math.degrees(math.atan(math.sqrt(11)) - math.atan(1 / math.sqrt(11)))
    assert with_gain(loop, 25e-6, delay=0.0).phase_margin() == pytest.approx(lead, abs=0.05)


def test_bandwidth_and_damping():
    loop = model_loop.size_filter(25e-6, 4e9, 16)
    f3, peak = loop.bandwidth()
    assert f3 == pytest.approx(8.39e6, rel=5e-3)
    assert peak == pytest.approx(2.15, abs=0.05)
    f3_bare, _ = with_gain(loop, 25e-6, delay=0.0).bandwidth()
    assert f3_bare == pytest.approx(7.88e6, rel=5e-3)
    omega, zeta = loop.natural()
    assert omega == pytest.approx(2 * math.pi * 4.9e6 / 11 ** 0.25, rel=1e-6)
    assert zeta == pytest.approx(0.91, abs=0.01)


# SCALING

def test_gain_moves_crossover_not_filter_shape():
    loop = model_loop.size_filter(25e-6, 4e9, 16)
    assert with_gain(loop, 50e-6).crossover() > 1.5 * loop.crossover()
    resized = model_loop.size_filter(50e-6, 4e9, 16)
    assert resized.c1 == pytest.approx(2 * loop.c1)
    assert resized.r == pytest.approx(loop.r / 2)
    assert model_loop.size_filter(25e-6, 4e9, 32).c1 == pytest.approx(loop.c1 / 2)


def test_trim_window_bandwidth():
    loop = model_loop.size_filter(25e-6, 4e9, 16)
    assert with_gain(loop, 0.74 * 25e-6).bandwidth()[0] == pytest.approx(6.28e6, rel=1e-2)
    assert with_gain(loop, 1.26 * 25e-6).bandwidth()[0] == pytest.approx(10.45e6, rel=1e-2)


# BAD INPUT

@pytest.mark.parametrize("args", [(0, 4e9, 16), (25e-6, -4e9, 16), (25e-6, float("nan"), 16)])
def test_bad_input(args):
    with pytest.raises(model_loop.LoopError):
        model_loop.size_filter(*args)
