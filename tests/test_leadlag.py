import numpy as np
import pytest

import leadlag_crossings as leadlag


def test_threshold_brackets_the_first_set_flag():
    skews = np.array([0, 10, 20, 30, 40, 50])
    assert leadlag.threshold(skews, [False, False, False, True, True, True]) == (20, 30)
    assert leadlag.threshold(-skews, [False, False, False, False, True, True]) == (30, 40)


def test_threshold_reads_unsorted_skews_in_either_order():
    skews = np.array([50, 0, 30, 10, 40, 20])
    flags = [True, False, True, False, True, False]
    assert leadlag.threshold(skews, flags) == (20, 30)
    assert leadlag.threshold(skews[::-1], flags[::-1]) == (20, 30)


def test_threshold_refuses_a_flag_at_zero_a_gap_or_no_flag():
    skews = np.array([0, 10, 20, 30])
    with pytest.raises(leadlag.MeasureError, match="smallest"):
        leadlag.threshold(skews, [True, True, True, True])
    with pytest.raises(leadlag.MeasureError, match="clears again"):
        leadlag.threshold(skews, [False, True, False, True])
    with pytest.raises(leadlag.MeasureError, match="never set"):
        leadlag.threshold(skews, [False, False, False, False])


def test_flags_are_read_at_half_supply():
    t = np.linspace(0, 10e-9, 1001)
    lead = np.where(t > 4e-9, 0.7, 0.0)
    lag = np.where(t > 8e-9, 0.7, 0.0)
    assert leadlag.flags_at(t, lead, lag, [3e-9, 5e-9, 9e-9], 0.7) == [(False, False), (True, False), (True, True)]


def test_signoff_corners_from_the_limits(tmp_path):
    corners = leadlag.signoff_corners()
    assert corners["ss_wire2x"] == ("SS", 0.665, 125, 1.2, 1.1, 0.30e-15)
    assert corners["ff"][:3] == ("FF", 0.735, -40)
    (tmp_path / "bad.toml").write_text('[[corner]]\nname = "tt"\n')
    with pytest.raises(leadlag.MeasureError):
        leadlag.signoff_corners(tmp_path / "bad.toml")
