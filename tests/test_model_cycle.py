import math

import numpy as np
import pytest
from scipy import signal

from model import cycle, loop

FREF, N, F0, KV, ICP = 250e6, 16, 4e9, 4.6e9, 30e-6
PERIOD = 1 / FREF
FILTER = loop.size_filter(ICP, KV, N)
LOCK = 0.25


def linear(vc):
    return F0 - KV * (vc - LOCK)


def curved(vc):
    return F0 - KV * (vc - LOCK) - 6e9 * (vc - LOCK) ** 2


def run(cycles, error=0.0, i_up=ICP, i_dn=ICP, r=FILTER.r, c1=FILTER.c1, c2=FILTER.c2, tuning=linear, **options):
    return cycle.run(FREF, N, i_up, i_dn, r, c1, c2, tuning, LOCK, LOCK, error, cycles, **options)


# HAND CASES

def test_one_cycle_of_charge():
    # R so large that C2 keeps the UP pulse's charge alone for the next period
    lag, c2 = 50e-12, 2.74e-12
    errors, vcs = run(2, lag, r=1e15, c1=27.4e-12, c2=c2)
    step = ICP * lag / c2
    fast = F0 + KV * step
    # the next UP pulse ramps the frequency at Kv·Icp/C2 until the divider's edge, x after the reference's
    left = N - (PERIOD - lag) * fast
    ramp = KV * ICP / c2
    late = (-fast + math.sqrt(fast ** 2 + 2 * ramp * left)) / ramp
    assert errors[0] == pytest.approx(lag, abs=1e-18)
    assert errors[1] == pytest.approx(late, abs=1e-17)
    assert vcs[1] == pytest.approx(LOCK - step, abs=1e-12)
    # a reversed pump or twice its current would land at least 2 ps away
    assert abs(late - (lag + N / (F0 - KV * step) - PERIOD)) > 4.9e-12
    assert abs(late - (lag + N / (F0 + 2 * KV * step) - PERIOD)) > 2.4e-12


def test_free_running_offset():
    errors, _ = run(2, offset_hz=2e6)
    assert errors[1] == pytest.approx(N / (F0 + 2e6) - PERIOD, abs=1e-16)
    errors, _ = run(2, offset_hz=-2e6)
    assert errors[1] == pytest.approx(N / (F0 - 2e6) - PERIOD, abs=1e-16)


@pytest.mark.parametrize("change", [-2e6, 2e6])
def test_offset_changes_at_a_reference_edge(change):
    # in lock nothing pulses, so the edges before the change stay on the reference
    offsets = np.where(np.arange(4) >= 2, change, 0.0)
    errors, _ = run(4, offset_hz=offsets)
    assert np.max(np.abs(errors[:3])) < 1e-18
    assert errors[3] == pytest.approx(N / (F0 + change) - PERIOD, abs=1e-16)
    steady, _ = run(4, offset_hz=np.full(4, change))
    single, _ = run(4, offset_hz=change)
    assert np.max(np.abs(steady - single)) < 1e-18


@pytest.mark.parametrize("charge", [-0.15e-15, 0.15e-15])
def test_static_offset_from_edge_charge(charge):
    # the pulses must return the charge each edge adds
    errors, _ = run(600, edge_charge=charge)
    assert errors[-1] == pytest.approx(charge / ICP, abs=0.02e-12)
    assert abs(charge / ICP) == pytest.approx(5e-12)


@pytest.mark.parametrize("i_up, i_dn", [(33e-6, 30e-6), (30e-6, 33e-6)])
def test_static_offset_from_mismatch_and_reset(i_up, i_dn):
    # charge balance with both pumps on for the reset width
    width = 40e-12
    errors, _ = run(600, i_up=i_up, i_dn=i_dn, reset_width=width)
    expected = width * (1 - i_up / i_dn) if i_up > i_dn else width * (i_dn / i_up - 1)
    assert abs(expected) == pytest.approx(4e-12, rel=1e-6, abs=0)
    assert errors[-1] == pytest.approx(expected, abs=0.02e-12)


