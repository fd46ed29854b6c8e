import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import margins  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "margins"


@pytest.fixture
def lines():
    text = margins.table(margins.read_limits(CASES / "limits.toml"), margins.read_values(CASES / "values.csv"), "a run")
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in text.splitlines() if line.startswith("| ")]
    return {row[0]: row[1:] for row in cells}


def test_margin_sign_for_max_and_min(lines):
    assert lines["pushing"][1:5] == ["0.05", "0.15", "0.25", "-0.05"]
    assert lines["range_high"][1:5] == ["5", "0.5", "4.4", "-0.1"]


def test_rows_at_other_corners_and_missing_figures(lines):
    assert lines["lock_tt"][1] == "tt only"
    assert lines["lock"][1] == "not measured" and lines["lock"][3] == "not measured"


def test_refuses_a_missing_or_garbled_input(tmp_path):
    with pytest.raises(margins.TableError):
        margins.read_values(tmp_path / "none.csv")
    with pytest.raises(margins.TableError, match="not a number"):
        margins.read_values(CASES / "garbled.csv")
    (tmp_path / "empty.csv").write_text("row,where,value\n")
    with pytest.raises(margins.TableError, match="no values"):
        margins.read_values(tmp_path / "empty.csv")
    (tmp_path / "both.toml").write_text('[[spec]]\nname = "x"\nmin = 1\nmax = 2\n')
    with pytest.raises(margins.TableError):
        margins.read_limits(tmp_path / "both.toml")


def test_corner_table_takes_the_least_margin():
    limits = margins.read_limits(CASES / "limits.toml")
    text = margins.corner_table(limits, margins.read_values(CASES / "values.csv"))
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in text.splitlines()[2:]]
    cells = {row[0]: row[2:] for row in rows}
    assert cells["pushing"][:5] == ["not measured", "0.05", "not measured", "0.25", "-0.05"]
    assert cells["range_high"][4] == "-0.1"
    assert cells["lock_tt"][:5] == ["12", "", "", "", "8"]
    assert cells["lock"][:4] == ["not measured"] * 4 and cells["lock"][4] == ""
