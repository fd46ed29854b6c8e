import numpy as np
import pytest

from model import loop, trim


# COUNTS

def test_rule_constant():
    assert trim.RULE_CONSTANT == 294
    assert trim.counts(4e9, 16) == pytest.approx(64.0, rel=1e-6, abs=0)
    assert trim.counts(4e9, 16, cycles=32) == pytest.approx(32.0, rel=1e-6, abs=0)


def test_delta_over_both_phases():
    assert trim.delta_counts(4.4e9, 3.6e9, 16) == (12, 14)  # 70.4 and 57.6 counts
    assert trim.delta_counts(4.375e9, 3.625e9, 16) == (12, 12)  # 70 and 58 exactly
    assert trim.delta_counts(4.375e9, 3.6e9, 16) == (12, 13)


def test_pick_icode():
    assert trim.pick_icode(13) == 15  # 294/13 = 22.6
    assert trim.pick_icode(12) == 17  # 24.5 rounds up
    assert trim.pick_icode(11) == 19  # 26.7
    assert trim.pick_icode(10) == trim.ICODE_HIGH  # 29.4
    assert trim.pick_icode(19) == 7  # 15.5 less a hair
    assert trim.pick_icode(21) == trim.ICODE_LOW  # 14.0
    assert trim.pick_icode(np.int64(14)) == 13


def test_pick_icode_ref100():
    assert trim.pick_icode_ref100(40, 18) == 16  # 23.51 units
    assert trim.pick_icode_ref100(45, 15) == 24  # 31.73
    assert trim.pick_icode_ref100(35, 28) == 5  # 13.22
    assert trim.pick_icode_ref100(18, 40) == 0  # N and delta swapped: 4.76 units
    assert trim.pick_icode_ref100(45, 5) == 31  # 95.2, clamped


@pytest.mark.parametrize("n, delta", [(40, 0), (0, 18), (40.5, 18), (40, float("nan")), ("40", 18), (True, 18)])
def test_pick_icode_ref100_refuses_garbage(n, delta):
    with pytest.raises(trim.TrimError):
        trim.pick_icode_ref100(n, delta)


def test_pick_icode_clamps_at_both_ends():
    assert trim.pick_icode(1) == 31
    assert trim.pick_icode(9) == 25
    assert trim.pick_icode(36) == 0  # 8.2 units
    assert trim.pick_icode(40) == 0  # 7.4 units, below the 8 always on
    assert trim.pick_icode(2000) == 0


@pytest.mark.parametrize("delta", [0, -3, 12.5, float("nan"), "13", None, True])
def test_pick_icode_refuses_garbage(delta):
    with pytest.raises(trim.TrimError):
        trim.pick_icode(delta)


# BAND SEARCH

def ladder(top=7.0e9, ratio=0.94, span=0.22):
    fast = top * ratio ** np.arange(16)
    return fast, fast * (1 - span)


def test_search_keeps_the_nearer_band_in_both_orders():
    fast, slow = ladder()
    middle = 0.5 * (fast + slow)
    for lower in range(15):
        halfway = 0.5 * (middle[lower] + middle[lower + 1])
        nudge = 0.01 * (middle[lower] - middle[lower + 1])
        assert trim.search_band(fast, slow, halfway + nudge) == lower
        assert trim.search_band(fast, slow, halfway - nudge) == lower + 1


def test_search_matches_the_nearest_middle():
    fast, slow = ladder()
    middle = 0.5 * (fast + slow)
    for target in np.linspace(middle[-1], middle[0], 997):
        assert trim.search_band(fast, slow, target) == np.argmin(np.abs(middle - target))


def test_search_at_both_ends():
    fast, slow = ladder()
    assert trim.search_band(fast, slow, 9e9) == 0
    assert trim.search_band(fast, slow, 0.5 * (fast[0] + slow[0])) == 0
    assert trim.search_band(fast, slow, 1e9) == 15
    assert trim.search_band(fast, slow, 0.5 * (fast[15] + slow[15])) == 15


def test_search_uses_the_middle_given():
    fast, slow = ladder()
    middle = 0.5 * (fast + slow)
    target = middle[6]
    assert trim.search_band(fast, slow, target) == 6
    assert trim.search_band(fast, slow, target, f_middle=middle * 0.96) == 5


@pytest.mark.parametrize("case", ["short", "nan", "negative", "swapped"])
def test_search_refuses_garbage(case):
    fast, slow = ladder()
    if case == "short":
        fast = fast[:15]
    elif case == "nan":
        fast[3] = np.nan
    elif case == "negative":
        slow[2] = -1.0
    else:
        fast, slow = slow, fast
    with pytest.raises(trim.TrimError):
        trim.search_band(fast, slow, 4e9)


# LOOP AFTER TRIM

