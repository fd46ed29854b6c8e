import subprocess
import sys
from pathlib import Path

import pytest

import cpu
import cpu_table

CASES = Path(__file__).resolve().parent / "cases" / "cpu"


def test_spec_and_fault_rows():
    table, missing = cpu_table.collect(CASES / "good")
    assert missing == []
    assert table[("spec", "osc")] == {"tt": 120.0, "ss": 60.0}
    assert table[("spec", "loop")] == {"tt": 1800.0}
    assert table[("pump_swapped", "spe")] == {"ss": 30.0}


def test_table_in_core_minutes_with_total():
    table, _ = cpu_table.collect(CASES / "good")
    text = cpu_table.format_table(table)
    rows = {tuple(line.split()[:2]): line.split()[2:] for line in text.splitlines()[1:-1]}
    # corners sort ss, tt
    assert rows[("spec", "osc")] == ["1.0", "2.0", "3.0"]
    assert rows[("spec", "loop")] == ["30.0", "30.0"]
    assert rows[("pump_swapped", "spe")] == ["0.5", "0.5"]
    assert text.splitlines()[-1].split()[-1] == "33.5"
    # the spec runs come before the faults' reruns
    assert [line.split()[0] for line in text.splitlines()[1:-1]] == ["spec", "spec", "pump_swapped"]


def test_log_without_line_is_listed_and_fails():
    table, missing = cpu_table.collect(CASES / "missing")
    assert table == {("spec", "osc"): {"tt": 90.0}}
    assert len(missing) == 1 and "spe/tt" in missing[0]
    assert cpu_table.main(["cpu_table.py", str(CASES / "missing")]) == 1


def test_garbled_line_fails():
    with pytest.raises(cpu_table.TableError):
        cpu_table.bench_seconds(CASES / "garbled" / "spec" / "osc" / "tt" / "command.log")
    assert cpu_table.main(["cpu_table.py", str(CASES / "garbled")]) == 1


def test_empty_folder_fails(tmp_path):
    assert cpu_table.main(["cpu_table.py", str(tmp_path)]) == 1


def test_bench_prints_its_cpu_with_children(tmp_path):
    script = tmp_path / "busy.py"
    # the script's own loop and a child's loop both count
    script.write_text(
        "import subprocess, sys\n"
        f"sys.path.insert(0, {str(Path(cpu.__file__).parent)!r})\n"
        "import cpu\n"
        "cpu.atexit.register(cpu.report)\n"
        "subprocess.run([sys.executable, '-c', 'x = 0\\nfor i in range(3000000): x += i'], check=True)\n"
        "x = 0\n"
        "for i in range(3000000): x += i\n"
    )
    result = subprocess.run([sys.executable, str(script)], capture_output=True, text=True, check=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith("# bench cpu:")]
    assert len(lines) == 1
    seconds = float(cpu_table.LINE.match(lines[0])["seconds"])
    log = tmp_path / "command.log"
    log.write_text(result.stdout)
    assert cpu_table.bench_seconds(log) == seconds
    alone = subprocess.run([sys.executable, "-c", "import resource, time\nx = 0\nfor i in range(3000000): x += i\n"
                            "u = resource.getrusage(resource.RUSAGE_SELF)\nprint(u.ru_utime + u.ru_stime)"],
                           capture_output=True, text=True, check=True)
    # two loops against one: about twice, and never the child's time left out
    assert seconds > 1.5 * float(alone.stdout)
