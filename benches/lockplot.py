import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLUMNS = ("time_s", "vc_v", "phase_err_ps", "model_ps")


def read_settle(path):
    path = Path(path)
    if not path.exists():
        sys.exit(f"{path} is missing")
    with path.open() as handle:
        header = handle.readline().strip().split(",")
    if tuple(header) != COLUMNS:
        sys.exit(f"{path}: expected columns {','.join(COLUMNS)}, got {','.join(header)}")
    try:
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except ValueError as error:
        sys.exit(f"{path} is garbled: {error}")
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        sys.exit(f"{path} holds too few or non-finite rows")
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


def main(settle_csv, out_png):
    time, vc, error, model = read_settle(settle_csv)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 4.0), dpi=100)
    top.plot(time * 1e9, vc * 1e3, color="tab:blue", linewidth=1.0)
    top.set_ylabel("vc (mV)")
    top.grid(alpha=0.3)
    bottom.plot(time * 1e9, model, color="gray", linewidth=0.8, label="cycle model")
    bottom.plot(time * 1e9, error, ".", color="tab:red", markersize=3, label="settling run")
    bottom.legend(fontsize=7)
    bottom.axhline(20, color="gray", linewidth=0.6, linestyle="--")
    bottom.axhline(-20, color="gray", linewidth=0.6, linestyle="--")
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    top.set_title("Settling run, phase error t_div - t_ref at each reference edge", fontsize=9)
    figure.tight_layout()
    figure.savefig(out_png)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: lockplot.py SETTLE_CSV OUT_PNG")
    main(sys.argv[1], sys.argv[2])
