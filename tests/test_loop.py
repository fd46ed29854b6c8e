import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402

PERIOD = 4e-9
REF = 1e-9 + PERIOD * np.arange(20)


# PHASE ERROR

def test_divider_lagging_reads_positive():
    errors = loop.phase_errors(REF, REF + 12e-12, PERIOD)
    assert errors == pytest.approx(np.full(20, 12e-12), abs=1e-16)


def test_divider_leading_reads_negative():
    errors = loop.phase_errors(REF, REF - 7e-12, PERIOD)
    assert errors == pytest.approx(np.full(20, -7e-12), abs=1e-16)


def test_nearest_edge_is_paired():
    div = np.sort(np.concatenate([REF + 30e-12, REF[:-1] + 0.5 * PERIOD + 400e-12]))
    errors = loop.phase_errors(REF, div, PERIOD)
    assert errors == pytest.approx(np.full(20, 30e-12), abs=1e-16)


def test_dead_divider_fails():
    with pytest.raises(loop.MeasureError, match="no divider edge"):
        loop.phase_errors(REF, REF[:5], PERIOD)


@pytest.mark.parametrize("div", [[], [1e-9, np.nan], [2e-9, 1e-9]])
def test_garbled_edges_fail(div):
    with pytest.raises(loop.MeasureError):
        loop.phase_errors(REF, div, PERIOD)


def test_worst_error_both_orders():
    errors = np.array([100, 50, 3, -9, 4, 2]) * 1e-12
    assert loop.worst_error(errors, 4) == pytest.approx(9e-12)
    assert loop.worst_error(errors[::-1], 4) == pytest.approx(100e-12)
    with pytest.raises(loop.MeasureError):
        loop.worst_error(errors, 16)


def test_settling_ringdown():
    cycles = np.arange(300)
    lag = 500e-12 * np.exp(-cycles / 20) * np.cos(cycles / 15) + 3e-12
    ref = 1e-9 + PERIOD * cycles
    errors = loop.phase_errors(ref, ref + lag, PERIOD)
    assert errors == pytest.approx(lag, abs=1e-16)
    assert loop.worst_error(errors, 16) == pytest.approx(3e-12, abs=0.1e-12)


# EDGE COUNT

def test_count_matches():
    assert loop.count_error(REF, REF + 20e-12, 0.0, REF[-1] + 2e-9) == 0


def test_count_both_orders():
    assert loop.count_error(REF, REF[:-2] + 5e-12, 0.0, REF[-1] + 2e-9) == 2
    extra = np.sort(np.concatenate([REF, REF[:3] + 2e-9]))
    assert loop.count_error(REF, extra, 0.0, REF[-1] + 1e-9) == 3


def test_count_window_checked():
    with pytest.raises(loop.MeasureError):
        loop.count_error(REF, REF, 5e-9, 5e-9)
    with pytest.raises(loop.MeasureError):
        loop.count_error(REF, REF, 200e-9, 300e-9)


# SUPPLY POWER

def test_power_of_pulsed_current():
    t = np.linspace(0, 40e-9, 40001)
    amps = np.where((t % 4e-9) < 1e-9, 20e-3, 4e-3)  # 8 mA mean
    volts = np.full_like(t, 0.7)
    assert loop.average_power(t, volts, amps, 0.0, 40e-9) == pytest.approx(5.6e-3, rel=2e-3)


def test_power_sign_and_window():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(loop.MeasureError, match="sign"):
        loop.average_power(t, np.full_like(t, 0.7), np.full_like(t, -1e-3), 0.0, 10e-9)
    with pytest.raises(loop.MeasureError):
        loop.average_power(t, np.full_like(t, 0.7), np.full_like(t, 1e-3), 0.0, 20e-9)


LEVEL = """* level
.subckt top a b vdd vss
Xone a n vdd vss inv
Xtwo n b vdd vss inv
Xcap b vss cap
.ends top
"""


def test_metered_level_moves_each_block_behind_its_meter():
    text = loop.metered_level(LEVEL, "top", {"first": ["Xone"], "second": ["Xtwo"]})
    lines = text.splitlines()
    assert "Xone a n vdd_first vss inv" in lines and "Xtwo n b vdd_second vss inv" in lines
    assert lines.index("Vmeter_first vdd vdd_first 0") < lines.index(".ends top")
    assert "Vmeter_second vdd vdd_second 0" in lines and "Xcap b vss cap" in lines
    assert "Xone a n vdd vss inv" not in lines


def test_metered_level_refuses_a_missing_instance_or_supply():
    with pytest.raises(loop.MeasureError, match="Xthree"):
        loop.metered_level(LEVEL, "top", {"third": ["Xthree"]})
    with pytest.raises(loop.MeasureError, match="vdd ports"):
        loop.metered_level(LEVEL, "top", {"cap": ["Xcap"]})


def test_block_power_must_add_up_and_be_drawn():
    loop.check_block_power({"ring": 8e-3, "lf": -1e-6, "pfd": 0.2e-3}, 8.2e-3)
    with pytest.raises(loop.MeasureError, match="adds up"):
        loop.check_block_power({"ring": 8e-3, "pfd": 0.2e-3}, 16.4e-3)
    with pytest.raises(loop.MeasureError, match="sign"):
        loop.check_block_power({"ring": 8e-3, "pfd": -0.2e-3}, 7.8e-3)
    t = np.linspace(0, 10e-9, 101)
    assert loop.average_power(t, np.full_like(t, 0.7), np.full_like(t, -1e-3), 0.0, 10e-9,
                              signed=True) == pytest.approx(-0.7e-3)


# REFERENCE SPUR

