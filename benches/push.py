"""Supply pushing of the oscillator at 4.0 GHz, vc held relative to VDD."""

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import osc  # noqa: E402
import spice  # noqa: E402
import wave  # noqa: E402

TARGET = 4.0e9  # Hz
START_BAND = 6
START_GUESS = 4.8e9  # Hz, fast end of the start band
BAND_RATIO = 0.94  # fast end of the next slower band near 4 GHz
CODE_STEP = 0.097  # rise of 1/f per code, as a share of band 0's (tt and ss alike)
TOLERANCE = 0.005  # share of TARGET that the working point may miss
SOLVE_ROUNDS = 4
SUPPLY_STEP = 0.01  # VDD moves by 1% each way
KV_STEP = 0.02  # V of VSG either side of the working point
PUSH_CYCLES = 12  # measured cycles for the supply runs
SUPPLIES = (("nominal", 1.0), ("low", 1 - SUPPLY_STEP), ("high", 1 + SUPPLY_STEP))


class MeasureError(ValueError):
    pass


# MEASUREMENTS

def pushing_pct(f_nominal, f_low, f_high, step=SUPPLY_STEP):
    """Worse relative frequency change over relative VDD change (%/%), and the signed values each way.

    f_low and f_high are the frequencies at VDD·(1 - step) and VDD·(1 + step).
    """
    values = (f_nominal, f_low, f_high)
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise MeasureError(f"frequencies must be positive and finite: {values}")
    if not 0 < step < 0.5:
        raise MeasureError(f"supply step {step} is not a small positive share")
    down = (f_low - f_nominal) / f_nominal / -step
    up = (f_high - f_nominal) / f_nominal / step
    return max(abs(down), abs(up)), down, up


def solve_vsg(points, target, low=osc.WINDOW["slow"], high=osc.WINDOW["fast"]):
    """VSG giving target, by linear interpolation between the two points nearest in frequency.

    points are (vsg, f). The answer is kept inside the window [low, high].
    """
    if len(points) < 2:
        raise MeasureError("two points are needed")
    ranked = sorted(points, key=lambda point: abs(point[1] - target))
    (vsg_a, f_a), (vsg_b, f_b) = ranked[:2]
    if vsg_a == vsg_b or f_a == f_b:
        raise MeasureError(f"points {ranked[:2]} give no slope")
    slope = (f_b - f_a) / (vsg_b - vsg_a)
    if slope <= 0:
        raise MeasureError(f"frequency falls as VSG rises: {ranked[:2]}")
    return float(np.clip(vsg_a + (target - f_a) / slope, low, high))


def predicted_band(f_fast, band, target, step=CODE_STEP, span=osc.SPAN):
    """Band whose middle should lie nearest target, from the fast end of one band.

    1/f at the fast end is taken as rising by step times band 0's for each code,
    and a band's middle as (1 + span) / 2 of its fast end.
    """
    if not (f_fast > 0 and target > 0):
        raise MeasureError(f"frequencies must be positive: {f_fast}, {target}")
    base = 1 / (f_fast * (1 + step * band))  # 1/f of band 0
    wanted = 0.5 * (1 + span) / target  # 1/f of the fast end that puts target mid-band
    return int(np.clip(round((wanted / base - 1) / step), 0, osc.BANDS - 1))


def next_band(spans, target):
    """The next band to measure while looking for the one with target nearest its middle, or None.

    spans maps band to (slow, fast). The search walks from the last band
    toward the target and stops once measured middles lie on both sides of it.
    """
    if not spans:
        raise MeasureError("no band measured")
    middles = {band: 0.5 * (slow + fast) for band, (slow, fast) in spans.items()}
    if min(middles.values()) <= target <= max(middles.values()):
        return None
    last = list(spans)[-1]
    step = 1 if middles[last] > target else -1  # higher codes are slower
    band = last + step
    if not 0 <= band < osc.BANDS or band in spans:
        return None
    return band


# RUNS

def measure(c, folder, name, band, vsg, predicted, margin=osc.MARGIN, vdd_scale=1.0, cycles=osc.MEASURE):
    freq, _, _ = osc.run_point(c, folder, name, band, vsg, predicted, margin, vdd_scale=vdd_scale, cycles=cycles)
    return freq


