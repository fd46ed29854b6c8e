"""Division ratio check of the divider on transistors, called by the loop bench."""

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import spice  # noqa: E402
import wave  # noqa: E402

RATIOS = (14, 15, 16, 17, 18)  # the integer mode's, and 16 counts in the 100 MHz mode's search
NOMINAL = 4.0e9

# 1.2 times the top band's highest frequency, as the osc bench measured it
# (7.34 GHz at tt, 5.68 at ss, 9.19 at ff), rounded up. The slow corners keep
# the tt figure, which is above their own top band.
TOP = {"tt": 8.9e9, "ss": 8.9e9, "ss_wire2x": 8.9e9, "ff": 11.1e9}

# 35 to 45 are set from the preset on, when the loop closes on the searched band
# with vc within half a tap of the lock point, and the modulator's ratios
# cross 15 and 16 with the loop closed. Both run at 1.2 times 4.5 GHz.
CLOSED = 5.4e9

# Ratios of the periods counted in each case at CLOSED. A toggle on fout
# flips the program between the first two ratios at every output edge, as a
# modulator clocked by div_clk would. 16, 15, 16 shrinks the chain and grows
# it again. 45 and 35 in turn follow in the same deck, so the chain grows from
# four cells to five (45 leaves cell 4's swallow bit clear) and the deck pays
# one start-up.
SEQUENCE = (16, 15, 16)
REF100 = (45, 35)

# Whole output periods counted at each fixed ratio, 14 to 18 in turn in one
# deck. One period reads a wrong modulus; the loop bench's transistor run
# counts every period at N = 16.
PERIODS = 1
# From reset no cell has a swallow pending, so the first output edge comes
# 2^cells input periods after the first clock edge. One input period more
# covers the output's delay.
TAIL = 1
RELEASE = 0.1e-9
EDGE = 20e-12  # source rise and fall, 0 to 100%
SOURCE_OHMS = 200
STEPS_PER_CYCLE = 50
# Longer steps stall ASAP7 transients ("timestep too small") at random points.
MAX_STEP = 5e-12
RETRIES = 2
OP_WARNINGS = (r"^Warning: singular matrix",)
LOGIC_LOW, LOGIC_HIGH = 0.3, 0.7  # fractions of vdd that a program bit must lie beyond
LOAD_LEAD = 2  # input periods before an output edge at which its period's ratio is read
LOAD_EDGES = 3  # input edges before an output edge at which the divider loads its period's ratio


class CheckResult(int):
    """Input edges miscounted over every case, carrying each case's periods and power.

    periods and power are keyed by (N, input frequency in Hz) for a fixed
    ratio and by (plan, input frequency) for a toggled one. periods holds
    (count, ratio) for each whole output period of the case. It adds like an int.
    """

    def __new__(cls, error, periods, power):
        result = super().__new__(cls, error)
        result.periods = periods
        result.power = power
        return result


# MEASUREMENT