def _tones(lower, upper, square=False):
    t = np.arange(0, 40e-9, 0.5e-12)
    carrier = 4e9
    wave = (np.sin(2 * np.pi * carrier * t)
            + lower * np.sin(2 * np.pi * (carrier - 250e6) * t)
            + upper * np.sin(2 * np.pi * (carrier + 250e6) * t))
    if square:
        wave = np.tanh(8 * wave)
    return t, wave


def test_spur_reads_larger_sideband_both_orders():
    t, wave = _tones(0.01, 0.001)
    assert loop.spur_dbc(t, wave, 4e9, 250e6, 4e-9, 36e-9) == pytest.approx(-40.0, abs=0.2)
    t, wave = _tones(0.001, 0.01)
    assert loop.spur_dbc(t, wave, 4e9, 250e6, 4e-9, 36e-9) == pytest.approx(-40.0, abs=0.2)


def test_spur_of_phase_modulated_square():
    t = np.arange(0, 40e-9, 0.5e-12)
    beta = 0.02  # sidebands at J1/J0 = beta/2, -40 dBc
    wave = np.tanh(10 * np.sin(2 * np.pi * 4e9 * t + beta * np.sin(2 * np.pi * 250e6 * t)))
    assert loop.spur_dbc(t, wave, 4e9, 250e6, 4e-9, 36e-9) == pytest.approx(-40.0, abs=0.3)


def test_spur_needs_long_record():
    t, wave = _tones(0.01, 0.01)
    with pytest.raises(loop.MeasureError):
        loop.spur_dbc(t, wave, 4e9, 250e6, 4e-9, 12e-9)
    with pytest.raises(loop.MeasureError):
        loop.spur_dbc(t, np.where(t > 1e-9, np.nan, wave), 4e9, 250e6, 4e-9, 36e-9)


# SETTLING PREDICTION AND STEP WINDOWS

KV = 4.6e9
LOCK = 0.255
PARTS = (27.4e-12, 2.74e-12, 3.93e3)
ICP = 30e-6


def _tuning():
    return loop.fitted_tuning(np.array([0.0, -KV, 4e9 + KV * LOCK]), (0.155, 0.355))


def test_prediction_starts_lagging_and_settles():
    errors = loop.predict_settling(_tuning(), PARTS, ICP, ICP, LOCK, 100e-12, 64, loop.INTEGER)
    assert errors.size == 64
    assert errors[0] == pytest.approx(100e-12, abs=1e-12)
    assert errors[4] < errors[0]
    assert loop.worst_error(errors, 16) < 10e-12


def test_prediction_frequency_offset_sign():
    slow = loop.predict_settling(_tuning(), PARTS, ICP, ICP, LOCK + 0.01, 0.0, 8, loop.INTEGER)
    fast = loop.predict_settling(_tuning(), PARTS, ICP, ICP, LOCK - 0.01, 0.0, 8, loop.INTEGER)
    assert slow[3] > 50e-12  # vc above lock runs slow, so the divider lags
    assert fast[3] < -50e-12


def test_agreement_bound_parts_a_wrong_pump():
    base = loop.predict_settling(_tuning(), PARTS, ICP, ICP, LOCK, 100e-12, 64, loop.INTEGER)
    for scale in (0.5, 2.0, 1e-3):
        other = loop.predict_settling(_tuning(), PARTS, ICP * scale, ICP * scale, LOCK, 100e-12, 64, loop.INTEGER)
        assert np.max(np.abs(other - base)[:10]) > 1.5 * loop.SETTLE_AGREEMENT


def test_windows_cover_both_edges():
    windows = loop.fine_windows([0.0, 200e-12, -150e-12], 1e-9)
    inside = lambda t: any(low <= t <= high for low, high in windows)  # noqa: E731
    for k, error in enumerate([0.0, 200e-12, -150e-12]):
        ref = 1e-9 + k * loop.PERIOD
        assert inside(ref) and inside(ref + error) and inside(ref + error + 200e-12)
        assert inside(ref + 0.5 * loop.PERIOD) and inside(ref + error + 0.5 * loop.PERIOD)
    assert not inside(1e-9 + 1e-9)
    assert all(high > low for low, high in windows)


@pytest.mark.parametrize("errors", [[100e-12, 40e-12, 0.0, -20e-12], [-100e-12, 5e-12]])
def test_settling_windows_cover_both_inputs_and_the_tail(errors):
    windows = loop.fine_windows(errors, 1e-9, tail=loop.SETTLE_TAIL, fall_tail=0.0, grow=False)
    inside = lambda t: any(low <= t <= high for low, high in windows)  # noqa: E731
    for k, error in enumerate(errors):
        ref = 1e-9 + k * loop.PERIOD
        later = ref + max(error, 0.0)
        # both rising inputs with the margin before the earlier, and the tail after the later
        assert inside(ref + min(error, 0.0) - 39e-12) and inside(ref) and inside(ref + error)
        assert inside(later + loop.SETTLE_TAIL + 39e-12)
        assert not inside(later + loop.SETTLE_TAIL + 41e-12 + 0.25 * abs(error))
        # both falling inputs, with no tail after them
        fall = ref + 0.5 * loop.PERIOD
        assert inside(fall) and inside(fall + error) and inside(fall + max(error, 0.0) + 39e-12)
        assert not inside(fall + max(error, 0.0) + 41e-12 + 0.25 * abs(error))
    assert not inside(1e-9 + 1e-9)


def test_windows_grow_by_the_error_only_when_asked():
    grown = loop.fine_windows([100e-12], 1e-9, tail=200e-12, fall_tail=0.0)
    plain = loop.fine_windows([100e-12], 1e-9, tail=200e-12, fall_tail=0.0, grow=False)
    assert grown[0][0] == plain[0][0]
    assert grown[0][1] - plain[0][1] == pytest.approx(100e-12)


