import re
from pathlib import Path

import numpy as np
import pytest

import spe
import spice

CASES = Path(__file__).parent / "cases"


def pulses():
    data = np.loadtxt(CASES / "spe_pulses.txt")
    return data[:, 0], data[:, 1]


# NET CHARGE

def test_charge_of_each_cycle():
    t, current = pulses()
    charges = spe.cycle_charges(t, current, [1e-9, 5e-9], 4e-9)
    assert charges == pytest.approx([2.5e-15, -1.5e-15], rel=1e-9)


def test_charge_of_a_window_cut_inside_a_pulse():
    t, current = pulses()
    charge = spe.cycle_charges(t, current, [2.05e-9], 4e-9)[0]
    assert charge == pytest.approx(25e-6 * 50.5e-12, rel=1e-6)


def test_charge_window_outside_the_run_fails():
    t, current = pulses()
    with pytest.raises(spe.MeasureError, match="outside the run"):
        spe.cycle_charges(t, current, [8e-9], 4e-9)


def test_charge_of_garbled_input_fails():
    t, current = pulses()
    with pytest.raises(spe.MeasureError, match="equal 1-D arrays"):
        spe.cycle_charges(t, current[:-1], [1e-9], 4e-9)
    with pytest.raises(spe.MeasureError, match="not increasing"):
        spe.cycle_charges(t[::-1], current, [1e-9], 4e-9)
    current = current.copy()
    current[3] = np.nan
    with pytest.raises(spe.MeasureError, match="non-finite"):
        spe.cycle_charges(t, current, [1e-9], 4e-9)


def test_garbled_data_file_fails():
    with pytest.raises(spice.SimError, match="garbled"):
        spice.read_wrdata(CASES / "spe_garbled.txt", 1)


def test_missing_data_file_fails():
    with pytest.raises(spice.SimError, match="missing"):
        spice.read_wrdata(CASES / "spe_absent.txt", 1)


# ZERO CROSSING

def pump(skew, up=25e-6, down=27e-6, offset=0.1e-15):
    """Net charge of a pump whose sink runs longer as div lags (positive skew)."""
    return offset - (up * skew if skew > 0 else down * skew)


def test_crossing_of_a_straight_line():
    assert spe.zero_crossing(-20e-12, 0.5e-15, 20e-12, -0.5e-15) == pytest.approx(0.0, abs=1e-18)
    assert spe.zero_crossing(0.0, 0.25e-15, 20e-12, -0.25e-15) == pytest.approx(10e-12)


def test_crossing_sign_follows_the_charge():
    # more charge at zero skew needs div later, so the crossing is positive
    assert spe.zero_crossing(-10e-12, 0.5e-15, 10e-12, -0.1e-15) > 0
    assert spe.zero_crossing(-10e-12, 0.1e-15, 10e-12, -0.5e-15) < 0


def test_crossing_of_flat_charge_fails():
    with pytest.raises(spe.MeasureError, match="does not change"):
        spe.zero_crossing(-10e-12, 1e-16, 10e-12, 1e-16)
    with pytest.raises(spe.MeasureError, match="equal"):
        spe.zero_crossing(5e-12, 1e-16, 5e-12, -1e-16)
    with pytest.raises(spe.MeasureError, match="non-finite"):
        spe.zero_crossing(-10e-12, float("nan"), 10e-12, -1e-16)


@pytest.mark.parametrize("offset", [0.1e-15, -0.1e-15])
def test_refine_is_exact_on_both_sides_of_the_kink(offset):
    bracket = ((-25e-12, pump(-25e-12, offset=offset)), (25e-12, pump(25e-12, offset=offset)))
    found = spe.refine(bracket, (0.0, pump(0.0, offset=offset)))
    expected = offset / 25e-6 if offset > 0 else offset / 27e-6
    assert found == pytest.approx(expected, rel=1e-9)


def test_newton_step():
    assert spe.newton_step(2e-12, 0.05e-15, -25e-6) == pytest.approx(4e-12)
    assert spe.newton_step(2e-12, -0.05e-15, -25e-6) == pytest.approx(0.0, abs=1e-18)
    with pytest.raises(spe.MeasureError, match="slope"):
        spe.newton_step(2e-12, 0.05e-15, 25e-6)
    with pytest.raises(spe.MeasureError, match="non-finite"):
        spe.newton_step(2e-12, float("inf"), -25e-6)


