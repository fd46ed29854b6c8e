from pathlib import Path

import numpy as np
import pytest

import spice
from divcheck import (CLOSED, LOAD_EDGES, RATIOS, REF100, RELEASE, SEQUENCE, CheckResult, cases, cells, deck,
                      edge_error, periods_from_file, program, read_periods, segments_of, switch_times, window_power)
from wave import WaveError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
BITS = 6


def train(freq, counts, pins, first=3, delay=25e-12, width=1, step=0.5e-12, tail=2, settle=40e-12):
    """A 50% input clock, an output pulse width input periods long and the program pins.

    The output rises delay after input edge first, then after each further
    counts[k] input edges. pins[0] is on the program pins from the start and
    pins[k] from settle after output edge k - 1, as a toggle on the output
    would set them. The run ends tail input periods after the last output edge.
    """
    period = 1.0 / freq
    edges = first + np.concatenate(([0], np.cumsum(counts)))
    t = np.arange(0.0, (edges[-1] + tail) * period, step)
    fin = np.where((t / period) % 1.0 < 0.5, VDD, 0.0)
    starts = edges * period + delay
    index = np.searchsorted(starts, t, side="right") - 1
    high = (index >= 0) & (t - starts[np.maximum(index, 0)] < width * period)
    fout = np.where(high, VDD, 0.0)
    changes = np.searchsorted(starts + settle, t, side="right")
    ratio = np.asarray(pins)[np.minimum(changes, len(pins) - 1)]
    bits = [np.where((ratio >> k) & 1, VDD, 0.0) for k in range(BITS)]
    return t, fin, fout, bits


def toggled(first, other, count):
    return [(first, other)[k % 2] for k in range(count)]


# SEQUENCE READ-BACK

@pytest.mark.parametrize("first, other", [(16, 15), (15, 16)])
def test_alternation_reads_every_period(first, other):
    pins = toggled(first, other, 5)
    t, fin, fout, bits = train(5.4e9, pins[:3], pins)
    found = read_periods(t, fin, fout, bits, VDD)
    assert found == [(first, first), (other, other), (first, first)]
    assert edge_error(found, tuple(pins[:3])) == 0


@pytest.mark.parametrize("first, other, short", [(16, 15, 0), (16, 15, 1), (15, 16, 0), (15, 16, 1)])
def test_missing_ring_cycle_is_told_apart(first, other, short):
    pins = toggled(first, other, 5)
    counts = list(pins[:3])
    counts[short] -= 1
    t, fin, fout, bits = train(5.4e9, counts, pins)
    found = read_periods(t, fin, fout, bits, VDD)
    assert [ratio for _, ratio in found] == pins[:3]
    assert edge_error(found, tuple(pins[:3])) == 1


@pytest.mark.parametrize("first, other", [(16, 15), (15, 16)])
def test_ratio_taken_one_period_late_fails_every_period(first, other):
    # a divider that loads on its output edge takes the toggle's new bits at once
    pins = toggled(first, other, 5)
    t, fin, fout, bits = train(5.4e9, pins[1:4], pins)
    assert edge_error(read_periods(t, fin, fout, bits, VDD), tuple(pins[:3])) == 3


def test_fixed_ratio_against_its_own_pins():
    t, fin, fout, bits = train(8.9e9, [18, 18], [18])
    assert read_periods(t, fin, fout, bits, VDD) == [(18, 18), (18, 18)]
    t, fin, fout, bits = train(8.9e9, [17, 18], [18])
    assert edge_error(read_periods(t, fin, fout, bits, VDD), (18,)) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_ratios_in_turn_read_back(order):
    ratios = list(RATIOS)[::order]
    t, fin, fout, bits = train(8.9e9, ratios, ratios)
    found = read_periods(t, fin, fout, bits, VDD)
    assert found == [(ratio, ratio) for ratio in ratios]
    assert edge_error(found, tuple(ratios)) == 0


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("wrong", [0, 2, 4])
def test_ratios_in_turn_one_miscount(order, wrong):
    ratios = list(RATIOS)[::order]
    counts = list(ratios)
    counts[wrong] += 1
    t, fin, fout, bits = train(8.9e9, counts, ratios)
    found = read_periods(t, fin, fout, bits, VDD)
    assert [ratio for _, ratio in found] == ratios
    assert edge_error(found, tuple(ratios)) == 1


