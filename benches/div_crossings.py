import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import crossings  # noqa: E402
import divcheck  # noqa: E402
import spice  # noqa: E402

CELLS = ["div23", "outbuf", "ctl_buf"]
RATIOS = (14, 18)
# 1.2 times band 0's highest frequency at each crossing, from the osc crossings,
# rounded up. The cold crossings run faster than their signoff corners.
TOP = {"ss_cold_r0.8": 9.3e9, "ss_hot_r0.8": 6.9e9, "ff_hot_r1.2": 8.6e9, "ff_cold_r1.2": 11.1e9}


def step(c, folder):
    """N = 14 and 18 at the crossing's top frequency; cycle_count asks for every period to hold N input edges."""
    top = TOP[c["name"]]
    errors = {}
    for ratio in RATIOS:
        periods, power = divcheck.run_case(c, folder, (ratio,), top)
        errors[ratio] = divcheck.edge_error(periods, (ratio,))
        print(f"# N = {ratio} at {top / 1e9:.2f} GHz: (count, ratio) {periods}, divider {power * 1e6:.1f} uW")
        spice.figure(f"n{ratio}_err", errors[ratio], "{:g}")
    spice.figure("top_ghz", top / 1e9)
    worst = max(errors.values())
    spice.figure("div_ratio_err", worst, "{:g}")
    return [] if crossings.judge("cycle_count", worst) else ["cycle_count"]


if __name__ == "__main__":
    crossings.main(step, CELLS, "div", minutes=15)
