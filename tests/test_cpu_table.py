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
    # the child and the script each print their own CPU time, and the bench's line must be their sum
    script.write_text(
        "import resource, subprocess, sys\n"
        f"sys.path.insert(0, {str(Path(cpu.__file__).parent)!r})\n"
        "import cpu\n"
        "cpu.atexit.register(cpu.report)\n"
        "child = ('import resource\\nx = 0\\nfor i in range(8000000): x += i\\n'\n"
        "         'u = resource.getrusage(resource.RUSAGE_SELF)\\nprint(u.ru_utime + u.ru_stime)')\n"
        "done = subprocess.run([sys.executable, '-c', child], capture_output=True, text=True, check=True)\n"
        "print('child', done.stdout.strip())\n"
        "x = 0\n"
        "for i in range(2000000): x += i\n"
        "u = resource.getrusage(resource.RUSAGE_SELF)\n"
        "print('own', u.ru_utime + u.ru_stime)\n"
    )
    result = subprocess.run([sys.executable, str(script)], capture_output=True, text=True, check=True)
    lines = result.stdout.splitlines()
    child = float(next(line.split()[1] for line in lines if line.startswith("child ")))
    own = float(next(line.split()[1] for line in lines if line.startswith("own ")))
    reports = [line for line in lines if line.startswith("# bench cpu:")]
    assert len(reports) == 1 and child > 0.3
    seconds = float(cpu_table.LINE.match(reports[0])["seconds"])
    log = tmp_path / "command.log"
    log.write_text(result.stdout)
    assert cpu_table.bench_seconds(log) == seconds
    # the line is printed to 0.1 s, and the child's own count leaves out its exit
    assert seconds == pytest.approx(child + own, abs=0.1)
