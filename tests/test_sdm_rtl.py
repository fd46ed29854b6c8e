import json
import resource
import shutil
from pathlib import Path

import pytest

import logic
from tb import test_sdm

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "saiga_sdm.sv"
NAMES = [name for name, _, _ in test_sdm.FRACTIONS] + ["reset_leaves_no_unknown", "enable_holds_and_restarts"]


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


@pytest.fixture(scope="module")
def icarus_run(tmp_path_factory):
    """Every case of tb/test_sdm.py on the modulator's RTL in Icarus, with the run's summaries."""
    from cocotb_tools.runner import get_runner

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"not installed: {tool}")
    folder = tmp_path_factory.mktemp("sdm")
    summary = folder / "summary.jsonl"
    began = children_cpu()
    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel="saiga_sdm", build_dir=folder / "sim_build", timescale=("1ps", "1ps"),
                 build_args=["-g2012"], always=True, log_file=folder / "build.log")
    runner.test(test_module="tb.test_sdm", hdl_toplevel="saiga_sdm", build_dir=folder / "sim_build",
                test_dir=folder, results_xml=str(folder / "results.xml"), extra_env={"SAIGA_SDM_SUMMARY": str(summary)},
                log_file=folder / "cases.log")
    outcomes = logic.parse_results(folder / "results.xml", NAMES)
    entries = {}
    for line in summary.read_text().splitlines():
        entry = json.loads(line)
        entries[entry["case"]] = entry
    print(f"\nsaiga_sdm in Icarus: {children_cpu() - began:.1f} CPU seconds")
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
