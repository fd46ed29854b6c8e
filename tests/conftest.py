import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import pytest  # noqa: E402

SIGNOFF_KEYS = ["CORNER", "PROCESS", "VDD", "TEMP", "RSCALE", "CSCALE", "CWIRE", "SEED", "HEADER", "NETLIST", "DIR"]


@pytest.fixture
def clean_env(monkeypatch):
    """prepare() writes the SIGNOFF_ variables, so each is restored after the test."""
    for key in SIGNOFF_KEYS:
        monkeypatch.setenv(f"SIGNOFF_{key}", "")
