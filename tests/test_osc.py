from pathlib import Path

import numpy as np
import pytest

import osc

CASES = Path(__file__).resolve().parent / "cases"


def ladder(top=7.0, ratio=0.94, span=0.22, bands=16):
    """(slow, fast) rows of bands whose fast ends fall by ratio per code."""
    fast = top * ratio ** np.arange(bands)
    return np.column_stack((fast * (1 - span), fast))


def rows_of(table):
    rows = []
    for band, (slow, fast) in enumerate(table):
        rows += [(band, "slow", slow), (band, "fast", fast)]
    return rows


def read_case(name):
    return [(band, end, freq) for band, end, _, freq in osc.read_tuning(CASES / name)]


# SETTLED FREQUENCY

def sine(freq, stop, step=1e-12, chirp=0.0):
    t = np.arange(0.0, stop, step)
    phase = 2 * np.pi * freq * (t + 0.5 * chirp * t ** 2)
    return t, 0.35 + 0.3 * np.sin(phase)


def test_settled_frequency_of_a_4ghz_sine():
    t, v = sine(4e9, 4e-9)
    freq, (start, stop) = osc.settled_frequency(t, v, 0.35, settle=3, cycles=6)
    assert freq == pytest.approx(4e9, rel=1e-4)
    assert stop - start == pytest.approx(6 / 4e9, rel=1e-4)


def test_settled_frequency_tells_3ghz_from_6ghz():
    t, v = sine(3e9, 5e-9)
    assert osc.settled_frequency(t, v, 0.35)[0] == pytest.approx(3e9, rel=1e-4)
    t, v = sine(6e9, 5e-9)
    assert osc.settled_frequency(t, v, 0.35)[0] == pytest.approx(6e9, rel=1e-4)


def test_settled_frequency_refuses_a_drifting_ring():
    t, v = sine(4e9, 4e-9, chirp=0.05 / 1e-9)  # 5% a nanosecond
    with pytest.raises(osc.MeasureError, match="not settled"):
        osc.settled_frequency(t, v, 0.35)


def test_settled_frequency_needs_enough_cycles():
    t, v = sine(4e9, 2e-9)
    with pytest.raises(osc.MeasureError, match="needed"):
        osc.settled_frequency(t, v, 0.35, settle=3, cycles=6)


def test_window_mean_of_a_ramp():
    t = np.linspace(0.0, 1.0, 101)
    assert osc.window_mean(t, 2 * t, 0.25, 0.75) == pytest.approx(1.0)
    with pytest.raises(osc.MeasureError):
        osc.window_mean(t, t, 0.5, 1.5)


# BAND TABLE

def test_band_table_orders_slow_and_fast():
    table = ladder()
    assert osc.band_table(rows_of(table)) == pytest.approx(table)
    assert osc.band_table(list(reversed(rows_of(table)))) == pytest.approx(table)


def test_band_table_reports_a_missing_band():
    rows = rows_of(ladder())
    rows = [row for row in rows if not (row[0] == 9 and row[1] == "fast")]
    with pytest.raises(osc.MeasureError, match="9 fast"):
        osc.band_table(rows)


def test_band_table_refuses_a_swapped_end():
    table = ladder()
    table[4] = table[4][::-1]
    with pytest.raises(osc.MeasureError, match="band 4"):
        osc.band_table(rows_of(table))


def test_band_table_refuses_duplicates_and_garbage():
    rows = rows_of(ladder())
    with pytest.raises(osc.MeasureError, match="two"):
        osc.band_table(rows + [rows[0]])
    with pytest.raises(osc.MeasureError):
        osc.band_table(rows[:-1] + [(15, "fast", float("nan"))])
    with pytest.raises(osc.MeasureError):
        osc.band_table(rows + [(3, "middle", 4.0)])


def test_read_tuning_refuses_a_garbled_case():
    with pytest.raises(osc.MeasureError, match="line 5 is garbled"):
        osc.read_tuning(CASES / "osc_garbled_tuning.csv")