def test_start_with_the_divider_first():
    errors, _ = run(4, -80e-12)
    assert errors[0] == pytest.approx(-80e-12, abs=1e-18)
    assert -80e-12 < errors[1] < -70e-12  # DN slows the oscillator


# STEP SIZE

def test_one_picosecond_step_is_exact():
    fine, _ = run(64, 100e-12, tuning=curved, step=0.05e-12)
    normal, _ = run(64, 100e-12, tuning=curved, reset_width=0.0)
    coarse, _ = run(64, 100e-12, tuning=curved, step=20e-12)
    assert np.max(np.abs(normal - fine)) < 0.1e-12
    assert np.max(np.abs(coarse - fine)) < 0.1e-12


def test_scalar_tuning_is_accepted_and_fast():
    import time

    began = time.time()
    vector, _ = run(64, 100e-12, tuning=curved)
    scalar, _ = run(64, 100e-12, tuning=lambda vc: float(curved(vc)) if math.isfinite(vc) else 0.0)
    assert np.max(np.abs(vector - scalar)) < 1e-18
    assert time.time() - began < 20


# AGAINST THE LINEAR LOOP

def step_response(cycles, delta, i_up=ICP):
    shift = np.where(np.arange(cycles + 4) >= 4, delta, 0.0)
    errors, _ = run(cycles + 4, ref_shift=shift, i_up=i_up, i_dn=i_up)
    return errors[4:] / -delta


def sampled_linear(cycles, icp=ICP):
    """Impulses of charge -Icp·e at each reference edge through the filter and oscillator, one period at a time.

    A unit charge raises vctl by 1/(C1 + C2) for good and by C1/((C1 + C2)·C2) decaying with the pole's
    time constant, and the divider's next edge moves by -Kv/f0 times the area of vctl over the period.
    """
    total = FILTER.c1 + FILTER.c2
    decay = math.exp(-PERIOD / FILTER.pole_time)
    settled = PERIOD / total
    transient = FILTER.c1 * FILTER.pole_time / (total * FILTER.c2) * (1 - decay)
    errors, divider, charge, tail = [], 0.0, 0.0, 0.0
    for _ in range(cycles):
        error = divider - 1.0
        errors.append(-error)
        charge += error
        tail = tail * decay + error
        divider -= KV * icp / F0 * (charge * settled + tail * transient)
    return np.array(errors)


def test_small_step_follows_the_sampled_loop():
    model = step_response(60, 0.5e-12)
    assert np.max(np.abs(model - sampled_linear(60))) < 0.005


def test_small_step_settles_like_the_closed_loop():
    model = step_response(60, 0.5e-12)
    open_loop = loop.Loop(ICP, ICP, KV, N, FILTER.r, FILTER.c1, FILTER.c2)
    gain = ICP * KV / (N * (FILTER.c1 + FILTER.c2))
    delay = open_loop.delay
    numerator = np.polymul(np.polymul([1, 0, 0], [open_loop.pole_time, 1]), [delay / 2, 1])
    denominator = np.polyadd(numerator, gain * np.polymul([open_loop.zero_time, 1], [-delay / 2, 1]))
    grid = np.linspace(0, 62 * PERIOD, 62 * 40 + 1)
    _, response = signal.step(signal.lti(numerator, denominator), T=grid)
    # each edge's charge lands about half a period before the continuous loop's mean
    continuous = np.interp((np.arange(60) + 0.5) * PERIOD, grid, response)
    assert np.max(np.abs(model - continuous)) < 0.05
    assert np.argmin(model) == pytest.approx(np.argmin(continuous), abs=2)
    for scale in (0.8, 1.25, 2.0):
        assert np.max(np.abs(step_response(60, 0.5e-12, i_up=scale * ICP) - continuous)) > 0.08


# BAD INPUT

