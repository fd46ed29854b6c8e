import concurrent.futures
import json
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import loop  # noqa: E402
import osc  # noqa: E402
import spe  # noqa: E402
import spice  # noqa: E402
import wave  # noqa: E402


class MeasureError(ValueError):
    pass


# SETTINGS
FREF = 250e6
RATIOS = (14, 15, 16, 17, 18)
REF100_FREF = 100e6
REF100_RATIOS = tuple(range(35, 46))
REF100_AIM = 0.92  # loop gain against the design point's (design review R24)
REF100_SPREAD = 0.24  # of the aim, allowed either way
VSG_TAP0, VSG_TAP7 = 0.545, 0.345  # tap 0 is the fast end of the window
BIT_CODES = (0, 1, 2, 4, 8, 15)  # bit weights, and code 15 as the check
CHECK_CODE = 15
TABLE_TOLERANCE = 0.02  # code 15 against its prediction, share of 1/f; a bit off by a quarter misses by 8%
PSEL = 4
WORKERS = 2
STEPS_PER_CYCLE = 50
MAX_STEP = 3e-12
SETTLE_CYCLES = 5  # after a code change
BIT3_SETTLE = 2.5e-9
MEASURE_CYCLES = 4
START_TIME = 1.2e-9  # ring start-up after the kick
EDGE = 20e-12
SUPPLY_STEP = 0.01
PUSH_CYCLES = 8
RIPPLE_PP = 10e-3
RIPPLE_FREQ = 50e6
RIPPLE_PERIODS = 1.0  # fitted, after RIPPLE_LEAD of start-up
RIPPLE_LEAD = 1.6e-9
KICKS = 20
KICK_CYCLES = 3  # between kicks; the amplitude settles within two
KICK_PHASE_STEP = 0.382  # of a cycle, added to each spacing
KICK_CHARGE = 5e-15  # C, under a tenth of the node's charge swing; smaller kicks drown in the solver's edge noise
KICK_WIDTH = 4e-12
KICK_NODE = "xvco.p2"  # outp of stage 1
KICK_PARTNER = "xvco.n2"
ISF_STEPS_PER_CYCLE = 125
SNAPSHOTS = 8
NOISE_POINTS = "dec 5 1e3 1e10"
FILTER_POINTS = "dec 20 1e4 1e9"
PUMP_BAND = (1e4, 1e7)  # Hz, the loop passes pump noise up to about its bandwidth
OP_WARNINGS = loop.OP_WARNINGS
OPTIONS = ".options method=trap gmin=1e-10"
PRESET_FROM, PRESET_TO = 2, 6  # taps, 0.114 V apart
PRESET_START, PRESET_SPAN = 20e-9, 250e-9
PRESET_FIT_SPAN = 150e-9
PRESET_LEAST_STEP = 0.05  # V
PRESET_MISS = 5e-3  # V rms, the fitted response against the run
RING_GATE_FINS = 810  # vc gates of the ring and replica
OFFSET = 0.02  # V, on the ring stages' vfix and vbn after each band's tuning segment
OFFSET_RAMP = 30e-12
OFFSET_SETTLE = 2.0  # cycles after the ramp, for the ring's swing to follow
OFFSET_CYCLES = 1.5  # measured on the ring's own crossings, ten a cycle
# A -20 mV offset on vbn slows the ring by 1.5% and the guess can be off by as
# much again, which left windows of 1.6 guessed cycles a crossing short at tt.
OFFSET_WINDOW = 2.0  # cycles of the guess that each window spans
# vbn first: the ring's slow answer to it then has the vfix segments to fade before the next band
OFFSET_ORDER = (("vbn", 1), ("vbn", -1), ("vfix", 1), ("vfix", -1))
RING_PAIRS = [(f"xvco.p{stage}", f"xvco.n{stage}") for stage in range(5)]
OFFSET_NODES = {"vfix": "xvco.vfixr", "vbn": "xvco.vbnr"}
SWING = 0.175  # V, the replica's target
BIAS_NOISE_POINTS = "dec 10 1e3 1e9"
NODE_NOISE_POINTS = "dec 1 1e5 1e6"
SWEEP_STEP = 0.01  # V, series sources on vsw and vfix for the closed sensitivities
REVIEW_VSW_SS = 1.66e9  # Hz/V, closed, band 4 at ss, from the design review
SLOW_FALL = 100.0  # pump noise that falls 20 dB from the loop's band to SLOW_AT counts as slow
SLOW_AT = 1e9
BYPASS_FALL, BYPASS_STOP = 5e-9, 27e-9
BYPASS_FIT = (7e-9, 25e-9)  # after the injection, where the leakage ramps the nodes


# SEGMENT FREQUENCIES

def segment_frequencies(edges, windows, least=3):
    """Mean frequency of rising edges inside each (start, stop) window.

    Each window needs least whole periods, and the two halves of its periods
    must agree within 0.5%, so a ring still settling raises.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times are garbled")
    found = []
    for start, stop in windows:
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < least + 1:
            raise MeasureError(f"window {start:.4g} to {stop:.4g} s holds {max(inside.size - 1, 0)} periods, "
                               f"{least} needed")
        periods = np.diff(inside)
        half = periods.size // 2
        early, late = periods[:half].mean(), periods[-half:].mean()
        if abs(late - early) > 0.005 * late:
            raise MeasureError(f"window {start:.4g} s: period moves from {early:.5g} to {late:.5g} s")
        found.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(found)


# BAND TABLE

def band_table(code_freqs, check=CHECK_CODE, tolerance=TABLE_TOLERANCE):
    """1/f of all 16 codes from the bit weights, and the check code's miss.

    code_freqs maps codes 0, 1, 2, 4, 8 and check to frequencies (Hz). The
    bank's capacitors are binary, so 1/f is taken as linear in each bit. The
    check code's measured 1/f must lie within tolerance of its prediction.
    """
    for code in (0, 1, 2, 4, 8, check):
        value = code_freqs.get(code)
        if value is None or not (np.isfinite(value) and value > 0):
            raise MeasureError(f"code {code}: no usable frequency ({value})")
    base = 1 / code_freqs[0]
    weights = [1 / code_freqs[1 << bit] - base for bit in range(4)]
    if min(weights) <= 0:
        raise MeasureError(f"a bank bit makes the ring faster: weights {weights}")
    inverse = np.array([base + sum(w for bit, w in enumerate(weights) if code >> bit & 1) for code in range(16)])
    miss = (1 / code_freqs[check]) / inverse[check] - 1
    if abs(miss) > tolerance:
        raise MeasureError(f"code {check} misses its bit-weight prediction by {100 * miss:.2f}%")
    table = 1 / inverse
    for code, value in code_freqs.items():
        table[code] = value
    return table, miss


# LOCAL GAIN

def local_gain(points, target):
    """vc at which a quadratic through three (vc, f) points gives target, and df/dvc there.

    Frequency falls as vc rises, so the slope returned is negative.
    """
    points = sorted(points)
    if len(points) != 3 or len({vc for vc, _ in points}) != 3:
        raise MeasureError(f"three distinct points are needed: {points}")
    vc, f = np.array(points).T
    if not np.all(np.diff(f) < 0):
        raise MeasureError(f"frequency does not fall as vc rises: {points}")
    a, b, d = np.polyfit(vc, f, 2)
    roots = np.roots([a, b, d - target]) if a != 0 else np.array([(target - d) / b])
    roots = roots[np.isreal(roots)].real
    roots = roots[(roots >= vc[0] - 1e-3) & (roots <= vc[-1] + 1e-3)]
    if roots.size != 1:
        raise MeasureError(f"{target:.4g} Hz is not reached once between {vc[0]:.4f} and {vc[-1]:.4f} V")
    lock = float(roots[0])
    return lock, float(2 * a * lock + b)


# PUSHING

def ripple_deviation(edges, modulation, start, periods=1):
    """Mean frequency and peak deviation (Hz) at the modulation frequency, from edge times.

    The period-by-period frequency is fitted over a whole number of modulation
    periods from start with a constant, a slope and the modulation's sine and
    cosine. Returns (f0, deviation, phase in rad against sin(2·pi·fm·t)).
    """
    if not (modulation > 0 and periods >= 1):
        raise MeasureError(f"modulation {modulation} Hz over {periods} periods cannot be fitted")
    stop = start + periods / modulation
    middle, freq = _period_frequency(edges, start, stop)
    keep = (middle >= start) & (middle <= stop)
    if np.count_nonzero(keep) < 16:
        raise MeasureError("fewer than 16 periods in the fitted span")
    t, f = middle[keep], freq[keep]
    f0 = float(np.mean(f))
    angle = 2 * np.pi * modulation * t
    basis = np.column_stack([np.ones_like(t), t - t.mean(), np.sin(angle), np.cos(angle)])
    (_, _, a, b), *_ = np.linalg.lstsq(basis, f, rcond=None)
    # each period averages the frequency over itself, which lowers the tone by its sinc
    sinc = np.sinc(modulation / f0)
    return f0, float(np.hypot(a, b) / sinc), float(np.arctan2(b, a))


def _period_frequency(edges, start, stop):
    """Middle times and frequencies of the periods of rising edges that cover start to stop."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 8 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times are garbled")
    if edges[0] > start or edges[-1] < stop:
        raise MeasureError(f"edges from {edges[0]:.4g} to {edges[-1]:.4g} s do not cover {start:.4g} to {stop:.4g} s")
    return 0.5 * (edges[1:] + edges[:-1]), 1 / np.diff(edges)


def worst_pushing(static_pct, ripple_pct):
    """The larger magnitude of static and ripple pushing, and which one it is."""
    for value in (static_pct, ripple_pct):
        if not np.isfinite(value):
            raise MeasureError(f"pushing {value} is not finite")
    return (abs(static_pct), "static") if abs(static_pct) >= abs(ripple_pct) else (abs(ripple_pct), "ripple")


# IMPULSE SENSITIVITY

def isf_from_edges(edges, kick_times, node_rises, charge, guard=1):
    """Phase step per injected charge (rad/C) and the kick's phase in the node's cycle (rad).

    edges are the output's rising edges and kick_times the kicks' centres. The
    edges between kicks are fitted to a common period with one offset for
    each gap, leaving out the first guard edges after each kick. A kick that
    brings the edges earlier advances the phase, which counts as positive.
    node_rises are the kicked node's own rising crossings, from which each
    kick's phase is taken against the last rise before it.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kick_times, dtype=float)
    rises = np.asarray(node_rises, dtype=float)
    for name, values in (("edges", edges), ("kicks", kicks), ("node rises", rises)):
        if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
            raise MeasureError(f"{name} are garbled")
    if not (np.isfinite(charge) and charge != 0):
        raise MeasureError(f"kick charge {charge} is not usable")
    periods = np.diff(edges)
    typical = np.median(periods)
    if np.any(np.abs(periods / typical - 1) > 0.1):
        raise MeasureError("an output period departs by over 10% from the median")
    gap = np.searchsorted(kicks, edges)  # kicks before each edge
    rank = np.arange(edges.size)
    keep = np.ones(edges.size, dtype=bool)
    for kick in kicks:
        after = np.nonzero(edges > kick)[0][:guard]
        keep[after] = False
    counts = np.bincount(gap[keep], minlength=kicks.size + 1)
    if np.any(counts < 1):
        raise MeasureError(f"a gap between kicks keeps no edge: {counts.tolist()}")
    columns = np.zeros((np.count_nonzero(keep), kicks.size + 2))
    columns[:, 0] = rank[keep]
    columns[np.arange(columns.shape[0]), 1 + gap[keep]] = 1
    solution, *_ = np.linalg.lstsq(columns, edges[keep], rcond=None)
    period, offsets = solution[0], solution[1:]
    steps = np.diff(offsets)
    dphi = -2 * np.pi * steps / period / charge

    last = np.searchsorted(rises, kicks) - 1
    if np.any(last < 0):
        raise MeasureError("a kick comes before the node's first rise")
    phase = 2 * np.pi * np.mod((kicks - rises[last]) / period, 1.0)
    order = np.argsort(phase)
    gaps = np.diff(np.concatenate([phase[order], [phase[order][0] + 2 * np.pi]]))
    # a golden-ratio sequence of twenty leaves gaps of up to about 2.3 times the mean
    if gaps.max() > 6 * np.pi / kicks.size:
        raise MeasureError(f"the kicks leave {gaps.max():.2f} rad of the cycle untouched")
    return phase[order], dphi[order], period


# LOOP FILTER

def filter_fit(freq, impedance):
    """R, C1 and C2 of the VDD-referenced filter from its impedance at vctl.

    The admittance is s·C2 + s·C1/(1 + s·R·C1). C1 + C2 comes from the
    lowest frequencies and C2 from the highest, then all three are refined
    by least squares on the admittance relative to its size.
    """
    from scipy.optimize import least_squares

    freq = np.asarray(freq, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if freq.ndim != 1 or freq.shape != impedance.shape or freq.size < 6:
        raise MeasureError("impedance needs six or more points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(impedance)) and np.all(freq > 0)):
        raise MeasureError("impedance holds a non-finite point")
    s = 2j * np.pi * freq
    admittance = 1 / impedance
    total = (admittance[0] / s[0]).real
    c2 = (admittance[-1] / s[-1]).real
    if not (total > 0 and 0 < c2 < total):
        raise MeasureError(f"impedance does not look like the filter (C1 + C2 {total:g}, C2 {c2:g})")
    real = admittance.real.max()
    r = 1 / real if real > 0 else 1e3
    guess = np.log([r, total - c2, c2])

    def residual(x):
        r, c1, c2 = np.exp(x)
        model = s * c2 + s * c1 / (1 + s * r * c1)
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, guess, xtol=1e-12, ftol=1e-12)
    r, c1, c2 = np.exp(result.x)
    worst = np.max(np.abs(residual(result.x)))
    if worst > 0.02:
        raise MeasureError(f"the filter model misses the impedance by {100 * worst:.1f}%")
    return float(r), float(c1), float(c2)


# NETLIST PIECES

def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def steps(levels, times, edge=EDGE):
    """PWL points that hold levels[k] from times[k] on, moving over one edge."""
    points = [(0.0, levels[0])]
    for time_, before, after in zip(times[1:], levels[:-1], levels[1:]):
        if after != before:
            points += [(time_ - edge / 2, before), (time_ + edge / 2, after)]
    return points


def ring_deck(c, title, segments, step, stop, vectors, supply=None, logic=None, nudge=0.0, scale=1.0,
              includes=None):
    """The oscillator with bias and loads, band code and VSG stepped by segment.

    segments are (start, code, vsg). vc follows v(vdd) less VSG, as the
    VDD-referenced filter holds it. nudge moves VSG before the first segment
    only, where the operating point is found.
    """
    vdd = c["vdd"]
    step = min(step, STEP_CAP[0]) * scale
    times = [start for start, _, _ in segments]
    codes = [code for _, code, _ in segments]
    vsgs = [vsg for _, _, vsg in segments]
    bits = "".join(loop.control(f"b{bit}", pwl(steps([vdd * (code >> bit & 1) for code in codes], times)))
                   for bit in range(4))
    vsg_points = steps(vsgs, times, 50e-12)
    if nudge:
        vsg_points = [(0.0, vsgs[0] + nudge), (0.5 * START_TIME, vsgs[0] + nudge), (START_TIME, vsgs[0])] + \
            [point for point in vsg_points if point[0] > START_TIME]
    saves = " ".join(vectors)
    return f"""{title}
{includes or spice.includes()}

