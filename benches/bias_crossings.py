"""Bias cell at the process, temperature and passive crossings outside the signoff corners."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bias_check  # noqa: E402
import crossings  # noqa: E402
import spice  # noqa: E402

CELLS = ["bias", "ctl_buf", "lf"]


def tap_errors(points):
    """Each tap's drop from VDD less its design value (V), from operating points keyed (tap, supply scale)."""
    missing = [k for k in range(bias_check.TAPS) if (k, 1.0) not in points]
    if missing:
        raise bias_check.MeasureError(f"no operating point at taps {missing}")
    return [points[(k, 1.0)]["drop_vpre"] - bias_check.tap_drop(k) for k in range(bias_check.TAPS)]


def step(c, folder):
    """Operating points, start-up and precharge; the bias cell has no spec row of its own."""
    points = bias_check.operating_points(c, folder)
    nominal = points[(bias_check.NOMINAL_TAP, 1.0)]
    spice.figure("vsw_drop_mv", nominal["drop_vsw"] * 1e3)
    spice.figure("vfix_drop_mv", nominal["drop_vfix"] * 1e3)
    spice.figure("iu_ua", nominal["iu"] * 1e6)
    spice.figure("iu_rscale_ua", nominal["iu"] * c["rscale"] * 1e6)
    for k, error in enumerate(tap_errors(points)):
        spice.figure(f"tap{k}_err_mv", error * 1e3)
    bias_check.startup(c, folder, nominal)
    bias_check.precharge(c, folder)
    return []


if __name__ == "__main__":
    crossings.main(step, CELLS, "bias", minutes=10)