def _rising(name, t, v, level, band):
    """Rising crossings of level, each counted once v has gone from below
    level - band to above level + band, so ripple at the level is no edge."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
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


def program(t, bits, times, vdd):
    """The ratio on the program pins at each of times; every bit must sit at a logic level there."""
    ratios = np.zeros(len(times), dtype=int)
    for k, bit in enumerate(bits):
        level = np.interp(times, t, np.asarray(bit, dtype=float))
        middle = (level > LOGIC_LOW * vdd) & (level < LOGIC_HIGH * vdd)
        if np.any(middle):
            raise wave.WaveError(f"ndiv{k} is between logic levels at {times[np.argmax(middle)]:.4g} s")
        ratios += (level >= LOGIC_HIGH * vdd).astype(int) << k
    return ratios


def read_periods(t, fin, fout, bits, vdd):
    """(count, ratio) for each whole fout period.

    count is the number of fin rising edges from one fout rising edge up to
    the next. ratio is the one on the program pins LOAD_LEAD input periods
    before the period begins, which the divider loaded three input edges
    before it. An output with fewer than two edges gives no periods.
    """
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or any(np.shape(v) != t.shape for v in [fin, fout, *bits]):
        raise wave.WaveError("time, fin, fout and the program bits must be 1-D arrays of one length")
    if not all(np.all(np.isfinite(bit)) for bit in bits):
        raise wave.WaveError("a program bit holds a non-finite sample")
    level, band = 0.5 * vdd, 0.1 * vdd
    inputs = _rising("fin", t, fin, level, band)
    if inputs.size < 2:
        raise wave.WaveError(f"fin has {inputs.size} rising edges")
    outputs = _rising("fout", t, fout, level, band)
    if outputs.size < 2:
        return []
    period = float(np.median(np.diff(inputs)))
    read = outputs[:-1] - LOAD_LEAD * period
    if read[0] < t[0]:
        raise wave.WaveError(f"the first output edge at {outputs[0]:.4g} s leaves no time to read its ratio")
    counts = np.searchsorted(inputs, outputs[1:]) - np.searchsorted(inputs, outputs[:-1])
    return [(int(count), int(ratio)) for count, ratio in zip(counts, program(t, bits, read, vdd))]


def edge_error(periods, plan):
    """Input edges miscounted in one case or deck.

    Each whole output period counts |count - ratio|, and one read back at
    another ratio than planned counts the difference as well, so that every
    planned ratio is counted. Each planned period that the output never
    completed counts as off by its planned ratio.
    """
    if not plan:
        raise wave.WaveError("a case needs at least one planned period")
    missed = sum(abs(ratio - planned) for (_, ratio), planned in zip(periods, plan))
    return sum(abs(count - ratio) for count, ratio in periods) + missed + sum(plan[len(periods):])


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


def cells(ratio):
    """Active cells at a ratio of 8 to 63."""
    if not 8 <= ratio <= 63:
        raise spice.SimError(f"N = {ratio} is outside the divider's 8 to 63")
    return ratio.bit_length() - 1


def segments_of(plan):
    """A plan of ratios as one segment, or a plan of segments as it is; each must hold one ratio or alternate two."""
    segments = (tuple(plan),) if all(isinstance(ratio, int) for ratio in plan) else tuple(map(tuple, plan))
    for segment in segments:
        ratios = sorted(set(segment), key=segment.index)
        if not segment or len(ratios) > 2 or any(ratio != ratios[k % 2] for k, ratio in enumerate(segment)):
            raise spice.SimError(f"plan {segment} neither holds one ratio nor alternates two")
    flat = sum(segments, ())
    for ratio in flat:
        cells(ratio)
    # a cell that joins the chain has no swallow pending in its first period
    for before, after in zip(flat, flat[1:]):
        for cell in range(cells(before), cells(after)):
            if (after >> cell) & 1:
                raise spice.SimError(f"N = {after} after {before} leaves out cell {cell}'s swallow once")
    return segments


def switch_times(segments, period):
    """When each segment after the first takes the program pins: midway between the loads of its period and the last."""
    flat = sum(segments, ())
    first_edge = RELEASE + period + 0.5 * EDGE
    start = 2 ** cells(flat[0])
    times, index = [], 0
    for segment in segments[:-1]:
        index += len(segment)
        edge = start + sum(flat[:index - 1])
        times.append(first_edge + (edge - LOAD_EDGES + 0.5 * flat[index - 1]) * period)
    return times


def bit_sources(segments):
    """For each segment and program bit: 0, 1, or the toggle's seq_first or seq_other."""
    sources, index = [], 0
    for segment in segments:
        first, other = segment[0], segment[1 % len(segment)]
        if index % 2:
            first, other = other, first
        row = []
        for k in range(loop.BUS["ndiv"]):
            a, b = (first >> k) & 1, (other >> k) & 1
            row.append(a if a == b else "seq_first" if a else "seq_other")
        sources.append(row)
        index += len(segment)
    return sources