def test_settling_deck_sets_the_charge_tolerance():
    text = loop.transient(100e-12, 1e-9, "settle.dat", ["v(ref)"], options=loop.SETTLE_OPTIONS)
    assert ".options method=trap klu chgtol=3e-17\n" in text
    assert ".options method=trap klu\n" in loop.transient(3e-12, 1e-9, "cycles.dat", ["v(ref)"])



# SETTLING RUN OF EACH MODE

SLOW_MODE = loop.Settling("slow", 1, 100e6, 35, 1, 36)  # the 100 MHz mode's reference and a ratio in its range


def test_settling_record_names_and_times():
    assert loop.INTEGER.period == pytest.approx(4e-9) and loop.INTEGER.target == pytest.approx(4e9)
    assert loop.INTEGER.name("settle") == "settle" and loop.INTEGER.cycles == loop.SETTLE_CYCLES
    assert SLOW_MODE.period == pytest.approx(10e-9) and SLOW_MODE.target == pytest.approx(3.5e9)
    assert SLOW_MODE.name("settle") == "settle_slow"


@pytest.mark.parametrize("mode", [loop.INTEGER, SLOW_MODE])
def test_prediction_drifts_by_the_mode_period(mode):
    # vc 0.1 mV above lock runs 0.46 MHz slow, so the divider falls behind by
    # T·(f0/f - 1) each cycle: 0.46 ps at 250 MHz and N = 16, 1.31 ps at 100 MHz and N = 35
    offset = 1e-4
    tuning = loop.fitted_tuning(np.array([0.0, -KV, mode.target + KV * LOCK]), (0.155, 0.355))
    errors = loop.predict_settling(tuning, PARTS, 1e-12, 1e-12, LOCK + offset, 0.0, 6, mode)
    slope = mode.period * (mode.target / (mode.target - KV * offset) - 1)
    assert np.diff(errors) == pytest.approx(np.full(5, slope), rel=1e-3)


def test_windows_follow_the_period():
    windows = loop.fine_windows([30e-12, -20e-12, 5e-12], 1e-9, tail=loop.SETTLE_TAIL, fall_tail=0.0, grow=False,
                                period=10e-9)
    inside = lambda t: any(low <= t <= high for low, high in windows)  # noqa: E731
    for k, error in enumerate([30e-12, -20e-12, 5e-12]):
        ref = 1e-9 + k * 10e-9
        assert inside(ref) and inside(ref + error) and inside(ref + 5e-9) and inside(ref + 5e-9 + error)
        assert not inside(ref + 4e-9) and not inside(ref + 2e-9)


@pytest.mark.parametrize("mode, data, edges", [(loop.INTEGER, "settle.dat", "2.990000e-09"),
                                               (SLOW_MODE, "settle_slow.dat", "5.990000e-09")])
def test_settling_deck_takes_the_mode(monkeypatch, mode, data, edges):
    for key, value in (("HEADER", "header.spice"), ("NETLIST", "cells.spice")):
        monkeypatch.setenv(f"SIGNOFF_{key}", value)
    deck = loop.settle_deck({"vdd": 0.7}, "* CONTROLLER\n", (0.1, -5e9, 5e9), (0.2, 0.4), 0.3, 1e-9,
                            [(1e-9, 1.2e-9)], mode)
    source = next(line for line in deck.splitlines() if line.startswith("Vref "))
    # the reference's second edge and its fall, half a period after the first edge
    assert f"{1e-9 + mode.period - 10e-12:.6e} 0 " in source and f" {edges} 0.7 " in source
    assert source.count(" 0.7 ") == 2 * mode.cycles
    assert f"/{mode.target:.6e}-1)" in deck
    assert f"sin(2*pi*{mode.fref:.6e}*(time-1.000000e-09+v(tau)*1e-9))" in deck
    assert f"tran 5.000e-12 {1e-9 + (mode.cycles - 0.5) * mode.period:.6e} 0 4.000e-10" in deck
    assert "Cpace pace 0 1p\n" in deck and "Rpace" not in deck
    assert f"wrdata {data} v(ref) v(div) v(vc)" in deck
    assert deck.startswith("settling run: ") == (mode is loop.INTEGER)


def test_model_gap_both_orders():
    model = np.array([100, 60, 20, -10, -5]) * 1e-12
    run = model + np.array([1, -3, 7, 2, 0]) * 1e-12
    assert loop.model_gap(run, model) == pytest.approx(7e-12)
    assert loop.model_gap(model, run) == pytest.approx(7e-12)
    assert loop.model_gap(run[::-1], model[::-1]) == pytest.approx(7e-12)
    # the run may lack its last divider edge
    assert loop.model_gap(run[:-1], model) == pytest.approx(7e-12)


@pytest.mark.parametrize("run, model", [(np.zeros(3), np.zeros(5)), (np.zeros(6), np.zeros(5)), ([], []),
                                        ([0.0, np.nan], [0.0, 0.0]), (np.zeros((2, 2)), np.zeros((2, 2)))])
def test_model_gap_refuses_garbled_runs(run, model):
    with pytest.raises(loop.MeasureError):
        loop.model_gap(run, model)


def test_settling_figure_needs_the_model_agreement():
    errors = np.concatenate([np.full(20, 50e-12), np.full(15, -4e-12), [9e-12]])
    assert loop.settling_figure(SLOW_MODE, errors, loop.SETTLE_AGREEMENT) == pytest.approx(9e-12)
    assert loop.settling_figure(SLOW_MODE, -errors, 0.0) == pytest.approx(9e-12)
    with pytest.raises(loop.MeasureError, match="slow settling run parts"):
        loop.settling_figure(SLOW_MODE, errors, 1.01 * loop.SETTLE_AGREEMENT)
    with pytest.raises(loop.MeasureError):
        loop.settling_figure(SLOW_MODE, errors[:10], 0.0)



