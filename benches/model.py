import concurrent.futures
import json
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import loop  # noqa: E402
import spe  # noqa: E402
import spice  # noqa: E402
import wave  # noqa: E402


class MeasureError(ValueError):
    pass


# SETTINGS
FREF = 250e6
RATIOS = (14, 15, 16, 17, 18)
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

def ripple_deviation(edges, modulation, start, periods=1, reference=None):
    """Mean frequency and peak deviation (Hz) at the modulation frequency, from edge times.

    The period-by-period frequency is fitted over a whole number of modulation
    periods from start with a constant, a slope and the modulation's sine and
    cosine. With reference, the edges of the same run under the opposite
    modulation, half the difference of the two frequencies is fitted, which
    takes out the slow settling that both runs share. Returns (f0, deviation,
    phase in rad against sin(2·pi·fm·t)).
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
    if reference is not None:
        other_middle, other = _period_frequency(reference, start, stop)
        inside = (other_middle >= start) & (other_middle <= stop)
        f0 = 0.5 * (f0 + float(np.mean(other[inside])))
        f = 0.5 * (f - np.interp(t, other_middle, other))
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


def ring_deck(c, title, segments, step, stop, vectors, supply=None, logic=None, nudge=0.0, scale=1.0):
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
{spice.includes()}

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
STEP_CAP = [MAX_STEP]
COLD_STEP = 1.5e-12  # below 0 C nearly every ring run stalls at 2 to 3 ps


def run_ring(c, folder, name, build):
    """Runs a ring deck, repeating it with VSG nudged 0.7 mV before the start if the operating point fails.

    At ff most runs stall at the full step, so the scale that worked is kept
    for later runs rather than failing once in each.
    """
    for nudge in loop.OP_NUDGES:
        used = []

        def scaled(scale):
            used.append(scale * STEP_SCALE[0])
            return build(nudge, used[-1])

        try:
            loop.run_stepped(scaled, name, folder)
            STEP_SCALE[0] = min(STEP_SCALE[0], used[-1])
            return
        except spice.SimError as error:
            text = str(error).lower()
            if ("operating point" not in text and "op failed" not in text) or nudge == loop.OP_NUDGES[-1]:
                raise
            print(f"# {name}: no operating point, nudged", file=sys.stderr)


def measure_segments(c, folder, name, points, predicted):
    """Frequencies at a list of (code, vsg) points, one segment each in one transient.

    predicted (Hz) for each point sets the segment's length and the step.
    """
    starts, windows, time_ = [], [], START_TIME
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
    segments = [(start, code, vsg) for start, (code, vsg) in zip(starts, points)]
    segments[0] = (0.0, *segments[0][1:])
    step = min(MAX_STEP, 1 / (STEPS_PER_CYCLE * 1.1 * max(predicted)))
    vectors = ["v(ck_out)", "v(vdd)"]

    def build(nudge, scale):
        return ring_deck(c, f"{name} segments", segments, step, time_, vectors, nudge=nudge, scale=scale)

    run_ring(c, folder, name, build)
    t, (out, vdd) = spice.read_wrdata(folder / f"{name}.dat", 2)
    edges = wave.crossings(t, out - 0.5 * vdd, 0.0, "rise")
    return segment_frequencies(edges, windows)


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

def lock_parameters(c, measured, preset):
    """The measurements in the layout of the logic bench's parameter sets."""
    tuning = {str(band): [list(map(float, vcs)), list(map(float, freqs))]
              for band, (vcs, freqs) in measured["band_tuning"].items()}
    return {
        "corner": c["name"], "source": f"model bench at {c['name']}, measured in this run",
        "vdd": c["vdd"], "fref": FREF,
        "band_f_tap0": list(map(float, measured["band_f_tap0"])),
        "band_f_tap7": list(map(float, measured["band_f_tap7"])),
        "tap_vc": list(map(float, measured["tap_vc"])), "band_tuning": tuning,
        "iu": float(measured["iu"]), "up_to_down": float(measured["up_to_down"]),
        "r": measured["r"], "c1": measured["c1"], "c2": measured["c2"], "reset_width": measured["reset_width"],
        "preset_slew": preset[0], "preset_natural": preset[1], "preset_damping": preset[2],
    }


def lock_times(folder, params):
    """Lock time (us) of each case of the controller closed around the model, and the cases' notes.

    A case that never locks gives the time it ran instead, which the row
    then judges as a lock time.
    """
    import logic
    from tb import test_lock

    folder = Path(folder).resolve()
    path = folder / f"logic_params_{params['corner']}.json"
    path.write_text(json.dumps(params, indent=1) + "\n")
    run = folder / "lock"
    run.mkdir(exist_ok=True)
    summary = run / "summary.jsonl"
    summary.unlink(missing_ok=True)
    names = [case.name for case in test_lock.CASES]
    try:
        logic.check_tools()
        outcomes = logic.run_cases(run, "tb.test_lock", names, {"SAIGA_LOGIC_PARAMS": str(path),
                                                                 "SAIGA_LOGIC_SUMMARY": str(summary)})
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