@pytest.mark.parametrize("change", [
    dict(i_up=-30e-6), dict(c2=0.0), dict(r=float("nan")), dict(error=5e-9), dict(cycles=0), dict(cycles=2.5),
    dict(ref_shift=np.zeros(3)), dict(ref_shift=[0.0, np.nan, 0, 0, 0, 0, 0, 0]), dict(step=0.0),
    dict(tuning=lambda vc: -np.ones_like(vc)), dict(tuning=lambda vc: np.full_like(vc, np.nan)),
    dict(ref_shift=[0, 0, -5e-9, 0, 0, 0, 0, 0]), dict(offset_hz=np.zeros(7)), dict(offset_hz=[0, 0, np.nan, 0, 0, 0, 0, 0]),
    dict(offset_hz=np.zeros((8, 2))), dict(offset_hz=float("inf")), dict(edge_charge=float("nan")),
])
def test_bad_input(change):
    values = dict(cycles=8)
    values.update(change)
    with pytest.raises(cycle.CycleError):
        run(**values)


# STEPPER

def stepped(cycles, error, tuning=curved, reset_width=0.0, step=1e-12, shift=None):
    """Divider edges less reference edges from the stepper, one reference period a span, divider first."""
    shift = np.zeros(cycles + 1) if shift is None else shift
    stepper = cycle.Stepper(N, ICP, ICP, FILTER.r, FILTER.c1, FILTER.c2, tuning, LOCK, LOCK, N,
                            reset_width=reset_width, step=step, start=error)
    stepper.down = True
    edges = [error]
    times = np.arange(cycles + 1) * PERIOD + shift[:cycles + 1]
    edges += stepper.advance(times[0])
    vcs = []
    for k in range(cycles):
        vcs.append(stepper.v_ctl)
        edges += stepper.advance(times[k + 1], reference=times[k])
    return np.array(edges[:cycles]) - times[:cycles], np.array(vcs)


@pytest.mark.parametrize("width", [0.0, 60e-12])
def test_stepper_matches_the_whole_run(width):
    whole, whole_vc = run(48, -150e-12, tuning=curved, reset_width=width)
    spans, spans_vc = stepped(48, -150e-12, reset_width=width)
    assert np.max(np.abs(whole - spans)) < 1e-15
    assert np.max(np.abs(whole_vc - spans_vc)) < 1e-12
    assert abs(whole[-1]) < 0.3 * 150e-12  # the loop pulls in, so the comparison is not of two idle runs


def test_stepper_follows_a_reference_step():
    shift = np.where(np.arange(40) >= 4, 40e-12, 0.0)
    whole, _ = run(36, -1e-13, ref_shift=shift)
    spans, _ = stepped(36, -1e-13, tuning=linear, shift=shift)
    assert np.max(np.abs(whole - spans)) < 1e-15
    assert spans[4] == pytest.approx(-40e-12 - 1e-13, abs=2e-12)


def test_stepper_gives_no_edge_before_its_count():
    stepper = cycle.Stepper(N, ICP, ICP, FILTER.r, FILTER.c1, FILTER.c2, linear, LOCK, LOCK, N)
    assert stepper.advance(0.5 * N / F0) == []
    edges = stepper.advance(1.25 * N / F0)
    assert edges == [pytest.approx(N / F0, abs=1e-16)]
    assert stepper.down and not stepper.up


@pytest.mark.parametrize("change", [dict(stop=-1e-9), dict(stop=1e-9, reference=2e-9), dict(stop=float("nan"))])
def test_stepper_bad_span(change):
    stepper = cycle.Stepper(N, ICP, ICP, FILTER.r, FILTER.c1, FILTER.c2, linear, LOCK, LOCK, N)
    with pytest.raises(cycle.CycleError):
        stepper.advance(**change)


@pytest.mark.parametrize("change", [dict(n=0), dict(i_up=-1e-6), dict(needed=-1.0), dict(v_ctl=float("nan"))])
def test_stepper_bad_start(change):
    values = dict(n=N, i_up=ICP, i_dn=ICP, r=FILTER.r, c1=FILTER.c1, c2=FILTER.c2, tuning=linear, v_ctl=LOCK,
                  v_x=LOCK, needed=N)
    values.update(change)
    with pytest.raises(cycle.CycleError):
        cycle.Stepper(**values)