def supply_runs(run, step, nominal=None, supplies=SUPPLIES, ladder=osc.STEP_LADDER):
    """Frequency at each supply of supplies, every one run at the same step.

    run(label, scale, step) returns the frequency and the step it ended at,
    which a stall makes smaller. nominal is (frequency, step) of a run already
    made at scale 1. Trap's phase error moves f by 0.04% between steps of 3
    and 2 ps at 4 GHz (tt), more than a 1% supply step does, so a run that
    ends at a smaller step sends the others back to it.
    """
    found = {"nominal": nominal} if nominal else {}
    for _ in range(len(ladder) + 1):
        for label, scale in supplies:
            if label in found and found[label][1] == step:
                continue
            found[label] = run(label, scale, step)
            step = min(step, found[label][1])
        if all(used == step for _, used in found.values()):
            return {label: freq for label, (freq, _) in found.items()}
    raise MeasureError(f"supply runs found no common step: {found}")


def main():
    start = time.time()
    c = spice.corner()
    folder = spice.workdir()

    # BAND
    spans = {}
    start_fast = measure(c, folder, f"push_b{START_BAND:02d}_fast", START_BAND, osc.WINDOW["fast"], START_GUESS, 0.25)
    band = predicted_band(start_fast, START_BAND, TARGET)
    guess = (1 / (1 / start_fast * (1 + CODE_STEP * band) / (1 + CODE_STEP * START_BAND)), 2 * osc.MARGIN)
    for _ in range(osc.BANDS):
        if band == START_BAND:
            fast = start_fast
        else:
            fast = measure(c, folder, f"push_b{band:02d}_fast", band, osc.WINDOW["fast"], *guess)
        slow = measure(c, folder, f"push_b{band:02d}_slow", band, osc.WINDOW["slow"], fast * osc.SPAN)
        spans[band] = (slow, fast)
        following = next_band(spans, TARGET)
        if following is None:
            break
        guess = (fast * (BAND_RATIO if following > band else 1 / BAND_RATIO), 2 * osc.MARGIN)
        band = following
    band = osc.pick_band(spans, TARGET)
    slow, fast = spans[band]

    # WORKING POINT
    # Each round runs as long as the supply runs, so the one that lands is the nominal run.
    points = [(osc.WINDOW["slow"], slow), (osc.WINDOW["fast"], fast)]
    for round_ in range(SOLVE_ROUNDS):
        vsg = solve_vsg(points, TARGET)
        freq, _, step = osc.run_point(c, folder, f"push_solve{round_}", band, vsg, TARGET, cycles=PUSH_CYCLES)
        points.append((vsg, freq))
        if abs(freq / TARGET - 1) < TOLERANCE:
            break
    else:
        raise MeasureError(f"band {band}: no VSG within {TOLERANCE:.1%} of {TARGET / 1e9} GHz")

    # LOCAL GAIN
    below = measure(c, folder, "push_kv_low", band, vsg - KV_STEP, TARGET)
    above = measure(c, folder, "push_kv_high", band, vsg + KV_STEP, TARGET)
    kv_local = (above - below) / (2 * KV_STEP)
    kv_chord = (fast - slow) / osc.WINDOW_V

    # SUPPLY STEPS
    # TARGET as in the solve rounds, so that all three runs end at the same time
    def supply_run(label, scale, step):
        freq_at, _, used = osc.run_point(c, folder, f"push_vdd_{label}", band, vsg, TARGET, vdd_scale=scale,
                                         cycles=PUSH_CYCLES, step=step)
        return freq_at, used

    found = supply_runs(supply_run, step, nominal=(freq, step))
    worst, down, up = pushing_pct(found["nominal"], found["low"], found["high"])

    spice.figure("pushing_pct", worst)
    spice.figure("pushing_up_pct", up)
    spice.figure("pushing_down_pct", down)
    spice.figure("push_band", band, "{:d}")
    spice.figure("push_vc", c["vdd"] - vsg, "{:.4f}")
    spice.figure("push_f_ghz", found["nominal"] / 1e9)
    spice.figure("kv_local_ghz_per_v", kv_local / 1e9)
    spice.figure("kv_chord_ghz_per_v", kv_chord / 1e9)
    spice.figure("kv_chord_error_pct", 100 * (kv_chord / kv_local - 1))
    print(f"# push: {time.time() - start:.0f} s", file=sys.stderr)
    print(f"# push run time {time.time() - start:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, MeasureError, osc.MeasureError, wave.WaveError) as error:
        print(f"push: {error}", file=sys.stderr)
        sys.exit(1)