@pytest.mark.parametrize("direct, reader", [(False, "Rpace pace paced 1\nCpace paced 0 1p\n"),
                                            (True, "Cpace pace 0 1p\n")])
def test_step_control_gates_the_pacing_sine(direct, reader):
    text = loop.step_control([(1e-9, 1.3e-9), (3e-9, 3.1e-9)], 0.7, direct)
    assert "1.0000000e-09 1 1.3000000e-09 1 1.3010000e-09 0" in text and "3.1010000e-09 0" in text
    assert "Bpace pace 0 v=v(gate)*sin(2*pi*time/9.80p)\n" in text
    assert text.endswith(reader)


# HELD BITS

@pytest.mark.parametrize("level, source", [(1, "{vdd}"), (0, "0"), (True, "{vdd}")])
def test_held_bit_is_a_source_behind_the_buffer_resistance(level, source):
    text = loop.held("loop_en", level)
    assert text == (f"Vloop_en loop_en_drv 0 {source}\nRloop_en loop_en_drv loop_en 2000\n"
                    "Cloop_en loop_en 0 {cwire}\n")
    assert "ctl_buf" not in text


def test_held_bit_refuses_a_waveform():
    with pytest.raises(loop.spice.SimError):
        loop.held("div_rst", "PWL(0 0 1n 0.7)")


def test_bus_of_held_bits():
    text = loop.bus("b", 0b0101, loop.held)
    for bit, source in enumerate(["{vdd}", "0", "{vdd}", "0"]):
        assert f"Vb{bit} b{bit}_drv 0 {source}\nRb{bit} b{bit}_drv b{bit} 2000\n" in text
    assert "ctl_buf" not in text
    # the other benches' buses keep their buffers
    assert text.count("\n") == 12 and loop.bus("b", 0b0101).count("ctl_buf") == 4


# BAND CHOICE AND TUNING FIT

def _synthetic_oscillator(monkeypatch, speed=1.0):
    """f = speed / (0.15 ns + band * 0.018 ns) scaled by 1.1 per volt about vc = 0.255 V."""
    def fake(c, folder, band, vc, psel):
        return vc, speed * (1 - 1.1 * (vc - 0.255)) / (0.15e-9 + band * 0.018e-9)

    monkeypatch.setattr(loop, "osc_frequency", fake)


@pytest.mark.parametrize("speed", [1.0, 0.7, 1.3])
def test_band_choice_centres_the_target(monkeypatch, speed):
    import concurrent.futures

    _synthetic_oscillator(monkeypatch, speed)
    corner = {"vdd": 0.7}
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        band, window, position = loop.choose_band(corner, None, pool)
        poly, lock, kv, _, residual, swing_vc = loop.fit_tuning(corner, None, pool, band, window, position)
    middles = {b: speed / (0.15e-9 + b * 0.018e-9) for b in range(16)}
    best = min(middles, key=lambda b: abs(middles[b] - loop.TARGET) / middles[b])
    assert abs(band - best) <= 1
    assert 0 <= position <= 1
    assert np.polyval(poly, lock) == pytest.approx(loop.TARGET, rel=1e-6)
    assert kv == pytest.approx(1.1 * speed / (0.15e-9 + band * 0.018e-9), rel=1e-3)
    assert residual < 1e3



@pytest.mark.parametrize("target", [3.5e9, 4.5e9])
def test_band_choice_at_another_target_reuses_the_bands_run(monkeypatch, target):
    import concurrent.futures

    _synthetic_oscillator(monkeypatch)
    runs = []
    fake = loop.osc_frequency
    monkeypatch.setattr(loop, "osc_frequency", lambda c, folder, band, vc, psel: runs.append(band) or
                        fake(c, folder, band, vc, psel))
    corner = {"vdd": 0.7}
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        fresh = loop.choose_band(corner, None, pool, target)
        alone = len(runs)
        measured = {}
        loop.choose_band(corner, None, pool, loop.TARGET, measured)
        first = len(runs)
        band, window, position = loop.choose_band(corner, None, pool, target, measured)
        poly, lock, _, _, _, _ = loop.fit_tuning(corner, None, pool, band, window, position, target)
    assert (band, window, position) == fresh
    assert len(runs) - first < alone
    assert 0 <= position <= 1 and abs(position - 0.5) < 0.5
    assert np.polyval(poly, lock) == pytest.approx(target, rel=1e-6)


# MODEL AGREEMENT

def _model_transistors(offsets=0.0):
    shift = np.concatenate([np.zeros(loop.FREE_CYCLES), np.full(loop.STEP_CYCLES, loop.PHASE_STEP)])
    cycles = loop.FREE_CYCLES + loop.STEP_CYCLES
    offsets = np.broadcast_to(np.asarray(offsets, dtype=float), (cycles,))
    errors, vcs = loop.cycle.run(250e6, 16, ICP, ICP, PARTS[2], PARTS[0], PARTS[1], _tuning(), LOCK, LOCK, 0.0,
                                 cycles, ref_shift=shift, offset_hz=offsets)
    vcs = np.asarray(vcs)
    mean = 0.5 * (vcs[:-1] + vcs[1:])
    still = [np.full(loop.FREE_CYCLES, LOCK), np.full(loop.FREE_CYCLES, LOCK), np.full(loop.FREE_CYCLES, 0.7)]
    return np.asarray(errors), {"vctl": vcs, "x": vcs, "vc_mean": mean, "ring_hz": _tuning()(mean) + offsets[:-1],
                                "middle": still}


