from pathlib import Path

import pytest

import logic

CASES = Path(__file__).resolve().parent / "cases"
NAMES = ["lock_tt_n14", "bad_write_13", "reset_in_search"]


def test_results_all_passed():
    assert logic.parse_results(CASES / "logic_results_pass.xml", NAMES) == dict.fromkeys(NAMES, True)


def test_results_failure_error_and_skip_count_as_misses():
    found = logic.parse_results(CASES / "logic_results_miss.xml", NAMES + ["ndiv_while_locked"])
    assert found == {"lock_tt_n14": True, "bad_write_13": False, "reset_in_search": False,
                     "ndiv_while_locked": False}
    assert sum(not passed for passed in found.values()) == 3


@pytest.mark.parametrize("name, expected", [
    ("logic_results_garbled.xml", NAMES),
    ("logic_results_pass.xml", NAMES + ["ndiv_while_locked"]),
    ("logic_results_pass.xml", NAMES[:2]),
    ("no_such_results.xml", NAMES),
])
def test_results_that_cannot_be_trusted(name, expected):
    with pytest.raises(logic.BenchError):
        logic.parse_results(CASES / name, expected)


def test_results_case_reported_twice(tmp_path):
    text = (CASES / "logic_results_pass.xml").read_text()
    doubled = text.replace('<testcase classname="tb.test_logic" name="bad_write_13"',
                           '<testcase classname="tb.test_logic" name="lock_tt_n14" time="1.0" />'
                           '<testcase classname="tb.test_logic" name="bad_write_13"')
    path = tmp_path / "doubled.xml"
    path.write_text(doubled)
    with pytest.raises(logic.BenchError, match="twice"):
        logic.parse_results(path, NAMES)


def test_reset_lines():
    assert logic.parse_reset((CASES / "logic_reset_log.txt").read_text()) == {"reset_unknowns": 0,
                                                                              "reset_bypass_open": 0}
    found = logic.parse_reset("note\nreset_bypass_open = 3\nreset_unknowns = 12\n")
    assert found == {"reset_unknowns": 12, "reset_bypass_open": 3}


@pytest.mark.parametrize("text", ["", "reset_unknowns = \n", "reset_unknowns = x3\n", "reset_unknowns = -1\n",
                                  "reset_unknowns = 0\nreset_unknowns = 0\n", "unknowns = 0\n"])
def test_reset_line_missing_or_garbled(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text + "reset_bypass_open = 0\n")


@pytest.mark.parametrize("text", ["", "reset_bypass_open = \n", "reset_bypass_open = 1.5\n",
                                  "reset_bypass_open = 0\nreset_bypass_open = 1\n"])
def test_bypass_line_missing_or_garbled(text):
    with pytest.raises(logic.BenchError, match="reset_bypass_open"):
        logic.parse_reset("reset_unknowns = 0\n" + text)


def test_summaries(tmp_path):
    path = tmp_path / "summary.jsonl"
    assert logic.read_summaries(path) == {}
    path.write_text('{"case": "lock_tt_n14", "lock_us": 1.6}\n{"case": "bad_write_13", "misses": ["x"]}\n')
    assert logic.read_summaries(path)["lock_tt_n14"]["lock_us"] == 1.6
    path.write_text('{"case": "lock_tt_n14"}\n{"lock_us": 1.6\n')
    with pytest.raises(logic.BenchError):
        logic.read_summaries(path)
