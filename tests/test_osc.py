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


def reference_nodes(vdd=0.7):
    """Node voltages of a band 8 operating point at psel 4 (b3 and psel2 high)."""
    nodes = {"vdd": vdd - 0.003, "vsw": vdd - 0.175, "xvco.p0": 0.61, "xvco.xb2.xp1": 0.0, "vc": vdd - 0.445,
             "vc_drv": vdd - 0.445, "xbias.ra": 0.37}
    for net, bit in osc.control_bits(8).items():
        level = vdd if bit else 0.0
        nodes.update({net: level, f"{net}_drv": level, f"{net}_in": level, f"x{net}.mid": vdd - level})
    return nodes


def nodeset_values(line):
    assert line.startswith(".nodeset ") and line.endswith("\n")
    return {item[2:item.index(")")]: float(item.split("=")[1]) for item in line.split()[1:]}


def test_control_bits_of_a_band():
    bits = osc.control_bits(5, psel=4)
    assert [bits[f"b{k}"] for k in range(4)] == [1, 0, 1, 0]
    assert [bits[f"psel{k}"] for k in range(3)] == [0, 0, 1]


def test_control_nodes_keep_the_buffer_and_leave_the_bias():
    found = osc.control_nodes("b3", reference_nodes())
    assert found == {"{}": 0.7, "{}_drv": 0.7, "{}_in": 0.7, "x{}.mid": 0.0}
    assert "x{}.mid" in osc.control_nodes("b1", reference_nodes())
    assert not any("ias" in pattern for pattern in osc.control_nodes("b1", reference_nodes()))


def test_point_nodeset_sets_the_band_and_vc():
    values = nodeset_values(osc.point_nodeset((8, reference_nodes()), 5, 0.345, 0.7))
    assert (values["b0"], values["b0_in"], values["xb0.mid"]) == (0.7, 0.7, 0.0)
    assert (values["b1"], values["b1_drv"], values["xb1.mid"]) == (0.0, 0.0, 0.7)
    assert (values["b2"], values["xb2.mid"]) == (0.7, 0.0)
    assert (values["b3"], values["xb3.mid"]) == (0.0, 0.7)
    assert values["vc"] == pytest.approx(0.355) and values["vc_drv"] == pytest.approx(0.355)
    assert values["xvco.p0"] == 0.61 and values["vsw"] == pytest.approx(0.525)
    assert (values["psel2"], values["xpsel2.mid"], values["psel0"]) == (0.7, 0.0, 0.0)


def test_point_nodeset_of_the_reference_point_is_the_reference():
    nodes = reference_nodes()
    assert nodeset_values(osc.point_nodeset((8, nodes), 8, 0.445, 0.7)) == pytest.approx(nodes)


def test_point_nodeset_needs_every_control_net():
    nodes = {node: value for node, value in reference_nodes().items() if not node.startswith("b3")}
    with pytest.raises(osc.MeasureError, match="b3"):
        osc.point_nodeset((8, nodes), 5, 0.345, 0.7)


# STEP AND OPERATING POINT

def test_smaller_step_walks_down_the_ladder():
    assert osc.smaller_step(3e-12) == pytest.approx(2e-12)
    assert osc.smaller_step(2.59e-12) == pytest.approx(2e-12)  # a step set by 50 a cycle
    assert osc.smaller_step(2e-12) == pytest.approx(1.5e-12)
    assert osc.smaller_step(1.5e-12) == pytest.approx(1e-12)
    assert osc.smaller_step(1e-12) is None
    assert osc.smaller_step(0.5e-12) is None


def test_smaller_step_takes_the_ladder_in_any_order():
    assert osc.smaller_step(3e-12, (1e-12, 2.5e-12, 2e-12)) == pytest.approx(2.5e-12)
    assert osc.smaller_step(2.5e-12, (2.5e-12, 1e-12, 2e-12)) == pytest.approx(2e-12)


def test_starts_try_source_stepping_then_gmin_stepping():
    assert osc.STARTS[0] == ("reference", "source")
    assert {stepping for _, stepping in osc.STARTS} == set(osc.STEPPING)
    assert "gminsteps=0" in osc.STEPPING["source"] and "gminsteps" not in osc.STEPPING["gmin"]


def test_tuning_plot_of_several_corners(tmp_path):
    case = Path(__file__).resolve().parent / "cases" / "osc_tuning_tt.csv"
    osc.plot_corners(tmp_path / "tuning.png", [("tt", case), ("ss", case), ("ff", case)])
    assert (tmp_path / "tuning.png").stat().st_size > 5000
    (tmp_path / "garbled.csv").write_text("band,end,vsg_v,vc_v,f_ghz,ring_mw\n0,fast,0.3,0.4,fast,1\n")
    with pytest.raises(osc.MeasureError):
        osc.plot_corners(tmp_path / "bad.png", [("tt", case), ("ss", tmp_path / "garbled.csv")])