* SUPPLIES
Vsupply vdd_src 0 {supply or f'{vdd:.6g}'}
Rsupply vdd_src vdd 0.2
Vlogic vddl_src 0 {logic or f'{vdd:.6g}'}
Rlogic vddl_src vddl 0.2

* BIAS
Xbias ib vsw vfix vpre {loop.ports('psel')} vdd 0 bias
Nib ib ib 0 0 nmos_lvt l=80n nfin=2
{loop.bus('psel', PSEL)}
* BAND
{bits}
* CONTROL VOLTAGE FROM VDD
Vvsg vsg 0 {pwl(vsg_points)}
Bvc vc_drv 0 V=v(vdd)-v(vsg)
Rvc vc_drv vc 100

* OSCILLATOR
Xvco vc {loop.ports('b')} vsw vfix byp ck_out div vdd 0 vco
{loop.control('byp', 0)}{loop.forwarding_load()}
* DIVIDER INPUT
Ndivp divin div vddl vddl pmos_lvt l=20n nfin=4
Ndivn divin div 0 0 nmos_lvt l=20n nfin=4
Cdivin divin 0 {{cwire}}

* START
{loop.ring_kick('xvco.', '', vdd)}{OPTIONS}
.control
save {saves}
tran {step:.4e} {stop:.6e} 0 {step:.4e}
wrdata {title.split()[0]}.dat {saves}
quit
.endc
.end
"""


TAILS = [f"@n.xvco.xs{stage}.ntail[ids]" for stage in range(5)]


STEP_SCALE = [1.0]  # lowered for the rest of the bench once a run stalls
# Gmin stepping of a ring deck took 1000 to 2900 Newton iterations, 2 to 7 s,
# where source stepping alone found the same point within 8 uV in 230 to 850.
# At ff it fails for some decks, which then fall back to gmin stepping.
OP_STEPPING = ["source", "gmin"]  # keys of osc.STEPPING
STEP_CAP = [MAX_STEP]
COLD_STEP = 1.5e-12  # below 0 C nearly every ring run stalls at 2 to 3 ps


def run_ring(c, folder, name, build):
    """Runs a ring deck, repeating it with VSG nudged 0.7 mV before the start if the operating point fails.

    At ff most runs stall at the full step, so the scale that worked is kept
    for later runs rather than failing once in each. The operating point is
    tried with source stepping alone first and then with ngspice's default
    gmin stepping, the last one that worked first.
    """
    for nudge in loop.OP_NUDGES:
        for stepping in list(OP_STEPPING):
            used = []

            def scaled(scale, stepping=stepping, used=used):
                used.append(scale * STEP_SCALE[0])
                deck = build(nudge, used[-1])
                return with_stepping(deck, stepping)

            try:
                loop.run_stepped(scaled, name, folder)
                STEP_SCALE[0] = min(STEP_SCALE[0], used[-1])
                OP_STEPPING.remove(stepping)
                OP_STEPPING.insert(0, stepping)
                return
            except spice.SimError as error:
                text = str(error).lower()
                last = nudge == loop.OP_NUDGES[-1] and stepping == OP_STEPPING[-1]
                if ("operating point" not in text and "op failed" not in text) or last:
                    raise
                print(f"# {name}: no operating point with {stepping} stepping", file=sys.stderr)


def with_stepping(deck, stepping):
    """The deck with its options line set for one of the osc bench's operating-point steppings."""
    if stepping not in osc.STEPPING or deck.count(OPTIONS + "\n") != 1:
        raise MeasureError(f"cannot set {stepping} stepping in a deck without one options line")
    return deck.replace(OPTIONS + "\n", OPTIONS + osc.STEPPING[stepping] + "\n")


def measure_segments(c, folder, name, points, predicted, offsets=False):
    """Frequencies at a list of (code, vsg) points, one segment each in one transient.

    predicted (Hz) for each point sets the segment's length and the step. With
    offsets, each point's segment is followed by the OFFSET_ORDER segments on
    the ring stages' vfix and vbn, and the ring's open sensitivities to the two
    are returned beside the frequencies, one dict a point.
    """
    starts, windows, time_ = [], [], START_TIME
    changes, offset_windows = [], []
    previous = points[0][0]
    for (code, _), guess in zip(points, predicted):
        starts.append(time_)
        # bit 3's switches take the ctl_buf driver a few nanoseconds at ss
        extra = BIT3_SETTLE if (code ^ previous) & 8 else 0.0
        previous = code
        settle = SETTLE_CYCLES / guess + extra
        length = (SETTLE_CYCLES + MEASURE_CYCLES + 1.5) / (0.95 * guess) + extra
        # the output lags the ring, so the window closes a cycle before the next change
        windows.append((time_ + settle, time_ + length - 1 / guess))
        time_ += length
        if offsets:
            changes.append((starts[-1], None, 0))
            found, spans, time_ = offset_schedule(time_, guess)
            changes += found
            offset_windows.append((found[0][0], spans))
    segments = [(start, code, vsg) for start, (code, vsg) in zip(starts, points)]
    segments[0] = (0.0, *segments[0][1:])
    step = min(MAX_STEP, 1 / (STEPS_PER_CYCLE * 1.1 * max(predicted)))
    vectors = ["v(ck_out)", "v(vdd)"]
    includes = None
    if offsets:
        vectors += [f"v({node})" for pair in RING_PAIRS for node in pair] + \
            [f"v({node})" for node in OFFSET_NODES.values()]
        includes = offset_includes(folder, name, changes)

    def build(nudge, scale):
        return ring_deck(c, f"{name} segments", segments, step, time_, vectors, nudge=nudge, scale=scale,
                         includes=includes)

    run_ring(c, folder, name, build)
    t, columns = spice.read_wrdata(folder / f"{name}.dat", len(vectors))
    named = dict(zip(vectors, columns))
    out, vdd = named["v(ck_out)"], named["v(vdd)"]
    edges = wave.crossings(t, out - 0.5 * vdd, 0.0, "rise")
    found = segment_frequencies(edges, windows)
    if not offsets:
        return found

    crossings = ring_crossings(t, [(named[f"v({p})"], named[f"v({n})"]) for p, n in RING_PAIRS], START_TIME)
    fix = named[f"v({OFFSET_NODES['vfix']})"] - vdd
    tail = named[f"v({OFFSET_NODES['vbn']})"]
    sensitivities = []
    for (start, _), (end, spans) in zip(windows, offset_windows):
        # the ring's own crossings do not lag the ring, so its nominal window runs to the segment's end
        spans = [(start, end - 0.5 * OFFSET_RAMP)] + spans
        freqs = crossing_frequency(crossings, spans)
        rows = [(f, window_mean(t, fix, *span), window_mean(t, tail, *span)) for f, span in zip(freqs, spans)]
        result = open_sensitivities(rows[0], rows[1:])
        result["f_output"] = found[len(sensitivities)]
        result["offset_time"] = spans[-1][1] + 0.5 * OFFSET_RAMP - end
        sensitivities.append(result)
    return found, sensitivities


def offset_schedule(start, guess):
    """Changes (time, node, sign) and measuring windows of the offset segments from start.

    Returns them and the time at which the last segment ends.
    """
    changes, spans, time_ = [], [], start
    for node, sign in OFFSET_ORDER:
        length = OFFSET_RAMP + (OFFSET_SETTLE + OFFSET_WINDOW) / (0.95 * guess)
        changes.append((time_, node, sign))
        spans.append((time_ + 0.5 * OFFSET_RAMP + OFFSET_SETTLE / (0.95 * guess), time_ + length - 0.5 * OFFSET_RAMP))
        time_ += length
    return changes, spans, time_


# RING SENSITIVITY

def offset_level(text, fix_source, tail_source):
    """levels/vco.sp with the five ring stages' vfix and vbn behind series sources from vfixf and vbn.

    fix_source and tail_source are the sources' values (a PWL or a DC level).
    The replica keeps vfixf and vbn. With both at 0 this is the product's vco,
    except that the replica's vbn no longer carries the tails' gates.
    """
    lines, stages = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in {f"xs{stage}" for stage in range(5)}:
            if len(words) != 11 or words[-1] != "ring_stage" or words[6:8] != ["vfixf", "vbn"]:
                raise MeasureError(f"vco: {words[0]} does not take vfixf and vbn as a ring stage")
            words[6:8] = ["vfixr", "vbnr"]
            line = " ".join(words)
            stages += 1
        elif line.lower().startswith(".ends"):
            # The tails' gates would take their charge from the replica's vbn, which then
            # needs nanoseconds to recover, so their offset rides on a buffered copy.
            lines += ["* RING BIAS OFFSETS", f"Vofx vfixr vfixf {fix_source}", "Ebnb vbnb 0 vbn 0 1",
                      f"Vobn vbnr vbnb {tail_source}"]
        lines.append(line)
    if stages != 5:
        raise MeasureError(f"vco: {stages} ring stages found, five expected")
    return "\n".join(lines) + "\n"


def offset_includes(folder, name, changes):
    """spice.includes() with levels/vco.sp replaced by an offset copy written to folder.

    changes are (time, node, sign), the node None for both offsets at 0.
    """
    times = [0.0] + [time_ for time_, _, _ in changes]
    sources = []
    for which in ("vfix", "vbn"):
        levels = [0.0] + [sign * OFFSET if node == which else 0.0 for _, node, sign in changes]
        sources.append(pwl(steps(levels, times, OFFSET_RAMP)))
    lines = []
    for line in spice.includes().splitlines():
        if line.startswith(".include") and Path(line.split(maxsplit=1)[1]).name == "vco.sp":
            copy = Path(folder) / f"offset_vco_{name}.sp"
            copy.write_text(offset_level(Path(line.split(maxsplit=1)[1]).read_text(), *sources))
            line = f".include {copy}"
        lines.append(line)
    if not any("offset_vco_" in line for line in lines):
        raise MeasureError("the includes hold no vco level to offset")
    return "\n".join(lines)


def ring_crossings(t, pairs, after=0.0):
    """Zero crossings after a time of every stage's differential output, both ways, in one sorted row.

    The ring starts balanced, so every pair sits at zero until the kick.
    """
    found = np.sort(np.concatenate([wave.crossings(t, np.asarray(p) - np.asarray(n), 0.0, "both")
                                    for p, n in pairs]))
    return found[found > after]


def crossing_frequency(crossings, windows, per_period=10, least=OFFSET_CYCLES, drift=0.003):
    """Frequency in each window from crossings that fall per_period times a cycle.

    Crossing j and crossing j + per_period are one period apart whatever the
    spacing within the cycle, so each window's frequency is the mean of those
    spans. A span off the median by 1% means a lost or extra crossing, and the
    halves of a window must agree within drift.
    """
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or not np.all(np.isfinite(crossings)) or np.any(np.diff(crossings) <= 0):
        raise MeasureError("ring crossings are garbled")
    found = []
    for start, stop in windows:
        inside = crossings[(crossings >= start) & (crossings <= stop)]
        spans = inside[per_period:] - inside[:-per_period] if inside.size > per_period else np.array([])
        if spans.size < (least - 1) * per_period + 1:
            raise MeasureError(f"window {start:.4g} to {stop:.4g} s holds {inside.size} crossings, "
                               f"{least:g} periods needed")
        typical = np.median(spans)
        if np.any(np.abs(spans / typical - 1) > 0.01):
            raise MeasureError(f"window {start:.4g} s: a crossing is lost or extra")
        half = spans.size // 2
        early, late = spans[:half].mean(), spans[-half:].mean()
        if abs(late - early) > drift * late:
            raise MeasureError(f"window {start:.4g} s: period moves from {early:.5g} to {late:.5g} s")
        found.append(1 / spans.mean())
    return np.array(found)


