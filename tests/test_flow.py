import json
from pathlib import Path

import pytest

import flow

CASES = Path(__file__).resolve().parent / "cases"
ROUTE = CASES / "flow_route.json"
FLOORPLAN = CASES / "flow_floorplan.json"


def write_metrics(folder, name, metrics):
    path = folder / name
    path.write_text(json.dumps(metrics))
    return path


def final_metrics(name="flow_final_slow_worse.json"):
    return json.loads((CASES / name).read_text())


# SLACK

def test_slow_corner_worse_for_setup_fast_for_hold():
    figures = flow.read_figures(CASES / "flow_final_slow_worse.json", ROUTE, FLOORPLAN)
    assert figures["setup"] == pytest.approx(182.4)
    assert figures["hold"] == pytest.approx(6.9)
    assert figures["setup_corners"] == pytest.approx({"slow": 182.4, "fast": 1377.0})
    assert figures["hold_corners"] == pytest.approx({"slow": 31.2, "fast": 6.9})


def test_fast_corner_worse_for_setup_slow_for_hold():
    figures = flow.read_figures(CASES / "flow_final_fast_worse.json", ROUTE, FLOORPLAN)
    assert figures["setup"] == pytest.approx(-45.3)
    assert figures["hold"] == pytest.approx(-12.5)


def test_negative_slack_keeps_its_sign():
    metrics = final_metrics()
    metrics["finish__timing__setup__ws__corner:slow"] = -2385.5
    metrics["finish__timing__setup__ws"] = -2385.5
    assert flow.worst_slack(metrics, "setup") == pytest.approx(-2385.5)


@pytest.mark.parametrize("value", [-182.4, 0.1824, 182400.0])
def test_overall_slack_that_disagrees_with_the_corners(value):
    metrics = final_metrics()
    metrics["finish__timing__setup__ws"] = value
    with pytest.raises(flow.BenchError, match="worse corner"):
        flow.worst_slack(metrics, "setup")


def test_step_slack_from_the_floorplan():
    assert flow.step_slack(FLOORPLAN, flow.FLOORPLAN_SLACK) == pytest.approx(364.719)


def test_step_slack_missing(tmp_path):
    floorplan = write_metrics(tmp_path, "floorplan.json", {"run__flow__platform__time_units": "1ps"})
    with pytest.raises(flow.BenchError, match="floorplan__timing__setup__ws"):
        flow.step_slack(floorplan, flow.FLOORPLAN_SLACK)


@pytest.mark.parametrize("units", [{"run__flow__platform__time_units": "1ns"}, {}])
def test_time_unit_other_than_ps_or_missing(tmp_path, units):
    floorplan = write_metrics(tmp_path, "floorplan.json", units)
    with pytest.raises(flow.BenchError, match="time unit"):
        flow.read_figures(CASES / "flow_final_slow_worse.json", ROUTE, floorplan)


# VIOLATIONS AND POWER

def test_violations_add_drc_slew_and_capacitance():
    figures = flow.read_figures(CASES / "flow_final_fast_worse.json", ROUTE, FLOORPLAN)
    assert figures["violations"] == {"detailedroute__route__drc_errors": 3, "finish__timing__drv__max_slew": 2,
                                     "finish__timing__drv__max_cap": 1}
    assert sum(figures["violations"].values()) == 6


def test_power_and_area():
    figures = flow.read_figures(CASES / "flow_final_slow_worse.json", ROUTE, FLOORPLAN)
    assert figures["power_w"] == pytest.approx({"slow": 0.00052, "fast": 0.00131})
    assert figures["area_um2"] == pytest.approx(301.7)


# FILES THAT CANNOT BE TRUSTED

@pytest.mark.parametrize("key", ["finish__timing__setup__ws__corner:slow", "finish__timing__hold__ws__corner:fast",
                                 "finish__timing__hold__ws", "finish__timing__drv__max_cap",
                                 "finish__power__total__corner:slow", "finish__design__instance__area"])
def test_missing_key(tmp_path, key):
    metrics = final_metrics()
    del metrics[key]
    path = write_metrics(tmp_path, "final.json", metrics)
    with pytest.raises(flow.BenchError):
        flow.read_figures(path, ROUTE, FLOORPLAN)


def test_missing_drc_count(tmp_path):
    route = write_metrics(tmp_path, "route.json", {"detailedroute__route__wirelength": 4210})
    with pytest.raises(flow.BenchError, match="drc_errors"):
        flow.read_figures(CASES / "flow_final_slow_worse.json", route, FLOORPLAN)


@pytest.mark.parametrize("value", ["182.4", None, True, [182.4], float("nan"), float("inf")])
def test_slack_that_is_not_a_number(tmp_path, value):
    metrics = final_metrics()
    metrics["finish__timing__setup__ws__corner:fast"] = value
    path = write_metrics(tmp_path, "final.json", metrics)
    with pytest.raises(flow.BenchError, match="not a number"):
        flow.read_figures(path, ROUTE, FLOORPLAN)


@pytest.mark.parametrize("value", [-1, 2.5])
def test_count_that_is_not_a_count(tmp_path, value):
    route = write_metrics(tmp_path, "route.json", {"detailedroute__route__drc_errors": value})
    with pytest.raises(flow.BenchError, match="not a count"):
        flow.read_figures(CASES / "flow_final_slow_worse.json", route, FLOORPLAN)


@pytest.mark.parametrize("name", ["flow_final_garbled.json", "no_such_metrics.json"])
def test_unreadable_metrics(name):
    with pytest.raises(flow.BenchError, match="cannot read"):
        flow.read_figures(CASES / name, ROUTE, FLOORPLAN)


def test_metrics_that_are_not_an_object(tmp_path):
    path = write_metrics(tmp_path, "final.json", [182.4, 6.9])
    with pytest.raises(flow.BenchError, match="not a JSON object"):
        flow.read_figures(path, ROUTE, FLOORPLAN)