def read_spectrum(path):
    """Frequencies and densities squared (A^2/Hz) of a wrdata noise file."""
    try:
        freq, (density,) = spice.read_wrdata(path, 1)
    except spice.SimError as error:
        raise MeasureError(str(error)) from error
    if freq.size < 10 or not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))) \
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
    """Signed pushing (%/%) from VDD 1% low and 1% high, vc held relative to VDD, and the two frequencies."""
    found = {}
    for label, scale in (("low", 1 - SUPPLY_STEP), ("high", 1 + SUPPLY_STEP)):
        supply = f"{c['vdd'] * scale:.6g}"
        t, (out, vdd) = run_point(c, folder, f"push_{label}", code, vsg, guess, PUSH_CYCLES + 4,
                                  ["v(ck_out)", "v(vdd)"], supply, supply)
        edges = wave.crossings(t, out - 0.5 * vdd, 0.0, "rise")
        edges = edges[edges > START_TIME + 3 / guess]
        found[label] = segment_frequencies(edges, [(edges[0], edges[-1])])[0]
    return central_pushing(found["low"], found["high"]), found["low"], found["high"]


def central_pushing(f_low, f_high, step=SUPPLY_STEP):
    """Relative change of frequency per relative change of VDD (%/%) from VDD·(1 ± step)."""
    if not all(np.isfinite(value) and value > 0 for value in (f_low, f_high)):
        raise MeasureError(f"frequencies must be positive and finite: {f_low}, {f_high}")
    return (f_high - f_low) / (0.5 * (f_high + f_low)) / (2 * step)


def ripple_run(c, folder, code, vsg, guess, sign):
    """Output edges and supply samples under a sine of sign·RIPPLE_PP/2 on VDD."""
    vdd = c["vdd"]
    supply = f"SIN({vdd:.6g} {sign * 0.5 * RIPPLE_PP:.6g} {RIPPLE_FREQ:.6g} {RIPPLE_LEAD:.6e})"
    cycles = (RIPPLE_LEAD - START_TIME + RIPPLE_PERIODS / RIPPLE_FREQ + 0.3e-9) * guess * 0.95
    name = "ripple_up" if sign > 0 else "ripple_down"
    t, (out, vdd_wave) = run_point(c, folder, name, code, vsg, guess, cycles, ["v(ck_out)", "v(vdd)"], supply)
    return t, wave.crossings(t, out - 0.5 * vdd_wave, 0.0, "rise"), vdd_wave


def ripple_pushing(c, up, down):
    """Pushing (%/%) under a sine on VDD from the output's frequency modulation at the ripple's rate.

    up and down are ripple_run results with opposite signs. The ripple's own
    amplitude is fitted on v(vdd), after the supply's series resistance.
    """
    t, edges, vdd_wave = up
    f0, deviation, phase = ripple_deviation(edges, RIPPLE_FREQ, RIPPLE_LEAD, RIPPLE_PERIODS, reference=down[1])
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


# PUMP NOISE AND PFD RESET

def pump_noise_deck(c, vctl, icode):
    return f"""pump output noise with both pumps on
{spice.includes()}
{loop.supplies()}
Xbias ib vsw vfix vpre {loop.ports('psel')} vdd 0 bias
Xcp up upb dn dnb vctl ib {loop.ports('icode')} vdd 0 cp
Vvctl vctl 0 DC {vctl:.5f} AC 1
Hsense sense 0 Vvctl 1
{loop.bus('icode', icode)}{loop.bus('psel', loop.tap(c, vctl))}\
{loop.control('up', 1)}{loop.control('upb', 0)}{loop.control('dn', 1)}{loop.control('dnb', 0)}
.options sparse
.control
noise v(sense) vvctl {NOISE_POINTS}
wrdata pump_noise.dat noise1.onoise_spectrum
quit
.endc
.end
"""