def open_sensitivities(nominal, rows):
    """df/dvfix and df/dvbn at the ring stages (Hz/V) from the offset segments, by central differences.

    rows are (f, vfix - vdd, vbn) for the segments of OFFSET_ORDER and nominal
    the same for the segment before them. vbn droops while the tails' gates
    take their charge and the replica answers, so both differences are solved
    together on the voltages the stages saw. Also returns each node's one-sided
    slopes against the nominal segment, whose spread shows the curve's bend.
    """
    table = np.asarray(rows, dtype=float)
    nominal = np.asarray(nominal, dtype=float)
    if table.shape != (len(OFFSET_ORDER), 3) or nominal.shape != (3,) or not (
            np.all(np.isfinite(table)) and np.all(np.isfinite(nominal))) or np.any(table[:, 0] <= 0):
        raise MeasureError(f"offset segments are garbled: {rows}")
    index = {key: k for k, key in enumerate(OFFSET_ORDER)}
    column = {"vfix": 1, "vbn": 2}
    differences = np.array([table[index[(node, 1)]] - table[index[(node, -1)]] for node in ("vfix", "vbn")])
    for k, node in enumerate(("vfix", "vbn")):
        moved = differences[k, column[node]]
        if not 0.25 * 2 * OFFSET < moved < 1.5 * 2 * OFFSET:
            raise MeasureError(f"the {node} offsets moved the stages' {node} by {1e3 * moved:.2f} mV, "
                               f"{2e3 * OFFSET:.0f} mV applied")
    slopes = np.linalg.solve(differences[:, 1:], differences[:, 0])
    bends = {}
    for k, node in enumerate(("vfix", "vbn")):
        other = slopes[1 - k]
        sides = []
        for sign in (1, -1):
            step = table[index[(node, sign)]] - nominal
            sides.append((step[0] - other * step[2 - k]) / step[1 + k])
        bends[node] = tuple(sides)
    return {"vfix": float(slopes[0]), "vbn": float(slopes[1]), "one_sided": bends,
            "moved": {node: float(differences[k, column[node]]) for k, node in enumerate(("vfix", "vbn"))},
            "f_ring": float(nominal[0])}


# FILTER

def filter_deck(c, vctl):
    vdd = c["vdd"]
    return f"""filter impedance at vctl
{spice.includes()}
Vsupply vdd 0 {vdd:.6g}
Vlogic vddl 0 {vdd:.6g}
Vpre vpre 0 {vctl:.5f}
Xlf vctl vc vpre loop_en pre_vc pre_fil vdd 0 lf
{loop.control('loop_en', 1)}{loop.control('pre_vc', 0)}{loop.control('pre_fil', 0)}
* DC HOLD
* The inductor sets vctl's operating point and is open at the analysis' frequencies.
Vhold hold 0 {vctl:.5f}
Lhold hold vctl 1e6
Iac vdd vctl DC 0 AC 1
.control
ac {FILTER_POINTS}
wrdata filter.dat real(v(vctl)) imag(v(vctl))
quit
.endc
.end
"""


def measure_filter(c, folder, vctl):
    spice.run(filter_deck(c, vctl), "filter", folder, allow=OP_WARNINGS)
    data = np.loadtxt(folder / "filter.dat", ndmin=2)
    if data.shape[1] != 4:
        raise MeasureError(f"filter.dat has {data.shape[1]} columns, 4 expected")
    freq = data[:, 0]
    keep = freq >= 1e5
    return filter_fit(freq[keep], data[keep, 1] + 1j * data[keep, 3])


# PRESET PATH

def preset_deck(c):
    """vpre charging the filter from tap 2 to tap 6, with the ring's vc gates as load."""
    vdd = c["vdd"]
    bits = "".join(loop.control(f"psel{bit}", pwl(steps([vdd * (k >> bit & 1) for k in (PRESET_FROM, PRESET_TO)],
                                                          [0.0, PRESET_START])))
                   for bit in range(3))
    return f"""preset path charging the filter
{spice.includes()}
{loop.supplies()}
Xbias ib vsw vfix vpre psel0 psel1 psel2 vdd 0 bias
Nib ib ib 0 0 nmos_lvt l=80n nfin=2
{bits}{loop.control('pre_vc', 1)}{loop.control('pre_fil', 1)}{loop.control('loop_en', 0)}
Xlf vctl vc vpre loop_en pre_vc pre_fil vdd 0 lf
Nring ringd vc vdd vdd pmos_slvt l=40n nfin={RING_GATE_FINS}
{OPTIONS}
.control
tran 10p {PRESET_START + PRESET_SPAN:.4e} 0 20p
wrdata preset.dat v(vctl) v(vpre)
quit
.endc
.end
"""


def preset_fit(t, v, start, target):
    """Slew (V/s), natural frequency (rad/s) and damping of the filter's charge toward target after start.

    The response is the logic bench's model of the precharge buffer, a
    second-order system whose rate of change is limited, fitted by least
    squares over PRESET_FIT_SPAN from the value at start.
    """
    from scipy.optimize import least_squares

    from tb import analog

    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 10 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) \
            or np.any(np.diff(t) <= 0):
        raise MeasureError("the preset run's waveform is garbled")
    if t[0] > start or t[-1] < start + PRESET_FIT_SPAN:
        raise MeasureError(f"the preset run from {t[0]:.3g} to {t[-1]:.3g} s does not cover its fit")
    first = float(np.interp(start, t, v))
    if abs(target - first) < PRESET_LEAST_STEP:
        raise MeasureError(f"the preset run moved {1e3 * (target - first):.1f} mV, too little to fit")
    grid = np.linspace(0.0, PRESET_FIT_SPAN, 301)
    measured = np.interp(start + grid, t, v)

    def residual(x):
        times, values, _ = analog.preset_response(first, 0.0, target, PRESET_FIT_SPAN, *np.exp(x))
        return np.interp(grid, times, values) - measured

    result = least_squares(residual, np.log([3e6, 70e6, 0.4]), x_scale=1.0)
    miss = float(np.sqrt(np.mean(result.fun ** 2)))
    if miss > PRESET_MISS:
        raise MeasureError(f"the preset model misses the run by {1e3 * miss:.1f} mV rms")
    slew, natural, damping = np.exp(result.x)
    return float(slew), float(natural), float(damping), miss


def measure_preset(c, folder):
    spice.run(preset_deck(c), "preset", folder, allow=OP_WARNINGS)
    t, (vctl, vpre) = spice.read_wrdata(folder / "preset.dat", 2)
    return preset_fit(t, vctl, PRESET_START, float(np.mean(vpre[t > t[-1] - 20e-9])))


# LOCK TIME

def lock_parameters(c, measured, preset, bypass, range_pump):
    """The measurements in the layout of the logic bench's parameter sets.

    bypass is bypass_effect()'s result. The loop model takes one step and one
    drift for every N, so each is the largest in size over the ratios.
    range_pump gives iu and up_to_down with the pump's range bit set.
    """
    tuning = {str(band): [list(map(float, vcs)), list(map(float, freqs))]
              for band, (vcs, freqs) in measured["band_tuning"].items()}
    return {
        "corner": c["name"], "source": f"model bench at {c['name']}, measured in this run",
        "vdd": c["vdd"], "fref": FREF,
        "band_f_tap0": list(map(float, measured["band_f_tap0"])),
        "band_f_tap7": list(map(float, measured["band_f_tap7"])),
        "tap_vc": list(map(float, measured["tap_vc"])), "band_tuning": tuning,
        "iu": float(measured["iu"]), "up_to_down": float(measured["up_to_down"]),
        "iu_ref100": float(range_pump["iu"]), "up_to_down_ref100": float(range_pump["up_to_down"]),
        "r": measured["r"], "c1": measured["c1"], "c2": measured["c2"], "reset_width": measured["reset_width"],
        "preset_slew": preset[0], "preset_natural": preset[1], "preset_damping": preset[2],
        "bias_step_hz": float(max(bypass["bias_step_hz"].values(), key=abs)),
        "bias_drift_hz": float(max(bypass["bias_drift_hz"].values(), key=abs)),
        "bias_tau_s": float(bypass["bias_tau_s"]),
    }


LOCK_MODES = {"integer": "lock", "ref100": "lock100"}  # run folder of each mode's cases


def lock_names(mode):
    """Names of one mode's lock-time cases; the 100 MHz mode's list must hold every N from 35 to 45."""
    from tb import test_lock

    cases = test_lock.cases(mode)
    covered = {case.n for case in cases}
    wanted = set(REF100_RATIOS if mode == "ref100" else RATIOS)
    if covered != wanted:
        raise MeasureError(f"the {mode} lock cases cover N {sorted(covered)}, {sorted(wanted)} needed")
    return [case.name for case in cases]


def write_parameters(folder, params):
    path = Path(folder).resolve() / f"logic_params_{params['corner']}.json"
    path.write_text(json.dumps(params, indent=1) + "\n")
    return path


def lock_times(folder, path, mode="integer"):
    """Lock time (us) of each case of one mode of the controller closed around the model, and the cases' notes.

    path is the parameter set from write_parameters(). A case that never
    locks gives the time it ran instead, which the row then judges as a lock
    time.
    """
    import logic

    run = Path(folder).resolve() / LOCK_MODES[mode]
    run.mkdir(exist_ok=True)
    summary = run / "summary.jsonl"
    summary.unlink(missing_ok=True)
    names = lock_names(mode)
    try:
        logic.check_tools()
        outcomes = logic.run_cases(run, "tb.test_lock", names, {"SAIGA_LOGIC_PARAMS": str(path),
                                                                 "SAIGA_LOGIC_SUMMARY": str(summary),
                                                                 "SAIGA_LOCK_MODE": mode})
        entries = logic.read_summaries(summary)
    except logic.BenchError as error:
        raise MeasureError(f"lock time: {error}") from error
    rows = []
    for name in names:
        entry = entries.get(name)
        if entry is None or ("lock_us" not in entry and "no_lock_us" not in entry):
            raise MeasureError(f"lock time: case {name} left no time")
        rows.append((name, entry.get("lock_us", entry.get("no_lock_us")), "lock_us" in entry,
                     outcomes[name], entry))
    return rows


# NOISE

STAGE_NODES = ["xvco.p1", "xvco.n1", "xvco.p2", "xvco.n2", "xvco.vbn", "vc", "vfix", "vdd"]


def noise_deck(c, code, values, name):
    """One ring stage held at one snapshot's voltages, with the noise current into its kicked output.

    The outputs are held by sources, so every device's noise current on a
    node flows through its source, which a unit transresistance reads out.
    The capacitor devices' drains float, and near the top of the swing the
    operating point found them 0.4 V from their sources with a flat 4 nA/rtHz
    of source-resistance noise, so nodesets put them at their sources.
    """
    sources = "\n".join(f"V{node} {node} 0 DC {value:.6f}{' AC 1' if node == 'inp' else ''}"
                        for node, value in values.items())
    bits = "\n".join(f"Vb{bit} b{bit} 0 {c['vdd'] * (code >> bit & 1):.4f}" for bit in range(4))
    return f"""ring stage noise at one bias point of the cycle
{spice.includes()}
{sources}
{bits}
Xstage inp inn outp outn vc vfix vbn vdd 0 ring_stage
Xbank outp outn b0 b1 b2 b3 0 band_bank
Hsense sense 0 Voutp 1
.nodeset v(xstage.capp)={values['outp']:.6f} v(xstage.capn)={values['outn']:.6f}
.options sparse
.control
noise v(sense) vinp {NOISE_POINTS}
wrdata {name}.dat noise1.onoise_spectrum
quit
.endc
.end
"""


def snapshots(t, waves, rises, count=SNAPSHOTS):
    """Node voltages at count evenly spaced phases of the last whole cycle of the node's rises.

    waves maps a node name to its samples on t. Returns the phases (rad) and
    a list of {name: volts}.
    """
    rises = np.asarray(rises, dtype=float)
    if rises.size < 2:
        raise MeasureError("a whole cycle of the node is needed")
    start, stop = rises[-2], rises[-1]
    phases = 2 * np.pi * np.arange(count) / count
    times = start + (stop - start) * phases / (2 * np.pi)
    return phases, [{name: float(np.interp(moment, t, values)) for name, values in waves.items()} for moment in times]


