from pathlib import Path

import numpy as np
import pytest

import spice
from divcheck import CheckResult, DeadOutput, count_ratio, counts_from_file, deck, ratio_error, window_power
from wave import WaveError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7


def divided(freq, ratios, first=3, delay=25e-12, width=1, step=0.5e-12, tail=2):
    """A 50% input clock and an output pulse width input periods long.

    The output rises delay after input edge first, then after each further
    ratios[k] input edges. The run ends tail input periods after the last one.
    """
    period = 1.0 / freq
    edges = first + np.concatenate(([0], np.cumsum(ratios)))
    t = np.arange(0.0, (edges[-1] + tail) * period, step)
    fin = np.where((t / period) % 1.0 < 0.5, VDD, 0.0)
    starts = edges * period + delay
    index = np.searchsorted(starts, t, side="right") - 1
    high = (index >= 0) & (t - starts[np.maximum(index, 0)] < width * period)
    return t, fin, np.where(high, VDD, 0.0)


# COUNTS

def test_divide_by_15_reads_15():
    t, fin, fout = divided(4e9, [15] * 4)
    assert count_ratio(t, fin, fout) == [15]


def test_swapped_inputs_read_wrong():
    t, fin, fout = divided(4e9, [15] * 4)
    assert 15 not in count_ratio(t, fout, fin)


@pytest.mark.parametrize("delay_periods", [0.02, 0.5, 0.98])
def test_output_delay_within_an_input_period(delay_periods):
    t, fin, fout = divided(8.3e9, [18] * 3, delay=delay_periods / 8.3e9)
    assert count_ratio(t, fin, fout) == [18]


def test_wide_output_pulse():
    t, fin, fout = divided(4e9, [14] * 3, width=7)
    assert count_ratio(t, fin, fout) == [14]


def test_unequal_periods_are_all_reported():
    t, fin, fout = divided(4e9, [14, 16, 14, 16])
    assert count_ratio(t, fin, fout) == [14, 16]


def test_skip_drops_a_start_up_period():
    t, fin, fout = divided(4e9, [9, 15, 15])
    assert count_ratio(t, fin, fout) == [9, 15]
    second = (3 + 9) / 4e9
    assert count_ratio(t, fin, fout, skip=second) == [15]


def test_ripple_at_the_level_is_no_edge():
    t, fin, fout = divided(4e9, [16] * 3)
    ripple = np.where((t > 2e-9) & (t < 2.2e-9), 0.35 + 0.02 * np.sin(2 * np.pi * 40e9 * t), 0.0)
    fout = np.where(ripple > 0, ripple, fout)
    assert count_ratio(t, fin, fout, level=0.35, band=0.07) == [16]


# WORST ERROR

def test_error_both_orders():
    assert ratio_error({15: [13, 16]}) == 2
    assert ratio_error({15: [16, 13]}) == 2
    assert ratio_error({14: [14], 18: [17]}) == 1
    assert ratio_error({18: [17], 14: [14]}) == 1
    assert ratio_error({14: [14], 15: [15]}) == 0


def test_dead_case_is_off_by_n():
    assert ratio_error({16: [16], 17: []}) == 17


def test_result_adds_like_a_count():
    result = CheckResult(1, {(16, 4e9): [15, 16]}, {(16, 4e9): 2e-5})
    assert result + 2 == 3
    assert result.counts[16, 4e9] == [15, 16]


# MISSING OR GARBLED INPUT

def test_no_output_edges_fails():
    t, fin, _ = divided(4e9, [15] * 2)
    with pytest.raises(DeadOutput, match="never moves"):
        count_ratio(t, fin, np.zeros_like(t))


def test_one_output_edge_fails():
    t, fin, fout = divided(4e9, [15], tail=10)
    fout[t > 2e-9] = 0.0
    with pytest.raises(DeadOutput, match="two or more"):
        count_ratio(t, fin, fout)


def test_dead_input_is_not_a_dead_divider():
    t, _, fout = divided(4e9, [15] * 2)
    with pytest.raises(WaveError, match="fin never moves") as caught:
        count_ratio(t, np.zeros_like(t), fout)
    assert not isinstance(caught.value, DeadOutput)


@pytest.mark.parametrize("spoil", ["empty", "nan", "length", "reversed"])
def test_garbled_waveforms_fail(spoil):
    t, fin, fout = divided(4e9, [15] * 3)
    if spoil == "empty":
        t, fin, fout = np.array([]), np.array([]), np.array([])
    elif spoil == "nan":
        fin[100] = np.nan
    elif spoil == "length":
        fout = fout[:-1]
    else:
        t = t[::-1].copy()
    with pytest.raises(WaveError):
        count_ratio(t, fin, fout)


@pytest.mark.parametrize("case", ["div_garbled.dat", "div_columns.dat", "div_missing.dat"])
def test_bad_files_fail(case):
    with pytest.raises(spice.SimError):
        counts_from_file(CASES / case, VDD)


def test_file_with_a_dead_divider_reads_no_counts():
    counts, power = counts_from_file(CASES / "div_dead.dat", VDD)
    assert counts == []
    assert np.isnan(power)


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


# DECK

@pytest.mark.parametrize("ratio", [14, 17, 18])
def test_program_bits(monkeypatch, tmp_path, ratio):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.sp"))
    text = deck(ratio, 4e9, 4e-12, 5e-9, "out.dat")
    for bit in range(5):
        level = "{vdd}" if (ratio >> bit) & 1 else "0"
        assert f"Vndiv{bit} ndiv{bit}_drv 0 {level}\n" in text
        # held behind the buffer's output resistance, with no buffer of its own
        assert f"Rndiv{bit} ndiv{bit}_drv ndiv{bit} 2000\n" in text
        assert f"Cndiv{bit} ndiv{bit} 0 {{cwire}}\n" in text
        assert f"Xndiv{bit} " not in text
    assert "Xdiv fin fout ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 rst " in text
    # the reset switches, so it keeps its ctl_buf
    assert "Xrst rst_in rst vdd 0 ctl_buf\n" in text


def test_ratio_out_of_range_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.sp"))
    with pytest.raises(spice.SimError):
        deck(32, 4e9, 4e-12, 5e-9, "out.dat")