def toggle():
    """A static flip-flop on fout, held low from reset, and the two bit drivers that follow it."""
    lines = ["""* RATIO TOGGLE
* Its master follows while fout is low and its slave while fout is high.
Ntk1 fclkb fout vdd vdd pmos_lvt l=20n nfin=1
Ntk2 fclkb fout 0 0 nmos_lvt l=20n nfin=1
* master
Ntm1 tm1 stateb vdd vdd pmos_lvt l=20n nfin=1
Ntm2 master fout tm1 vdd pmos_lvt l=20n nfin=1
Ntm3 master fclkb tm2 0 nmos_lvt l=20n nfin=1
Ntm4 tm2 stateb 0 0 nmos_lvt l=20n nfin=1
* slave
Nts1 ts1 master vdd vdd pmos_lvt l=20n nfin=1
Nts2 state fclkb ts1 vdd pmos_lvt l=20n nfin=1
Nts3 state fout ts2 0 nmos_lvt l=20n nfin=1
Nts4 ts2 master 0 0 nmos_lvt l=20n nfin=1
* slave hold
Nth1 stateb state vdd vdd pmos_lvt l=20n nfin=1
Nth2 stateb state 0 0 nmos_lvt l=20n nfin=1
Nth3 th1 stateb vdd vdd pmos_lvt l=20n nfin=1
Nth4 state fout th1 vdd pmos_lvt l=20n nfin=1
Nth5 state fclkb th2 0 nmos_lvt l=20n nfin=1
Nth6 th2 stateb 0 0 nmos_lvt l=20n nfin=1
* reset and bit drivers
Ntr state rst 0 0 nmos_lvt l=20n nfin=2
Nta1 seq_first state vdd vdd pmos_lvt l=20n nfin=2
Nta2 seq_first state 0 0 nmos_lvt l=20n nfin=2
Ntb1 seq_other seq_first vdd vdd pmos_lvt l=20n nfin=2
Ntb2 seq_other seq_first 0 0 nmos_lvt l=20n nfin=2
"""]
    for node in ("fclkb", "tm1", "tm2", "master", "ts1", "ts2", "state", "stateb", "th1", "th2", "seq_first",
                 "seq_other"):
        lines.append(f"C{node} {node} 0 {{cwire}}\n")
    return "".join(lines)


def program_bits(segments, period):
    """The program pins: held, scheduled, following the toggle, or switched between segments."""
    sources = bit_sources(segments)
    times = switch_times(segments, period)
    toggled = any(isinstance(source, str) for row in sources for source in row)
    lines = [toggle() if toggled else "* PROGRAM\n"]
    if len(segments) > 1 and toggled:
        # A window is 1 V while its segment drives the pins. A bit whose source
        # changes is the sum of its sources weighted by the windows, so within
        # a segment it follows its own source exactly.
        for s in range(len(segments)):
            points = [(0.0, 1.0 if s == 0 else 0.0)]
            if s > 0:
                points += [(times[s - 1], 0.0), (times[s - 1] + EDGE, 1.0)]
            if s < len(segments) - 1:
                points += [(times[s], 1.0), (times[s] + EDGE, 0.0)]
            pwl = " ".join(f"{t:.6e} {v:g}" for t, v in points)
            lines.append(f"Vwindow{s} window{s} 0 PWL({pwl})\n")
    for k in range(loop.BUS["ndiv"]):
        net = f"ndiv{k}"
        column = [row[k] for row in sources]
        if len(set(column)) == 1 and not isinstance(column[0], str):
            lines.append(loop.held(net, column[0]))
            continue
        if len(set(column)) == 1:
            lines.append(f"R{net} {column[0]} {net} {loop.HELD_OHMS:.0f}\n")
        elif not toggled:
            points = [f"0 {'{vdd}' if column[0] else '0'}"]
            for t, before, after in zip(times, column, column[1:]):
                if before != after:
                    points.append(f"{t:.6e} {'{vdd}' if before else '0'} {t + EDGE:.6e} {'{vdd}' if after else '0'}")
            lines.append(f"V{net} {net}_drv 0 PWL({' '.join(points)})\n"
                         f"R{net} {net}_drv {net} {loop.HELD_OHMS:.0f}\n")
        else:
            terms = [f"v(window{s})*v({'vdd' if source == 1 else source})" for s, source in enumerate(column)
                     if source != 0]
            lines.append(f"B{net} {net}_drv 0 V={' + '.join(terms)}\n"
                         f"R{net} {net}_drv {net} {loop.HELD_OHMS:.0f}\n")
        lines.append(f"C{net} {net} 0 {{cwire}}\n")
    return "".join(lines)