def test_pins_a_period_late_are_not_their_plan():
    # a schedule one period late counts every period against the ratio before
    ratios = list(RATIOS)
    t, fin, fout, bits = train(8.9e9, [14] + ratios[:-1], [14] + ratios)
    found = read_periods(t, fin, fout, bits, VDD)
    assert [count - ratio for count, ratio in found] == [0] * 5
    assert edge_error(found, tuple(ratios)) == 4


def test_unequal_ratios_both_orders():
    t, fin, fout, bits = train(5.4e9, [45, 35], toggled(45, 35, 4))
    assert read_periods(t, fin, fout, bits, VDD) == [(45, 45), (35, 35)]
    t, fin, fout, bits = train(5.4e9, [35, 45], toggled(35, 45, 4))
    assert read_periods(t, fin, fout, bits, VDD) == [(35, 35), (45, 45)]


@pytest.mark.parametrize("delay_periods", [0.02, 0.5, 0.98])
def test_output_delay_within_an_input_period(delay_periods):
    t, fin, fout, bits = train(8.3e9, [18] * 3, [18], delay=delay_periods / 8.3e9)
    assert read_periods(t, fin, fout, bits, VDD) == [(18, 18)] * 3


def test_wide_output_pulse():
    t, fin, fout, bits = train(4e9, [14] * 3, [14], width=7)
    assert read_periods(t, fin, fout, bits, VDD) == [(14, 14)] * 3


def test_ripple_at_the_level_is_no_edge():
    t, fin, fout, bits = train(4e9, [16] * 3, [16])
    ripple = np.where((t > 2e-9) & (t < 2.2e-9), 0.35 + 0.02 * np.sin(2 * np.pi * 40e9 * t), 0.0)
    fout = np.where(ripple > 0, ripple, fout)
    assert read_periods(t, fin, fout, bits, VDD) == [(16, 16)] * 3


def test_swapped_inputs_read_wrong():
    t, fin, fout, bits = train(4e9, [15] * 4, [15])
    with pytest.raises(WaveError):
        read_periods(t, fout, fin, bits, VDD)


# PROGRAM PINS

def test_program_decodes_bit_order():
    t = np.array([0.0, 1e-9])
    for ratio in (35, 45, 16, 15):
        bits = [np.full(2, VDD * ((ratio >> k) & 1)) for k in range(BITS)]
        assert list(program(t, bits, [0.5e-9], VDD)) == [ratio]


def test_bit_between_levels_fails():
    t = np.array([0.0, 1e-9])
    bits = [np.zeros(2) for _ in range(BITS)]
    bits[3] = np.array([0.0, VDD])
    with pytest.raises(WaveError, match="ndiv3"):
        program(t, bits, [0.5e-9], VDD)


# ERROR COUNT

def test_error_counts_every_period():
    assert edge_error([(16, 16), (14, 15), (17, 16)], (16, 15, 16)) == 2
    assert edge_error([(17, 16), (14, 15), (16, 16)], (16, 15, 16)) == 2


def test_periods_the_output_never_completed_count_their_ratio():
    assert edge_error([(16, 16)], (16, 15, 16)) == 31
    assert edge_error([], (45, 35)) == 80
    assert edge_error([], (18,)) == 18


def test_extra_periods_count_too():
    assert edge_error([(16, 16), (8, 16)], (16,)) == 8


def test_empty_plan_fails():
    with pytest.raises(WaveError):
        edge_error([], ())


