import json
import math
import os
import resource
import signal
import subprocess
import sys
import time
from pathlib import Path

import cpu  # noqa: F401  prints the bench's CPU time at exit

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
LOGS = Path("logs") / "asap7" / "saiga_ctl" / "base"
FLOORPLAN_METRICS = LOGS / "2_1_floorplan.json"
ROUTE_METRICS = LOGS / "5_2_route.json"
FINAL_METRICS = LOGS / "6_report.json"
CTS_METRICS = LOGS / "4_1_cts.json"

# EARLY STOPS
# Timing after the floorplan has no wires and ideal clocks. In the clean runs
# the worst setup slack fell by 20 to 44 ps from there to the routed block and
# moved by less than 15 ps from CTS to it, so a block this far short at either
# step is carried no further.
FLOORPLAN_SLACK = "floorplan__timing__setup__ws"
FLOORPLAN_MISS = -200.0  # ps
CTS_SLACK = "cts__timing__setup__ws"
CTS_MISS = -50.0  # ps
PNG = "controller_routed.png"

# The router's passes are bounded by a count in config.mk, and the timing
# repair stops when it no longer gains. This time-out only guards against a
# hung tool, and it fails the bench.
FLOW_TIMEOUT = 2400  # s

# METRICS
DRC_ERRORS = "detailedroute__route__drc_errors"
ELECTRICAL = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap")
SLACK = "finish__timing__{check}__ws"
CORNER_SLACK = "finish__timing__{check}__ws__corner:{corner}"
CORNER_POWER = "finish__power__total__corner:{corner}"
AREA = "finish__design__instance__area"
TIME_UNIT = "run__flow__platform__time_units"


class BenchError(RuntimeError):
    pass


def read_metrics(path):
    """The flow's metrics file as a dictionary."""
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise BenchError(f"cannot read the flow's metrics {path}: {error}") from error
    if not isinstance(metrics, dict):
        raise BenchError(f"{path}: the metrics are not a JSON object")
    return metrics


def number(metrics, key, source="metrics"):
    """One finite number from the metrics."""
    if key not in metrics:
        raise BenchError(f"{source}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{source}: {key} is {value!r}, not a number")
    return float(value)


def count(metrics, key, source="metrics"):
    value = number(metrics, key, source)
    if value < 0 or value != int(value):
        raise BenchError(f"{source}: {key} is {value}, not a count")
    return int(value)


def corner_slacks(metrics, check, source="metrics"):
    """Worst 'setup' or 'hold' slack in ps at each corner."""
    return {corner: number(metrics, CORNER_SLACK.format(check=check, corner=corner), source) for corner in CORNERS}


def worst_slack(metrics, check, source="metrics"):
    """Worst slack in ps over both corners.

    The flow's own slack over all corners must agree with the worse of the
    two recorded apart, which catches a corner that was not loaded.
    """
    worst = min(corner_slacks(metrics, check, source).values())
    overall = number(metrics, SLACK.format(check=check), source)
    if abs(overall - worst) > 0.01:
        raise BenchError(f"{source}: {check} slack over all corners is {overall} ps, "
                         f"but {worst} ps at the worse corner")
    return worst


def violations(route, final, route_source="route metrics", final_source="final metrics"):
    """Routing DRC errors, then max-slew and max-capacitance violations, by name."""
    found = {DRC_ERRORS: count(route, DRC_ERRORS, route_source)}
    for key in ELECTRICAL:
        found[key] = count(final, key, final_source)
    return found


def check_time_unit(floorplan_path):
    """The flow records its units only in the floorplan's metrics, and every slack here is in ps."""
    unit = read_metrics(floorplan_path).get(TIME_UNIT)
    if unit != "1ps":
        raise BenchError(f"{floorplan_path}: time unit {unit!r}, 1ps expected")


def step_slack(path, key):
    """Worst setup slack in ps that one step of the flow recorded."""
    return number(read_metrics(path), key, path)


