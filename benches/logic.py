import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import cpu  # noqa: F401  prints the bench's CPU time at exit

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

RTL = ROOT / "rtl" / "saiga_ctl.sv"
RESET_BENCH = ROOT / "tb" / "reset_tb.sv"
TOPLEVEL = "saiga_ctl"
CASE_MODULE = "tb.test_logic"
TIMESCALE = ("1ps", "1ps")
TOOL_TIMEOUT = 600  # s, the reset test's compile and run each
RESET_FIGURES = ("reset_unknowns", "reset_bypass_open")


class BenchError(RuntimeError):
    pass


# RESULTS

def parse_results(path, expected):
    """Outcome (True for a pass) of every expected case in cocotb's JUnit results.

    A failure, an error or a skip counts as a failed case. A case that has no
    result, a case reported twice and an unreadable file make the bench fail.
    """
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"cannot read the case results {path}: {error}") from error
    outcomes = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"{path}: a result names no case")
        if name in outcomes:
            raise BenchError(f"{path}: case {name} reported twice")
        outcomes[name] = all(case.find(tag) is None for tag in ("failure", "error", "skipped"))
    missing = [name for name in expected if name not in outcomes]
    unknown = sorted(set(outcomes) - set(expected))
    if missing:
        raise BenchError(f"{path}: no result for {', '.join(missing)}")
    if unknown:
        raise BenchError(f"{path}: results for cases the bench does not list: {', '.join(unknown)}")
    return {name: outcomes[name] for name in expected}


def parse_reset(text):
    """The reset test's counts by name: unknown output bits, and samples with the bias bypass open."""
    figures = {}
    for name in RESET_FIGURES:
        found = re.findall(rf"^{name} = (\d+)\s*$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"the reset test printed {len(found)} '{name} = N' lines, one expected")
        figures[name] = int(found[0])
    return figures


def read_summaries(path):
    """Per-case summaries that the cases wrote, one JSON object a line, by case name.

    A case that stops before its summary leaves none, and its outcome still
    comes from the results file.
    """
    found = {}
    if not Path(path).exists():
        return found
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read the case summaries {path}: {error}") from error
    for number, line in enumerate(lines, 1):
        try:
            entry = json.loads(line)
            found[entry["case"]] = entry
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise BenchError(f"{path}, line {number}: garbled summary") from error
    return found


# RUNS

def check_tools():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"not installed: {', '.join(missing)}")


def run_cases(folder, module, names, env=None):
    """Builds the controller under Icarus, runs the cocotb module's cases and returns their outcomes."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel=TOPLEVEL, build_dir=folder / "sim_build", timescale=TIMESCALE,
                     build_args=["-g2012"], always=True, log_file=folder / "build.log")
        runner.test(test_module=module, hdl_toplevel=TOPLEVEL, build_dir=folder / "sim_build", test_dir=folder,
                    results_xml="results.xml", extra_env=env or {}, log_file=folder / "cases.log")
    except (SystemExit, RuntimeError, OSError, subprocess.SubprocessError) as error:
        raise BenchError(f"the cocotb run stopped ({error}); see {folder}/build.log and cases.log") from error
    return parse_results(results, names)


def run_reset(folder):
    """Compiles and runs the reset test; returns its counts by name."""
    folder = Path(folder).resolve()
    image = folder / "reset_tb.vvp"
    steps = [["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), str(RTL), str(RESET_BENCH)],
             ["vvp", "-n", str(image)]]
    output = ""
    for command in steps:
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TOOL_TIMEOUT)
        except (OSError, subprocess.SubprocessError) as error:
            raise BenchError(f"{command[0]} could not run: {error}") from error
        output += done.stdout + done.stderr
        if done.returncode:
            (folder / "reset.log").write_text(output)
            raise BenchError(f"{command[0]} exited with {done.returncode}; see {folder}/reset.log")
    (folder / "reset.log").write_text(output)
    return parse_reset(output)


# BENCH

def main():
    from tb import test_logic

    began = time.time()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    check_tools()
    names = [case.name for case in test_logic.CASES]
    summary = folder / "summary.jsonl"
    summary.unlink(missing_ok=True)

    reset = run_reset(folder)
    unknowns, bypass_open = reset["reset_unknowns"], reset["reset_bypass_open"]
    outcomes = run_cases(folder, CASE_MODULE, names, {"SAIGA_LOGIC_SUMMARY": str(summary)})
    summaries = read_summaries(summary)

    print("# logic bench: controller RTL in Icarus with cocotb, closed around the model of the analog loop")
    for name, passed in outcomes.items():
        entry = summaries.get(name, {})
        facts = ", ".join(f"{key} {entry[key]}" for key in ("corner", "n", "lock_us", "band", "icode", "delta",
                                                            "delta_range", "vc", "held_vc", "bias_offset_mhz",
                                                            "threshold_ps", "div_cycles_stopped",
                                                            "cleared_after_div_cycles", "outage_vc", "outage_end_vc",
                                                            "start_phase") if key in entry)
        print(f"# {'pass' if passed else 'MISS'} {name}: {facts}")
        for miss in entry.get("misses", []):
            print(f"#   {miss}")
    ends = [(entry["delta"], entry["delta_range"]) for entry in summaries.values() if "delta_range" in entry]
    low = sum(1 for delta, (bottom, top) in ends if delta == bottom)
    high = sum(1 for delta, (bottom, top) in ends if delta == top)
    print(f"# trim delta read at the low end of its possible readings in {low} cases, at the high end in {high}, "
          f"of {len(ends)}")
    # The reset test's bypass check counts as one more case
    print(f"# {'pass' if not bypass_open else 'MISS'} reset_bypass: bias_byp not 1 in {bypass_open} samples "
          f"in reset and start")
    print(f"# reset test: {unknowns} unknown output bits; time {time.time() - began:.0f} s")
    print(f"failures = {sum(not passed for passed in outcomes.values()) + int(bypass_open > 0)}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ImportError, ValueError) as error:
        print(f"logic: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
