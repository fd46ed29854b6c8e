import json
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import logic
from tb import test_sdm

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "saiga_sdm.sv"
FAULTS = Path(__file__).resolve().parent / "faults"
NAMES = [name for name, _, _ in test_sdm.FRACTIONS] + ["reset_leaves_no_unknown", "enable_holds_and_restarts"]


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_cases(folder, rtl, names):
    """The named cases of tb/test_sdm.py on rtl in Icarus: outcomes, summaries by case and CPU seconds."""
    from cocotb_tools.runner import get_runner

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"not installed: {tool}")
    summary = folder / "summary.jsonl"
    began = children_cpu()
    runner = get_runner("icarus")
    runner.build(sources=[rtl], hdl_toplevel="saiga_sdm", build_dir=folder / "sim_build", timescale=("1ps", "1ps"),
                 build_args=["-g2012"], always=True, log_file=folder / "build.log")
    # The runner hands sys.path to the simulator's Python, where "model" must be
    # the package and not benches/model.py, which other tests put first. Under
    # pytest the runner exits when a case fails, and the results file still tells which.
    saved = list(sys.path)
    sys.path.insert(0, str(ROOT))
    try:
        runner.test(test_module="tb.test_sdm", hdl_toplevel="saiga_sdm", build_dir=folder / "sim_build",
                    test_dir=folder, results_xml=str(folder / "results.xml"), testcase=names,
                    extra_env={"SAIGA_SDM_SUMMARY": str(summary)}, log_file=folder / "cases.log")
    except SystemExit:
        pass
    finally:
        sys.path[:] = saved
    outcomes = logic.parse_results(folder / "results.xml", names)
    entries = {}
    if summary.exists():
        for line in summary.read_text().splitlines():
            entry = json.loads(line)
            entries[entry["case"]] = entry
    return outcomes, entries, children_cpu() - began


@pytest.fixture(scope="module")
def icarus_run(tmp_path_factory):
    outcomes, entries, cpu = run_cases(tmp_path_factory.mktemp("sdm"), RTL, NAMES)
    print(f"\nsaiga_sdm in Icarus: {cpu:.1f} CPU seconds")
    for entry in entries.values():
        print(" ", json.dumps(entry))
    return outcomes, entries


@pytest.mark.parametrize("name", NAMES)
def test_case(icarus_run, name):
    outcomes, entries = icarus_run
    assert outcomes[name], f"{name}: {entries.get(name, {}).get('misses', 'no summary')}"


def test_every_fraction_summarised(icarus_run):
    _, entries = icarus_run
    for name, _, frac in test_sdm.FRACTIONS:
        assert entries[name]["window_sum"] == frac + entries[name]["residue"]
    assert {"half", "third"} <= {name for name, entry in entries.items() if "line_db" in entry}


# PLANTED FAULTS
# Each patch goes on a copy of the RTL, and the case must fail on the figure named.

@pytest.mark.parametrize("patch, case, figure", [
    ("sdm_first_carry_one_edge_late.patch", "busy", "dB a decade"),
    ("sdm_dither_not_balanced.patch", "busy", "the window sums"),
    ("sdm_third_stage_without_reset.patch", "reset_leaves_no_unknown", "unknown in reset before any clock edge"),
])
def test_planted_fault_caught(tmp_path, patch, case, figure):
    (tmp_path / "rtl").mkdir()
    shutil.copy(RTL, tmp_path / "rtl")
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=tmp_path, capture_output=True,
                             text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    outcomes, entries, cpu = run_cases(tmp_path, tmp_path / "rtl" / "saiga_sdm.sv", [case])
    print(f"\n{patch}: {cpu:.1f} CPU seconds, {entries.get(case, {}).get('misses')}")
    assert not outcomes[case]
    assert any(figure in miss for miss in entries[case]["misses"])