def read_spectrum(path, least=10):
    """Frequencies and densities squared (A^2/Hz) of a wrdata noise file."""
    try:
        freq, (density,) = spice.read_wrdata(path, 1)
    except spice.SimError as error:
        raise MeasureError(str(error)) from error
    if freq.size < least or not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))) \
            or np.any(density <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{Path(path).name} is garbled")
    return freq, density ** 2


def measure_noise(c, folder, code, points):
    spectra = []
    for k, values in enumerate(points):
        spice.run(noise_deck(c, code, values, f"noise{k}"), f"noise{k}", folder, allow=OP_WARNINGS)
        spectra.append(read_spectrum(folder / f"noise{k}.dat"))
    freq = spectra[0][0]
    if any(f.shape != freq.shape or np.any(f != freq) for f, _ in spectra):
        raise MeasureError("the snapshots' noise runs differ in frequency")
    return freq, np.array([psd for _, psd in spectra])


# OSCILLATOR RUNS

def run_point(c, folder, name, code, vsg, guess, cycles, vectors, supply=None, logic=None, step=None):
    """One transient at a single band code and VSG; returns t and the vectors' samples."""
    step = step or min(MAX_STEP, 1 / (STEPS_PER_CYCLE * 1.1 * guess))
    stop = START_TIME + cycles / (0.95 * guess)

    def build(nudge, scale):
        return ring_deck(c, f"{name} single point", [(0.0, code, vsg)], step, stop, vectors,
                         supply, logic, nudge, scale)

    run_ring(c, folder, name, build)
    return spice.read_wrdata(folder / f"{name}.dat", len(vectors))


def static_pushing(c, folder, code, vsg, guess):
    """Signed pushing (%/%) from VDD 1% low and 1% high, vc held relative to VDD, and the two frequencies.

    Also returns t and the first stage's outputs of the low run, from which
    the band switches' settled levels are found.
    """
    found = {}
    for label, scale in (("low", 1 - SUPPLY_STEP), ("high", 1 + SUPPLY_STEP)):
        supply = f"{c['vdd'] * scale:.6g}"
        t, (out, vdd, p, n) = run_point(c, folder, f"push_{label}", code, vsg, guess, PUSH_CYCLES + 4,
                                        ["v(ck_out)", "v(vdd)", "v(xvco.p1)", "v(xvco.n1)"], supply, supply)
        edges = wave.crossings(t, out - 0.5 * vdd, 0.0, "rise")
        edges = edges[edges > START_TIME + 3 / guess]
        found[label] = segment_frequencies(edges, [(edges[0], edges[-1])])[0]
        if label == "low":
            stage = (t, p, n)
    return central_pushing(found["low"], found["high"]), found["low"], found["high"], stage


def central_pushing(f_low, f_high, step=SUPPLY_STEP):
    """Relative change of frequency per relative change of VDD (%/%) from VDD·(1 ± step)."""
    if not all(np.isfinite(value) and value > 0 for value in (f_low, f_high)):
        raise MeasureError(f"frequencies must be positive and finite: {f_low}, {f_high}")
    return (f_high - f_low) / (0.5 * (f_high + f_low)) / (2 * step)


def ripple_run(c, folder, code, vsg, guess, seeds):
    """Output edges and supply samples under a sine of RIPPLE_PP on VDD.

    seeds are the open band switches' settled levels (loop.bank_seeds()),
    which the nodes take in the operating point, so the ring does not drift.
    """
    vdd = c["vdd"]
    supply = f"SIN({vdd:.6g} {0.5 * RIPPLE_PP:.6g} {RIPPLE_FREQ:.6g} {RIPPLE_LEAD:.6e})"
    stop = RIPPLE_LEAD + RIPPLE_PERIODS / RIPPLE_FREQ + 0.3e-9
    step = min(MAX_STEP, 1 / (STEPS_PER_CYCLE * 1.1 * guess))
    holds = loop.bank_holds("xvco.", seeds)

    def build(nudge, scale):
        deck = ring_deck(c, "ripple single point", [(0.0, code, vsg)], step, stop, ["v(ck_out)", "v(vdd)"],
                         supply, None, nudge, scale)
        return deck.replace("* START\n", "* BAND SWITCHES SETTLED\n" + holds + "\n* START\n", 1)

    run_ring(c, folder, "ripple", build)
    t, (out, vdd_wave) = spice.read_wrdata(folder / "ripple.dat", 2)
    return t, wave.crossings(t, out - 0.5 * vdd_wave, 0.0, "rise"), vdd_wave


def ripple_pushing(c, run):
    """Pushing (%/%) under a sine on VDD from the output's frequency modulation at the ripple's rate.

    run is a ripple_run result. The ripple's own amplitude is fitted on
    v(vdd), after the supply's series resistance.
    """
    t, edges, vdd_wave = run
    f0, deviation, phase = ripple_deviation(edges, RIPPLE_FREQ, RIPPLE_LEAD, RIPPLE_PERIODS)
    amplitude = tone_amplitude(t, vdd_wave, RIPPLE_FREQ, RIPPLE_LEAD, RIPPLE_PERIODS)
    return 100 * (deviation / f0) / (100 * amplitude / c["vdd"]), f0, deviation, amplitude, phase


def tone_amplitude(t, v, frequency, start, periods):
    """Amplitude of v's tone at frequency over a whole number of periods from start."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    stop = start + periods / frequency
    if t[0] > start or t[-1] < stop:
        raise MeasureError("the run does not cover the ripple's fitted span")
    grid = np.linspace(start, stop, 4001)
    samples = np.interp(grid, t, v)
    angle = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.ones_like(grid), np.sin(angle), np.cos(angle)])
    (_, a, b), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(np.hypot(a, b))


def isf_run(c, folder, code, vsg, guess):
    """Charge kicks on one ring node; returns the ISF, the cycle's snapshots, ring power and swing."""
    period = 1 / guess
    first = START_TIME + 4 * period
    # a golden-ratio step of phase covers the cycle for any kick count, and a
    # small error in the period guess does not bunch the kicks
    spacing = (KICK_CYCLES + KICK_PHASE_STEP) * period
    kicks = first + spacing * np.arange(KICKS)
    stop = kicks[-1] + (KICK_CYCLES + 0.5) * period
    amplitude = KICK_CHARGE / KICK_WIDTH
    points = []
    for kick in kicks:
        begin = kick - KICK_WIDTH / 2 - 1e-12
        points += [(begin, 0.0), (begin + 1e-12, amplitude), (begin + KICK_WIDTH + 1e-12, amplitude),
                   (begin + KICK_WIDTH + 2e-12, 0.0)]
    source = f"Iisf 0 {KICK_NODE} {pwl([(0.0, 0.0)] + points)}\n"
    vectors = ["v(ck_out)", "v(vdd)"] + [f"v({node})" for node in STAGE_NODES if node != "vdd"] + \
        ["i(vsupply)"] + TAILS
    step = 1 / (ISF_STEPS_PER_CYCLE * guess)

    def build(nudge, scale):
        deck = ring_deck(c, "isf kicks", [(0.0, code, vsg)], step, stop, vectors, nudge=nudge, scale=scale)
        return deck.replace("* START\n", "* KICKS\n" + source + "\n* START\n", 1)

    run_ring(c, folder, "isf", build)
    t, columns = spice.read_wrdata(folder / "isf.dat", len(vectors))
    named = dict(zip(vectors, columns))
    out, vdd = named["v(ck_out)"], named["v(vdd)"]
    node, partner = named[f"v({KICK_NODE})"], named[f"v({KICK_PARTNER})"]
    edges = wave.crossings(t, out - 0.5 * vdd, 0.0, "rise")
    edges = edges[edges > START_TIME + 2 * period]
    rises = wave.crossings(t, node - partner, 0.0, "rise")
    phase, dphi, measured_period = isf_from_edges(edges, kicks, rises, KICK_CHARGE)

    # kick-free stretch before the first kick
    quiet = rises[(rises > START_TIME + 2 * period) & (rises < kicks[0])]
    if quiet.size < 2:
        raise MeasureError("no whole cycle before the first kick")
    begin, end = quiet[0], quiet[-1]
    inside = (t >= begin) & (t <= end)
    waves = {"inp": named["v(xvco.p1)"], "inn": named["v(xvco.n1)"], "outp": node, "outn": partner,
             "vbn": named["v(xvco.vbn)"], "vc": named["v(vc)"], "vfix": named["v(vfix)"], "vdd": vdd}
    snap_phases, snaps = snapshots(t, waves, quiet)
    tails = sum(named[tail] for tail in TAILS)
    ring_power = window_mean(t, vdd * tails, begin, end)
    supply_power = window_mean(t, -vdd * named["i(vsupply)"], begin, end)
    swing = float(node[inside].max() - node[inside].min())
    return {"phase": phase, "dphi_dq": dphi, "period": measured_period, "kicks": kicks,
            "snapshot_phase": snap_phases, "snapshots": snaps, "ring_power": ring_power,
            "supply_power": supply_power, "swing": swing}


def window_mean(t, v, start, stop):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    grid = np.linspace(start, stop, 2001)
    return float(np.trapezoid(np.interp(grid, t, v), grid) / (stop - start))


# DEVICE NOISE

def sense_source(weights, name="sense"):
    """A behavioural output that sums node voltages with weights.

    Every device's noise is read at this one output, so nodes that share a
    source add coherently, with their signs.
    """
    if not weights or not all(isinstance(w, (int, float, np.floating)) and np.isfinite(w)
                              for w in weights.values()):
        raise MeasureError(f"weights of {name} are not usable: {weights}")
    terms = " + ".join(f"({float(w):.8e})*v({node})" for node, w in weights.items())
    return f"B{name} {name} 0 V={terms}\n"


def noise_parts(output, source, points, raw):
    """Control lines for a .noise that writes every device's contribution at output to raw (ASCII)."""
    return (f"noise v({output}) {source} {points} 1\n"
            f"setplot previous\nset filetype=ascii\nwrite {raw}\n")


def read_raw(path):
    """Vector names and values (points by vectors) of an ASCII raw file of real vectors."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path.name} is missing")
    text = path.read_text()
    try:
        head, body = text.split("Values:\n", 1)
        count = int(re.search(r"^No\. Variables:\s*(\d+)", head, re.MULTILINE).group(1))
        points = int(re.search(r"^No\. Points:\s*(\d+)", head, re.MULTILINE).group(1))
        names = [line.split()[1] for line in head.split("Variables:\n", 1)[1].splitlines() if line.strip()]
        words = body.split()
        if len(words) != points * (count + 1) or len(names) != count:
            raise ValueError(f"{len(words)} numbers for {points} points of {count} vectors")
        values = np.array([float(word) for k, word in enumerate(words) if k % (count + 1)], dtype=float)
    except (AttributeError, IndexError, ValueError) as error:
        raise MeasureError(f"{path.name} is garbled: {error}") from error
    return names, values.reshape(points, count)


def read_noise_parts(path):
    """Frequencies, total and each device's density (V/rtHz) from a raw file written by noise_parts().

    ngspice writes a vector for each device and one for each of its noise
    generators, named after the device. Only the devices are kept, and their
    power must add up to the total. Also returns |output/input| at the lowest
    frequency, from onoise over inoise.
    """
    names, values = read_raw(path)
    name = Path(path).name
    if names[0] != "frequency" or "onoise_spectrum" not in names or "inoise_spectrum" not in names \
            or values.shape[0] < 2:
        raise MeasureError(f"{name} is not a noise summary")
    if not np.all(np.isfinite(values)) or np.any(values < 0) or np.any(np.diff(values[:, 0]) <= 0):
        raise MeasureError(f"{name} holds a garbled value")
    columns = {}
    for k, vector in enumerate(names):
        columns.setdefault(vector, k)
    devices = sorted(vector for vector in columns if vector.startswith("onoise_") and vector != "onoise_spectrum")
    owners = set(devices)
    devices = [vector for vector in devices if not any(vector.startswith(other + "_") for other in owners)]
    parts = {vector[len("onoise_"):]: values[:, columns[vector]] for vector in devices}
    total = values[:, columns["onoise_spectrum"]]
    if not parts or not np.allclose(sum(part ** 2 for part in parts.values()), total ** 2, rtol=1e-4, atol=0):
        raise MeasureError(f"{name}: the devices' noise does not add up to the total")
    inputs = values[0, columns["inoise_spectrum"]]
    if not inputs > 0:
        raise MeasureError(f"{name} has no input noise to refer to")
    return values[:, 0], total, parts, float(total[0] / inputs)


def device_path(device):
    """Instance path of a device as ngspice names it in a noise summary, as a tuple."""
    words = device.lower().split(".")
    if len(words) > 1 and len(words[0]) == 1:
        words = words[1:]
    if not all(words):
        raise MeasureError(f"device name {device!r} is garbled")
    return tuple(words)


def group_noise(parts, groups, bench=("bench",)):
    """Noise power (units^2/Hz) by group of top-level instances.

    groups maps a group to the instance names it holds. Devices at the top of
    the deck and in the bench's own instances (bench) go to "bench"; a device
    in any other instance raises, so no device is dropped unseen.
    """
    owner = {instance: group for group, instances in groups.items() for instance in instances}
    found = {group: 0.0 for group in list(groups) + ["bench"]}
    for device, density in parts.items():
        path = device_path(device)
        if len(path) == 1 or path[0] in bench:
            group = "bench"
        elif path[0] in owner:
            group = owner[path[0]]
        else:
            raise MeasureError(f"device {device} belongs to no group")
        found[group] = found[group] + np.asarray(density, dtype=float) ** 2
    return found


# BIAS NETWORK NOISE

BIAS_GROUPS = {"bias": ("xbias", "xlpf"), "replica": ("xrep",), "ring": tuple(f"xs{stage}" for stage in range(5))}
BIAS_BENCH = ("xbyp",) + tuple(f"xpsel{bit}" for bit in range(3))  # control buffers


def bias_noise_deck(c, vc, weights, name):
    """Bias cell, low-pass, replica and five static ring stages, read out as the ring's frequency.

    weights maps vfixf and vbn to the ring's open sensitivities (Hz/V).
    """
    vdd = c["vdd"]
    common = vdd - 0.5 * SWING
    stages = "".join(f"Xs{stage} vin vin o{stage}p o{stage}n vc vfixf vbn vdd 0 ring_stage\n" for stage in range(5))
    guesses = " ".join(f"v(xs{stage}.cap{side})={common:.4f}" for stage in range(5) for side in "pn")
    # vnsw sweeps inside vnfx, nine points for the cost of one operating point
    sweep = " ".join(f"{source} {-SWEEP_STEP:g} {SWEEP_STEP:g} {SWEEP_STEP:g}" for source in ("vnsw", "vnfx"))
    return f"""bias network noise at the ring's frequency
{spice.includes()}

* SUPPLIES AND CONTROL VOLTAGE
* vdd and vc are ideal. The deck leaves out the supply's noise, which the
* pushing rows cover, and vc's own (filter resistor and pump), which the model
* counts in its own terms.
Vsupply vdd 0 {vdd:.6g}
Vlogic vddl 0 {vdd:.6g}
Vvc vc 0 {vc:.5f}

* BIAS AND LOW-PASS
Xbias ib vsw_cell vfix_cell vpre {loop.ports('psel')} vdd 0 bias
Nib ib ib 0 0 nmos_lvt l=80n nfin=2
Vnsw vsw vsw_cell DC 0 AC 1
Vnfx vfix vfix_cell DC 0
Xlpf vsw vfix vswf vfixf byp vdd 0 bias_lpf
{loop.bus('psel', loop.tap(c, vc))}{loop.control('byp', 0)}
* REPLICA AND RING GATE LOAD
* The stages' inputs sit at the balanced common mode, so the deck has a DC
* point and the stages load vfixf and vbn with their own gates.
Vcommon vin 0 {common:.5f}
Xrep vc vfixf vswf vbn vdd 0 replica
{stages}
* RING FREQUENCY
{sense_source(weights)}
.nodeset {guesses}
.options sparse
.control
{noise_parts('sense', 'vnsw', BIAS_NOISE_POINTS, f'{name}.raw')}dc {sweep}
wrdata {name}_sweep.dat v(vfixf) v(vbn) v(sense)
quit
.endc
.end
"""


def sweep_slope(values, step=SWEEP_STEP):
    """Slope of three values at -step, 0 and +step, which must lie near a line."""
    values = np.asarray(values, dtype=float)
    if values.shape != (3,) or not np.all(np.isfinite(values)):
        raise MeasureError(f"a sweep of three points is needed: {values}")
    slope = (values[2] - values[0]) / (2 * step)
    bend = values[2] - 2 * values[1] + values[0]
    # The product's sweeps bend by up to 8% (vsw at ff in the clean-clone run of 000b6ba).
    if abs(bend) > 0.1 * abs(values[2] - values[0]):
        raise MeasureError(f"the sweep bends by {abs(bend) / abs(values[2] - values[0]):.0%} of its rise")
    return float(slope)


def read_sweep(path, weights):
    """Closed sensitivities (Hz/V) of the ring to vsw and vfix from the nested sweep of their series sources.

    They are taken from v(vfixf) and v(vbn) with the weights, because v(sense)
    holds tens of gigahertz and its own difference is only checked.
    """
    try:
        sweep, (fix, tail, sense) = spice.read_wrdata(path, 3)
    except spice.SimError as error:
        raise MeasureError(str(error)) from error
    steps_ = np.array([-SWEEP_STEP, 0.0, SWEEP_STEP])
    if sweep.size != 9 or not np.allclose(sweep, np.tile(steps_, 3), atol=1e-9):
        raise MeasureError(f"{Path(path).name} is not a nested sweep of three by three points")
    found = {}
    for node, rows in (("vsw", slice(3, 6)), ("vfix", slice(1, 9, 3))):
        slope = sweep_slope(weights["vfixf"] * (fix[rows] - fix[rows][1]) + weights["vbn"] * (tail[rows] - tail[rows][1]))
        direct = sweep_slope(sense[rows] - sense[rows][1])
        if abs(direct - slope) > 0.02 * abs(slope) + 1e6:
            raise MeasureError(f"{Path(path).name}: v(sense) moves {direct:.4g} Hz/V with {node}, its nodes {slope:.4g}")
        found[node] = slope
    return found


def measure_bias_noise(c, folder, name, vc, weights):
    """The ring's frequency noise from the bias network and the replica at one lock point.

    Returns the frequencies, the densities by group (Hz^2/Hz, single-sided),
    the closed sensitivities to vsw and vfix from the sweep, and |df/dvsw|
    from the noise run's gain at its lowest frequency.
    """
    spice.run(bias_noise_deck(c, vc, weights, name), name, folder, allow=OP_WARNINGS)
    freq, total, parts, gain = read_noise_parts(folder / f"{name}.raw")
    return {"freq": freq, "total": total ** 2, "groups": group_noise(parts, BIAS_GROUPS, BIAS_BENCH),
            "ac_vsw": gain, "closed": read_sweep(folder / f"{name}_sweep.dat", weights)}


# BIAS BYPASS

PROBED = ("vfix", "vsw")


def bypass_deck(c, vc):
    """Bias cell, low-pass, replica and the ring's gate load, with the bypass falling in a transient.

    byp is low for the operating point and the AC and noise runs, and starts
    high in the transient, whose first point is then the operating point with
    the bypass closed. The noise runs give the bias nodes' own densities.
    """
    vdd = c["vdd"]
    common = vdd - 0.5 * SWING
    stages = "".join(f"Xs{stage} vin vin o{stage}p o{stage}n vc vfixf vbn vdd 0 ring_stage\n" for stage in range(5))
    guesses = " ".join(f"v(xs{stage}.cap{side})={common:.4f}" for stage in range(5) for side in "pn")
    edge = 10e-12
    fall = f"DC 0 PWL(0 {vdd:.4f} {BYPASS_FALL - edge:.4e} {vdd:.4f} {BYPASS_FALL + edge:.4e} 0)"
    nodes = "v(vfixf) v(vfix) v(vswf) v(vsw)"
    probes = "".join(f"noise v({node}) vafx {NODE_NOISE_POINTS}\nsetplot previous\n"
                     f"wrdata bypass_{node}_noise.dat onoise_spectrum\n" for node in PROBED)
    return f"""bias low-pass bypass opening
{spice.includes()}

* SUPPLIES AND CONTROL VOLTAGE
Vsupply vdd 0 {vdd:.6g}
Vlogic vddl 0 {vdd:.6g}
Vvc vc 0 {vc:.5f}

* BIAS AND LOW-PASS
Xbias ib vsw_cell vfix_cell vpre {loop.ports('psel')} vdd 0 bias
Nib ib ib 0 0 nmos_lvt l=80n nfin=2
Vasw vsw vsw_cell DC 0
Vafx vfix vfix_cell DC 0 AC 1
Xlpf vsw vfix vswf vfixf byp vdd 0 bias_lpf
{loop.bus('psel', loop.tap(c, vc))}{loop.control('byp', fall)}
* REPLICA AND RING GATE LOAD
Vcommon vin 0 {common:.5f}
Xrep vc vfixf vswf vbn vdd 0 replica
{stages}.nodeset {guesses}
.options method=trap
.control
op
wrdata bypass_op.dat {nodes}
ac dec 20 1e3 1e8
wrdata bypass_fix.dat v(vfixf)
{probes}tran 0.1n {BYPASS_STOP:.4e} 0 0.2n
wrdata bypass.dat {nodes}
quit
.endc
.end
"""


def bypass_step(t, node, fall=BYPASS_FALL, fit=BYPASS_FIT):
    """Step of a node (V) where the bypass opens, and its level before.

    The node after the injection is fitted to a line over fit, which the
    leakage ramps it along, and taken back to the fall time.
    """
    t, node = np.asarray(t, dtype=float), np.asarray(node, dtype=float)
    if t.ndim != 1 or t.shape != node.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(node))) \
            or np.any(np.diff(t) <= 0):
        raise MeasureError("the bypass run's waveform is garbled")
    before = (t >= 0.2 * fall) & (t <= 0.9 * fall)
    after = (t >= fit[0]) & (t <= fit[1])
    if np.count_nonzero(before) < 3 or np.count_nonzero(after) < 10 or t[-1] < fit[1] * (1 - 1e-6):
        raise MeasureError(f"the bypass run from {t[0]:.3g} to {t[-1]:.3g} s does not cover its windows")
    slope, start = np.polyfit(t[after] - fall, node[after], 1)
    held = float(np.mean(node[before]))
    return float(start - held), held


def corner_tau(freq, response):
    """Time constant (s) of a first-order low-pass from its -3 dB frequency."""
    freq = np.asarray(freq, dtype=float)
    gain = np.abs(np.asarray(response, dtype=complex))
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 4 or not np.all(np.isfinite(gain)) \
            or np.any(np.diff(freq) <= 0):
        raise MeasureError("the low-pass response is garbled")
    gain = gain / gain[0]
    below = np.nonzero(gain < np.sqrt(0.5))[0]
    if gain[0] < 0.99 * gain.max() or below.size == 0 or below[0] == 0:
        raise MeasureError("the response does not fall through -3 dB inside its sweep")
    k = below[0]
    corner = np.exp(np.interp(np.log(np.sqrt(0.5)), np.log(gain[[k, k - 1]]), np.log(freq[[k, k - 1]])))
    return float(1 / (2 * np.pi * corner))


def bypass_offsets(c, folder, vc):
    """Bypass figures in volts and seconds, from one deck at vc.

    Returns the steps of vfixf and vswf where the bypass opens, the offsets
    vfixf - vfix and vswf - vsw with the bypass open (low) and closed (high), the time
    constant of vfix's low-pass with its load, and the densities of PROBED
    (V^2/Hz at 100 kHz and 1 MHz) before the low-pass.
    """
    spice.run(bypass_deck(c, vc), "bypass", folder, allow=OP_WARNINGS)
    try:
        point = np.loadtxt(folder / "bypass_op.dat", ndmin=2)
        t, (fixf, fix, swf, sw) = spice.read_wrdata(folder / "bypass.dat", 4)
        response = np.loadtxt(folder / "bypass_fix.dat", ndmin=2)
    except (spice.SimError, OSError, ValueError) as error:
        raise MeasureError(f"bypass run: {error}") from error
    if point.shape != (1, 8) or not np.all(np.isfinite(point)):
        raise MeasureError(f"bypass_op.dat holds {point.shape}, one operating point of four nodes expected")
    fix_low, fix_cell, sw_low, sw_cell = point[0, 1::2]
    if response.shape[1] != 3:
        raise MeasureError(f"bypass_fix.dat has {response.shape[1]} columns, 3 expected")
    step_fix, _ = bypass_step(t, fixf)
    step_sw, _ = bypass_step(t, swf)
    densities = {}
    for node in PROBED:
        points, density = read_spectrum(folder / f"bypass_{node}_noise.dat", least=2)
        if points.size != 2 or not np.allclose(points, [1e5, 1e6], rtol=1e-6):
            raise MeasureError(f"bypass_{node}_noise.dat is not at 100 kHz and 1 MHz")
        densities[node] = density
    return {
        "densities": densities,
        "step": {"vfix": step_fix, "vsw": step_sw},
        "open": {"vfix": float(fix_low - fix_cell), "vsw": float(sw_low - sw_cell)},
        "closed": {"vfix": float(fixf[0] - fix[0]), "vsw": float(swf[0] - sw[0])},
        "tau": corner_tau(response[:, 0], response[:, 1] + 1j * response[:, 2]),
    }


def bypass_effect(volts, closed):
    """Ring-frequency step and drift (Hz) after the bypass opens, and the low-pass's time constant (s).

    volts is bypass_offsets()'s result; closed maps N to the ring's closed
    sensitivities {"vfix", "vsw"} (Hz/V), since a slow change of vfixf or vswf
    reaches the ring and the replica alike. The drift is the change of the
    leakage offsets from the bypass closed to open, reached with bias_tau_s.
    """
    for n, sens in closed.items():
        if not all(np.isfinite(sens.get(node, np.nan)) for node in ("vfix", "vsw")):
            raise MeasureError(f"N = {n}: no closed sensitivities to vfix and vsw")
    step = {n: sens["vfix"] * volts["step"]["vfix"] + sens["vsw"] * volts["step"]["vsw"]
            for n, sens in closed.items()}
    drift = {n: sum(sens[node] * (volts["open"][node] - volts["closed"][node]) for node in ("vfix", "vsw"))
             for n, sens in closed.items()}
    return {"bias_step_hz": step, "bias_drift_hz": drift, "bias_tau_s": volts["tau"]}


# PUMP NOISE AND PFD RESET

def pump_noise_name(irange):
    return "pump_noise_range" if irange else "pump_noise"


def pump_noise_deck(c, vctl, icode, irange=0):
    return f"""pump output noise with both pumps on
{spice.includes()}
{loop.supplies()}
Xbias ib vsw vfix vpre {loop.ports('psel')} vdd 0 bias
{loop.held('irange', irange)}Xcp up upb dn dnb vctl ib {loop.ports('icode')} irange vdd 0 cp
Vvctl vctl 0 DC {vctl:.5f} AC 1
Hsense sense 0 Vvctl 1
{loop.bus('icode', icode)}{loop.bus('psel', loop.tap(c, vctl))}\
{loop.control('up', 1)}{loop.control('upb', 0)}{loop.control('dn', 1)}{loop.control('dnb', 0)}
.options sparse
.control
{noise_parts('sense', 'vvctl', NOISE_POINTS, pump_noise_name(irange) + '.raw')}quit
.endc
.end
"""


# The mirrors behind the sink's gate filter (the bias cell, Nib, Nih and Rgf) hold
# their noise far below half the reference rate, so it is the same through a
# pump pulse and its charge grows with the pulse: it enters the loop with the
# duty squared. So does any other device whose contribution falls by 20 dB or
# more from the loop's band (its white level of equal power over PUMP_BAND) to
# SLOW_AT. The rest, the output arrays' and switches' own white channel noise,
# is independent from pulse to pulse and enters with the duty.
PUMP_SLOW = (("xbias",), ("xcp", "nib"), ("xcp", "nih"), ("xcp", "rgf"))


def split_pump(freq, parts, band=PUMP_BAND, slow_at=SLOW_AT, fall=SLOW_FALL, named=PUMP_SLOW):
    """Pump output noise power (A^2/Hz on freq) split into slow and fast devices.

    Also returns the slow devices' names and those of the named devices whose
    share does not fall by fall, which a missing gate filter would show.
    """
    freq = np.asarray(freq, dtype=float)
    if not parts or not freq[0] <= band[0] < band[1] <= slow_at <= freq[-1]:
        raise MeasureError(f"the pump's spectrum from {freq[0]:g} to {freq[-1]:g} Hz cannot be split at "
                           f"{slow_at:g} Hz")
    slow, fast, names, flat = np.zeros(freq.size), np.zeros(freq.size), [], []
    for device, density in parts.items():
        power = np.asarray(density, dtype=float) ** 2
        if power.shape != freq.shape or not np.all(np.isfinite(power)):
            raise MeasureError(f"pump noise of {device} is garbled")
        path = device_path(device)
        inside = equivalent_white(freq, np.maximum(power, 1e-300), band)
        far = np.exp(np.interp(np.log(slow_at), np.log(freq), np.log(np.maximum(power, 1e-300))))
        by_name = any(path[:len(prefix)] == prefix for prefix in named)
        if by_name and inside < fall * far:
            flat.append(device)
        if by_name or inside >= fall * far:
            slow += power
            names.append(device)
        else:
            fast += power
    return slow, fast, names, flat


def measure_pump_noise(c, folder, vctl, icode, irange=0):
    """Pump output current noise, both halves on, as white levels of equal power over the loop's band.

    Returns the level of the whole, the densities at the band's ends (A^2/Hz),
    the slow and the fast part's levels and the slow devices' names.
    """
    name = pump_noise_name(irange)
    spice.run(pump_noise_deck(c, vctl, icode, irange), name, folder, allow=OP_WARNINGS)
    freq, total, parts, _ = read_noise_parts(folder / f"{name}.raw")
    psd = total ** 2
    slow, fast, names, flat = split_pump(freq, parts)
    share = sum(equivalent_white(freq, np.maximum(parts[device] ** 2, 1e-300), PUMP_BAND) for device in flat)
    return {"white": equivalent_white(freq, psd, PUMP_BAND), "flat": flat, "flat_share": share,
            "ends": tuple(np.interp(np.log(PUMP_BAND), np.log(freq), psd)),
            "slow": equivalent_white(freq, np.maximum(slow, 1e-300), PUMP_BAND),
            "fast": equivalent_white(freq, np.maximum(fast, 1e-300), PUMP_BAND), "slow_devices": names}


def equivalent_white(freq, psd, band):
    """Mean of a density over band in linear frequency, interpolated on log axes between its points."""
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if not (freq[0] <= band[0] < band[1] <= freq[-1]):
        raise MeasureError(f"the spectrum from {freq[0]:g} to {freq[-1]:g} Hz does not cover {band}")
    grid = np.linspace(band[0], band[1], 200001)
    density = np.exp(np.interp(np.log(grid), np.log(freq), np.log(psd)))
    return float(np.trapezoid(density, grid) / (band[1] - band[0]))


def reset_deck(c, vctl, icode, edge, scale=1.0):
    return f"""pfd reset width with the pump as its load
{spice.includes()}
{loop.supplies()}
Xbias ib vsw vfix vpre {loop.ports('psel')} vdd 0 bias
Xpfd ref div up upb dn dnb lead lag vfix vdd 0 pfd
{loop.held('irange', 0)}Xcp up upb dn dnb vctl ib {loop.ports('icode')} irange vdd 0 cp
Vvctl vctl 0 {vctl:.5f}
{loop.bus('icode', icode)}{loop.bus('psel', loop.tap(c, vctl))}
{loop.clock('ref', [edge], c['vdd'])}{loop.clock('div', [edge], c['vdd'])}
{loop.pfd_clear('xpfd.')}.options method=trap chgtol=3e-17
.control
tran 1p {edge + 0.6e-9:.4e} 0 {2e-12 * scale:.3e}
wrdata reset.dat v(up) v(dn)
quit
.endc
.end
"""


def pulse_width(t, v, level, after):
    """Width of the first pulse of v above level after time after."""
    rises = wave.crossings(t, v, level, "rise")
    falls = wave.crossings(t, v, level, "fall")
    rises = rises[rises > after]
    if rises.size == 0:
        raise MeasureError("no pulse")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise MeasureError("the pulse does not end")
    return float(falls[0] - rises[0])


def measure_reset(c, folder, vctl, icode):
    """Time in which UP and DN are both high for coincident reference and divider edges."""
    edge = 0.6e-9
    loop.run_stepped(lambda scale: reset_deck(c, vctl, icode, edge, scale), "reset", folder)
    t, (up, dn) = spice.read_wrdata(folder / "reset.dat", 2)
    half = 0.5 * c["vdd"]
    both = np.minimum(up, dn)
    return pulse_width(t, both, half, edge - 0.3e-9)


# BAND SEARCH AND TRIM

def first_guess(c):
    """Band 0's frequency at tap 0, from the supply: about 5.7, 7.3 and 9.2 GHz at ss, tt and ff."""
    return 7.3e9 + (c["vdd"] - 0.70) / 0.035 * 1.75e9


def table_run(c, folder, end, vsg, guess_fast):
    """Frequencies of the bit codes at one window end, one transient with the code stepped.

    vc stays put within a run because the replica loop takes several
    nanoseconds to settle after a vc step, while a code step settles in six
    cycles.
    """
    scale = 0.79 if end == "tap7" else 1.0
    guesses = [guess_fast * scale / (1 + 0.097 * code) for code in BIT_CODES]
    found = measure_segments(c, folder, f"table_{end}", [(code, vsg) for code in BIT_CODES], guesses)
    return dict(zip(BIT_CODES, found))


def tap_voltages(vdd):
    return vdd - VSG_TAP0 + (VSG_TAP0 - VSG_TAP7) * np.arange(8) / 7


def tuning_run(c, folder, name, bands):
    """Frequency of each band in the middle of the window.

    bands maps band to its guess. Returns {band: (vc, f)}.
    """
    middle = 0.5 * (VSG_TAP0 + VSG_TAP7)
    found = measure_segments(c, folder, name, [(band, middle) for band in bands], list(bands.values()))
    return {band: (c["vdd"] - middle, f) for band, f in zip(bands, found)}


def offset_run(c, folder, name, bands):
    """The ring's open sensitivities in the middle of the window, from each band's segment and its offsets.

    bands maps band to its guess, as for tuning_run(). Returns {band: sensitivities}.
    """
    middle = 0.5 * (VSG_TAP0 + VSG_TAP7)
    _, sensitivities = measure_segments(c, folder, name, [(band, middle) for band in bands],
                                        list(bands.values()), offsets=True)
    return dict(zip(bands, sensitivities))


def lock_point(bands, tuning, n):
    """Band and vc for N, as the search and the trim pick the band, on the band's measured curve."""
    band, vc, _ = lock_gain(bands, tuning, n)
    return band, vc


def lock_gain(bands, tuning, n, fref=FREF):
    """Band, vc and the signed df/dvc there (Hz/V) for N at a reference of fref."""
    from model import trim

    band = trim.trimmed_band(bands, n, fref)
    if band not in tuning:
        raise MeasureError(f"band {band} for N = {n} was not measured")
    vc, slope = local_gain(list(zip(*tuning[band])), n * fref)
    return band, vc, slope


def picked_codes(bands, ratios, mode="integer"):
    """Every pump code that the trim can pick for the ratios, over both phase outcomes of each count."""
    from model import trim

    if mode == "ref100":
        fref, allowed = REF100_FREF, (trim.REF100_ICODE_LOW, trim.REF100_ICODE_HIGH)
        delta_counts = lambda n, fast, slow: trim.delta_counts_ref100(fast, slow)  # noqa: E731
        pick = trim.pick_icode_ref100
    else:
        fref, allowed = FREF, (trim.ICODE_LOW, trim.ICODE_HIGH)
        delta_counts = lambda n, fast, slow: trim.delta_counts(fast, slow, n, FREF)  # noqa: E731
        pick = lambda n, delta: trim.pick_icode(delta)  # noqa: E731
    codes = set()
    for n in ratios:
        band = trim.trimmed_band(bands, n, fref)
        low, high = delta_counts(n, bands.f_fast[band], bands.f_slow[band])
        for delta in range(low, high + 1):
            icode = pick(n, delta)
            if not allowed[0] <= icode <= allowed[1]:
                raise MeasureError(f"N = {n}: delta {delta} picks icode {icode}, outside "
                                   f"{allowed[0]} to {allowed[1]}")
            codes.add(icode)
    return sorted(codes)


def locked_row(name, path=None):
    """(bound, value) of a locked row with a single min or max, "min" or "max" for bound."""
    import tomllib

    try:
        rows = tomllib.loads(Path(path or spe.LIMITS).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read the limits: {error}") from error
    found = [row for row in rows if row.get("name") == name]
    bounds = [key for key in ("min", "max") if found and isinstance(found[0].get(key), (int, float))]
    if len(found) != 1 or len(bounds) != 1:
        raise MeasureError(f"the limits hold no single row {name} with one min or max")
    return bounds[0], float(found[0][bounds[0]])


def misses(value, row):
    bound, limit = row
    return value < limit if bound == "min" else value > limit


def node_noise(freq, psd, snapshot_phase, isf_phase, white_band=(1e8, 1e9)):
    """White density at each ISF phase (A^2/Hz) and the 1/f corner of the cycle's mean density (Hz).

    The snapshots' white level is the mean over white_band, taken around the
    cycle by periodic linear interpolation. The corner is fitted to the mean
    density below 100 kHz as white·(1 + corner/f).
    """
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if psd.ndim != 2 or psd.shape[1] != freq.size or psd.shape[0] != len(snapshot_phase):
        raise MeasureError("noise spectra do not match their frequencies and snapshots")
    if not (np.all(np.isfinite(psd)) and np.all(psd > 0)):
        raise MeasureError("a noise density is not positive and finite")
    high = (freq >= white_band[0]) & (freq <= white_band[1])
    low = freq <= 1e5
    if not high.any() or not low.any():
        raise MeasureError("the noise run does not reach both the flicker and the white band")
    white = psd[:, high].mean(axis=1)
    if white.max() > 20 * np.median(white):
        raise MeasureError(f"a snapshot's white noise is {white.max() / np.median(white):.0f} times the median, "
                           "so its operating point is suspect")
    phases = np.asarray(snapshot_phase, dtype=float)
    at_isf = np.interp(np.mod(isf_phase, 2 * np.pi), phases, white, period=2 * np.pi)
    mean = psd.mean(axis=0)
    excess = mean[low] / white.mean() - 1
    corner = float(np.sum(excess / freq[low]) / np.sum(1 / freq[low] ** 2))
    return at_isf, max(corner, 0.0)


# BENCH

def main():
    from model import predict, trim

    began = time.time()
    c = spice.corner()
    folder = spice.workdir()
    timings = {}
    taps = tap_voltages(c["vdd"])
    if c["temp"] < 0:
        STEP_CAP[0] = COLD_STEP
    # written once before the workers start, so no run reads it half written
    (folder / ".spiceinit").write_text(f"osdi {spice.OSDI}\nset num_threads=1\n")

    def timed(label, function, *args):
        start = time.time()
        result = function(*args)
        timings[label] = timings.get(label, 0.0) + time.time() - start
        return result

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        # BAND TABLE AND FILTER
        guess = first_guess(c)
        fast_job = pool.submit(timed, "band table", table_run, c, folder, "tap0", VSG_TAP0, guess)
        slow_job = pool.submit(timed, "band table", table_run, c, folder, "tap7", VSG_TAP7, guess)
        filter_job = pool.submit(timed, "filter", measure_filter, c, folder, taps.mean())
        (f_fast, miss_fast), (f_slow, miss_slow) = band_table(fast_job.result()), band_table(slow_job.result())

        # BANDS THAT THE SEARCH PICKS
        # The offset segments for the ring's sensitivities run after the dj
        # check in runs of their own, on the same groups of bands. A band that
        # only the 100 MHz mode picks is measured after the integer mode's, so
        # that the integer mode's runs stay as they are. It needs no offsets,
        # since that mode takes its bias noise from the integer ratios.
        tuning, groups_run = {}, []
        for ratios, fref, prefix in ((RATIOS, FREF, ""), (REF100_RATIOS, REF100_FREF, "100_")):
            for round_ in range(3):
                wanted = [band for band in predict.needed_bands(f_fast, f_slow, taps, ratios, fref)
                          if band not in tuning]
                if not wanted:
                    break
                if round_ == 2:
                    raise MeasureError(f"the search still picks unmeasured bands: {wanted}")
                middles = {band: 0.5 * (f_fast[band] + f_slow[band]) for band in wanted}
                half = (len(wanted) + 1) // 2
                groups = [{band: middles[band] for band in part} for part in (wanted[:half], wanted[half:])]
                jobs = [pool.submit(timed, "tuning", tuning_run, c, folder, f"tuning{prefix}{round_}_{k}", group)
                        for k, group in enumerate(groups) if group]
                if not prefix:
                    groups_run += [(f"{round_}_{k}", group) for k, group in enumerate(groups) if group]
                for job in jobs:
                    for band, (vc, f) in job.result().items():
                        tuning[band] = ([taps[0], vc, taps[-1]], [f_fast[band], f, f_slow[band]])
        only_ref100 = sorted(set(tuning) - {band for _, group in groups_run for band in group})
        bands = trim.Bands(f_fast, f_slow, taps[0], taps[-1])
        band14, lock14 = lock_point(bands, tuning, 14)
        band16, lock16 = lock_point(bands, tuning, 16)
        codes = picked_codes(bands, RATIOS)
        codes100 = picked_codes(bands, REF100_RATIOS, "ref100")
        band40, lock40, _ = lock_gain(bands, tuning, 40, REF100_FREF)

        # PUMP WITH THE RANGE BIT SET
        range_jobs = {icode: pool.submit(timed, "pump, range bit", pumpq_charges, c, folder, lock40, icode, 1)
                      for icode in sorted({codes100[0], codes100[-1]})}
        range_pumps = {icode: job.result() for icode, job in range_jobs.items()}
        iu100, up_to_down100 = pump_unit(range_pumps)
        r, c1, c2 = filter_job.result()
        measured = {
            "vdd": c["vdd"],
            "band_f_tap0": f_fast, "band_f_tap7": f_slow, "tap_vc": taps,
            "band_tuning": {band: (list(vcs), list(freqs)) for band, (vcs, freqs) in tuning.items()},
            "r": r, "c1": c1, "c2": c2,
        }

        # 100 MHZ MODE'S LOOP FIRST
        # A fault on the pump's range bit reruns this bench at every corner. The
        # mode's bandwidth and phase margin need only the tuning, the filter and
        # the pump with its range bit set, so where either misses its row the
        # runs after these are left out.
        loop100 = predict.loop_limits({**{key: measured[key] for key in predict.LOOP_INPUTS if key in measured},
                                       "mode": "ref100", "iu": iu100, "up_to_down": up_to_down100})
        missed = {name: loop100[key] for name, key, row in (("ref100_bw_min_mhz", "bw_min_mhz", "ref100_bandwidth_low"),
                                                            ("ref100_pm_min_deg", "pm_min_deg", "ref100_phase_margin"))
                  if misses(loop100[key], locked_row(row))}
        if missed:
            print_range_pump(range_pumps, lock40, band40, iu100, up_to_down100)
            print_loop100(loop100, r)
            verb = "misses its row" if len(missed) == 1 else "miss their rows"
            print(f"# the 100 MHz mode's {' and '.join(missed)} {verb} from the tuning, the filter and the pump with its "
                  "range bit set alone, so the integer mode's pump, the pushing, ripple, sensitivity, noise, preset "
                  "and lock-time runs are not made and the other figures are not printed")
            for name, value in missed.items():
                spice.figure(name, value)
            return

        # STATIC PUSHING AND PUMP AT THE LOCK POINTS
        static_job = pool.submit(timed, "static pushing", static_pushing, c, folder, band16, c["vdd"] - lock16,
                                 16 * FREF)
        pump_jobs = {icode: pool.submit(timed, "pump", pumpq_charges, c, folder, lock16, icode)
                     for icode in sorted({codes[0], codes[-1]})}
        static_pct, f_low, f_high, stage = static_job.result()
        pumps = {icode: job.result() for icode, job in pump_jobs.items()}
        iu, up_to_down = pump_unit(pumps)
        measured.update({"iu": iu, "up_to_down": up_to_down, "pushing_static_pct": static_pct,
                         "fref": FREF, "ns": RATIOS})

        # DETERMINISTIC JITTER FIRST
        # A fault on det_jitter reruns this bench at every corner. dj follows
        # the worse of the two pushings, so where the static one alone already
        # misses the row the ripple runs and everything after them are left out,
        # and where dj misses it after the ripple runs the rest is.
        limit = spe.row_limit(name="det_jitter")
        floor_ps = predict.det_jitter_floor(measured)
        if floor_ps * 1e-12 > limit:
            print(f"# pushing static {static_pct:+.4f} %/%; dj is at least {floor_ps:.2f} ps pp from the static "
                  "pushing alone and misses its row, so the ripple, sensitivity, noise, preset and lock-time runs "
                  "are not made and the other figures are not printed")
            spice.figure("dj_pp_ps", floor_ps)
            return

        seeds = timed("band switch levels", loop.bank_seeds, c, folder, band16, *stage)
        ripple_pct, ripple_f0, deviation, ripple_amplitude, ripple_phase = ripple_pushing(
            c, timed("ripple", ripple_run, c, folder, band16, c["vdd"] - lock16, 16 * FREF, seeds))
        measured["pushing_ripple_pct"] = ripple_pct
        dj_ps = predict.det_jitter(measured)
        if dj_ps * 1e-12 > limit:
            print(f"# pushing static {static_pct:+.4f} %/%, under ripple {ripple_pct:+.4f} %/%; "
                  f"dj {dj_ps:.2f} ps pp misses its row, so the sensitivity, noise, preset and lock-time runs are "
                  "not made and the other figures are not printed")
            spice.figure("dj_pp_ps", dj_ps)
            return

        # RING SENSITIVITIES
        offset_jobs = [pool.submit(timed, "offsets", offset_run, c, folder, f"offsets{label}", group)
                       for label, group in groups_run]

        # ISF, NOISE, RESET AND PRESET
        isf_job = pool.submit(timed, "isf", isf_run, c, folder, band14, c["vdd"] - lock14, 14 * FREF)
        pump_noise_job = pool.submit(timed, "pump noise", measure_pump_noise, c, folder, lock16, codes[-1])
        range_noise_job = pool.submit(timed, "pump noise, range bit", measure_pump_noise, c, folder, lock40,
                                      codes100[-1], 1)
        reset_job = pool.submit(timed, "pfd reset", measure_reset, c, folder, lock16, codes[-1])
        preset_job = pool.submit(timed, "preset", measure_preset, c, folder)

        # BIAS NETWORK NOISE AND BYPASS AT THE LOCK POINTS
        locks = {n: lock_gain(bands, tuning, n) for n in RATIOS}
        bypass_job = pool.submit(timed, "bypass", bypass_offsets, c, folder, lock14)
        opens = {band: found for job in offset_jobs for band, found in job.result().items()}
        bias_jobs = {n: pool.submit(timed, "bias noise", measure_bias_noise, c, folder, f"bias_noise_{n}", vc,
                                    {"vfixf": opens[band]["vfix"], "vbn": opens[band]["vbn"]})
                     for n, (band, vc, _) in locks.items()}
        isf = isf_job.result()
        freq, psd = timed("node noise", measure_noise, c, folder, band14, isf["snapshots"])
        white, corner = node_noise(freq, psd, isf["snapshot_phase"], isf["phase"])
        pump = pump_noise_job.result()
        range_noise = range_noise_job.result()
        reset_width = reset_job.result()
        preset = preset_job.result()
        bias = {n: job.result() for n, job in bias_jobs.items()}
        bypass = bypass_job.result()

    bias_freq = bias[RATIOS[0]]["freq"]
    if any(found["freq"].shape != bias_freq.shape or np.any(found["freq"] != bias_freq) for found in bias.values()):
        raise MeasureError("the bias noise runs differ in frequency")
    sensitivity = {n: {"vc": slope, "vfix": opens[band]["vfix"], "vsw": bias[n]["closed"]["vsw"],
                       "vbn": opens[band]["vbn"]} for n, (band, _, slope) in locks.items()}
    effect = bypass_effect(bypass, {n: found["closed"] for n, found in bias.items()})
    measured.update({
        "temp_c": c["temp"], "reset_width": reset_width,
        "isf_phase": isf["phase"], "isf": isf["dphi_dq"], "isf_f0": 1 / isf["period"],
        "node_white": white, "node_flicker_corner": corner,
        "pump_noise_slow": pump["slow"], "pump_noise_fast": pump["fast"],
        "ring_power": isf["ring_power"], "swing": isf["swing"],
        "bias_noise_freq": bias_freq,
        "bias_noise": {group: {n: found["groups"][group] for n, found in bias.items()} for group in ("bias", "replica")},
        "sensitivity": sensitivity,
    })

    print(f"# model bench at {c['name']}: block simulations on transistors, figures from the phase-domain model")
    print(f"# band table built from the bit weights, 1/f linear in the bank capacitance, with codes "
          f"{', '.join(map(str, BIT_CODES))} measured at both taps; code {CHECK_CODE} misses its prediction by "
          f"{100 * miss_fast:+.2f}% at tap 0 and {100 * miss_slow:+.2f}% at tap 7")
    print(f"# bands {sorted(set(tuning) - set(only_ref100))}, which N = 14 to 18 pick, measured in the middle of the "
          "window for the local Kv" + (f", and {only_ref100}, which only the 100 MHz mode picks" if only_ref100 else ""))
    print("# band  tap0 GHz  tap7 GHz")
    for band in range(16):
        source = "measured" if band in BIT_CODES else "bit weights"
        print(f"# {band:4d}  {f_fast[band] / 1e9:8.4f}  {f_slow[band] / 1e9:8.4f}  {source}")
    for band, (vcs, freqs) in sorted(tuning.items()):
        print(f"# band {band} tuning: " + ", ".join(f"{f / 1e9:.4f} GHz at {vc:.4f} V" for vc, f in zip(vcs, freqs)))
    print(f"# lock points: N = 14 on band {band14} at {lock14:.4f} V, N = 16 on band {band16} at {lock16:.4f} V; "
          f"the trim picks icode {', '.join(map(str, codes))}")
    for icode, found in pumps.items():
        print(f"# pump at icode {icode}, vctl {lock16:.4f} V: q_up {found['q_up'] * 1e15:.3f} fC, "
              f"q_dn {found['q_dn'] * 1e15:.3f} fC per {found['width'] * 1e12:.0f} ps, Iu {found['iu'] * 1e6:.4f} uA")
    print(f"# pump noise, both on at icode {codes[-1]}: {pump['ends'][0]:.3g} A^2/Hz at {PUMP_BAND[0]:g} Hz, "
          f"{pump['ends'][1]:.3g} at {PUMP_BAND[1]:g} Hz, {pump['white']:.3g} as the white level of equal power "
          f"over that span; PFD reset width {reset_width * 1e12:.1f} ps")
    print(f"# pump noise split: slow {pump['slow']:.3g} A^2/Hz ({100 * pump['slow'] / pump['white']:.1f}% of the "
          f"whole, enters with duty squared), fast {pump['fast']:.3g} ({100 * pump['fast'] / pump['white']:.1f}%, "
          f"enters with duty); slow devices outside the bias cell: "
          f"{', '.join(d for d in pump['slow_devices'] if device_path(d)[0] != 'xbias') or 'none'}; slow by name "
          f"but not 20 dB down at {SLOW_AT:g} Hz: {len(pump['flat'])} devices, "
          f"{100 * pump['flat_share'] / pump['white']:.1f}% of the whole")
    print(f"# filter from its AC impedance: R {r / 1e3:.3f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF")
    worse, kind = worst_pushing(static_pct, ripple_pct)
    print(f"# pushing at 4 GHz: static {static_pct:+.4f} %/% ({f_low / 1e9:.5f} and {f_high / 1e9:.5f} GHz at "
          f"VDD -1% and +1%), under ripple {ripple_pct:+.4f} %/% ({deviation / 1e6:.3f} MHz at "
          f"{ripple_f0 / 1e9:.4f} GHz for {2 * ripple_amplitude * 1e3:.2f} mV pp at 50 MHz, "
          f"{np.degrees(np.angle(np.exp(1j * (ripple_phase + 2 * np.pi * RIPPLE_FREQ * RIPPLE_LEAD)))):.0f} deg "
          f"from the ripple's sine); the {kind} one, "
          f"{worse:.4f} %/%, is the worse")
    print("# the ripple run starts with the open band switches' nodes at their settled levels: " +
          (", ".join(f"{node} {1e3 * level:.2f} mV" for node, level in sorted(seeds.items())) or
           "none, every bit is set"))
    print(f"# ISF on {KICK_NODE}, {isf['phase'].size} kicks of {KICK_CHARGE * 1e15:g} fC at "
          f"{1e-9 / isf['period']:.4f} GHz: rms {np.sqrt(np.mean(isf['dphi_dq'] ** 2)) * 1e-15:.4g} rad/fC, "
          f"mean {np.mean(isf['dphi_dq']) * 1e-15:.4g} rad/fC")
    print("# ISF phase (rad) and rad/fC: " + " ".join(f"{p:.2f}:{g * 1e-15:.4f}"
                                                     for p, g in zip(isf["phase"], isf["dphi_dq"])))
    print(f"# node noise over {len(isf['snapshots'])} snapshots of the cycle: white "
          f"{np.sqrt(white.min()) * 1e12:.2f} to {np.sqrt(white.max()) * 1e12:.2f} pA/rtHz, 1/f corner "
          f"{corner / 1e3:.0f} kHz")
    print(f"# ring: tails {isf['ring_power'] * 1e3:.3f} mW, supply {isf['supply_power'] * 1e3:.3f} mW, "
          f"node swing {isf['swing'] * 1e3:.1f} mV")

    print_bias(c, opens, tuning, locks, bias, bypass, effect)

    figures = predict.evaluate(measured)
    for note in figures.get("notes", []):
        print(f"# {note}")
    predict.plot(figures, folder / "phase_noise.png", c["name"])

    # 100 MHZ REFERENCE MODE
    locks100 = {n: lock_gain(bands, tuning, n, REF100_FREF) for n in REF100_RATIOS}
    range_pump = {"iu": iu100, "up_to_down": up_to_down100, "pump_noise_slow": range_noise["slow"],
                  "pump_noise_fast": range_noise["fast"], "reset_width": reset_width}
    figures100 = predict.evaluate(predict.ref100_inputs(measured, range_pump,
                                                        {n: slope for n, (_, _, slope) in locks100.items()}))
    print_range_pump(range_pumps, lock40, band40, iu100, up_to_down100, iu, up_to_down)
    print_range_noise(range_noise, pump, codes100[-1], codes[-1])
    print_ref100(figures100, locks100, only_ref100, tuning, r)
    predict.plot(figures100, folder / "phase_noise_ref100.png", f"{c['name']}, 100 MHz reference")

    # LOCK TIME
    print(f"# preset path from its run: slew {preset[0] / 1e6:.3f} V/us, natural frequency "
          f"{preset[1] / 2e6 / np.pi:.2f} MHz, damping {preset[2]:.3f}, fit within {1e3 * preset[3]:.2f} mV rms")
    # the two modes' lists run at once, each in a cocotb run of its own
    path = write_parameters(folder, lock_parameters(c, measured, preset, effect, range_pump))
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs = {mode: pool.submit(timed, f"lock time, {mode}", lock_times, folder, path, mode) for mode in LOCK_MODES}
        rows, rows100 = jobs["integer"].result(), jobs["ref100"].result()
    found = rows + rows100
    print(f"# lock time: controller RTL in Icarus closed around the model with this run's parameters, from reset "
          f"release to the lock output, {len(rows)} cases over N = 14 to 18 and {len(rows100)} over N = 35 to 45 "
          "in the 100 MHz mode, each N at several divider start phases")
    for name, value, locked, passed, entry in found:
        state = "" if locked else "(no lock in the time run) "
        print(f"# {name}: {value:.3f} us {state}band {entry.get('band')}, icode {entry.get('icode')}, "
              f"start phase {entry.get('start_phase')}{'' if passed else ', checks missed: '}"
              f"{'; '.join(entry.get('misses', []))}")
    for label, seconds in timings.items():
        print(f"# time {label}: {seconds:.0f} s")
    print(f"# time bench: {time.time() - began:.0f} s wall, {sum(timings.values()):.0f} s in runs")
    for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "rj_ps", "dj_pp_ps"):
        if name not in figures:
            raise MeasureError(f"the model gave no {name}")
        spice.figure(name, figures[name])
    spice.figure("lock_us", max(value for _, value, _, _, _ in rows))
    for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "rj_ps"):
        if name not in figures100:
            raise MeasureError(f"the model gave no {name} in the 100 MHz mode")
        spice.figure(f"ref100_{name}", figures100[name])
    spice.figure("ref100_lock_us", max(value for _, value, _, _, _ in rows100))