# WORST PICK

def test_worst_in_both_orders():
    assert spe.worst({"a": 3e-12, "b": -7e-12}) == ("b", -7e-12)
    assert spe.worst({"b": -7e-12, "a": 3e-12}) == ("b", -7e-12)
    assert spe.worst({"a": 9e-12, "b": -7e-12}) == ("a", 9e-12)
    assert spe.worst({"b": -7e-12, "a": 9e-12}) == ("a", 9e-12)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(spe.MeasureError, match="no static phase errors"):
        spe.worst({})
    with pytest.raises(spe.MeasureError, match="not finite"):
        spe.worst({"a": 1e-12, "b": float("nan")})
    with pytest.raises(spe.MeasureError, match="not finite"):
        spe.worst({"a": None})


# MISMATCH

def shifts(text):
    return {line.split()[0]: float(re.search(r"delvtrand=(\S+)", line)[1]) for line in text.splitlines() if "delvtrand" in line}


def test_mismatch_on_every_device_and_fixed_by_seed():
    netlist = (CASES / "spe_netlist.sp").read_text()
    first = spe.with_mismatch(netlist, 3)
    assert set(shifts(first)) == {"Nwide", "Nnarrow"}
    assert first == spe.with_mismatch(netlist, 3)
    assert first != spe.with_mismatch(netlist, 4)
    assert "Cw a vss {cwire}" in first


def test_mismatch_leaves_other_cells_nominal():
    netlist = (CASES / "spe_netlist.sp").read_text()
    assert "Nmirror a a vss vss nmos_lvt l=84n nfin=4 $ stays nominal" in spe.with_mismatch(netlist, 3)
    assert set(shifts(spe.with_mismatch(netlist, 3, cells=("bias",)))) == {"Nmirror"}


def test_mismatch_sigma_falls_with_fins():
    netlist = (CASES / "spe_netlist.sp").read_text()
    draws = np.array([list(shifts(spe.with_mismatch(netlist, seed)).values()) for seed in range(400)])
    assert np.std(draws[:, 0]) == pytest.approx(0.002, rel=0.15)
    assert np.std(draws[:, 1]) == pytest.approx(0.020, rel=0.15)


def test_mismatch_without_fins_fails():
    with pytest.raises(spe.MeasureError, match="without nfin"):
        spe.with_mismatch(".subckt pfd a b c d\nN1 a b c d nmos_lvt l=20n\n.ends pfd\n", 1)
    with pytest.raises(spe.MeasureError, match="already has delvtrand"):
        spe.with_mismatch(".subckt cp a b c d\nN1 a b c d nmos_lvt l=20n nfin=2 delvtrand=0.01\n.ends cp\n", 1)


# OPERATING POINT

def test_node_voltages_of_the_first_point():
    voltages = spe.node_voltages((CASES / "spe_operating_point.raw").read_text())
    assert voltages == {"vctl0": pytest.approx(0.12), "xcp0.dum": pytest.approx(0.1236127),
                        "div0": pytest.approx(9.240912e-06)}


def test_node_voltages_of_garbled_or_short_raw_fail():
    raw = (CASES / "spe_operating_point.raw").read_text()
    with pytest.raises(spe.MeasureError, match="not an ASCII raw"):
        spe.node_voltages("vctl0 = 0.13\n")
    with pytest.raises(spe.MeasureError, match="garbled value"):
        spe.node_voltages(raw.replace("1.236127000000000e-01", "1.2361x7e-01"))
    with pytest.raises(spe.MeasureError, match="fewer values"):
        spe.node_voltages(raw[:raw.index("Values:") + 30])
    with pytest.raises(spe.MeasureError, match="no node voltages"):
        spe.node_voltages("Variables:\n\t0\ttime\ttime\n\t1\ti(vdd)\tcurrent\nValues:\n 0\t0\n\t1e-4\n")


