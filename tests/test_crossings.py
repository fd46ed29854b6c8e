import subprocess
from pathlib import Path

import numpy as np
import pytest

import crossings
import osc_crossings
import spice
import wave

CASES = Path(__file__).resolve().parent / "cases"
LIMITS = CASES / "crossing_limits.toml"


# CORNER HEADER

def test_header_matches_the_signoff_header_of_the_same_corner(monkeypatch):
    monkeypatch.setattr(crossings, "MODELS", Path("/opt/pdk/asap7/models/ngspice"))
    expected = (CASES / "crossing_header_ss_cold.spice").read_text()
    assert crossings.header("ss_cold_r0.8") == expected


def test_options_come_from_the_signoff_configuration():
    assert crossings.options() == "num_threads=1 rshunt=1e9"


@pytest.mark.parametrize("name", ["crossing_config_no_options.toml", "crossing_config_garbled.toml", "absent.toml"])
def test_config_without_readable_options_is_refused(name):
    with pytest.raises(crossings.CrossingError, match="options"):
        crossings.options(CASES / name)


def test_every_crossing_pairs_the_process_against_the_passives():
    for process, vdd, temp, rscale, cscale, cwire in crossings.CROSSINGS.values():
        assert (rscale, cscale) == ((0.8, 0.9) if process == "SS" else (1.2, 1.1))
        assert vdd in (0.665, 0.735) and temp in (-40, 125)
    assert {("SS", -40), ("FF", 125)} <= {(value[0], value[2]) for value in crossings.CROSSINGS.values()}


def test_prepare_points_the_bench_at_the_crossing(tmp_path, clean_env):
    crossings.prepare("ff_hot_r1.2", tmp_path, ["div23", "outbuf"])
    c = spice.corner()
    assert (c["name"], c["vdd"], c["temp"], c["rscale"], c["cscale"]) == ("ff_hot_r1.2", 0.665, 125.0, 1.2, 1.1)
    assert "7nm_FF.pm" in (tmp_path / "header.spice").read_text()
    netlist = (tmp_path / "cells.spice").read_text()
    assert ".subckt div23 " in netlist and ".subckt outbuf " in netlist


# ROWS

def test_limit_reads_either_bound():
    assert crossings.limit("range_high", LIMITS) == (4.5, None)
    assert crossings.limit("pushing", LIMITS) == (None, 0.2)


@pytest.mark.parametrize("row", ["absent", "about_only", "twice"])
def test_a_row_missing_unbounded_or_doubled_is_refused(row):
    with pytest.raises(crossings.CrossingError):
        crossings.limit(row, LIMITS)


def test_garbled_limits_are_refused():
    with pytest.raises(crossings.CrossingError, match="cannot read"):
        crossings.limit("pushing", CASES / "crossing_config_garbled.toml")


def test_judge_against_a_min_and_a_max(capsys):
    assert crossings.judge("range_high", 4.5, LIMITS)
    assert not crossings.judge("range_high", 4.49, LIMITS)
    assert crossings.judge("pushing", 0.05, LIMITS)
    assert not crossings.judge("pushing", 0.21, LIMITS)
    assert capsys.readouterr().out.count("MISS") == 2


def test_judge_refuses_a_missing_figure():
    with pytest.raises(crossings.CrossingError, match="finite"):
        crossings.judge("pushing", float("nan"), LIMITS)


def test_recorded_keeps_the_figures_and_restores_the_printer(capsys):
    found = crossings.recorded(lambda: spice.figure("pushing_pct", 0.0125))
    assert found == {"pushing_pct": 0.0125}
    assert "pushing_pct = 0.0125" in capsys.readouterr().out
    assert crossings.recorded(lambda: None) == {}


# RUNS

def test_a_failed_crossing_is_reported_and_the_next_one_runs(tmp_path, capsys, clean_env):
    def step(c, folder):
        if c["name"] == "ss_cold_r0.8":
            raise spice.SimError("op: Warning: singular matrix")
        return ["pushing"] if c["name"] == "ss_hot_r0.8" else []

    with pytest.raises(SystemExit) as exit_info:
        crossings.main(step, ["bias"], "test", 1, [str(tmp_path), "ss_cold_r0.8", "ss_hot_r0.8", "ff_hot_r1.2"])
    assert exit_info.value.code == 1
    out = capsys.readouterr().out
    assert "ss_cold_r0.8: FAILED SimError: op: Warning: singular matrix" in out
    assert "ss_hot_r0.8: MISS pushing" in out
    assert "ff_hot_r1.2: pass" in out


def test_every_crossing_passing_exits_cleanly(tmp_path, clean_env):
    crossings.main(lambda c, folder: [], ["bias"], "test", 1, [str(tmp_path), "ff_cold_r1.2"])


def test_a_stalled_run_is_stopped_and_fails(tmp_path, capsys, clean_env):
    def step(c, folder):
        subprocess.run(["sleep", "30"], check=True)
        return []

    outcome = crossings.run("ss_hot_r0.8", tmp_path, ["bias"], step, 0.02)
    assert outcome == "FAILED stalled, stopped after 0.02 minutes"


def test_an_unknown_crossing_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="tt_warm"):
        crossings.main(lambda c, folder: [], ["bias"], "test", 1, [str(tmp_path), "tt_warm"])


# DUTY CYCLE

def square(duty, periods=8, period=250e-12, points=200):
    t = np.linspace(0, periods * period, periods * points + 1)
    v = np.where((t % period) < duty * period, 0.7, 0.0)
    return t, v


def test_end_duty_of_a_known_square_wave():
    t, v = square(0.45)
    assert osc_crossings.end_duty(t, v, 0.35) == pytest.approx(45.0, abs=0.2)


def test_end_duty_of_a_run_too_short_is_refused():
    t, v = square(0.5, periods=3)
    with pytest.raises(wave.WaveError, match="periods"):
        osc_crossings.end_duty(t, v, 0.35)


def test_end_duty_of_a_garbled_wave_is_refused():
    t, v = square(0.5)
    v[100] = np.nan
    with pytest.raises(wave.WaveError):
        osc_crossings.end_duty(t, v, 0.35)


def test_worst_duty_in_either_order():
    assert osc_crossings.worst_duty({"a": 49.0, "b": 51.5}) == ("b", 51.5)
    assert osc_crossings.worst_duty({"b": 51.5, "a": 49.0}) == ("b", 51.5)
    assert osc_crossings.worst_duty({"a": 48.0, "b": 51.5}) == ("a", 48.0)


def test_worst_duty_refuses_nothing_or_a_missing_value():
    with pytest.raises(wave.WaveError):
        osc_crossings.worst_duty({})
    with pytest.raises(wave.WaveError, match="finite"):
        osc_crossings.worst_duty({"a": 50.0, "b": float("nan")})