def measure_pump_noise(c, folder, vctl, icode):
    """Pump output current noise, both halves on, as the white level of equal power over the loop's band.

    Returns that level and the densities at the band's ends (A^2/Hz).
    """
    spice.run(pump_noise_deck(c, vctl, icode), "pump_noise", folder, allow=OP_WARNINGS)
    freq, psd = read_spectrum(folder / "pump_noise.dat")
    return equivalent_white(freq, psd, PUMP_BAND), tuple(np.interp(np.log(PUMP_BAND), np.log(freq), psd))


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
Xpfd ref div up upb dn dnb lead lag vdd 0 pfd
Xcp up upb dn dnb vctl ib {loop.ports('icode')} vdd 0 cp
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
    """Frequency of each band in the middle of the window; bands maps band to its guess there."""
    middle = 0.5 * (VSG_TAP0 + VSG_TAP7)
    found = measure_segments(c, folder, name, [(band, middle) for band in bands], list(bands.values()))
    return {band: (c["vdd"] - middle, f) for band, f in zip(bands, found)}


def lock_point(bands, tuning, n):
    """Band and vc for N, as the search and the trim pick the band, on the band's measured curve."""
    from model import trim

    band = trim.trimmed_band(bands, n, FREF)
    if band not in tuning:
        raise MeasureError(f"band {band} for N = {n} was not measured")
    vc, _ = local_gain(list(zip(*tuning[band])), n * FREF)
    return band, vc


