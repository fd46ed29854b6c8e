import pytest

import bias_check
import bias_crossings
import spice


KEYS = ["CORNER", "VDD", "TEMP", "RSCALE", "CSCALE", "CWIRE", "HEADER", "NETLIST", "DIR"]


@pytest.fixture
def clean_env(monkeypatch):
    """prepare() writes the SIGNOFF_ variables, so each is restored after the test."""
    for key in KEYS:
        monkeypatch.setenv(f"SIGNOFF_{key}", "")


def points_with(drops):
    return {(k, 1.0): {"drop_vpre": drop} for k, drop in enumerate(drops)}


# TAP ERRORS

def test_tap_errors_of_a_string_two_millivolts_high():
    errors = bias_crossings.tap_errors(points_with(bias_check.tap_drop(k) + 2e-3 for k in range(8)))
    assert errors == pytest.approx([2e-3] * 8)


def test_tap_errors_keep_the_sign_and_the_tap():
    drops = [bias_check.tap_drop(k) for k in range(8)]
    drops[0], drops[7] = drops[7], drops[0]
    errors = bias_crossings.tap_errors(points_with(drops))
    assert errors[0] == pytest.approx(-0.2)
    assert errors[7] == pytest.approx(0.2)
    assert errors[1:7] == pytest.approx([0.0] * 6)


def test_missing_tap_raises():
    points = points_with(bias_check.tap_drop(k) for k in range(8))
    del points[(5, 1.0)]
    with pytest.raises(bias_check.MeasureError, match="5"):
        bias_crossings.tap_errors(points)


# CORNER HEADER

def test_header_names_the_model_temperature_and_passives():
    text = bias_crossings.header("SS", -40, 0.8, 0.9, 0.15e-15)
    assert "asap7/models/ngspice/7nm_SS.pm" in text
    assert ".temp -40\n" in text
    assert ".param rscale=0.8 cscale=0.9 cwire=1.5e-16\n" in text


def test_crossings_pair_slow_with_low_and_fast_with_high_resistors():
    for process, vdd, temp, rscale, cscale, cwire in bias_crossings.CROSSINGS.values():
        assert (rscale, cscale) == ((0.8, 0.9) if process == "SS" else (1.2, 1.1))
        assert vdd in (0.665, 0.735) and temp in (-40, 125)


def test_prepare_points_the_bench_at_the_crossing(tmp_path, clean_env):
    bias_crossings.prepare("ff_hot_r1.2", tmp_path / "ff_hot_r1.2")
    c = spice.corner()
    assert (c["vdd"], c["temp"], c["rscale"]) == (0.665, 125.0, 1.2)
    assert "7nm_FF.pm" in (tmp_path / "ff_hot_r1.2" / "header.sp").read_text()
    assert ".subckt bias " in (tmp_path / "ff_hot_r1.2" / "netlist.sp").read_text()


# FAILURES

def test_a_failed_simulation_fails_the_run(tmp_path, monkeypatch, capsys, clean_env):
    def fail(c, folder):
        raise spice.SimError("op_0_1.00: Warning: singular matrix")

    monkeypatch.setattr(bias_check, "operating_points", fail)
    monkeypatch.setattr("sys.argv", ["bias_crossings.py", str(tmp_path), "ss_cold_r0.8"])
    with pytest.raises(SystemExit) as exit_info:
        bias_crossings.main()
    assert exit_info.value.code == 1
    assert "ss_cold_r0.8: FAILED" in capsys.readouterr().out