def test_deck_guesses_every_node_but_the_held_ones(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    corner = {"vdd": 0.7}
    skews = {case: [0.0] for case in spe.WINDOW}
    text = spe.deck("cells.spice", corner, skews, "data.txt", {"xcp0.dum": 0.134, "vctl0": 0.131, "xpfd1.uq": 0.7})
    guesses = " ".join(line for line in text.splitlines() if line.startswith((".nodeset", "+ ")))
    assert "v(xcp0.dum)=0.134" in guesses
    assert "vctl0" not in guesses and "xpfd1.uq" not in guesses
    assert ".ic v(vctl0)=0.15500" in text
    assert "tran " in text and ".save " in text


def test_deck_runs_both_trim_extremes_and_the_doubled_range(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    skews = {case: [0.0] for case in spe.WINDOW}
    text = spe.deck("cells.spice", {"vdd": 0.7}, skews, "data.txt")
    assert spe.CODES == ((6, 0), (21, 0), (28, 1))
    assert len(spe.CASES) == 9
    low = "Xcp0 up0 upb0 dn0 dnb0 out0 ib0 icode0c6 icode1c6 icode2c6 icode3c6 icode4c6 irange_low vdda0 0 cp"
    high = "Xcp5 up5 upb5 dn5 dnb5 out5 ib5 icode0c21 icode1c21 icode2c21 icode3c21 icode4c21 irange_low vdda5 0 cp"
    doubled = "Xcp8 up8 upb8 dn8 dnb8 out8 ib8 icode0c28 icode1c28 icode2c28 icode3c28 icode4c28 irange_high vdda8 0 cp"
    assert low in text and high in text and doubled in text
    # 6 is 00110, 21 is 10101 and 28 is 11100, least significant bit first
    for net, level in (("icode2c6", 0.7), ("icode3c6", 0), ("icode1c21", 0), ("icode2c21", 0.7), ("icode4c21", 0.7),
                       ("icode1c28", 0), ("icode2c28", 0.7), ("irange_low", 0), ("irange_high", 0.7)):
        assert f"V{net} {net}_src 0 {level}\n" in text
        assert f"X{net} {net}_in {net} vdd 0 ctl_buf\n" in text


def test_deck_gives_every_case_its_own_pfd_pump_and_bias_cell(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    skews = {case: [0.0] for case in spe.WINDOW}
    text = spe.deck("cells.spice", {"vdd": 0.7}, skews, "data.txt")
    lines = text.splitlines()
    psel = "psel0 psel1 psel2"
    for k in range(9):
        assert f"Xpfd{k} ref{k} div{k} up{k} upb{k} dn{k} dnb{k} lead{k} lag{k} vfix{k} vdd 0 pfd" in lines
        assert any(line.startswith(f"Xcp{k} up{k} upb{k} dn{k} dnb{k} out{k} ib{k} ") and line.endswith(f" vdda{k} 0 cp")
                   for line in lines)
        assert f"Xbias{k} ib{k} vsw{k} vfix{k} vpre{k} {psel} vdda{k} 0 bias" in lines
        for name in (f"ref{k}", f"div{k}"):
            assert f"R{name} {name}_src {name}_in 1k" in lines and f"X{name} {name}_in {name} vdd 0 ctl_buf" in lines
    assert text.count(" pfd\n") == 9 and text.count(" cp\n") == 9 and text.count(" bias\n") == 9
    assert not [line for line in lines if line[:1] and line[0].upper() in "EFGH"]


def test_ramp_deck_starts_every_supply_at_zero(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    skews = {case: [0.0] for case in spe.WINDOW}
    text = spe.deck("cells.spice", {"vdd": 0.7}, skews, "ramp.raw", analysis="ramp")
    supplies = [line for line in text.splitlines() if line.startswith(("Vdd ", "Vdda"))]
    assert len(supplies) == 10
    assert all(line.endswith(f"PWL(0 0 {spe.RAMP:.3e} 0.7)") for line in supplies)
    assert f"tran {spe.STEP:.3e} {spe.RAMP_STOP:.3e} " in text and "write ramp.raw" in text


def test_shared_centre_is_the_mean_of_every_code():
    low, high, doubled = spe.CODES
    errors = {(low, "low"): -4e-12, (high, "low"): -6e-12, (doubled, "low"): -8e-12, (low, "middle"): 1e-12,
              (high, "middle"): 3e-12, (low, "high"): 0.0, (high, "high"): -2e-12}
    assert spe.shared_centres(errors) == pytest.approx({"low": -6e-12, "middle": 2e-12, "high": -1e-12})
    del errors[(low, "high")], errors[(high, "high")]
    with pytest.raises(spe.MeasureError, match="high vc"):
        spe.shared_centres(errors)


def test_guides_are_one_case_at_each_code():
    assert [spe.CASES[k] for k in spe.GUIDES] == [((6, 0), "middle"), ((21, 0), "middle"), ((28, 1), "middle")]


# DOUBLED RANGE IN THE SEEDS

def test_seeds_run_the_doubled_range_at_one_vc():
    chosen = spe.seed_cases()
    assert [spe.CASES[k] for k in chosen] == [key for key in spe.CASES if key[0] != spe.RANGE_CODE] + [
        (spe.RANGE_CODE, "high")]
    assert spe.RANGE_SEED_VC in spe.WINDOW


def test_seed_deck_of_some_cases_guesses_only_their_nodes(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    skews = {case: [0.0] for case in spe.WINDOW}
    chosen = [0, 1, 2, 3, 4, 5, 8]
    nodes = {"xcp0.dum": 0.13, "xcp7.dum": 0.23, "xcp8.dum": 0.33, "out6": 0.12, "irange_high": 0.7, "psel0": 0.7}
    text = spe.deck("cells.spice", {"vdd": 0.7}, skews, "seed.txt", nodes, cases=chosen, power=False)
    guesses = " ".join(line for line in text.splitlines() if line.startswith((".nodeset", "+ ")))
    for node in ("xcp0.dum", "xcp8.dum", "irange_high", "psel0"):
        assert f"v({node})=" in guesses
    assert "xcp7" not in guesses and "out6" not in guesses and "Xcp7 " not in text
    currents = " ".join(f"i(vm{k})" for k in chosen)
    assert f"\nwrdata seed.txt {currents}\n" in text


def test_spread_copies_each_guide_to_its_own_code():
    low, high, _ = spe.GUIDES
    voltages = {f"xcp{low}.dum": 0.25, f"xcp{high}.dum": 0.26, f"xref{high}.mid": 0.7, f"ref{low}_in": 0.0,
                f"xlf{high}.xsw.n": 0.3, "psel0": 0.7, "psel0_in": 0.7, "icode4c21": 0.7, "loop_en": 0.7}
    found = spe.spread(voltages)
    for k, ((icode, _), _) in enumerate(spe.CASES):
        if icode == 28:
            assert f"xcp{k}.dum" not in found
            continue
        assert found[f"xcp{k}.dum"] == (0.25 if icode == 6 else 0.26)
        assert (f"xref{k}.mid" in found) == (icode == 21) and (f"xlf{k}.xsw.n" in found) == (icode == 21)
        assert (f"ref{k}_in" in found) == (icode == 6)
    assert {node: found[node] for node in ("psel0", "psel0_in", "icode4c21", "loop_en")} == {
        "psel0": 0.7, "psel0_in": 0.7, "icode4c21": 0.7, "loop_en": 0.7}
    assert "psel1" not in found and "icode4c6" not in found


def test_spread_of_a_case_that_is_not_a_guide_fails():
    other = next(k for k in range(len(spe.CASES)) if k not in spe.GUIDES)
    with pytest.raises(spe.MeasureError, match="not a guide"):
        spe.spread({f"xcp{other}.dum": 0.25})


def test_guide_deck_holds_only_the_guides(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    skews = {case: [0.0] for case in spe.WINDOW}
    text = spe.deck("cells.spice", {"vdd": 0.7}, skews, "part.raw", analysis="op", cases=spe.GUIDES)
    assert text.count(" pfd\n") == 3 and text.count(" cp\n") == 3 and text.count(" bias\n") == 3
    for k in spe.GUIDES:
        assert f"\nXbias{k} ib{k} " in text
    assert text.count(" ctl_buf\n") == 3 * 2 + 15 + 2 + 3 + 3


def test_seed_deck_saves_only_the_pump_currents(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    skews = {case: [0.0] for case in spe.WINDOW}
    text = spe.deck("cells.spice", {"vdd": 0.7}, skews, "seed.txt", power=False)
    currents = " ".join(f"i(vm{k})" for k in range(9))
    assert f"\n.save {currents}\n" in text and f"\nwrdata seed.txt {currents}\n" in text
    text = spe.deck("cells.spice", {"vdd": 0.7}, skews, "nominal.txt")
    power = spe.POWER_CASE
    assert f"\n.save {currents} i(vdda{power}) v(up{power}) v(dn{power})\n" in text


def test_operating_point_deck_writes_every_node(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    skews = {case: [0.0] for case in spe.WINDOW}
    text = spe.deck("cells.spice", {"vdd": 0.7}, skews, "op.raw", analysis="op")
    assert "\nset filetype=ascii\nwrite op.raw\n" in text
    assert ".save" not in text and "wrdata" not in text and ".nodeset" not in text


def test_operating_point_deck_runs_one_step_size(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    skews = {case: [0.0] for case in spe.WINDOW}
    text = spe.deck("cells.spice", {"vdd": 0.7}, skews, "op.raw", analysis="op")
    tran = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", text, re.MULTILINE)
    assert float(tran[1]) == float(tran[2]) == float(tran[3]) == 1e-12
    assert "stop after" not in text


def test_measured_runs_start_from_the_largest_step(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    skews = {case: [0.0] for case in spe.WINDOW}
    for text in (spe.deck("cells.spice", {"vdd": 0.7}, skews, "seed.txt", power=False),
                 spe.window_deck("cells.spice", {"vdd": 0.7}, [0.0], "flags.txt")):
        tran = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", text, re.MULTILINE)
        assert float(tran[1]) == float(tran[3]) == spe.MAX_STEP


def test_nominal_run_keeps_the_fine_first_step(monkeypatch, tmp_path):
    decks = []
    t = np.linspace(0, 13.2e-9, 1321)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setattr(spe.spice, "run", lambda deck, name, folder, allow=(): decks.append(deck) or "")
    monkeypatch.setattr(spe.spice, "read_wrdata", lambda path, count: (t, [np.where(t < 6e-9, 1e-6, -1e-6)] * count))
    spe.nominal_search("cells.spice", {"vdd": 0.7}, tmp_path)
    tran = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", decks[0], re.MULTILINE)
    assert float(tran[1]) == spe.STEP and float(tran[3]) == spe.MAX_STEP


# RESET WIDTH

def test_pulse_width_after_a_time():
    t = np.linspace(0, 1e-9, 1001)
    v = 0.7 * (((t > 0.2e-9) & (t < 0.3e-9)) | ((t > 0.6e-9) & (t < 0.65e-9)))
    assert spe.pulse_width(t, v, 0.35, 0.0) == pytest.approx(100e-12, abs=2e-12)
    assert spe.pulse_width(t, v, 0.35, 0.4e-9) == pytest.approx(50e-12, abs=2e-12)


def test_pulse_width_without_a_pulse_fails():
    t = np.linspace(0, 1e-9, 1001)
    with pytest.raises(spe.MeasureError, match="no pulse"):
        spe.pulse_width(t, np.zeros_like(t), 0.35, 0.0)
    v = 0.7 * (t > 0.9e-9)
    with pytest.raises(spe.MeasureError, match="does not end"):
        spe.pulse_width(t, v, 0.35, 0.0)


# ROW LIMIT

def test_row_limit_from_the_locked_limits():
    assert spe.row_limit() == pytest.approx(20e-12)


@pytest.mark.parametrize("name", ["spe_limits_wrong_unit.toml", "spe_limits_garbled.toml", "spe_limits_no_row.toml",
                                  "missing.toml"])
def test_row_limit_refuses_a_bad_file(name):
    with pytest.raises(spe.MeasureError):
        spe.row_limit(CASES / name)


# LEAK

def test_farthest_taps_of_each_vc():
    assert spe.farthest_taps("low") == (7,)
    assert spe.farthest_taps("middle") == (0, 7)
    assert spe.farthest_taps("high") == (0,)
    assert spe.leak_cases() == [("low", 7), ("middle", 0), ("middle", 7), ("high", 0)]


def linear_pump(charge, skew0=-2e-12, icp=20e-6):
    """Skew at which a pump of current icp, at zero charge at skew0, cancels an added charge per cycle."""
    return skew0 + charge / icp


def test_leak_moves_the_error_by_its_charge_over_icp():
    # 40 nA over a 4 ns cycle against 20 uA is 8 ps
    error, tap = spe.with_leaks(linear_pump, {7: 40e-9})
    assert (error, tap) == (pytest.approx(6e-12), 7)
    error, tap = spe.with_leaks(linear_pump, {0: -40e-9})
    assert (error, tap) == (pytest.approx(-10e-12), 0)


def test_leak_through_the_nominal_and_seed_searches():
    # the bracket of the nominal search and the Newton step of a seed agree on a linear pump
    bracket = ((-25e-12, pump(-25e-12, offset=0.0)), (25e-12, pump(25e-12, offset=0.0)))

    def nominal(charge):
        return spe.refine(((bracket[0][0], bracket[0][1] + charge), (bracket[1][0], bracket[1][1] + charge)),
                          (0.0, pump(0.0, offset=0.0) + charge))

    assert spe.with_leaks(nominal, {7: 40e-9})[0] == pytest.approx(40e-9 * 4e-9 / 25e-6, rel=1e-9)
    assert spe.with_leaks(nominal, {0: -40e-9})[0] == pytest.approx(-40e-9 * 4e-9 / 27e-6, rel=1e-9)

    def seed(charge):
        return spe.newton_step(0.0, pump(0.0, offset=0.0) + charge, -25e-6)

    assert spe.with_leaks(seed, {7: 40e-9})[0] == pytest.approx(6.4e-12, rel=1e-9)


def test_leak_picks_the_worst_tap_in_both_orders():
    assert spe.with_leaks(linear_pump, {0: -10e-9, 7: 40e-9}) == (pytest.approx(6e-12), 7)
    assert spe.with_leaks(linear_pump, {7: 40e-9, 0: -10e-9}) == (pytest.approx(6e-12), 7)
    assert spe.with_leaks(linear_pump, {0: -30e-9, 7: 10e-9}) == (pytest.approx(-8e-12), 0)
    assert spe.with_leaks(linear_pump, {7: 10e-9, 0: -30e-9}) == (pytest.approx(-8e-12), 0)


def test_leak_without_currents_or_with_nan_fails():
    with pytest.raises(spe.MeasureError, match="no leak currents"):
        spe.with_leaks(linear_pump, {})
    with pytest.raises(spe.MeasureError, match="not finite"):
        spe.with_leaks(linear_pump, {7: float("nan")})
    with pytest.raises(spe.MeasureError, match="not finite"):
        spe.with_leaks(linear_pump, {7: None})


def test_metering_of_every_filter_terminal_with_a_way_out():
    netlist = (CASES / "spe_lf_netlist.sp").read_text()
    text, meters = spe.metered(netlist)
    assert meters == [("nlen", "vlk_nlen_1"), ("nlen", "vlk_nlen_3"), ("npf1", "vlk_npf1_1"),
                      ("rleak", "vlk_rleak_1"), ("xguard", "vlk_xguard_1")]
    lines = text.splitlines()
    # the loop switch joins two filter nodes, but its gate and body lead out of the filter
    assert "Nlen vlk_nlen_1_n loop_en vlk_nlen_3_n vss nmos_slvt l=20n nfin=80" in lines
    assert "vlk_npf1_1 x vlk_npf1_1_n 0" in lines
    assert "Npf1 vlk_npf1_1_n pre_fil vpre vss nmos_rvt l=20n nfin=240" in lines
    assert "Rleak vlk_rleak_1_n vdd 1g" in lines
    assert "Xguard vlk_xguard_1_n g vdd vss buf gain=1" in lines
    # capacitors, the resistor inside the filter, the loop switch and other cells stay as they are
    for line in ("C2 vctl vdd 1p", "R1 vctl x 1k",
                 "Npump vctl a vss vss nmos_slvt l=20n nfin=8 $ outside lf, not metered"):
        assert line in lines


def test_metering_of_a_bad_netlist_fails():
    netlist = (CASES / "spe_lf_netlist.sp").read_text()
    with pytest.raises(spe.MeasureError, match="no subcircuit lf"):
        spe.metered(netlist.replace(".subckt lf ", ".subckt lf2 "))
    with pytest.raises(spe.MeasureError, match="holds no node x"):
        spe.metered(netlist.replace(" x ", " y ").replace(" x\n", " y\n"))
    with pytest.raises(spe.MeasureError, match="cannot meter"):
        spe.metered(netlist.replace("Rleak VC vdd 1g", "Bleak vc vdd i=1n"))


def meter_values(scale=1.0):
    meters = [("npf1", "vlk_npf1_1"), ("npvc", "vlk_npvc_1")]
    values = {}
    for j, (case, tap) in enumerate(spe.leak_cases()):
        values[f"i(v.xlf{j}.vlk_npf1_1)"] = -scale * (j + 1) * 1e-9
        values[f"i(v.xlf{j}.vlk_npvc_1)"] = scale * 0.5e-9
    for i in range(3):
        values[f"i(vring{i})"] = -0.25e-9 * (i + 1)
    return meters, values


def test_leak_sources_by_element_and_ring():
    meters, values = meter_values()
    found = spe.leak_sources(values, meters)
    # an ammeter's current flows into the element, so the current into the filter has the other sign
    assert found["low"][7] == pytest.approx({"npf1": 1e-9, "npvc": -0.5e-9, "ring": 0.25e-9})
    assert found["middle"][0] == pytest.approx({"npf1": 2e-9, "npvc": -0.5e-9, "ring": 0.5e-9})
    assert found["middle"][7] == pytest.approx({"npf1": 3e-9, "npvc": -0.5e-9, "ring": 0.5e-9})
    assert found["high"][0] == pytest.approx({"npf1": 4e-9, "npvc": -0.5e-9, "ring": 0.75e-9})
    assert spe.leak_totals(found)["high"] == pytest.approx({0: 4.25e-9})


def test_leak_sources_with_a_missing_or_nan_current_fail():
    meters, values = meter_values()
    del values["i(v.xlf2.vlk_npvc_1)"]
    with pytest.raises(spe.MeasureError, match="vlk_npvc_1 of leak case 2"):
        spe.leak_sources(values, meters)
    meters, values = meter_values()
    values["i(vring1)"] = float("nan")
    with pytest.raises(spe.MeasureError, match="ring gate current at the middle vc"):
        spe.leak_sources(values, meters)


def test_leak_deck_holds_each_case_at_its_vc_and_tap(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    text, vectors = spe.leak_deck("metered.spice", {"vdd": 0.7}, [("npf1", "vlk_npf1_1")])
    lines = text.splitlines()
    for j, (vc, tap) in enumerate([(0.155, 7), (0.255, 0), (0.255, 7), (0.355, 0)]):
        assert f"Vhl{j} vctl{j} 0 {vc:.5f}" in lines and f"Vhc{j} vc{j} 0 {vc:.5f}" in lines
        assert f"Xlf{j} vctl{j} vc{j} vpre{tap} loop_en pre_vc pre_fil vdd 0 lf" in lines
        assert f"print i(v.xlf{j}.vlk_npf1_1)" in lines
    assert "Xbias0 ib0 vsw0 vfix0 vpre0 psel0t0 psel1t0 psel2t0 vdd 0 bias" in lines
    assert "Xbias7 ib7 vsw7 vfix7 vpre7 psel0t7 psel1t7 psel2t7 vdd 0 bias" in lines
    assert "Vpsel1t7 psel1t7_src 0 0.7" in lines and "Vpsel1t0 psel1t0_src 0 0" in lines
    assert text.count(" ring_stage\n") == 15 and text.count(" replica\n") == 3
    assert "Xs2s4 vdd lo op2s4 on2s4 rg2 vfix0 vbn2 vdd 0 ring_stage" in lines
    assert "Vlo lo 0 0.52500" in lines and spe.LEAK_OPTIONS in lines
    assert vectors[-3:] == ["i(vring0)", "i(vring1)", "i(vring2)"] and len(vectors) == 4 + 3
    assert "\nset filetype=ascii\nwrite leak.raw\n" in text and ".nodeset" not in text
    text, _ = spe.leak_deck("metered.spice", {"vdd": 0.7}, [], "leak3.raw", {"xlf0.x": 0.155, "vbn1": 0.31})
    assert ".nodeset v(xlf0.x)=0.155 v(vbn1)=0.31" in text.splitlines() and "write leak3.raw" in text


def test_seed_charges_follow_the_chosen_cases(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    chosen = [0, 1, 2, 3, 4, 5, 6]
    t = np.linspace(0, 6e-9, 601)
    columns = [np.full_like(t, (column + 1) * 1e-6) for column in range(len(chosen))]
    monkeypatch.setattr(spe.spice, "run", lambda deck, name, folder, allow=(): "")
    monkeypatch.setattr(spe.spice, "read_wrdata", lambda path, count: (t, columns[:count]) if count == len(chosen)
                        else pytest.fail(f"read {count} columns"))
    skews = {case: [0.0] for case in spe.WINDOW}
    charges, _, _ = spe.simulate("cells.spice", {"vdd": 0.7}, skews, "seed", tmp_path, power=False, cases=chosen)
    assert list(charges) == [spe.CASES[k] for k in chosen]
    for column, k in enumerate(chosen):
        assert charges[spe.CASES[k]] == pytest.approx([(column + 1) * 1e-6 * spe.PERIOD])


def test_window_deck_holds_its_own_case_and_range_bit(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    k = spe.WINDOW_CASE
    assert spe.CASES[k] == ((21, 0), "middle")
    nodes = {f"xcp{k}.dum": 0.25, "xcp8.dum": 0.26, "irange_low": 0.0, "irange_high": 0.7, "xirange_high.n1": 0.3,
             "icode4c21": 0.7, "icode4c28": 0.7}
    text = spe.window_deck("cells.spice", {"vdd": 0.7}, [20e-12, -20e-12], "flags.txt", nodes)
    assert f"irange_low vdda{k} 0 cp" in text and "Virange_low irange_low_src 0 0\n" in text
    guesses = " ".join(line for line in text.splitlines() if line.startswith((".nodeset", "+ ")))
    assert f"v(xcp{k}.dum)=0.25" in guesses and "v(irange_low)=0" in guesses and "v(icode4c21)=0.7" in guesses
    assert "irange_high" not in text and "xcp8" not in guesses and "icode4c28" not in guesses


def test_window_deck_stops_after_its_last_flag_before_the_next_edge(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    for count in (1, 6, 13):
        text = spe.window_deck("cells.spice", {"vdd": 0.7}, [10e-12] * count, "flags.txt")
        stop = float(re.search(r"^tran \S+ (\S+) 0 ", text, re.MULTILINE)[1])
        assert spe.flag_times(count)[-1] < stop < (count + 0.5) * spe.PERIOD


def test_window_flags_read_late_in_each_cycle(monkeypatch, tmp_path):
    skews = [-40e-12, 0.0, 60e-12]
    t = np.linspace(0, spe.flag_times(3)[-1] + 0.2e-9, 2001)
    cycle = np.floor(t / spe.PERIOD - 0.5)
    # lag set through the first cycle and lead from late in the third, each flag
    # high only after its cycle's falling clock edge
    late = (t / spe.PERIOD - 0.5) % 1 > 0.6
    lead = np.where((cycle == 2) & late, 0.7, 0.0)
    lag = np.where((cycle == 0) & late, 0.7, 0.0)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setattr(spe.spice, "run", lambda deck, name, folder, allow=(): "")
    monkeypatch.setattr(spe.spice, "read_wrdata", lambda path, count: (t, [lead, lag]))
    leads, lags = spe.window_flags("cells.spice", {"vdd": 0.7}, tmp_path, skews, "window0")
    assert leads == [False, False, True] and lags == [True, False, False]
    short = t < spe.flag_times(3)[-1] - 0.1e-9
    monkeypatch.setattr(spe.spice, "read_wrdata", lambda path, count: (t[short], [lead[short], lag[short]]))
    with pytest.raises(spe.MeasureError, match="before the last flag"):
        spe.window_flags("cells.spice", {"vdd": 0.7}, tmp_path, skews, "window0")