def design_table(vdd=0.7):
    """Bands whose windows span Kv = 4.6 GHz/V at 4 GHz, with 4 GHz in the middle of band 7's window."""
    fast, _ = ladder(top=(4.0e9 + 4.6e9 * 0.1) / 0.94 ** 7, ratio=0.94, span=0.0)
    kv = 4.6e9 * fast / fast[7]
    return trim.Bands(fast, fast - kv * 0.2, vdd - 0.545, vdd - 0.345), kv


def test_after_trim_at_the_design_point():
    table, kv = design_table()
    model = loop.size_filter(30e-6, 4.6e9, 16)
    (row,) = trim.after_trim(table, [16], 1.5e-6, lambda band, vc: kv[band], model.r, model.c1, model.c2)
    assert row.band == 7
    assert row.vc == pytest.approx(0.7 - 0.545 + 0.1, abs=1e-9)
    assert row.delta == (14, 16)  # 71.36 - 56.64 counts
    assert row.icode == (10, 13)  # 18, 20 and 21 units
    loops = [loop.Loop(units * 1.5e-6, units * 1.5e-6, 4.6e9, 16, model.r, model.c1, model.c2)
             for units in (18, 20, 21)]
    assert row.bandwidth == pytest.approx((loops[0].bandwidth()[0], loops[2].bandwidth()[0]), rel=1e-9, abs=0)
    assert row.phase_margin == pytest.approx(min(each.phase_margin() for each in loops), abs=1e-9)


def test_after_trim_kv_moves_the_pick():
    table, kv = design_table()
    model = loop.size_filter(30e-6, 4.6e9, 16)
    (row,) = trim.after_trim(table, [16], 1.5e-6, lambda band, vc: 1.3 * kv[band], model.r, model.c1, model.c2)
    (base,) = trim.after_trim(table, [16], 1.5e-6, lambda band, vc: kv[band], model.r, model.c1, model.c2)
    assert row.icode == base.icode  # the chord did not change
    assert row.bandwidth[0] > 1.2 * base.bandwidth[0]


def test_limits_take_the_worst_in_both_orders():
    rows = [trim.Trimmed(14, 3, 0.3, 4e9, (12, 13), (15, 17), (7e6, 9e6), 2.0, 50.0),
            trim.Trimmed(18, 9, 0.3, 4e9, (12, 13), (15, 17), (6.5e6, 8e6), 2.0, 55.0)]
    assert trim.limits(rows) == (6.5e6, 9e6, 50.0)
    assert trim.limits(rows[::-1]) == (6.5e6, 9e6, 50.0)
    with pytest.raises(trim.TrimError):
        trim.limits([])


def test_after_trim_refuses_an_unreachable_target_and_a_code_outside_the_rule():
    table, kv = design_table()
    model = loop.size_filter(30e-6, 4.6e9, 16)
    with pytest.raises(trim.TrimError):
        trim.after_trim(table, [40], 1.5e-6, lambda band, vc: kv[band], model.r, model.c1, model.c2)
    narrow = trim.Bands(table.f_fast, table.f_fast - 0.5 * kv * 0.2, 0.155, 0.355)
    with pytest.raises(trim.TrimError, match=f"outside {trim.ICODE_LOW} to {trim.ICODE_HIGH}"):
        trim.after_trim(narrow, [16], 1.5e-6, lambda band, vc: kv[band], model.r, model.c1, model.c2)
    with pytest.raises(trim.TrimError):
        trim.after_trim(table, [16], 1.5e-6, lambda band, vc: float("nan"), model.r, model.c1, model.c2)


# 100 MHZ REFERENCE MODE

def test_counts_ref100_at_the_targets():
    # divider at 16: the search's 16 cycles read N at N·100 MHz and the trim's 32 read 2N
    assert trim.counts_ref100(4.0e9, trim.REF100_SEARCH_CYCLES) == pytest.approx(40.0, rel=1e-12, abs=0)
    assert trim.counts_ref100(3.5e9, trim.REF100_SEARCH_CYCLES) == pytest.approx(35.0, rel=1e-12, abs=0)
    assert trim.counts_ref100(4.5e9) == pytest.approx(90.0, rel=1e-12, abs=0)


def test_delta_ref100_over_both_phases():
    # 0.9 GHz across the window, a chord of 4.5 GHz/V: 89 and 71 counts exactly
    assert trim.delta_counts_ref100(4.45e9, 3.55e9) == (18, 18)
    assert trim.delta_counts_ref100(4.46e9, 3.55e9) == (18, 19)  # 89.2 and 71
    assert trim.delta_counts_ref100(4.46e9, 3.54e9) == (18, 20)  # 89.2 and 70.8
    # the count does not carry N, unlike the integer mode's
    assert trim.delta_counts(4.45e9, 3.55e9, 14) != trim.delta_counts(4.45e9, 3.55e9, 18)


def test_rule_ref100_keeps_the_gain_over_n():
    # at a fixed delta the units follow N, so Icp·Kv/N stays put
    units = [trim.pick_icode_ref100(n, 18) + trim.BASE_UNITS for n in (35, 40, 45)]
    assert units == [21, 24, 26]  # 20.57, 23.51 and 26.45 units
    assert trim.pick_icode_ref100(36, 18) == 13  # 21.16 units


