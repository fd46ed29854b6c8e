"""Division ratio check of the divider on transistors, called by the loop bench."""

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import spice  # noqa: E402
import wave  # noqa: E402

RATIOS = (14, 15, 16, 17, 18)
NOMINAL = 4.0e9

# 1.2 times the top band's highest frequency, as the osc bench measured it
# (7.34 GHz at tt, 5.68 at ss, 9.19 at ff), rounded up. The slow corners keep
# the tt figure, which is above their own top band.
TOP = {"tt": 8.9e9, "ss": 8.9e9, "ss_wire2x": 8.9e9, "ff": 11.1e9}

# Whole output periods counted after the first output edge. One period reads a
# wrong modulus; the loop bench's transistor run counts every period at N = 16.
PERIODS = 1
START_UP = 1.2  # output periods allowed before the first output edge, 0.95 seen
RELEASE = 0.1e-9
EDGE = 20e-12  # source rise and fall, 0 to 100%
SOURCE_OHMS = 200
STEPS_PER_CYCLE = 50
# Longer steps stall ASAP7 transients ("timestep too small") at random points.
MAX_STEP = 5e-12
RETRIES = 2
OP_WARNINGS = (r"^Warning: singular matrix",)


class DeadOutput(wave.WaveError):
    """The output gave too few edges to count."""


class CheckResult(int):
    """The worst |count - N| over every case, carrying each case's counts and power.

    counts and power are keyed by (N, input frequency in Hz). It adds like an int.
    """

    def __new__(cls, error, counts, power):
        result = super().__new__(cls, error)
        result.counts = counts
        result.power = power
        return result


# MEASUREMENT

def _rising(name, t, v, level, band):
    """Rising crossings of level, each counted once v has gone from below
    level - band to above level + band, so ripple at the level is no edge."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if v.size and np.all(np.isfinite(v)) and (level is None or band is None):
        low, high = float(np.min(v)), float(np.max(v))
        if high - low <= 0.0:
            raise (DeadOutput if name == "fout" else wave.WaveError)(f"{name} never moves")
        level = 0.5 * (low + high) if level is None else level
        band = 0.1 * (high - low) if band is None else band
    try:
        crossings = wave.crossings(t, v, level, "rise")
    except wave.WaveError as error:
        raise wave.WaveError(f"{name}: {error}") from error
    state = np.full(v.shape, np.nan)
    state[v >= level + band] = 1.0
    state[v <= level - band] = 0.0
    known = np.maximum.accumulate(np.where(np.isnan(state), 0, np.arange(v.size)))
    state = state[known]
    rises = np.nonzero((state[1:] == 1.0) & (state[:-1] == 0.0))[0] + 1
    return crossings[np.searchsorted(crossings, t[rises], side="right") - 1]


def count_ratio(t, fin, fout, level=None, band=None, skip=0.0):
    """Distinct counts of fin rising edges in each whole fout period.

    A period runs from one fout rising edge up to the next. Periods that start
    before skip are dropped, and the time before the first fout edge never
    counts. level defaults to the middle of each signal's own range and band,
    the hysteresis either side of it, to a tenth of that range.
    """
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or np.shape(fin) != t.shape or np.shape(fout) != t.shape:
        raise wave.WaveError("time, fin and fout must be 1-D arrays of one length")
    inputs = _rising("fin", t, fin, level, band)
    outputs = _rising("fout", t, fout, level, band)
    outputs = outputs[outputs >= skip]
    if outputs.size < 2:
        raise DeadOutput(f"fout has {outputs.size} rising edges after {skip:g} s, two or more needed")
    counts = np.searchsorted(inputs, outputs[1:]) - np.searchsorted(inputs, outputs[:-1])
    return sorted({int(k) for k in counts})


def ratio_error(counts):
    """Largest |count - N| over {N: counts}; a case with no counts is off by N."""
    if not counts:
        raise wave.WaveError("no cases to judge")
    worst = 0
    for ratio, seen in counts.items():
        worst = max([worst] + [abs(k - ratio) for k in seen] + ([ratio] if not seen else []))
    return worst


def window_power(t, vdd, current, start, stop):
    """Mean power drawn from a source of voltage vdd between start and stop."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise wave.WaveError(f"no samples between {start:g} and {stop:g} s")
    span = t[inside]
    return -vdd * np.trapezoid(current[inside], span) / (span[-1] - span[0])


# DECK

def top_frequency(corner_name):
    if corner_name in TOP:
        return TOP[corner_name]
    return TOP["ff"] if corner_name.startswith("ff") else TOP["tt"]