def read_figures(final_path, route_path, floorplan_path):
    """Figures of one run."""
    final = read_metrics(final_path)
    route = read_metrics(route_path)
    check_time_unit(floorplan_path)
    return {
        "setup": worst_slack(final, "setup", final_path),
        "hold": worst_slack(final, "hold", final_path),
        "setup_corners": corner_slacks(final, "setup", final_path),
        "hold_corners": corner_slacks(final, "hold", final_path),
        "violations": violations(route, final, route_path, final_path),
        "power_w": {corner: number(final, CORNER_POWER.format(corner=corner), final_path) for corner in CORNERS},
        "area_um2": number(final, AREA, final_path),
    }


# RUN

def run_flow(folder, part="all"):
    """Runs one part of the flow script into folder and returns its wall time and CPU time in seconds.

    The script runs in a session of its own, so that a time-out ends make and
    every tool under it, not just the shell.
    """
    log = folder / f"flow_{part}.log"
    began = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(log, "w") as output:
            process = subprocess.Popen([str(SCRIPT), str(folder), str(folder / PNG), part], stdout=output,
                                       stderr=subprocess.STDOUT, start_new_session=True)
            try:
                returncode = process.wait(timeout=FLOW_TIMEOUT)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
                raise BenchError(f"the flow ran past {FLOW_TIMEOUT} s and was stopped; see {log}")
    except OSError as error:
        raise BenchError(f"the flow could not run: {error}; see {log}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if returncode:
        raise BenchError(f"the flow exited with {returncode}; see {log}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return time.time() - began, cpu


# BENCH

def stop_early(step, slack, cpu):
    print(f"# worst setup slack after {step} {slack:.1f} ps, so the block is carried no further and the hold "
          f"and routing figures are not printed; flow CPU time {cpu:.0f} s")
    print(f"setup_slack_ps = {slack:.1f}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    wall, cpu = run_flow(folder, "floorplan")
    check_time_unit(folder / FLOORPLAN_METRICS)
    floorplan_slack = step_slack(folder / FLOORPLAN_METRICS, FLOORPLAN_SLACK)
    if floorplan_slack < FLOORPLAN_MISS:
        stop_early("the floorplan", floorplan_slack, cpu)
        return

    more_wall, more_cpu = run_flow(folder, "placed")
    wall, cpu = wall + more_wall, cpu + more_cpu
    cts_slack = step_slack(folder / CTS_METRICS, CTS_SLACK)
    if cts_slack < CTS_MISS:
        stop_early("CTS", cts_slack, cpu)
        return

    more_wall, more_cpu = run_flow(folder, "routed")
    wall, cpu = wall + more_wall, cpu + more_cpu
    figures = read_figures(folder / FINAL_METRICS, folder / ROUTE_METRICS, folder / FLOORPLAN_METRICS)

    print("# flow bench: saiga_ctl through the stock ORFS flow for ASAP7 to a routed block, "
          "slow and fast Liberty corners, 5% derate")
    for corner in CORNERS:
        print(f"# {corner}: setup slack {figures['setup_corners'][corner]:.1f} ps, "
              f"hold slack {figures['hold_corners'][corner]:.1f} ps")
    print("# violations: " + ", ".join(f"{key} {value}" for key, value in figures["violations"].items()))
    print("# controller power from the flow: "
          + ", ".join(f"{figures['power_w'][corner] * 1e3:.3f} mW at {corner}" for corner in CORNERS))
    print(f"# cell area {figures['area_um2']:.1f} um2, worst setup slack after the floorplan "
          f"{floorplan_slack:.1f} ps and after CTS {cts_slack:.1f} ps")
    print(f"# flow wall time {wall:.0f} s, CPU time {cpu:.0f} s ({cpu / 60:.1f} core-minutes)")
    print(f"setup_slack_ps = {figures['setup']:.1f}")
    print(f"hold_slack_ps = {figures['hold']:.1f}")
    print(f"violations = {sum(figures['violations'].values())}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