def picked_codes(bands, ratios):
    """Every pump code that the trim can pick for the ratios, over both phase outcomes of each count."""
    from model import trim

    codes = set()
    for n in ratios:
        band = trim.trimmed_band(bands, n, FREF)
        low, high = trim.delta_counts(bands.f_fast[band], bands.f_slow[band], n, FREF)
        for delta in range(low, high + 1):
            icode = trim.pick_icode(delta)
            if not trim.ICODE_LOW <= icode <= trim.ICODE_HIGH:
                raise MeasureError(f"N = {n}: delta {delta} picks icode {icode}, outside "
                                   f"{trim.ICODE_LOW} to {trim.ICODE_HIGH}")
            codes.add(icode)
    return sorted(codes)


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
        tuning = {}
        for round_ in range(3):
            wanted = [band for band in predict.needed_bands(f_fast, f_slow, taps) if band not in tuning]
            if not wanted:
                break
            if round_ == 2:
                raise MeasureError(f"the search still picks unmeasured bands: {wanted}")
            middles = {band: 0.5 * (f_fast[band] + f_slow[band]) for band in wanted}
            half = (len(wanted) + 1) // 2
            groups = [{band: middles[band] for band in part} for part in (wanted[:half], wanted[half:])]
            jobs = [pool.submit(timed, "tuning", tuning_run, c, folder, f"tuning{round_}_{k}", group)
                    for k, group in enumerate(groups) if group]
            for job in jobs:
                for band, (vc, f) in job.result().items():
                    tuning[band] = ([taps[0], vc, taps[-1]], [f_fast[band], f, f_slow[band]])
        bands = trim.Bands(f_fast, f_slow, taps[0], taps[-1])
        band14, lock14 = lock_point(bands, tuning, 14)
        band16, lock16 = lock_point(bands, tuning, 16)
        codes = picked_codes(bands, RATIOS)

        # PUSHING AND PUMP AT THE LOCK POINTS
        ripple_jobs = [pool.submit(timed, "ripple", ripple_run, c, folder, band16, c["vdd"] - lock16, 16 * FREF,
                                   sign) for sign in (1, -1)]
        static_job = pool.submit(timed, "static pushing", static_pushing, c, folder, band16, c["vdd"] - lock16,
                                 16 * FREF)
        pump_jobs = {icode: pool.submit(timed, "pump", pumpq_charges, c, folder, lock16, icode)
                     for icode in sorted({codes[0], codes[-1]})}
        ripple_pct, ripple_f0, deviation, ripple_amplitude, ripple_phase = ripple_pushing(
            c, ripple_jobs[0].result(), ripple_jobs[1].result())
        static_pct, f_low, f_high = static_job.result()
        pumps = {icode: job.result() for icode, job in pump_jobs.items()}
        r, c1, c2 = filter_job.result()
        i_up = np.mean([pump["i_up"] / (8 + icode) for icode, pump in pumps.items()])
        i_dn = np.mean([pump["i_dn"] / (8 + icode) for icode, pump in pumps.items()])
        measured = {
            "vdd": c["vdd"],
            "band_f_tap0": f_fast, "band_f_tap7": f_slow, "tap_vc": taps,
            "band_tuning": {band: (list(vcs), list(freqs)) for band, (vcs, freqs) in tuning.items()},
            "iu": 0.5 * (i_up + i_dn), "up_to_down": i_up / i_dn,
            "r": r, "c1": c1, "c2": c2,
            "pushing_static_pct": static_pct, "pushing_ripple_pct": ripple_pct,
            "fref": FREF, "ns": RATIOS,
        }

        # DETERMINISTIC JITTER FIRST
        # A fault on det_jitter reruns this bench at every corner, so where dj
        # already misses its row the noise, preset and lock-time runs are left out.
        dj_ps = predict.det_jitter(measured)
        if dj_ps * 1e-12 > spe.row_limit(name="det_jitter"):
            print(f"# pushing static {static_pct:+.4f} %/%, under ripple {ripple_pct:+.4f} %/%; "
                  f"dj {dj_ps:.2f} ps pp misses its row, so the noise, preset and lock-time runs are not made "
                  "and the other figures are not printed")
            spice.figure("dj_pp_ps", dj_ps)
            return

        # ISF, NOISE, RESET AND PRESET
        isf_job = pool.submit(timed, "isf", isf_run, c, folder, band14, c["vdd"] - lock14, 14 * FREF)
        pump_noise_job = pool.submit(timed, "pump noise", measure_pump_noise, c, folder, lock16, codes[-1])
        reset_job = pool.submit(timed, "pfd reset", measure_reset, c, folder, lock16, codes[-1])
        preset_job = pool.submit(timed, "preset", measure_preset, c, folder)
        isf = isf_job.result()
        freq, psd = timed("node noise", measure_noise, c, folder, band14, isf["snapshots"])
        white, corner = node_noise(freq, psd, isf["snapshot_phase"], isf["phase"])
        pump_psd, pump_ends = pump_noise_job.result()
        reset_width = reset_job.result()
        preset = preset_job.result()

    measured.update({
        "temp_c": c["temp"], "reset_width": reset_width,
        "isf_phase": isf["phase"], "isf": isf["dphi_dq"], "isf_f0": 1 / isf["period"],
        "node_white": white, "node_flicker_corner": corner, "pump_noise": pump_psd,
        "ring_power": isf["ring_power"], "swing": isf["swing"],
    })

    print(f"# model bench at {c['name']}: block simulations on transistors, figures from the phase-domain model")
    print(f"# band table built from the bit weights, 1/f linear in the bank capacitance, with codes "
          f"{', '.join(map(str, BIT_CODES))} measured at both taps; code {CHECK_CODE} misses its prediction by "
          f"{100 * miss_fast:+.2f}% at tap 0 and {100 * miss_slow:+.2f}% at tap 7")
    print(f"# bands {sorted(tuning)}, which N = 14 to 18 pick, measured in the middle of the window for the local Kv")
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
    print(f"# pump noise, both on at icode {codes[-1]}: {pump_ends[0]:.3g} A^2/Hz at {PUMP_BAND[0]:g} Hz, "
          f"{pump_ends[1]:.3g} at {PUMP_BAND[1]:g} Hz, the model takes {pump_psd:.3g}, the white level of equal "
          f"power over that span; PFD reset width {reset_width * 1e12:.1f} ps")
    print(f"# filter from its AC impedance: R {r / 1e3:.3f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF")
    worse, kind = worst_pushing(static_pct, ripple_pct)
    print(f"# pushing at 4 GHz: static {static_pct:+.4f} %/% ({f_low / 1e9:.5f} and {f_high / 1e9:.5f} GHz at "
          f"VDD -1% and +1%), under ripple {ripple_pct:+.4f} %/% ({deviation / 1e6:.3f} MHz at "
          f"{ripple_f0 / 1e9:.4f} GHz for {2 * ripple_amplitude * 1e3:.2f} mV pp at 50 MHz, "
          f"{np.degrees(np.angle(np.exp(1j * (ripple_phase + 2 * np.pi * RIPPLE_FREQ * RIPPLE_LEAD)))):.0f} deg "
          f"from the ripple's sine); the {kind} one, "
          f"{worse:.4f} %/%, is the worse")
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

    figures = predict.evaluate(measured)
    for note in figures.get("notes", []):
        print(f"# {note}")
    predict.plot(figures, folder / "phase_noise.png", c["name"])

    # LOCK TIME
    print(f"# preset path from its run: slew {preset[0] / 1e6:.3f} V/us, natural frequency "
          f"{preset[1] / 2e6 / np.pi:.2f} MHz, damping {preset[2]:.3f}, fit within {1e3 * preset[3]:.2f} mV rms")
    rows = timed("lock time", lock_times, folder, lock_parameters(c, measured, preset))
    print(f"# lock time: controller RTL in Icarus closed around the model with this run's parameters, from reset "
          f"release to the lock output, {len(rows)} cases over N = 14 to 18 and the divider's start phase")
    for name, value, locked, passed, entry in rows:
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


def pumpq_charges(c, folder, vctl, icode):
    import pumpq

    return pumpq.pump_charges(c, folder, vctl, icode)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, MeasureError, wave.WaveError, ImportError, ValueError) as error:
        print(f"model: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