def print_bias(c, opens, tuning, locks, bias, bypass, effect):
    """The ring's sensitivities, the bias network's noise and the bypass figures."""
    for band, found in sorted(opens.items()):
        print(f"# band {band} in the middle of the window, open at the stages, {1e3 * OFFSET:.0f} mV each way held "
              f"{OFFSET_SETTLE + OFFSET_WINDOW:g} cycles: df/dvfix {found['vfix'] / 1e9:+.3f} GHz/V (one-sided "
              f"{found['one_sided']['vfix'][0] / 1e9:+.3f} and {found['one_sided']['vfix'][1] / 1e9:+.3f}), df/dvbn "
              f"{found['vbn'] / 1e9:+.3f} GHz/V (one-sided {found['one_sided']['vbn'][0] / 1e9:+.3f} and "
              f"{found['one_sided']['vbn'][1] / 1e9:+.3f}); the stages saw {1e3 * found['moved']['vfix']:.1f} and "
              f"{1e3 * found['moved']['vbn']:.1f} mV; ring {found['f_ring'] / 1e9:.5f} GHz against the output's "
              f"{found['f_output'] / 1e9:.5f} and the tuning run's {tuning[band][1][1] / 1e9:.5f}")
    added = sum(found["offset_time"] for found in opens.values())
    print(f"# the offset segments take {added * 1e9:.1f} ns of the offset runs")
    review = f" (design review at ss: {REVIEW_VSW_SS / 1e9:+.2f})" if c["name"] == "ss" else ""
    for n, (band, vc, slope) in locks.items():
        found = bias[n]
        total = found["total"]
        at = [int(np.argmin(np.abs(np.log(found["freq"] / point)))) for point in (1e5, 1e6)]
        shares = ", ".join(f"{group} " + " and ".join(f"{100 * found['groups'][group][k] / total[k]:.1f}" for k in at)
                           + "%" for group in ("bias", "replica", "ring", "bench"))
        print(f"# N = {n}: band {band}, vc {vc:.4f} V; df/dvc {slope / 1e9:+.3f}, closed df/dvsw "
              f"{found['closed']['vsw'] / 1e9:+.3f} GHz/V{review} (|{found['ac_vsw'] / 1e9:.3f}| from the noise run "
              f"at {found['freq'][0]:g} Hz), closed df/dvfix {found['closed']['vfix'] / 1e9:+.3f} GHz/V")
        print(f"# N = {n}: bias network noise {np.sqrt(total[at[0]]):.1f} and {np.sqrt(total[at[1]]):.1f} Hz/rtHz "
              f"at 100 kHz and 1 MHz; shares at the two: {shares} (ring and bench left out)")
    densities = bypass["densities"]
    print("# bias cell outputs before the low-pass: " + ", ".join(
        f"{node} {1e9 * np.sqrt(densities[node][0]):.1f} and {1e9 * np.sqrt(densities[node][1]):.1f} nV/rtHz"
        for node in PROBED) + " at 100 kHz and 1 MHz")
    print(f"# bypass opening: vfixf steps {1e6 * bypass['step']['vfix']:+.2f} uV, vswf "
          f"{1e6 * bypass['step']['vsw']:+.2f} uV; leakage offsets {1e3 * bypass['closed']['vfix']:+.3f} and "
          f"{1e3 * bypass['closed']['vsw']:+.3f} mV closed, {1e3 * bypass['open']['vfix']:+.3f} and "
          f"{1e3 * bypass['open']['vsw']:+.3f} mV open; bias_tau_s {effect['bias_tau_s'] * 1e6:.2f} us")
    print("# bias_step_hz " + ", ".join(f"{effect['bias_step_hz'][n] / 1e3:+.1f}" for n in locks) +
          " kHz and bias_drift_hz " + ", ".join(f"{effect['bias_drift_hz'][n] / 1e6:+.2f}" for n in locks) +
          f" MHz at N = {', '.join(map(str, locks))}, from the closed sensitivities")


