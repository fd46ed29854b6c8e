import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import crossings  # noqa: E402
import osc  # noqa: E402
import push  # noqa: E402

CELLS = ["ring_stage", "bias_lpf", "band_bank", "replica", "bias", "de2se", "outbuf", "ctl_buf"]


def step(c, folder):
    """The push bench as it stands: band search, working point, local gain and the supply runs."""
    osc._REFERENCE.clear()
    osc.STEP_CAP[0] = osc.MAX_STEP
    found = crossings.recorded(push.main)
    return [] if crossings.judge("pushing", found["pushing_pct"]) else ["pushing"]


if __name__ == "__main__":
    crossings.main(step, CELLS, "push", minutes=20)
