import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import crossings  # noqa: E402
import duty  # noqa: E402
import osc  # noqa: E402
import spice  # noqa: E402
import wave  # noqa: E402

CELLS = ["ring_stage", "bias_lpf", "band_bank", "replica", "bias", "de2se", "outbuf", "ctl_buf"]
DUTY_WINDOW = (47.0, 53.0)  # %, at ck_out


def end_duty(t, v, level, cycles=osc.MEASURE):
    """Duty cycle (%) at level over the last cycles whole periods of a run."""
    rises = wave.crossings(t, v, level, "rise")
    if rises.size < cycles + 1:
        raise wave.WaveError(f"{max(rises.size - 1, 0)} periods, {cycles} needed")
    return duty.duty_cycle(t, v, level, skip=rises[-(cycles + 1)], least=cycles)


def worst_duty(values, window=DUTY_WINDOW):
    """(key, duty) of the duty cycle farthest from the window's middle, from a dict of finite values."""
    if not values:
        raise wave.WaveError("no duty cycles to pick from")
    for key, value in values.items():
        if value is None or not np.isfinite(value):
            raise wave.WaveError(f"duty cycle of {key} is not finite ({value})")
    middle = 0.5 * sum(window)
    key = max(values, key=lambda name: abs(values[name] - middle))
    return key, values[key]


def step(c, folder):
    """The osc bench as it stands, every band at both ends of the window, then the duty cycle of each run."""
    osc._REFERENCE.clear()
    osc.STEP_CAP[0] = osc.MAX_STEP
    found = crossings.recorded(osc.main)
    duties = {}
    for band in range(osc.BANDS):
        for end in osc.WINDOW:
            t, (out, *_) = spice.read_wrdata(folder / f"osc_b{band:02d}_{end}.dat", 2 + osc.STAGES)
            duties[(band, end)] = end_duty(t, out, 0.5 * c["vdd"])
    (band, end), worst = worst_duty(duties)
    spice.figure("duty_worst_pct", worst)
    print(f"# duty_worst_pct at band {band}, {end} end; window {DUTY_WINDOW[0]:g} to {DUTY_WINDOW[1]:g} %")

    rows = (("range_low", "low_ghz"), ("range_high", "high_ghz"), ("band_overlap", "overlap_pct"))
    missed = [row for row, figure in rows if not crossings.judge(row, found[figure])]
    if not DUTY_WINDOW[0] <= worst <= DUTY_WINDOW[1]:
        missed.append("duty")
    return missed


if __name__ == "__main__":
    crossings.main(step, CELLS, "osc", minutes=15)