EDGES = loop.FREE_CYCLES + loop.STEP_CYCLES
FREE_ERRORS = np.array([0.0, 4e-12, -2e-12, 1e-12])[:loop.FREE_CYCLES]

# the ring slows by 0.6 MHz a cycle from the first step cycle on, as an unsettled start would make it
SLOWING = np.concatenate([np.zeros(loop.FREE_CYCLES), -0.6e6 * np.arange(1, loop.STEP_CYCLES + 1)])
PUMP = {"i_up": ICP, "i_dn": ICP}


def test_step_prediction_from_a_model_run():
    # a model run in lock stands in for the transistors, so the free cycles carry no pulse and x equals vctl
    errors, state = _model_transistors()
    offset, drift, charge, predicted = loop.step_prediction(_tuning(), PARTS, PUMP, errors, state)
    assert offset == pytest.approx(0.0, abs=1.0)
    assert abs(charge) < 1e-24
    assert loop.model_error_pct(predicted, errors[loop.FREE_CYCLES:], loop.PHASE_STEP) < 1
    *_, doubled = loop.step_prediction(_tuning(), PARTS, {"i_up": 2 * ICP, "i_dn": 2 * ICP}, errors, state)
    assert loop.model_error_pct(doubled, errors[loop.FREE_CYCLES:], loop.PHASE_STEP) > 20
    with pytest.raises(loop.MeasureError):
        loop.step_prediction(_tuning(), PARTS, PUMP, errors[:-1], state)


@pytest.mark.parametrize("offset", [-3e6, 2e6])
def test_step_prediction_holds_the_free_offset(offset):
    errors, state = _model_transistors()
    *_, plain = loop.step_prediction(_tuning(), PARTS, PUMP, errors, state)
    state["ring_hz"] = state["ring_hz"] + offset
    found, drift, _, shifted = loop.step_prediction(_tuning(), PARTS, PUMP, errors, state)
    assert found == pytest.approx(offset, rel=1e-6)
    assert drift == pytest.approx(np.full(EDGES - 1, offset), rel=1e-6)
    # a slower ring lets the divider fall further behind, by 1 ps a cycle and MHz before the loop acts
    assert np.sign(shifted[0] - plain[0]) == -np.sign(offset)
    assert abs(shifted[0] - plain[0]) == pytest.approx(abs(offset) / 1e6 * 1e-12, rel=0.1)


def test_step_prediction_shows_a_ring_drift():
    # a ring that drifts through the step cycles parts the transistors from the model beyond the bound
    errors, state = _model_transistors(SLOWING)
    _, drift, _, predicted = loop.step_prediction(_tuning(), PARTS, PUMP, errors, state)
    assert drift == pytest.approx(SLOWING[:-1], abs=1.0)
    assert loop.model_error_pct(predicted, errors[loop.FREE_CYCLES:], loop.PHASE_STEP) > 40
    for scale in (2.0, 1e-3):
        errors, state = _model_transistors()
        pump = {"i_up": scale * ICP, "i_dn": scale * ICP}
        *_, wrong = loop.step_prediction(_tuning(), PARTS, pump, errors, state)
        assert loop.model_error_pct(wrong, errors[loop.FREE_CYCLES:], loop.PHASE_STEP) > 20


@pytest.mark.parametrize("cut", [slice(0, -1), slice(None)])
def test_step_prediction_refuses_a_garbled_ring_frequency(cut):
    errors, state = _model_transistors()
    ring = np.asarray(state["ring_hz"], dtype=float)[cut].copy()
    if cut == slice(None):
        ring[3] = np.nan
    state["ring_hz"] = ring
    with pytest.raises(loop.MeasureError):
        loop.step_prediction(_tuning(), PARTS, PUMP, errors, state)


def test_step_offset_from_the_last_free_cycle():
    errors, state = _model_transistors()
    state["ring_hz"] = state["ring_hz"] - 1e6 * np.arange(1, state["ring_hz"].size + 1)
    offset, drift, _, _ = loop.step_prediction(_tuning(), PARTS, PUMP, errors, state)
    assert offset == pytest.approx(-1e6 * loop.FREE_CYCLES, rel=1e-6)
    assert drift[0] == pytest.approx(-1e6, rel=1e-6)


def _free_filter(charge, errors):
    """Filter samples halfway through the free cycles after edges of the given errors and extra charge."""
    total = np.concatenate([[0.0], np.cumsum(charge - ICP * errors[1:])])
    vctl = 0.7 + total / (PARTS[0] + PARTS[1])
    return vctl, vctl.copy(), np.full(loop.FREE_CYCLES, 0.7)


@pytest.mark.parametrize("charge", [-0.15e-15, 0.3e-15])
def test_zero_error_charge_of_the_free_cycles(charge):
    errors = FREE_ERRORS
    found = loop.zero_error_charge(PARTS, PUMP, errors, *_free_filter(charge, errors))
    assert found == pytest.approx(charge, abs=1e-21)
    # read with the errors' sign swapped, the pulses' charge lands on the answer
    swapped = loop.zero_error_charge(PARTS, PUMP, -errors, *_free_filter(charge, errors))
    assert abs(swapped - charge) > 0.05e-15
    # the plates return to vdd, so a move of vdd alone must count
    vctl, x, vdd = _free_filter(charge, errors)
    moved = loop.zero_error_charge(PARTS, PUMP, errors, vctl, x, vdd + np.where(np.arange(loop.FREE_CYCLES) == loop.FREE_CYCLES - 1, 1e-5, 0.0))
    assert abs(moved - charge) > 0.05e-15


