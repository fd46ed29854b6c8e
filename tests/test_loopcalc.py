import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loopcalc  # noqa: E402


# REFERENCE CASE: ICP = 25 UA, KV = 4 GHZ/V, N = 16

def test_filter_values():
    loop = loopcalc.size_filter(25e-6, 4e9, 16)
    assert loop.c1 + loop.c2 == pytest.approx(21.87e-12, rel=2e-3)
    assert loop.c1 == pytest.approx(19.88e-12, rel=2e-3)
    assert loop.c2 == pytest.approx(loop.c1 / 10)
    assert loop.r == pytest.approx(5.42e3, rel=2e-3)


def test_crossover_and_margin():
    loop = loopcalc.size_filter(25e-6, 4e9, 16)
    assert loop.crossover() == pytest.approx(4.9e6, rel=1e-3)
    assert loop.phase_margin() == pytest.approx(52.9, abs=0.1)
    lead = math.degrees(math.atan(math.sqrt(11)) - math.atan(1 / math.sqrt(11)))
    assert loop.phase_margin(delay=0.0) == pytest.approx(lead, abs=0.05)


def test_bandwidth_and_damping():
    loop = loopcalc.size_filter(25e-6, 4e9, 16)
    f3, peak = loop.bandwidth()
    assert f3 == pytest.approx(8.39e6, rel=5e-3)
    assert peak == pytest.approx(2.15, abs=0.05)
    f3_bare, _ = loop.bandwidth(delay=0.0)
    assert f3_bare == pytest.approx(7.88e6, rel=5e-3)
    omega, zeta = loop.natural()
    assert omega == pytest.approx(2 * math.pi * 4.9e6 / 11 ** 0.25, rel=1e-6)
    assert zeta == pytest.approx(0.91, abs=0.01)


# SCALING

def test_gain_moves_crossover_not_filter_shape():
    loop = loopcalc.size_filter(25e-6, 4e9, 16)
    doubled = loopcalc.Loop(icp=50e-6, kv=4e9, n=16, c1=loop.c1, c2=loop.c2, r=loop.r)
    assert doubled.crossover() > 1.5 * loop.crossover()
    resized = loopcalc.size_filter(50e-6, 4e9, 16)
    assert resized.c1 == pytest.approx(2 * loop.c1)
    assert resized.r == pytest.approx(loop.r / 2)
    assert loopcalc.size_filter(25e-6, 4e9, 32).c1 == pytest.approx(loop.c1 / 2)


def test_trim_window_bandwidth():
    loop = loopcalc.size_filter(25e-6, 4e9, 16)
    low = loopcalc.Loop(icp=0.74 * 25e-6, kv=4e9, n=16, c1=loop.c1, c2=loop.c2, r=loop.r)
    high = loopcalc.Loop(icp=1.26 * 25e-6, kv=4e9, n=16, c1=loop.c1, c2=loop.c2, r=loop.r)
    assert low.bandwidth()[0] == pytest.approx(6.28e6, rel=1e-2)
    assert high.bandwidth()[0] == pytest.approx(10.45e6, rel=1e-2)


# BAD INPUT

@pytest.mark.parametrize("args", [(0, 4e9, 16), (25e-6, -4e9, 16), (25e-6, float("nan"), 16)])
def test_bad_input(args):
    with pytest.raises(loopcalc.LoopError):
        loopcalc.size_filter(*args)
