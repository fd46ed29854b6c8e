import math

import pytest

from model import jitter, loop


def test_ripple_jitter_by_hand():
    # 0.1 %/% for 5 mV at 50 MHz on 0.665 V: 0.1·5e-3/(π·0.665·50e6) = 4.787 ps before the loop
    model = loop.Loop(20e-6, 20e-6, 4e9, 16, 5e3, 20e-12, 0.0, delay=0.0)
    omega = 2 * math.pi * 50e6
    gain, zero = 20e-6 * 4e9 / (16 * 20e-12), 5e3 * 20e-12
    error = omega ** 2 / math.hypot(gain - omega ** 2, gain * zero * omega)
    assert jitter.ripple_jitter(0.1, 0.665, model) == pytest.approx(4.7866e-12 * error, rel=1e-4, abs=0)
    assert jitter.ripple_jitter(-0.2, 0.665, model) == pytest.approx(2 * 4.7866e-12 * error, rel=1e-4, abs=0)


def test_budget_case():
    model = loop.size_filter(30e-6, 4.6e9, 16)
    dj = jitter.ripple_jitter(0.1, 0.665, model)
    assert dj == pytest.approx(4.9e-12, abs=0.05e-12)


@pytest.mark.parametrize("static, ripple", [(0.05, -0.12), (-0.12, 0.05), (0.12, 0.05), (0.05, 0.12)])
def test_worse_pushing_in_both_orders(static, ripple):
    assert jitter.worse_pushing(static, ripple) == pytest.approx(0.12, rel=1e-6, abs=0)


@pytest.mark.parametrize("args", [(float("nan"), 0.1), (0.1, float("inf")), ("0.1", 0.1)])
def test_pushing_refuses_garbage(args):
    with pytest.raises(jitter.JitterError):
        jitter.worse_pushing(*args)


def test_ripple_refuses_garbage():
    model = loop.size_filter(30e-6, 4.6e9, 16)
    with pytest.raises(jitter.JitterError):
        jitter.ripple_jitter(float("nan"), 0.665, model)
    with pytest.raises(jitter.JitterError):
        jitter.ripple_jitter(0.1, 0.0, model)
