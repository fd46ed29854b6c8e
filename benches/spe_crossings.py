import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import crossings  # noqa: E402
import spe  # noqa: E402

CELLS = ["pfd", "cp", "lf", "bias", "ctl_buf", "ring_stage", "replica"]


def step(c, folder):
    """The whole spe bench, 20 mismatch seeds at icode 6 and 21 and three vc."""
    found = crossings.recorded(spe.main)
    return [] if crossings.judge("static_phase_error", found["worst_ps"]) else ["static_phase_error"]


if __name__ == "__main__":
    crossings.main(step, CELLS, "spe", minutes=25)