def deck(plan, freq, step, stop, data):
    """The divider through plan, a plan of ratios or of segments, each segment held or toggled at every output edge."""
    segments = segments_of(plan)
    flat = sum(segments, ())
    if len(segments) == 1 and len(set(flat)) == 1:
        title = f"N = {flat[0]}"
    elif len(segments) == 1:
        title = f"N = {flat[0]} and {flat[1]} in turn"
    else:
        title = "N = " + ", ".join(str(ratio) for ratio in flat) + " in turn"
    period = 1.0 / freq
    flat_top = 0.5 * period - EDGE
    pins = loop.ports("ndiv")
    probes = " ".join(f"v(ndiv{k})" for k in range(loop.BUS["ndiv"]))
    return f"""divider ratio check, {title} at {freq / 1e9:.3f} GHz
{spice.includes()}

* SUPPLIES
Vsupply vdd 0 {{vdd}}
Vdivider vdd_div 0 {{vdd}}

* CLOCK
* A source through {SOURCE_OHMS} ohm into the oscillator's output buffer, whose div output
* drives the first cell as in the product. Its first edge comes an input
* period after the reset's release.
Vclk clk_src 0 PULSE(0 {{vdd}} {RELEASE + period:.6e} {EDGE:.4e} {EDGE:.4e} {flat_top:.4e} {period:.6e})
Rclk clk_src clk_in {SOURCE_OHMS}
Cclk clk_in 0 {{cwire}}
Xbuf clk_in fwd fin vdd 0 outbuf
Cfwd fwd 0 15f

{program_bits(segments, period)}
* RESET
Vrst rst_drv 0 PWL(0 {{vdd}} {RELEASE:.4e} {{vdd}} {RELEASE + EDGE:.4e} 0)
Rrst rst_drv rst_in 1k
Xrst rst_in rst vdd 0 ctl_buf

* DIVIDER
Xdiv fin fout {pins} rst vdd_div 0 divider
Cpfd fout 0 1f

* At -40 C the divider's floating stack nodes send the operating point to NaN
* unless every node has some conductance to ground.
.options method=trap rshunt=1e9
.save v(fin) v(fout) i(Vdivider) {probes}
.control
tran {step:.3e} {stop:.6e} 0 {step:.3e}
wrdata {data} v(fin) v(fout) i(Vdivider) {probes}
quit
.endc
.end
"""