def test_result_adds_like_a_count():
    result = CheckResult(1, {(16, 4e9): [(15, 16)]}, {(16, 4e9): 2e-5})
    assert result + 2 == 3
    assert result.periods[16, 4e9] == [(15, 16)]


# MISSING OR GARBLED INPUT

def test_dead_output_reads_no_periods():
    t, fin, _, bits = train(4e9, [15] * 2, [15])
    assert read_periods(t, fin, np.zeros_like(t), bits, VDD) == []


def test_one_output_edge_reads_no_periods():
    t, fin, fout, bits = train(4e9, [15], [15], tail=10)
    fout[t > 2e-9] = 0.0
    assert read_periods(t, fin, fout, bits, VDD) == []


def test_dead_input_fails():
    t, _, fout, bits = train(4e9, [15] * 2, [15])
    with pytest.raises(WaveError, match="fin"):
        read_periods(t, np.zeros_like(t), fout, bits, VDD)


def test_output_too_early_to_read_its_ratio_fails():
    t, fin, fout, bits = train(4e9, [15] * 2, [15], first=0, delay=1e-12)
    with pytest.raises(WaveError, match="no time to read"):
        read_periods(t, fin, fout, bits, VDD)


@pytest.mark.parametrize("spoil", ["empty", "nan", "length", "reversed", "bits", "bit_nan"])
def test_garbled_waveforms_fail(spoil):
    t, fin, fout, bits = train(4e9, [15] * 3, [15])
    if spoil == "empty":
        t, fin, fout, bits = np.array([]), np.array([]), np.array([]), [np.array([])] * BITS
    elif spoil == "nan":
        fin[100] = np.nan
    elif spoil == "length":
        fout = fout[:-1]
    elif spoil == "reversed":
        t = t[::-1].copy()
    elif spoil == "bits":
        bits = bits[:-1] + [bits[-1][:-1]]
    else:
        bits[2] = bits[2].copy()
        bits[2][50] = np.nan
    with pytest.raises(WaveError):
        read_periods(t, fin, fout, bits, VDD)


@pytest.mark.parametrize("case", ["div_garbled.dat", "div_columns.dat", "div_missing.dat"])
def test_bad_files_fail(case):
    with pytest.raises(spice.SimError):
        periods_from_file(CASES / case, VDD)


def test_file_with_a_dead_divider_reads_no_periods():
    periods, power = periods_from_file(CASES / "div_dead.dat", VDD)
    assert periods == []
    assert np.isnan(power)


def test_file_round_trip(tmp_path):
    pins = toggled(16, 15, 5)
    t, fin, fout, bits = train(5.4e9, pins[:3], pins, step=2e-12)
    current = np.full_like(t, -20e-6)
    columns = [fin, fout, current] + bits
    data = np.column_stack([x for column in columns for x in (t, column)])
    np.savetxt(tmp_path / "run.dat", data)
    periods, power = periods_from_file(tmp_path / "run.dat", VDD)
    assert periods == [(16, 16), (15, 15), (16, 16)]
    assert power == pytest.approx(14e-6, rel=0.01)


def test_file_split_by_segments(tmp_path):
    counts = [16, 15, 16, 45, 35]
    t, fin, fout, bits = train(5.4e9, counts, counts, step=2e-12)
    current = np.where(t < 3e-9, -20e-6, -40e-6)
    columns = [fin, fout, current] + bits
    np.savetxt(tmp_path / "run.dat", np.column_stack([x for column in columns for x in (t, column)]))
    (sequence, low), (ref100, high) = periods_from_file(tmp_path / "run.dat", VDD, [3, 2])
    assert sequence == [(16, 16), (15, 15), (16, 16)]
    assert ref100 == [(45, 45), (35, 35)]
    assert low < high
    assert high == pytest.approx(28e-6, rel=0.01)