def print_range_pump(pumps, vctl, band, iu100, up_to_down100, iu=None, up_to_down=None):
    for icode, found in pumps.items():
        print(f"# pump with the range bit set at icode {icode}, vctl {vctl:.4f} V (N = 40 on band {band}): "
              f"q_up {found['q_up'] * 1e15:.3f} fC, q_dn {found['q_dn'] * 1e15:.3f} fC per "
              f"{found['width'] * 1e12:.0f} ps, {0.5 * (found['i_up'] + found['i_dn']) / (8 + icode) * 1e6:.4f} uA "
              f"per unit of 8 + icode")
    against = "" if iu is None else (f", {iu100 / iu:.4f} times the unit without it "
                                     f"(up/down {up_to_down:.4f})")
    print(f"# pump unit with the range bit set: {iu100 * 1e6:.4f} uA per unit of 8 + icode, up/down "
          f"{up_to_down100:.4f}{against}")


def design_r():
    """R of the filter sized at the design point, against which a corner's R is read."""
    from model import loop as phase_loop, trim

    return phase_loop.size_filter(trim.DESIGN_UNITS * trim.DESIGN_IU, trim.DESIGN_KV, trim.DESIGN_N).r


def print_gain(gain, r):
    """The 100 MHz mode's Icp·Kv/N after trim against the aim, alone and with the corner's R."""
    low, high = (value / REF100_AIM - 1 for value in gain)
    scale = r / design_r()
    state = "within" if -REF100_SPREAD <= low and high <= REF100_SPREAD else "outside"
    print(f"# 100 MHz mode loop gain after trim: Icp·Kv/N {gain[0]:.3f} to {gain[1]:.3f} of the design point's, "
          f"{100 * low:+.1f}% to {100 * high:+.1f}% of the aim {REF100_AIM}, {state} the ±{100 * REF100_SPREAD:.0f}% "
          f"allowed (design review R24); with R at {scale:.3f} of the design point's, Icp·R·Kv/N "
          f"{100 * (scale * gain[0] / REF100_AIM - 1):+.1f}% to {100 * (scale * gain[1] / REF100_AIM - 1):+.1f}% of "
          "the aim")