def run_deck(c, folder, plan, freq):
    """(periods, divider power in W) for each segment of plan, the ratio of each period counted.

    Periods past the plan go to the last segment, so that they count too.
    """
    segments = segments_of(plan)
    flat = sum(segments, ())
    name = "div_n" + "_".join(str(ratio) for ratio in dict.fromkeys(flat))
    name += f"_{freq / 1e9:.2f}ghz".replace(".", "p")
    period = 1.0 / freq
    # the 4 GHz cases stalled at 5 ps at -40 C and ran at 2.5 ps
    step = min(MAX_STEP / 2 if c["temp"] < 0 else MAX_STEP, period / STEPS_PER_CYCLE)
    stop = RELEASE + (1 + 2 ** cells(flat[0]) + sum(flat) + TAIL) * period
    for attempt in range(RETRIES):
        try:
            spice.run(deck(segments, freq, step, stop, f"{name}.dat"), name, folder, allow=OP_WARNINGS)
            break
        except spice.SimError as error:
            if "timestep too small" not in str(error).lower() or attempt == RETRIES - 1:
                raise
            step /= 2
    return periods_from_file(Path(folder) / f"{name}.dat", c["vdd"], [len(segment) for segment in segments])


def run_case(c, folder, plan, freq):
    """Periods and divider power (W) for one plan of ratios in its own deck."""
    return run_deck(c, folder, plan, freq)[0]


def periods_from_file(path, vdd, lengths=None):
    """Periods and divider power from a run's wrdata file of v(fin), v(fout), i(Vdivider) and v(ndiv0..5).

    With lengths, one (periods, power) for each segment of that many planned
    periods, periods past them going to the last. A divider that gives fewer
    than two output edges reads no periods and no power.
    """
    t, columns = spice.read_wrdata(path, 3 + loop.BUS["ndiv"])
    fin, fout, current, bits = columns[0], columns[1], columns[2], columns[3:]
    periods = read_periods(t, fin, fout, bits, vdd)
    whole = lengths is None
    lengths = lengths or [len(periods)]
    parts = []
    if not periods:
        print(f"# {Path(path).stem}: fout gave fewer than two edges")
        parts = [([], float("nan")) for _ in lengths]
        return parts[0] if whole else parts
    edges = _rising("fout", t, fout, 0.5 * vdd, 0.1 * vdd)
    start = 0
    for s, length in enumerate(lengths):
        stop = len(periods) if s == len(lengths) - 1 else min(start + length, len(periods))
        watts = window_power(t, vdd, current, edges[start], edges[stop]) if stop > start else float("nan")
        parts.append((periods[start:stop], watts))
        start = stop
    return parts[0] if whole else parts


def cases(frequencies):
    """(segments, input frequency) of every deck: 14 to 18 in turn at each frequency, then the toggled cases."""
    fixed = [(tuple((ratio,) * PERIODS for ratio in RATIOS), freq) for freq in frequencies]
    return fixed + [((SEQUENCE, REF100), CLOSED)]


def check(folder, top=None, frequencies=None):
    """Runs every case in folder; 14 to 18 at the given frequencies, 4 GHz and the corner's top frequency by default.

    The toggled cases run at CLOSED whatever the frequencies.
    """
    c = spice.corner()
    frequencies = frequencies or (NOMINAL, top or top_frequency(c["name"]))
    folder = Path(folder)
    periods, power, error = {}, {}, 0
    for segments, freq in cases(frequencies):
        found = run_deck(c, folder, segments, freq)
        error += edge_error([period for part, _ in found for period in part], sum(segments, ()))
        for segment, (part, watts) in zip(segments, found):
            key = (segment[0] if len(set(segment)) == 1 else segment, freq)
            periods[key], power[key] = part, watts
    return CheckResult(error, periods, power)


def main():
    began = time.time()
    c = spice.corner()
    result = check(spice.workdir() / "divcheck")
    for (plan, freq), found in result.periods.items():
        watts = result.power[plan, freq]
        print(f"# N = {plan} at {freq / 1e9:.2f} GHz: (count, ratio) {found}, divider {watts * 1e6:.1f} uW")
    print(f"# corner {c['name']}, time {time.time() - began:.0f} s")
    spice.figure("div_edge_err", result, "{:g}")
    spice.figure("div_power_mw", result.power[16, NOMINAL] * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, wave.WaveError) as error:
        print(f"divcheck: {error}", file=sys.stderr)
        sys.exit(1)