def test_read_tuning_refuses_a_short_case(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text("band,end,vsg_v,vc_v,f_ghz,ring_mw\n0,slow,0.345,0.355,5.7,6.8\n0,fast,0.545,0.155,7.2,9.0\n")
    with pytest.raises(osc.MeasureError, match="no frequency for band 1 slow"):
        osc.read_tuning(path)


# OVERLAP

def test_overlap_of_a_known_pair():
    table = np.array([[4.0, 5.0], [3.6, 4.4]])
    share, low, high = osc.overlap_pct(table, 3.5, 4.5)
    assert share == pytest.approx(50.0)  # 0.4 GHz shared over the narrower 0.8 GHz
    assert (low, high) == (0, 1)


def test_overlap_reports_the_worst_pair_in_either_order():
    good, bad = [4.2, 5.2], [3.7, 4.7]
    table = np.array([good, bad, [3.0, 3.9]])
    share, low, _ = osc.overlap_pct(table, 3.5, 4.5)
    assert share == pytest.approx(100 * (3.9 - 3.7) / 0.9)
    assert low == 1
    table = np.array([[4.5, 5.5], [3.8, 4.6], [3.2, 4.2]])
    share, low, _ = osc.overlap_pct(table, 3.5, 4.5)
    assert share == pytest.approx(100 * (4.6 - 4.5) / 0.8)
    assert low == 0


def test_overlap_ignores_bands_outside_the_cover():
    table = np.array([[6.0, 6.05], [4.2, 5.2], [3.7, 4.7], [2.0, 3.4]])
    share, low, _ = osc.overlap_pct(table, 3.5, 4.5)
    assert low == 1
    assert share == pytest.approx(50.0)


def test_overlap_of_a_gap_is_negative():
    table = np.array([[4.3, 5.0], [3.6, 4.2]])
    assert osc.overlap_pct(table, 3.5, 4.5)[0] == pytest.approx(-100 * 0.1 / 0.6)


def test_overlap_needs_two_bands():
    with pytest.raises(osc.MeasureError, match="fewer than two"):
        osc.overlap_pct(np.array([[3.0, 5.0], [1.0, 2.0]]), 3.5, 4.5)


def test_overlap_of_a_measured_case():
    table = osc.band_table(read_case("osc_tuning_tt.csv"))
    share, low, high = osc.overlap_pct(table)
    assert 20 < share < 100
    assert high == low + 1


# BAND CHOICE

def test_pick_band_takes_the_nearest_middle():
    table = np.array([[4.2, 5.2], [3.8, 4.6], [3.5, 4.3]])
    assert osc.pick_band(table, 4.0) == 2  # 4.0 sits 0.125 of the span from the middle
    assert osc.pick_band(table[::-1], 4.0) == 0


def test_pick_band_takes_a_mapping():
    spans = {7: (3.5, 4.3), 6: (3.8, 4.6)}
    assert osc.pick_band(spans, 4.0) == 7
    assert osc.pick_band(spans, 4.4) == 6


def test_pick_band_fails_out_of_reach():
    with pytest.raises(osc.MeasureError, match="no band"):
        osc.pick_band(np.array([[4.2, 5.2]]), 4.0)


def test_at_frequency_interpolates():
    assert osc.at_frequency(3.0, 5.0, 6.0, 10.0, 4.0) == pytest.approx(8.0)
    with pytest.raises(osc.MeasureError):
        osc.at_frequency(4.0, 4.0, 1.0, 2.0, 4.0)


# DECK PIECES

def test_ring_kick_follows_the_phase_of_each_node():
    lines = osc.ring_kick("xvco.", swing=0.175, charge_time=20e-12, node_cap=400e-15).splitlines()
    assert len(lines) == 10
    amplitude = {line.split()[2]: float(line.split()[6]) for line in lines}
    full = 400e-15 * 0.0875 / 20e-12  # 1.75 mA sets half the swing in 20 ps
    assert amplitude["xvco.p0"] == pytest.approx(full)
    assert amplitude["xvco.n0"] == pytest.approx(-full)
    assert amplitude["xvco.p1"] == pytest.approx(full * np.cos(np.pi / 5), rel=1e-4)
    assert amplitude["xvco.n4"] == pytest.approx(-full * np.cos(4 * np.pi / 5), rel=1e-4)
    assert all(line.startswith("Ikick") and line.split()[1] == "0" for line in lines)


def test_ring_nodeset_follows_vdd():
    line = osc.ring_nodeset("xvco.", 0.735)
    assert line.startswith(".nodeset ")
    assert "v(xvco.p3)=0.6475" in line and "v(xvco.n0)=0.6475" in line
    assert "v(vsw)=0.5600" in line and "v(vfix)=0.2850" in line


def test_bus_drives_bit_zero_first():
    text = osc.bus("b", 4, 5)
    assert "Vb0 b0_drv 0 {vdd}" in text and "Vb1 b1_drv 0 0" in text and "Vb2 b2_drv 0 {vdd}" in text


# REFERENCE OPERATING POINT

LISTING = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
ib = 3.013599e-01
n.xbias.nba#di = 5.490015e-01
vfix = 2.849000e-01
vsw = 5.600000e-01
xvco.vbn = 4.5e-01
xbias.ra = 2.460000e-01
"""


def test_read_nodes_leaves_out_device_nodes():
    nodes = osc.read_nodes(LISTING)
    assert nodes == {"ib": pytest.approx(0.3013599), "vfix": pytest.approx(0.2849), "vsw": pytest.approx(0.56),
                     "xvco.vbn": pytest.approx(0.45), "xbias.ra": pytest.approx(0.246)}


def test_read_nodes_fails_without_a_required_node():
    with pytest.raises(osc.MeasureError, match="vfix"):
        osc.read_nodes(LISTING.replace("vfix = 2.849000e-01\n", ""))
    with pytest.raises(osc.MeasureError):
        osc.read_nodes("ngspice stopped\n")


def test_own_nodes_are_left_to_each_deck():
    for node in ("b0", "b3_in", "psel2", "vc", "vc_drv", "xvco.xb3.xp2", "vdd_src"):
        assert osc.OWN_NODES.search(node), node
    for node in ("vdd", "vfix", "xvco.p0", "xvco.vbn", "xbias.ra", "xvco.xs2.capn", "bias_out"):
        assert not osc.OWN_NODES.search(node), node