@pytest.mark.parametrize("spoil", ["short", "nan", "errors"])
def test_zero_error_charge_refuses_garbled_samples(spoil):
    errors = np.zeros(loop.FREE_CYCLES)
    vctl, x, vdd = _free_filter(0.0, errors)
    if spoil == "short":
        vctl = vctl[:-1]
    elif spoil == "nan":
        x[-1] = np.nan
    else:
        errors = errors[:-1]
    with pytest.raises(loop.MeasureError):
        loop.zero_error_charge(PARTS, PUMP, errors, vctl, x, vdd)


def test_step_prediction_takes_the_zero_error_charge():
    errors, state = _model_transistors()
    *_, still = loop.step_prediction(_tuning(), PARTS, PUMP, errors, state)
    state["middle"] = _free_filter(-0.3e-15, np.zeros(loop.FREE_CYCLES))
    *_, charge, pulled = loop.step_prediction(_tuning(), PARTS, PUMP, errors, state)
    assert charge == pytest.approx(-0.3e-15, rel=1e-6)
    # net UP charge speeds the ring, so the divider comes earlier
    assert np.all(np.diff(pulled - still) < 0)


def test_model_error_both_orders():
    model = np.array([0.0, 3e-12, -6e-12])
    measured = np.zeros(3)
    assert loop.model_error_pct(model, measured, 30e-12) == pytest.approx(20.0)
    assert loop.model_error_pct(measured, model, 30e-12) == pytest.approx(20.0)
    assert loop.model_error_pct(model[::-1], measured, 15e-12) == pytest.approx(40.0)


@pytest.mark.parametrize("model, measured", [([1e-12], [1e-12, 2e-12]), ([np.nan], [0.0]), ([], [])])
def test_model_error_garbled(model, measured):
    with pytest.raises(loop.MeasureError):
        loop.model_error_pct(model, measured, 30e-12)


# PRODUCT FILTER AND TRIM

CASES = Path(__file__).resolve().parent / "cases"


def test_product_filter_read_from_cell():
    c1, c2, r = loop.product_filter()
    assert (c1, c2, r) == pytest.approx((27.4e-12, 2.74e-12, 3.93e3))


def test_product_filter_missing_or_doubled():
    with pytest.raises(loop.MeasureError, match="missing"):
        loop.product_filter(CASES / "no_such_filter.sp")
    with pytest.raises(loop.MeasureError, match="c1"):
        loop.product_filter(CASES / "lf_two_c1.sp")


def test_trim_picks_the_design_code():
    # 4.46 and 3.54 GHz read 71 and 56 counts, 15 apart, so 20 units
    assert loop.pick_icode(4.46e9, 3.54e9, 16) == (12, 15)
    # a band twice as steep reads 29 apart and would pick a code the trim never gives
    with pytest.raises(loop.MeasureError, match="outside"):
        loop.pick_icode(4.9e9, 3.1e9, 16)


@pytest.mark.parametrize("fast, slow", [(3.54e9, 4.46e9), (4e9, 4e9), (np.nan, 4e9), (0.0, 4e9)])
def test_trim_refuses_a_band_that_does_not_tune(fast, slow):
    with pytest.raises(loop.MeasureError):
        loop.pick_icode(fast, slow, 16)



def test_trim_of_the_100_mhz_mode():
    # 3.93 and 3.24 GHz at ratio 16 over 32 cycles of 100 MHz read 78 and 64 counts,
    # and 677·35/(64·14) = 26.4 units at N = 35
    assert loop.ref100_count(3.93e9) == 78 and loop.ref100_count(3.24e9) == 64
    assert loop.pick_icode_ref100(3.93e9, 3.24e9, 35) == (18, 14)
    assert loop.pick_icode_ref100(3.93e9, 3.24e9, 45) == (26, 14)  # 34.0 units
    # a band half as steep reads 6 counts apart and would take 61.7 units
    with pytest.raises(loop.MeasureError, match="outside"):
        loop.pick_icode_ref100(3.93e9, 3.6e9, 35)


@pytest.mark.parametrize("fast, slow", [(3.24e9, 3.93e9), (3.9e9, 3.9e9), (np.nan, 3.9e9), (-1.0, 3.9e9)])
def test_100_mhz_trim_refuses_a_band_that_does_not_tune(fast, slow):
    with pytest.raises(loop.MeasureError):
        loop.pick_icode_ref100(fast, slow, 35)


def test_100_mhz_run_at_its_corner_or_alone():
    assert loop.bench_runs("ss", "") == (True, True)
    for corner in ("tt", "ff", "ss_wire2x"):
        assert loop.bench_runs(corner, "") == (True, False)
        assert loop.bench_runs(corner, "ref100") == (False, True)
    assert loop.REF100.period == pytest.approx(10e-9) and loop.REF100.irange == 1
    assert 35 <= loop.REF100.n <= 45 and loop.REF100.cycles > 16
    with pytest.raises(loop.MeasureError, match="frac"):
        loop.bench_runs("ss", "frac")


# LOCK PLOT

def test_lock_plot_drawn(tmp_path):
    import lockplot

    time, vc, error, model = lockplot.read_settle(CASES / "settle_short.csv")
    assert time == pytest.approx([1e-9, 5e-9, 9e-9])
    assert error[1] == pytest.approx(95.2) and model[1] == pytest.approx(95.8)
    lockplot.main(CASES / "settle_short.csv", tmp_path / "lock.png")
    assert (tmp_path / "lock.png").stat().st_size > 1000


@pytest.mark.parametrize("name", ["no_such_settle.csv", "settle_garbled.csv", "settle_no_model.csv"])
def test_lock_plot_refuses_bad_input(tmp_path, name):
    import lockplot

    with pytest.raises(SystemExit):
        lockplot.main(CASES / name, tmp_path / "lock.png")
    assert not (tmp_path / "lock.png").exists()


