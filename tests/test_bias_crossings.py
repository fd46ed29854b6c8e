import pytest

import bias_check
import bias_crossings
import crossings
import spice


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


# CROSSING NETLIST

def test_prepare_points_the_bench_at_the_bias_cells(tmp_path, clean_env):
    crossings.prepare("ff_hot_r1.2", tmp_path / "ff_hot_r1.2", bias_crossings.CELLS)
    c = spice.corner()
    assert (c["vdd"], c["temp"], c["rscale"]) == (0.665, 125.0, 1.2)
    assert ".param vdd=0.665\n" in (tmp_path / "ff_hot_r1.2" / "header.spice").read_text()
    assert ".subckt bias " in (tmp_path / "ff_hot_r1.2" / "cells.spice").read_text()


# FAILURES

def test_a_failed_simulation_fails_the_run(tmp_path, monkeypatch, capsys, clean_env):
    def fail(c, folder):
        raise spice.SimError("op_0_1.00: Warning: singular matrix")

    monkeypatch.setattr(bias_check, "operating_points", fail)
    with pytest.raises(SystemExit) as exit_info:
        crossings.main(bias_crossings.step, bias_crossings.CELLS, "bias", 1, [str(tmp_path), "ss_cold_r0.8"])
    assert exit_info.value.code == 1
    assert "ss_cold_r0.8: FAILED" in capsys.readouterr().out