def print_loop100(loop100, r):
    """The 100 MHz mode's loop by N, and the gain's spread against the aim."""
    for row in loop100["trimmed"]:
        print(f"# 100 MHz mode N {row.n}: band {row.band}, vc {row.vc:.4f} V, Kv {row.kv / 1e9:.3f} GHz/V, "
              f"delta {row.delta[0]} to {row.delta[1]}, icode {row.icode[0]} to {row.icode[1]}, Icp·Kv/N "
              f"{row.gain[0]:.3f} to {row.gain[1]:.3f} of the design point's, f-3dB {row.bandwidth[0] / 1e6:.2f} to "
              f"{row.bandwidth[1] / 1e6:.2f} MHz, PM {row.phase_margin:.1f} deg")
    print_gain(loop100["gain"], r)
    print(f"# 100 MHz mode f-3dB {loop100['bw_min_mhz']:.3f} to {loop100['bw_max_mhz']:.3f} MHz, PM at least "
          f"{loop100['pm_min_deg']:.2f} deg")


def print_range_noise(found, plain, icode, plain_icode):
    print(f"# pump noise with the range bit set, both on at icode {icode}: {found['white']:.3g} A^2/Hz as the white "
          f"level of equal power over {PUMP_BAND[0]:g} to {PUMP_BAND[1]:g} Hz, slow {found['slow']:.3g} "
          f"({100 * found['slow'] / found['white']:.1f}%) and fast {found['fast']:.3g}; without it at icode "
          f"{plain_icode} slow {plain['slow']:.3g} and fast {plain['fast']:.3g}. Measured, not scaled, because "
          "the slow part follows the mirrors' gain and the fast part the output devices' own noise")