# RING FREQUENCY

def test_cycle_frequencies_of_a_known_tone():
    t = np.arange(0, 20e-9, 1e-12)
    v = np.sin(2 * np.pi * 4.01e9 * t)
    bounds = np.array([1e-9, 5e-9, 9e-9, 13e-9])
    assert loop.cycle_frequencies(t, v, 0.0, bounds) == pytest.approx(np.full(3, 4.01e9), rel=1e-4)
    chirp = np.sin(2 * np.pi * (4e9 * t + 0.5 * 1e16 * t * t))  # 4 GHz rising 10 MHz per ns
    found = loop.cycle_frequencies(t, chirp, 0.0, bounds)
    assert found == pytest.approx(4e9 + 1e16 * (bounds[:-1] + 2e-9), rel=1e-4)
    assert found[1] > found[0]


def test_cycle_frequencies_outside_the_record():
    t = np.arange(0, 10e-9, 1e-12)
    v = np.sin(2 * np.pi * 4e9 * t)
    with pytest.raises(loop.MeasureError):
        loop.cycle_frequencies(t, v, 0.0, [1e-9, 12e-9])
    with pytest.raises(loop.MeasureError):
        loop.cycle_frequencies(t, v, 0.0, [5e-9, 2e-9])


# BAND SWITCH LEVELS

RING_HZ = 4.1e9


def _ring_wave(t, mean=0.62, amplitude=0.07, third=0.005):
    phase = 2 * np.pi * RING_HZ * t
    return mean + amplitude * np.sin(phase) + third * np.cos(3 * phase)


def test_periodic_fit_finds_frequency_mean_and_harmonics():
    t = np.sort(np.concatenate([np.linspace(0, 4.5e-9, 1500), np.linspace(1e-9, 2e-9, 333)]))
    frequency, origin, coefficients = loop.periodic_fit(t, _ring_wave(t), 2e-9, 4.5e-9, 5)
    assert frequency == pytest.approx(RING_HZ, rel=1e-6)
    assert coefficients[0] == pytest.approx(0.62, abs=1e-5)
    # the first harmonic's amplitude, whatever the origin
    assert np.hypot(coefficients[1], coefficients[2]) == pytest.approx(0.07, rel=1e-3)
    assert np.hypot(coefficients[5], coefficients[6]) == pytest.approx(0.005, rel=1e-2)
    assert np.hypot(coefficients[3], coefficients[4]) < 1e-4
    later = origin + np.linspace(0, 20e-9, 7)
    phase = 2 * np.pi * frequency * (later - origin)
    rebuilt = coefficients[0] + sum(coefficients[2 * k - 1] * np.cos(k * phase) + coefficients[2 * k] * np.sin(k * phase)
                                    for k in range(1, 6))
    assert rebuilt == pytest.approx(_ring_wave(later), abs=2e-4)


@pytest.mark.parametrize("case", ["short", "flat", "nan", "outside"])
def test_periodic_fit_refuses_a_bad_record(case):
    t = np.linspace(0, 4.5e-9, 1500)
    v = _ring_wave(t)
    start, stop = 2e-9, 4.5e-9
    if case == "short":
        start = 4e-9
    elif case == "flat":
        v = np.full_like(t, 0.6)
    elif case == "nan":
        v[800] = np.nan
    else:
        stop = 5e-9
    with pytest.raises((loop.MeasureError, loop.wave.WaveError)):
        loop.periodic_fit(t, v, start, stop, 5)


def test_periodic_source_repeats_the_fit():
    t = np.linspace(0, 4.5e-9, 1500)
    fit = loop.periodic_fit(t, _ring_wave(t), 2e-9, 4.5e-9, 3)
    line = loop.periodic_source("np_ac", "np_ac", fit)
    assert line.startswith("Bnp_ac np_ac 0 v=")
    assert line.count("cos(") == 3 and line.count("sin(") == 3


def test_window_mean_known_answers():
    t = np.linspace(0, 10e-9, 1001)
    assert loop.window_mean(t, 2 * t / 1e-9, 2e-9, 4e-9) == pytest.approx(6.0, rel=1e-9)
    # whole periods of a sine leave the mean alone, between samples too
    v = 0.04 + 0.06 * np.sin(2 * np.pi * RING_HZ * t)
    assert loop.window_mean(t, v, 1.00013e-9, 1.00013e-9 + 8 / RING_HZ) == pytest.approx(0.04, abs=2e-5)


@pytest.mark.parametrize("case", ["outside", "nan", "order"])
def test_window_mean_refuses_a_bad_record(case):
    t = np.linspace(0, 10e-9, 101)
    v = np.zeros_like(t)
    start, stop = 1e-9, 2e-9
    if case == "outside":
        stop = 11e-9
    elif case == "nan":
        v[5] = np.nan
    else:
        t = t[::-1]
    with pytest.raises(loop.MeasureError):
        loop.window_mean(t, v, start, stop)


def test_settled_level_interpolates_the_falling_crossing():
    levels = np.arange(6) * 10e-3
    rates = 1e6 * (0.037 - levels)
    assert loop.settled_level(levels, rates) == pytest.approx(0.037, abs=1e-9)
    # the crossing is found where it lies, not at either end
    assert loop.settled_level(levels, 1e6 * (0.012 - levels)) == pytest.approx(0.012, abs=1e-9)


@pytest.mark.parametrize("rates", [
    [5.0, 4.0, 3.0, 2.0],       # no crossing: the span holds no settled level
    [-1.0, 1.0, 2.0, 3.0],      # a rising crossing would run away
    [2.0, -1.0, 1.0, -2.0],     # more than one crossing
    [2.0, np.nan, -1.0, -2.0],
])
def test_settled_level_refuses(rates):
    with pytest.raises(loop.MeasureError):
        loop.settled_level([0.0, 0.01, 0.02, 0.03], rates)