def deck(ratio, freq, step, stop, data):
    if not 8 <= ratio <= 31:
        raise spice.SimError(f"N = {ratio} is outside the divider's 8 to 31")
    period = 1.0 / freq
    # the program bits never switch, so they are held as in the loop bench's decks
    bits = loop.bus("ndiv", ratio, loop.held)
    flat = 0.5 * period - EDGE
    return f"""divider ratio check, N = {ratio} at {freq / 1e9:.3f} GHz
{spice.includes()}

* SUPPLIES
Vsupply vdd 0 {{vdd}}
Vdivider vdd_div 0 {{vdd}}

* CLOCK
* A source through {SOURCE_OHMS} ohm into the oscillator's output buffer, whose div output
* drives the first cell as in the product.
Vclk clk_src 0 PULSE(0 {{vdd}} {RELEASE:.4e} {EDGE:.4e} {EDGE:.4e} {flat:.4e} {period:.6e})
Rclk clk_src clk_in {SOURCE_OHMS}
Cclk clk_in 0 {{cwire}}
Xbuf clk_in fwd fin vdd 0 outbuf
Cfwd fwd 0 15f

* PROGRAM AND RESET
{bits}Vrst rst_drv 0 PWL(0 {{vdd}} {RELEASE:.4e} {{vdd}} {RELEASE + EDGE:.4e} 0)
Rrst rst_drv rst_in 1k
Xrst rst_in rst vdd 0 ctl_buf

* DIVIDER
Xdiv fin fout ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 rst vdd_div 0 divider
Cpfd fout 0 1f

* At -40 C the divider's floating stack nodes send the operating point to NaN
* unless every node has some conductance to ground.
.options method=trap rshunt=1e9
.save v(fin) v(fout) i(Vdivider)
.control
tran {step:.3e} {stop:.6e} 0 {step:.3e}
wrdata {data} v(fin) v(fout) i(Vdivider)
quit
.endc
.end
"""


def run_case(c, folder, ratio, freq):
    """Counts and divider power (W) for one ratio and input frequency."""
    name = f"div_n{ratio}_{freq / 1e9:.2f}ghz".replace(".", "p")
    period = 1.0 / freq
    # the 4 GHz cases stalled at 5 ps at -40 C and ran at 2.5 ps
    step = min(MAX_STEP / 2 if c["temp"] < 0 else MAX_STEP, period / STEPS_PER_CYCLE)
    stop = RELEASE + (PERIODS + START_UP) * ratio * period
    for attempt in range(RETRIES):
        try:
            spice.run(deck(ratio, freq, step, stop, f"{name}.dat"), name, folder, allow=OP_WARNINGS)
            break
        except spice.SimError as error:
            if "timestep too small" not in str(error).lower() or attempt == RETRIES - 1:
                raise
            step /= 2
    return counts_from_file(Path(folder) / f"{name}.dat", c["vdd"])


def counts_from_file(path, vdd):
    """Counts and divider power from a run's wrdata file of v(fin), v(fout), i(Vdivider).

    A divider that gives fewer than two output edges reads no counts and no power.
    """
    t, (fin, fout, current) = spice.read_wrdata(path, 3)
    try:
        counts = count_ratio(t, fin, fout, 0.5 * vdd, 0.1 * vdd)
    except DeadOutput as error:
        print(f"# {Path(path).stem}: {error}")
        return [], float("nan")
    edges = _rising("fout", t, fout, 0.5 * vdd, 0.1 * vdd)
    return counts, window_power(t, vdd, current, edges[0], edges[-1])


def check(folder, top=None, frequencies=None):
    """Runs every ratio at the given input frequencies in folder, 4 GHz and the corner's top frequency by default."""
    c = spice.corner()
    frequencies = frequencies or (NOMINAL, top or top_frequency(c["name"]))
    folder = Path(folder)
    counts, power = {}, {}
    for freq in frequencies:
        for ratio in RATIOS:
            counts[ratio, freq], power[ratio, freq] = run_case(c, folder, ratio, freq)
    worst = max(ratio_error({ratio: seen}) for (ratio, _), seen in counts.items())
    return CheckResult(worst, counts, power)


def main():
    began = time.time()
    c = spice.corner()
    result = check(spice.workdir() / "divcheck")
    for (ratio, freq), seen in result.counts.items():
        watts = result.power[ratio, freq]
        print(f"# N = {ratio} at {freq / 1e9:.2f} GHz: counts {seen}, divider {watts * 1e6:.1f} uW")
    print(f"# corner {c['name']}, time {time.time() - began:.0f} s")
    spice.figure("div_ratio_err", result, "{:g}")
    spice.figure("div_power_mw", result.power[16, NOMINAL] * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, wave.WaveError) as error:
        print(f"divcheck: {error}", file=sys.stderr)
        sys.exit(1)