def test_file_split_with_periods_missing(tmp_path):
    t, fin, fout, bits = train(5.4e9, [16, 15], [16, 15, 16], step=2e-12)
    columns = [fin, fout, np.full_like(t, -20e-6)] + bits
    np.savetxt(tmp_path / "run.dat", np.column_stack([x for column in columns for x in (t, column)]))
    (sequence, _), (ref100, power) = periods_from_file(tmp_path / "run.dat", VDD, [3, 2])
    assert sequence == [(16, 16), (15, 15)]
    assert ref100 == [] and np.isnan(power)
    assert edge_error(sequence + ref100, (16, 15, 16, 45, 35)) == 96


@pytest.mark.parametrize("case", ["div_garbled.dat", "div_columns.dat", "div_missing.dat"])
def test_bad_files_fail_split(case):
    with pytest.raises(spice.SimError):
        periods_from_file(CASES / case, VDD, [3, 2])


# POWER

def test_power_sign_and_size():
    t = np.linspace(0.0, 1e-9, 1001)
    current = np.where(t < 0.5e-9, -20e-6, -60e-6)
    assert window_power(t, VDD, current, 0.0, 0.5e-9) == pytest.approx(14e-6, rel=0.01)
    assert window_power(t, VDD, current, 0.0, 1e-9) == pytest.approx(28e-6, rel=0.01)


def test_power_needs_samples():
    t = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(WaveError):
        window_power(t, VDD, -np.ones_like(t), 2e-9, 3e-9)


# CASES

def test_cases_cover_the_modes_ratios():
    decks = cases((4e9, 8.9e9))
    assert decks[0] == (((14,), (15,), (16,), (17,), (18,)), 4e9)
    assert decks[1] == (((14,), (15,), (16,), (17,), (18,)), 8.9e9)
    assert decks[2] == ((SEQUENCE, REF100), CLOSED)
    assert len(decks) == 3
    assert RATIOS == (14, 15, 16, 17, 18)
    assert REF100 == (45, 35)
    assert SEQUENCE == (16, 15, 16)


@pytest.mark.parametrize("freq", [8.9e9, 11.1e9, CLOSED])
def test_switches_lie_midway_between_loads(freq):
    # input edges counted from the clock's first edge, one period after the release
    period = 1.0 / freq
    for segments, _ in cases((freq,)):
        flat = sum(segments, ())
        outputs = 2 ** cells(flat[0]) + np.concatenate(([0], np.cumsum(flat)))
        loads = outputs - LOAD_EDGES
        switches = (np.array(switch_times(segments, period)) - RELEASE) / period - 1
        assert len(switches) == len(segments) - 1
        for switch, boundary in zip(switches, np.cumsum([len(segment) for segment in segments])[:-1]):
            assert loads[boundary - 1] + 6 < switch < loads[boundary] - 6


def test_segments_hold_or_alternate():
    assert segments_of((16, 15, 16)) == ((16, 15, 16),)
    assert segments_of(((14,), (15,), (16,))) == ((14,), (15,), (16,))
    assert segments_of((SEQUENCE, REF100)) == ((16, 15, 16), (45, 35))
    with pytest.raises(spice.SimError):
        segments_of(((16, 15, 15), (45, 35)))


@pytest.mark.parametrize("plan", [((15,), (24,)), ((14,), (40,)), ((16,), (48,)), ((15, 14), (45, 35))])
def test_growth_with_a_joining_swallow_is_refused(plan):
    # the cell that joins has no swallow pending in its first period
    with pytest.raises(spice.SimError, match="swallow"):
        segments_of(plan)


@pytest.mark.parametrize("plan", [((15,), (16,)), ((14,), (35,)), ((16, 15, 16), (45, 35)), ((18,), (14,))])
def test_growth_without_a_joining_swallow_is_taken(plan):
    assert segments_of(plan) == plan