def print_ref100(figures, locks, only, tuning, r):
    """The 100 MHz mode's rows, notes and where its inputs come from."""
    print("# 100 MHz mode: reference 100 MHz, N = 35 to 45, pump unit with the range bit set, trim counts at "
          "ratio 16 with units = 677·N/(64·delta), sampling delay 5 ns; figures from the model")
    print("# 100 MHz mode inputs: band table, tuning, filter, ISF, node noise, pushing and bias network from this "
          "run's integer-mode runs; pump charge and noise measured with the range bit set; PFD reset width "
          "taken from the integer mode's run")
    measured_at = ", ".join(f"{n}" for n in locks if n * REF100_FREF / FREF in RATIOS)
    print(f"# 100 MHz mode local Kv: the quadratic through the band's measured tuning points (taps and middle) "
          f"at each lock vc, as for the integer ratios; N = {measured_at} share the integer ratios' lock points, "
          f"the others lie between them on the same curves"
          + (f"; bands {only} were measured for this mode alone" if only else ""))
    print("# 100 MHz mode bias network noise: at an output between two integer ratios' outputs, the larger of their "
          "two densities at each offset, and the nearer one's sensitivities")
    for n, (band, vc, slope) in locks.items():
        vcs, freqs = tuning[band]
        print(f"# 100 MHz mode N {n}: {n / 10:.1f} GHz on band {band} at {vc:.4f} V, df/dvc {slope / 1e9:+.3f} GHz/V "
              f"from the points at {', '.join(f'{v:.3f}' for v in vcs)} V")
    for note in figures.get("notes", []):
        print(f"# 100 MHz mode {note}")
    print_gain(figures["gain"], r)


def pumpq_charges(c, folder, vctl, icode, irange=0):
    import pumpq

    return pumpq.pump_charges(c, folder, vctl, icode, irange=irange)


def pump_unit(pumps):
    """Iu (A, mean of up and down) and i_up/i_dn from pump_charges() results by icode."""
    i_up = np.mean([pump["i_up"] / (8 + icode) for icode, pump in pumps.items()])
    i_dn = np.mean([pump["i_dn"] / (8 + icode) for icode, pump in pumps.items()])
    return 0.5 * (i_up + i_dn), i_up / i_dn


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, MeasureError, wave.WaveError, ImportError, ValueError) as error:
        print(f"model: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