def test_off_bits_and_holds():
    assert loop.off_bits(7) == [3]
    assert loop.off_bits(13) == [1]
    assert loop.off_bits(15) == []
    assert loop.off_bits(0) == [0, 1, 2, 3]
    holds = loop.bank_holds("xana.xvco.", {"xp3": 0.0405, "xn3": 0.041})
    assert holds.startswith(".ic ") and holds.count("=") == 10
    assert "v(xana.xvco.xb4.xn3)=0.04100" in holds and "v(xana.xvco.xb0.xp3)=0.04050" in holds
    assert loop.bank_holds("xana.xvco.", {}) == ""


def _bank_runs(monkeypatch, settled, tau=60e-9):
    """Fake bank deck: each node relaxes from its start level to its settled level."""
    def fake_read(path, columns):
        tb = np.linspace(0, loop.BANK_STOP, 9001)
        waves = []
        for level in loop.BANK_LEVELS:
            for value in settled:
                waves.append(value + (level - value) * np.exp(-tb / tau) + 0.05 * np.sin(2 * np.pi * RING_HZ * tb))
        assert columns == len(waves)
        return tb, waves

    monkeypatch.setattr(loop, "run_stepped", lambda build, name, folder: build(1.0))
    monkeypatch.setattr(loop.spice, "read_wrdata", fake_read)
    monkeypatch.setattr(loop.spice, "includes", lambda: "* includes")


@pytest.mark.parametrize("settled", [(0.0405, 0.0452), (0.061, 0.0233)])
def test_bank_seeds_known_levels(monkeypatch, settled):
    _bank_runs(monkeypatch, settled)
    t = np.linspace(0, 4.5e-9, 1800)
    corner = {"vdd": 0.7}
    seeds = loop.bank_seeds(corner, Path("."), 7, t, _ring_wave(t), _ring_wave(t + 0.5 / RING_HZ))
    assert seeds["xp3"] == pytest.approx(settled[0], abs=3e-4)
    assert seeds["xn3"] == pytest.approx(settled[1], abs=3e-4)
    assert loop.bank_seeds(corner, Path("."), 15, t, _ring_wave(t), _ring_wave(t)) == {}


def test_bank_seeds_fail_without_the_run(monkeypatch, tmp_path):
    monkeypatch.setattr(loop, "run_stepped", lambda build, name, folder: None)
    monkeypatch.setattr(loop.spice, "includes", lambda: "* includes")
    t = np.linspace(0, 4.5e-9, 1800)
    with pytest.raises(loop.spice.SimError):
        loop.bank_seeds({"vdd": 0.7}, tmp_path, 7, t, _ring_wave(t), _ring_wave(t))


def test_bank_seeds_fail_beyond_the_levels(monkeypatch):
    _bank_runs(monkeypatch, (0.5, 0.04))
    t = np.linspace(0, 4.5e-9, 1800)
    with pytest.raises(loop.MeasureError):
        loop.bank_seeds({"vdd": 0.7}, Path("."), 7, t, _ring_wave(t), _ring_wave(t))


def test_stage_outputs_need_the_tuning_run(tmp_path):
    with pytest.raises(loop.spice.SimError):
        loop.stage_outputs(tmp_path, 7, 0.22943)
    t = np.linspace(0, 4.5e-9, 50)
    rows = np.column_stack([t, t, t, _ring_wave(t), t, _ring_wave(t) + 0.01])
    np.savetxt(tmp_path / f"{loop.osc_name('osc', 7, 0.22943)}.dat", rows)
    times, p, n = loop.stage_outputs(tmp_path, 7, 0.22943)
    assert times == pytest.approx(t) and p == pytest.approx(_ring_wave(t)) and n == pytest.approx(_ring_wave(t) + 0.01)
    assert loop.osc_name("osc", 7, 0.22943) == "osc_b7_22943"


# DIVIDER RESET STATE

ROOT = Path(__file__).resolve().parent.parent


def _nets(path, subckt):
    """Nets of a subcircuit: its ports and every node that a device or instance line names."""
    lines = Path(path).read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", subckt])
    nets = set(lines[start].split()[2:])
    for line in lines[start + 1:]:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            break
        if words[0][0] in "NXCR":
            nets.update(word for word in words[1:] if "=" not in word)
    return nets


def test_divider_clear_names_nodes_of_every_cell():
    cells = {line.split()[0] for line in (ROOT / "levels/divider.sp").read_text().splitlines()
             if line.startswith("Xc") and line.split()[-1] == "div23"}
    assert len(cells) == loop.DIVIDER_CELLS
    inner = _nets(ROOT / "cells/div23.sp", "div23")
    assert set(loop.DIV23_LOW + loop.DIV23_HIGH) <= inner
    outer = _nets(ROOT / "levels/divider.sp", "divider")
    assert {f"mod{cell}" for cell in range(loop.DIVIDER_CELLS)} <= outer


def test_divider_clear_holds_reset_levels():
    text = loop.divider_clear("xana.xdiv.")
    held = dict(item.split("=") for line in text.splitlines() for item in line.split()[1:])
    assert len(held) == loop.DIVIDER_CELLS * (len(loop.DIV23_LOW) + len(loop.DIV23_HIGH) + 1)
    assert held["v(xana.xdiv.xc4.q)"] == "0"
    assert held["v(xana.xdiv.xc0.qd)"] == "{vdd}"
    assert held["v(xana.xdiv.mod2)"] == "{vdd}"
    assert all(line.startswith(".ic ") for line in text.splitlines())