@pytest.mark.parametrize("ratio, count", [(8, 3), (15, 3), (16, 4), (31, 4), (32, 5), (63, 5)])
def test_active_cells(ratio, count):
    assert cells(ratio) == count


# DECK

@pytest.fixture
def signoff_env(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.sp"))


@pytest.mark.parametrize("ratio", [14, 17, 18, 35, 45])
def test_program_bits(signoff_env, ratio):
    text = deck((ratio,), 4e9, 4e-12, 5e-9, "out.dat")
    for bit in range(BITS):
        level = "{vdd}" if (ratio >> bit) & 1 else "0"
        assert f"Vndiv{bit} ndiv{bit}_drv 0 {level}\n" in text
        # held behind the buffer's output resistance, with no buffer of its own
        assert f"Rndiv{bit} ndiv{bit}_drv ndiv{bit} 2000\n" in text
        assert f"Cndiv{bit} ndiv{bit} 0 {{cwire}}\n" in text
        assert f"Xndiv{bit} " not in text
    assert "Xdiv fin fout ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 ndiv5 rst " in text
    # the reset switches, so it keeps its ctl_buf
    assert "Xrst rst_in rst vdd 0 ctl_buf\n" in text
    assert "v(ndiv5)" in text


def test_toggled_bits(signoff_env):
    text = deck(SEQUENCE, 5.4e9, 3.7e-12, 12e-9, "out.dat")
    # 16 from reset, 15 after the first output edge
    assert "Rndiv4 seq_first ndiv4 2000\n" in text
    for bit in range(4):
        assert f"Rndiv{bit} seq_other ndiv{bit} 2000\n" in text
    assert "Vndiv5 ndiv5_drv 0 0\n" in text
    assert "Ntr state rst 0 0 " in text


def test_scheduled_bits(signoff_env):
    text = deck(((14,), (15,), (16,), (17,), (18,)), 8.9e9, 2e-12, 12e-9, "out.dat")
    assert "PULSE" not in text.split("* PROGRAM")[1].split("* RESET")[0]
    # ndiv5 never changes, ndiv4 once (15 to 16), ndiv0 at every switch
    assert "Vndiv5 ndiv5_drv 0 0\n" in text
    assert text.count("Vndiv4 ndiv4_drv 0 PWL(0 0 ") == 1
    line = next(row for row in text.splitlines() if row.startswith("Vndiv0 "))
    assert line.count("{vdd}") == 4
    assert "Ntr " not in text


def test_toggled_segments(signoff_env):
    text = deck((SEQUENCE, REF100), CLOSED, 3.7e-12, 30e-9, "out.dat")
    # 16 and 15 in turn, then 45 in the toggle's other slot and 35 in its first
    assert "Bndiv0 ndiv0_drv 0 V=v(window0)*v(seq_other) + v(window1)*v(vdd)\n" in text
    assert "Bndiv1 ndiv1_drv 0 V=v(window0)*v(seq_other) + v(window1)*v(seq_first)\n" in text
    assert "Rndiv2 seq_other ndiv2 2000\n" in text
    assert "Rndiv3 seq_other ndiv3 2000\n" in text
    assert "Bndiv4 ndiv4_drv 0 V=v(window0)*v(seq_first)\n" in text
    assert "Bndiv5 ndiv5_drv 0 V=v(window1)*v(vdd)\n" in text
    assert text.count("Ntr state rst 0 0 ") == 1


@pytest.mark.parametrize("plan", [(16, 15, 15), (14, 15, 16), (16, 16, 15)])
def test_plan_that_does_not_alternate_is_refused(signoff_env, plan):
    with pytest.raises(spice.SimError):
        deck(plan, 5.4e9, 3.7e-12, 12e-9, "out.dat")


@pytest.mark.parametrize("ratio", [7, 64])
def test_ratio_out_of_range_is_refused(signoff_env, ratio):
    with pytest.raises(spice.SimError):
        deck((ratio,), 4e9, 4e-12, 5e-9, "out.dat")