def test_band_ref100_against_n_times_100_mhz():
    table, _ = design_table()
    assert trim.trimmed_band_ref100(table, 40) == trim.trimmed_band(table, 16) == 7
    assert trim.trimmed_band_ref100(table, 35) == trim.trimmed_band(table, 14)
    assert trim.trimmed_band_ref100(table, 45) == trim.trimmed_band(table, 18)


def exact_table(vdd=0.7):
    """The design table with band 7 at 4.45 and 3.55 GHz on the taps, so both counts are exact."""
    table, kv = design_table(vdd)
    fast, slow = table.f_fast.copy(), table.f_slow.copy()
    fast[7], slow[7] = 4.45e9, 3.55e9
    return trim.Bands(fast, slow, table.vc_fast, table.vc_slow)


def test_after_trim_ref100_at_a_known_kv_and_n():
    table, kv = design_table()
    model = loop.size_filter(30e-6, 4.6e9, 16)
    (row,) = trim.after_trim_ref100(table, [40], 3e-6, lambda band, vc: kv[band], model.r, model.c1, model.c2)
    assert row.band == 7
    assert row.delta == (18, 20)  # 89.2 - 70.8 counts
    assert row.icode == (13, 16)  # 21, 22 and 24 units
    loops = [loop.Loop(units * 3e-6, units * 3e-6, 4.6e9, 40, model.r, model.c1, model.c2, fref=100e6)
             for units in (21, 22, 24)]
    assert [each.delay for each in loops] == [5e-9] * 3
    assert row.bandwidth == pytest.approx((loops[0].bandwidth()[0], loops[2].bandwidth()[0]), rel=1e-9, abs=0)
    assert row.phase_margin == pytest.approx(min(each.phase_margin() for each in loops), abs=1e-9)
    assert row.gain == pytest.approx((21 * 3e-6 * 4.6e9 / 40 / 8625, 24 * 3e-6 * 4.6e9 / 40 / 8625), rel=1e-12, abs=0)


def test_after_trim_ref100_at_0_92_of_the_integer_loop():
    # 24 units of 2.875 uA at 4.6 GHz/V and N = 40 is 0.92 of the design loop (30 uA, N = 16)
    model = loop.size_filter(30e-6, 4.6e9, 16)
    (row,) = trim.after_trim_ref100(exact_table(), [40], 2.875e-6, lambda band, vc: 4.6e9,
                                    model.r, model.c1, model.c2)
    assert row.delta == (18, 18) and row.icode == (16, 16)
    assert row.gain == pytest.approx((0.92, 0.92), rel=1e-12, abs=0)

    # the same open loop written as the integer loop at 0.92 of its pump with a 5 ns delay
    scaled = loop.Loop(0.92 * 30e-6, 0.92 * 30e-6, 4.6e9, 16, model.r, model.c1, model.c2, delay=5e-9)
    assert row.bandwidth[0] == row.bandwidth[1] == pytest.approx(scaled.bandwidth()[0], rel=1e-9, abs=0)
    assert row.bandwidth[0] == pytest.approx(8.411e6, rel=1e-3, abs=0)

    # the longer delay moves no magnitude, so it costs 360°·fc·3 ns at the 0.92 loop's crossover
    plain = loop.Loop(0.92 * 30e-6, 0.92 * 30e-6, 4.6e9, 16, model.r, model.c1, model.c2)
    assert plain.crossover() == pytest.approx(4.562e6, rel=1e-3, abs=0)
    expected = plain.phase_margin() - 360 * plain.crossover() * 3e-9
    assert row.phase_margin == pytest.approx(expected, abs=1e-6)
    assert row.phase_margin == pytest.approx(48.16, abs=0.01)

    # the range bit left out halves the gain, which the figures must show
    (half,) = trim.after_trim_ref100(exact_table(), [40], 2.875e-6 / 2, lambda band, vc: 4.6e9,
                                     model.r, model.c1, model.c2)
    assert half.bandwidth[0] < 0.7 * row.bandwidth[0]


def test_after_trim_ref100_refuses_a_code_outside_its_rule():
    table, kv = design_table()
    model = loop.size_filter(30e-6, 4.6e9, 16)
    narrow = trim.Bands(table.f_fast, table.f_fast - 0.5 * kv * 0.2, 0.155, 0.355)
    with pytest.raises(trim.TrimError, match=f"outside {trim.REF100_ICODE_LOW} to {trim.REF100_ICODE_HIGH}"):
        trim.after_trim_ref100(narrow, [45], 3e-6, lambda band, vc: kv[band], model.r, model.c1, model.c2)
    with pytest.raises(trim.TrimError):
        trim.after_trim_ref100(table, [40], float("nan"), lambda band, vc: kv[band], model.r, model.c1, model.c2)
