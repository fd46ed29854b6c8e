import concurrent.futures
import csv
import math
import os
import re
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

import cosim
import spice
import wave

sys.path.insert(0, str(spice.ROOT))
from model import cycle, trim  # noqa: E402
from model.loop import Loop, LoopError  # noqa: E402


class MeasureError(ValueError):
    pass


def _edges(name, edges, least=1):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < least:
        raise MeasureError(f"{name}: need at least {least} edge times, got {edges.size}")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name}: an edge time is not finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name}: edge times must rise strictly")
    return edges


# PHASE ERROR

def phase_errors(ref_edges, div_edges, period):
    """t_div - t_ref for each reference edge, against the nearest divider edge.

    A reference edge with no divider edge within half a period of it is an
    error, since the pairing would then be a guess.
    """
    ref = _edges("reference", ref_edges)
    div = _edges("divider", div_edges)
    if not (np.isfinite(period) and period > 0):
        raise MeasureError(f"period must be positive, got {period}")
    index = np.searchsorted(div, ref)
    before = div[np.clip(index - 1, 0, div.size - 1)]
    after = div[np.clip(index, 0, div.size - 1)]
    nearest = np.where(np.abs(before - ref) <= np.abs(after - ref), before, after)
    errors = nearest - ref
    lost = np.nonzero(np.abs(errors) > 0.5 * period)[0]
    if lost.size:
        raise MeasureError(f"reference edge {lost[0]} at {ref[lost[0]]:.4g} s has no divider edge within half a period")
    return errors


def worst_error(errors, last):
    """Largest magnitude of the last LAST phase errors."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < last:
        raise MeasureError(f"need {last} cycles of phase error, got {errors.size}")
    tail = errors[-last:]
    if not np.all(np.isfinite(tail)):
        raise MeasureError("a phase error is not finite")
    return float(np.max(np.abs(tail)))


# EDGE COUNT

def count_error(ref_edges, div_edges, start, stop):
    """Divider edges less reference edges between start and stop, as a magnitude."""
    if not stop > start:
        raise MeasureError(f"count window is empty ({start:g} to {stop:g} s)")
    ref = _edges("reference", ref_edges)
    div = np.asarray(div_edges, dtype=float)
    if div.ndim != 1 or not np.all(np.isfinite(div)):
        raise MeasureError("divider edges are garbled")
    inside = lambda edges: int(np.count_nonzero((edges >= start) & (edges < stop)))  # noqa: E731
    if inside(ref) == 0:
        raise MeasureError("no reference edge in the count window")
    return abs(inside(div) - inside(ref))


# SUPPLY POWER

def average_power(t, volts, amps, start, stop, signed=False):
    """Mean of volts·amps between start and stop; amps flows into the circuit.

    Unless signed, a mean that is not positive raises, because a supply must deliver power.
    """
    t = np.asarray(t, dtype=float)
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)
    if not (t.ndim == 1 and t.shape == volts.shape == amps.shape and t.size >= 2):
        raise MeasureError("time, voltage and current must be equal 1-D arrays")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(amps))):
        raise MeasureError("supply waveform holds a non-finite sample")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"power window {start:g} to {stop:g} s lies outside the run")
    grid = np.linspace(start, stop, 20001)
    power = np.interp(grid, t, volts * amps)
    mean = float(np.trapezoid(power, grid) / (stop - start))
    if mean <= 0 and not signed:
        raise MeasureError(f"supply delivers no power ({mean:g} W): check the current's sign")
    return mean


# RING FREQUENCY

def cycle_frequencies(t, v, level, bounds):
    """Mean frequency of v between each pair of neighbouring times in bounds.

    The phase is counted in rising crossings of level and interpolated
    linearly between them, so a part of a period counts.
    """
    rises = wave.crossings(t, v, level, "rise")
    bounds = _edges("bounds", bounds, least=2)
    if rises.size < 2 or bounds[0] < rises[0] or bounds[-1] > rises[-1]:
        raise MeasureError("the output has no edges over part of the span")
    phase = np.interp(bounds, rises, np.arange(rises.size))
    return np.diff(phase) / np.diff(bounds)


def sampled(t, v, name):
    """t and v as float arrays, or MeasureError if they are not equal 1-D records with finite v and t in order."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (t.ndim == 1 and t.shape == v.shape and t.size >= 2):
        raise MeasureError("time and value must be equal 1-D arrays")
    if not np.all(np.isfinite(v)) or np.any(np.diff(t) < 0):
        raise MeasureError(f"{name} waveform is garbled")
    return t, v


# REFERENCE SPUR

def spur_dbc(t, v, carrier, offset, start, stop, points_per_cycle=64):
    """Larger sideband at carrier ± offset relative to the carrier, in dBc.

    The record from start to stop is resampled evenly and Hann-windowed, and
    each tone's power is summed over five bins, so a tone between bins reads
    the same. The record must hold several offset periods.
    """
    t, v = sampled(t, v, "output")
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"spur window {start:g} to {stop:g} s lies outside the run")
    length = stop - start
    resolution = 1.0 / length
    if offset < 6 * resolution:
        raise MeasureError(f"a {length:g} s record cannot part a {offset:g} Hz offset from the carrier")
    # Each sample is the mean over its own interval, not a point value: the edges'
    # harmonics carry the same sidebands as the carrier and would alias onto them.
    count = int(np.ceil(length * carrier * points_per_cycle))
    bounds = start + np.arange(count + 1) * (length / count)
    area = np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))])
    samples = np.diff(np.interp(bounds, t, area)) / (length / count)
    samples = samples - samples.mean()
    spectrum = np.abs(np.fft.rfft(samples * np.hanning(count))) ** 2

    def tone(frequency):
        centre = int(round(frequency / resolution))
        if centre - 2 < 1 or centre + 3 > spectrum.size:
            raise MeasureError(f"{frequency:g} Hz lies outside the spectrum")
        return spectrum[centre - 2:centre + 3].sum()

    top = tone(carrier)
    if top <= 0:
        raise MeasureError("no carrier in the output")
    side = max(tone(carrier - offset), tone(carrier + offset))
    return 10 * np.log10(max(side, 1e-30) / top)



# RING WAVEFORM

def periodic_fit(t, v, start, stop, harmonics):
    """Frequency, mean and harmonic coefficients of a periodic waveform between start and stop.

    The frequency comes from the rising crossings of the mean and is refined
    with the coefficients by least squares. A span of fewer than four whole
    cycles raises.
    """
    t, v = sampled(t, v, "ring")
    inside = (t >= start) & (t <= stop)
    if not (t[0] <= start < stop <= t[-1]) or np.count_nonzero(inside) < 8 * harmonics:
        raise MeasureError(f"fit span {start:g} to {stop:g} s lies outside the run or holds too few samples")
    t, v = t[inside], v[inside]
    rises = wave.crossings(t, v, float(np.mean(v)), "rise")
    if rises.size < 5:
        raise MeasureError(f"the ring waveform has {rises.size} rising edges in the fit span, five needed")
    t, v = t[(t >= rises[0]) & (t <= rises[-1])], v[(t >= rises[0]) & (t <= rises[-1])]
    frequency = (rises.size - 1) / (rises[-1] - rises[0])

    def solve(frequency):
        phase = 2 * np.pi * frequency * (t - t[0])
        columns = [np.ones_like(t)] + [f(k * phase) for k in range(1, harmonics + 1) for f in (np.cos, np.sin)]
        basis = np.stack(columns, axis=1)
        coefficients, *_ = np.linalg.lstsq(basis, v, rcond=None)
        return coefficients, float(np.sum((basis @ coefficients - v) ** 2))

    frequency = float(minimize_scalar(lambda f: solve(f)[1], bounds=(0.99 * frequency, 1.01 * frequency),
                                      method="bounded", options={"xatol": frequency * 1e-9}).x)
    coefficients, _ = solve(frequency)
    return frequency, t[0], coefficients


def periodic_source(name, node, fit):
    """A behavioural source that repeats a fitted periodic waveform from time zero."""
    frequency, origin, coefficients = fit
    terms = [f"{coefficients[0]:.6e}"]
    for k in range(1, (coefficients.size - 1) // 2 + 1):
        a, b = coefficients[2 * k - 1], coefficients[2 * k]
        angle = f"{2 * np.pi * k * frequency:.9e}*(time-{origin:.9e})"
        terms.append(f"{a:+.6e}*cos({angle}){b:+.6e}*sin({angle})")
    return f"B{name} {node} 0 v=" + "\n+ ".join(terms) + "\n"


# CYCLE MODEL

def fitted_tuning(poly, span):
    """f(vc) from the fitted polynomial, held at the ends of the fitted span."""
    low, high = span
    a, b, d = (float(x) for x in poly)

    def tuning(vc):
        vc = np.clip(vc, low, high)
        return (a * vc + b) * vc + d

    return tuning


def model_error_pct(model, measured, step):
    """Largest |model - measured| as a percentage of the step."""
    model = np.asarray(model, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if model.shape != measured.shape or model.size == 0:
        raise MeasureError(f"model gives {model.shape} errors, transistors {measured.shape}")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(measured))):
        raise MeasureError("a phase error is not finite")
    if not step > 0:
        raise MeasureError(f"step must be positive, got {step}")
    return float(np.max(np.abs(model - measured)) / step * 100)


# PRODUCT FILTER AND TRIM

FILTER_PARTS = {
    "c2": r"^C2\s+vctl\s+vdd\s+\{([-+0-9.eE]+)\*cscale\}",
    "r": r"^R1\s+vctl\s+x\s+\{([-+0-9.eE]+)\*rscale\}",
    "c1": r"^C1\s+x\s+vdd\s+\{([-+0-9.eE]+)\*cscale\}",
}


def product_filter(path=None):
    """C1, C2 and R of the product's filter before corner scaling, read from its cell."""
    path = Path(path or spice.ROOT / "cells" / "lf.sp")
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    text = path.read_text()
    values = {}
    for name, pattern in FILTER_PARTS.items():
        hits = re.findall(pattern, text, re.MULTILINE)
        if len(hits) != 1:
            raise MeasureError(f"{path}: found {len(hits)} lines for {name}, one expected")
        values[name] = float(hits[0])
        if not values[name] > 0:
            raise MeasureError(f"{path}: {name} is {values[name]:g}")
    return values["c1"], values["c2"], values["r"]


def tap_count(frequency, n):
    """Divider cycles over the trim's reference cycles, with the count window starting on a divider edge."""
    try:
        return math.floor(trim.counts(frequency, n, FREF))
    except trim.TrimError as error:
        raise MeasureError(str(error)) from error


def pick_icode(f_tap0, f_tap7, n):
    """Pump code from the counts at tap 0 and tap 7, as the trim picks it."""
    delta = tap_count(f_tap0, n) - tap_count(f_tap7, n)
    if delta <= 0:
        raise MeasureError(f"tap 0 reads {delta} counts over tap 7: the band does not tune")
    icode = trim.pick_icode(delta)
    if not trim.ICODE_LOW <= icode <= trim.ICODE_HIGH:
        raise MeasureError(f"the trim picks icode {icode} from a {delta}-count difference, outside "
                           f"{trim.ICODE_LOW} to {trim.ICODE_HIGH}")
    return icode, delta


# SETTINGS
FREF = 250e6
PERIOD = 1 / FREF
NDIV = 16
TARGET = NDIV * FREF
SEARCH_ICODE = 9  # the pump idles in the oscillator runs
VSG_LOW, VSG_HIGH = 0.545, 0.345  # control window as the loads' VSG
BAND_START = 8
BAND_ROUNDS = 5
KV_OFFSETS = (0.0,)  # beside the window's ends, which the band search ran
OSC_STOP = 4.5e-9
OSC_SKIP = 2e-9
RING_HARMONICS = 7
# The open band switches' nodes are pumped up by the ring's swing through their
# capacitors and settle over hundreds of nanoseconds, so the bank deck finds
# their settled levels from the drift rate at each of these start levels.
BANK_LEVELS = tuple(np.arange(13) * 10e-3)
BANK_STEP = 2e-12  # 10 ps read the pumping 25% low
BANK_AVERAGE = 4  # ring cycles in each mean
BANK_SPAN = 8  # ring cycles between the two means
BANK_STOP = 4.5e-9
# The settling run starts with the divider lagging and vc at the lock point. A
# frequency error would settle through the filter's slow zero, which takes
# several hundred cycles that the run time does not allow.
START_LAG = 100e-12
SETTLE_CYCLES = 64
LAST_CYCLES = 16
# The settling run must follow the cycle model within a fifth of its start lag.
# The model's ideal PFD and pump leave out the reset pulse, the pump's mismatch
# and its charge sharing, which together hold the static phase error near 5 ps,
# while a pump of half or twice the measured charge parts from it by more than
# 30 ps within the first ten cycles, and a dead or reversed pump by the whole lag.
SETTLE_AGREEMENT = 20e-12
RST_RELEASE = 1e-9
FREE_CYCLES = 2
STEP_CYCLES = 10
PHASE_STEP = 30e-12
SPUR_CYCLES = 8
SPUR_OFFSET = FREF
EDGE = 20e-12
# Largest step of the settling runs, between the PFD's edges, where only the
# filter and the fitted oscillator move. At 100 ps these steps were 2006 of the
# 22270 time points at ss. 400 ps with the direct pacing capacitor of
# step_control took 12 to 14% fewer time points at the four corners, and the
# phase errors moved by 0.16 ps at most (design note "CI over its CPU budget").
COARSE_STEP = 400e-12
# The settling run's step between the windows is set by truncation error. The
# default charge tolerance (10 fC) is larger than any charge here and leaves
# that control idle, so a long step landed inside the pulses that follow an
# edge and the run needed 400 ps of fine step after each rising edge and 130 ps
# after each falling one. At 30 aC, as in the spe bench, the windows need only
# cover both inputs' edges, and 200 ps after the later rising edge keeps the
# charge that the lead and lag flops' late activity leaves on the filter: with
# 100 ps the error drifted 0.4 ps from the fully windowed run over 24 cycles at
# ss_wire2x, with 200 ps 0.03 ps. The reference's edges are breakpoints of its
# source, the divider's are not, and without a window on the divider's falling
# edge the run stalled there.
SETTLE_OPTIONS = "chgtol=3e-17"
SETTLE_TAIL = 200e-12
CONTROLLER_RELEASE = 2e-9  # rst_n, one reference edge after the loop starts
CONTROLLER_DRIVES = ["icode4", "icode3", "icode2", "icode1", "icode0", "psel2", "psel1", "psel0", "pre_vc", "pre_fil",
                     "loop_en", "bias_byp"]
BYPASS_LOAD = 0.3e-15  # gates of the bias low-pass's bypass switches, 0.18 to 0.29 fF at tt
RING_STEP = 3e-12  # 4 ps stalls about half the runs
LOOP_STEP = 3e-12  # the divider stalls at 4 ps
WORKERS = 2
# MOS decoupling capacitors leave a floating internal node during gmin stepping
OP_WARNINGS = (r"^Warning: singular matrix",)
STEP_RETRIES = (1.0, 0.7, 0.5)  # step scale of each attempt
# Below 0 C nearly every run with the ring stalls at 3 and at 2.1 ps, so cold
# corners start those at the last step of the ladder rather than spend two
# attempts. The settling deck, which has no ring, stalled at ff in the first
# cycle's window at its full step while its step was free between the
# windows. Under the charge tolerance it ran its 64 cycles at ff at the full
# step, so it starts there at every corner.
COLD_ATTEMPT = 2
OP_NUDGES = (0.0, 0.0007, -0.0007)
HELD_OHMS = 2e3  # a ctl_buf's output resistance at tt, for the bits that never switch
BUS = {"b": 4, "icode": 5, "ndiv": 6, "psel": 3}


# SETTLING RUNS

@dataclass(frozen=True)
class Settling:
    """Reference, ratio, pump range and length of one mode's settling run; label names its files.

    register is the controller's mode register, in which the run starts.
    """
    label: str
    register: int
    fref: float
    n: int
    irange: int
    cycles: int

    @property
    def period(self):
        return 1 / self.fref

    @property
    def target(self):
        return self.n * self.fref

    def name(self, stem):
        return f"{stem}_{self.label}" if self.label else stem


INTEGER = Settling("", 0, FREF, NDIV, 0, SETTLE_CYCLES)

# 100 MHz mode. N = 35 has the fewest counts in the trim's difference (12 to
# 14 at ss against 16 to 18 at N = 45), so one count moves the loop gain most
# there, down as well as up. The integer run settles for 48 cycles (192 ns)
# before the 16 it judges, which at 100 MHz is 20 cycles, and 16 follow.
REF100 = Settling("ref100", 1, trim.REF100_FREF, 35, 1, 36)
REF100_CORNERS = ("ss",)  # the row's corner; make ref100-settle runs the others


# RUNS

def run_stepped(build, name, folder, family="ring"):
    """Runs build(scale) and repeats it at a shorter step when ngspice stalls.

    ASAP7 transients stop with "timestep too small" at steps that pass
    elsewhere in the same run, so a stall is retried rather than failed. The
    shorter step is kept for the rest of the bench's decks of the same family,
    because a corner that stalls once (ff, at -40 C) stalls in nearly every run.
    """
    for attempt in range(_first_attempt[family], len(STEP_RETRIES)):
        scale = STEP_RETRIES[attempt]
        try:
            return spice.run(build(scale), name, folder, allow=OP_WARNINGS)
        except spice.SimError as error:
            text = str(error).lower()
            if "timestep too small" not in text or "op failed" in text or attempt == len(STEP_RETRIES) - 1:
                raise
            _first_attempt[family] = max(_first_attempt[family], attempt + 1)
            print(f"# {name}: stalled, repeated at {STEP_RETRIES[attempt + 1]:g} of the step", file=sys.stderr)


_first_attempt = {"ring": 0, "settle": 0}


# NETLIST PIECES

def supplies():
    return """* SUPPLIES
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 0.2
Vlogic vddl_src 0 {vdd}
Rlogic vddl_src vddl 0.2
"""


def control(net, level):
    """One control bit, a DC or PWL source through a ctl_buf on the logic supply."""
    if isinstance(level, str):
        source = level
    else:
        source = "{vdd}" if level else "0"
    return (f"V{net} {net}_drv 0 {source}\n"
            f"R{net} {net}_drv {net}_in 1k\n"
            f"X{net} {net}_in {net} vddl 0 ctl_buf\n")


def bus(name, value, bit=control):
    width = BUS[name]
    if not 0 <= value < 2 ** width:
        raise spice.SimError(f"{name} = {value} does not fit {width} bits")
    return "".join(bit(f"{name}{k}", (value >> k) & 1) for k in range(width))


def held(net, level):
    """One static control bit, its source behind a ctl_buf's output resistance.

    A ctl_buf that never switches still costs four transistors' evaluations at
    every Newton iteration: the 21 static bits of the whole-loop deck were a
    tenth of its CPU time. The resistor and the wire capacitance keep the
    driven gates' line as soft as the buffer holds it (2.0 and 1.5 kOhm high
    and low at tt, 3.3 and 2.2 at ss, 1.4 and 1.1 at ff). Left out: the
    buffer's leak from vddl, which no figure reads.
    """
    if isinstance(level, str):
        raise spice.SimError(f"{net}: a held bit takes a level, not {level!r}; a switching bit needs control()")
    source = "{vdd}" if level else "0"
    return (f"V{net} {net}_drv 0 {source}\n"
            f"R{net} {net}_drv {net} {HELD_OHMS:.0f}\n"
            f"C{net} {net} 0 {{cwire}}\n")


def ports(name):
    return " ".join(f"{name}{k}" for k in range(BUS[name]))


def forwarding_load():
    return """* FORWARDING DRIVER INPUT
Nfwdp fwd ck_out vddl vddl pmos_lvt l=20n nfin=24
Nfwdn fwd ck_out 0 0 nmos_lvt l=20n nfin=24
Cfwd ck_out 0 10f
Cfwdo fwd 0 {cwire}
"""


def clock(name, edges, vdd, width=0.5 * PERIOD):
    """A clock with real edges from a PWL source through 50 ohm and a ctl_buf.

    edges are the times at which the source crosses half supply going up.
    """
    points = ["0 0"]
    for edge in edges:
        for time, level in ((edge - EDGE / 2, 0), (edge + EDGE / 2, vdd),
                            (edge + width - EDGE / 2, vdd), (edge + width + EDGE / 2, 0)):
            points.append(f"{time:.6e} {level}")
    return (f"V{name} {name}_src 0 PWL({' '.join(points)})\n"
            f"R{name} {name}_src {name}_in 50\n"
            f"X{name}buf {name}_in {name} vddl 0 ctl_buf\n")


def ring_kick(prefix, bias_prefix, vdd, swing=0.175, charge_time=20e-12, node_cap=400e-15):
    """Starts the ring from its balanced operating point with short current pulses.

    An .ic on the ring nodes can leave the first operating point without a
    solution, so each node gets a charge that follows its phase instead, and
    nodesets guide the operating point.
    """
    lines = []
    for stage in range(5):
        current = node_cap * 0.5 * swing * np.cos(-np.pi * stage / 5) / charge_time
        for node, sign in ((f"p{stage}", 1), (f"n{stage}", -1)):
            lines.append(f"Ikick{node} 0 {prefix}{node} PWL(0 0 2p {sign * current:.4e} "
                         f"{charge_time * 1e12:.0f}p {sign * current:.4e} {charge_time * 1e12 + 2:.0f}p 0)")
    guesses = [f"v({prefix}{side}{stage})={vdd - 0.5 * swing:.4f}" for stage in range(5) for side in "pn"]
    guesses += [f"v({prefix}xrep.rout)={vdd - swing:.4f}", f"v({prefix}vbn)=0.45",
                f"v({bias_prefix}vsw)={vdd - swing:.4f}", f"v({bias_prefix}vfix)={vdd - 0.45:.4f}"]
    return "\n".join(lines) + "\n.nodeset " + " ".join(guesses) + "\n"


# PFD CLEARED STATE
# Every logic node of the PFD at its level in the cleared state, both flops and
# both flag flops low, as the spe bench's operating point finds it.
PFD_LOW = ("uq uq_x ua_x ub_x1 ub_x2 uc_x1 uc_x2 ud ud_x uqb_x2 uo2 uw ldat gcp gm gs "
           "dq dq_x da_x db_x1 db_x2 dc_x1 dc_x2 dd dd_x dqb_x2 do2 dw gdat lcp lm ls "
           "rstb_x rd1 rd3 rd5").split()
PFD_HIGH = ("ua ub uc uqb uo1 uwp uwb gcn gmb da db dc dqb do1 dwp dwb lcn lmb "
            "rstb rd2 rd4 clrb").split()

# DIVIDER RESET STATE
# Reset pulls q and m low and holds qd and qbd high, which keeps xq and xm low
# and both second stages precharged. modout, a cell's mod line, is then high.
DIVIDER_CELLS = 5
DIV23_LOW = ("q", "m", "xq", "xm")
DIV23_HIGH = ("qd", "qbd", "yq", "ym", "qb")


def pfd_clear(prefix):
    """The PFD starts cleared, so the first cycle carries no stale pulse.

    Every logic node is held, not only uq and dq: with the lead and lag flops
    left open, the whole loop's operating point failed in every kind of
    stepping at tt and ff.
    """
    levels = [f"v({prefix}{node})=0" for node in PFD_LOW] + [f"v({prefix}{node})={{vdd}}" for node in PFD_HIGH]
    return ic_lines(levels)


def divider_clear(prefix):
    """Every 2/3 cell of the divider starts in the state that div_rst holds it in.

    At ff the closed whole-loop deck with the five-cell divider found no
    operating point in any stepping while the cells' dynamic nodes were left
    open (design note "The divider breaks the whole loop's operating point").
    """
    levels = []
    for cell in range(DIVIDER_CELLS):
        levels += [f"v({prefix}xc{cell}.{node})=0" for node in DIV23_LOW]
        levels += [f"v({prefix}xc{cell}.{node})={{vdd}}" for node in DIV23_HIGH]
        levels.append(f"v({prefix}mod{cell})={{vdd}}")
    return ic_lines(levels)


def ic_lines(levels):
    """.ic lines of eight node levels each."""
    return "".join(".ic " + " ".join(levels[k:k + 8]) + "\n" for k in range(0, len(levels), 8))


def transient(step, stop, data, vectors, setup="", report="", options=""):
    # Only the written vectors are kept, which saves a quarter of the run time.
    # KLU takes 6 to 25% less CPU than ngspice's default solver on the whole-loop
    # decks, with the same time points.
    return (f".options method=trap klu{' ' + options if options else ''}\n.save {' '.join(vectors)}\n.control\n{setup}"
            f"tran {min(step, 5e-12):.3e} {stop:.6e} 0 {step:.3e}\n"
            f"{report}wrdata {data} {' '.join(vectors)}\n"
            "quit\n.endc\n.end\n")


# OSCILLATOR

def osc_deck(c, band, vc, psel, name, scale=1.0, stop=OSC_STOP):
    return f"""oscillator at band {band} and vc {vc:.4f} V
{spice.includes()}
{supplies()}
* BLOCKS
Xbias ib vsw vfix vpre {ports('psel')} vdd 0 bias
{held('irange', 0)}Xcp up upb dn dnb vc ib {ports('icode')} irange vdd 0 cp
Xvco vc {ports('b')} vsw vfix byp ck_out div vdd 0 vco
{held('byp', 0)}Vvc vc 0 {vc:.5f}

* DIVIDER INPUT
Ndivp divin div vddl vddl pmos_lvt l=20n nfin=4
Ndivn divin div 0 0 nmos_lvt l=20n nfin=4
Cdivin divin 0 {{cwire}}

* CONTROLS
{bus('b', band, held)}{bus('icode', SEARCH_ICODE, held)}{bus('psel', psel, held)}\
{held('up', 0)}{held('upb', 1)}{held('dn', 0)}{held('dnb', 1)}
{forwarding_load()}
{ring_kick('xvco.', '', c['vdd'])}
{transient(RING_STEP * scale, stop, name + '.dat', ['v(ck_out)', 'v(xvco.p1)', 'v(xvco.n1)'])}"""


def osc_name(label, band, vc):
    return f"{label}_b{band}_{round(vc * 1e5):05d}"


def osc_run(c, folder, band, vc, psel, stop=OSC_STOP, label="osc"):
    """The oscillator's output at vc. An operating point that fails is tried again 0.7 mV either side.

    The bias cell's operating point fails at scattered vc, and a small nudge
    finds it, so the vc actually run is returned with the samples.
    """
    for nudge in OP_NUDGES:
        point = vc + nudge
        name = osc_name(label, band, point)
        try:
            run_stepped(lambda scale: osc_deck(c, band, point, psel, name, scale, stop), name, folder)
        except spice.SimError as error:
            if "operating point" not in str(error) and "op failed" not in str(error) or nudge == OP_NUDGES[-1]:
                raise
            print(f"# {name}: no operating point, nudged", file=sys.stderr)
            continue
        t, (out, _, _) = spice.read_wrdata(folder / f"{name}.dat", 3)
        return point, t, out


def stage_outputs(folder, band, vc):
    """Time and the first stage's two outputs from the oscillator run at vc."""
    t, (_, p, n) = spice.read_wrdata(Path(folder) / f"{osc_name('osc', band, vc)}.dat", 3)
    return t, p, n


def osc_frequency(c, folder, band, vc, psel):
    """Frequency at vc, and the vc actually run."""
    point, t, out = osc_run(c, folder, band, vc, psel)
    return point, wave.frequency(t, out, c["vdd"] / 2, skip=OSC_SKIP)


def off_bits(band):
    return [bit for bit in range(BUS["b"]) if not (band >> bit) & 1]


def bank_deck(c, band, balanced, fits, name, scale=1.0):
    """Band banks under the ring's own waveform, each with its open switches' nodes started at one of BANK_LEVELS.

    The ring nodes start at their balanced operating point and take up the
    fitted swing and common mode over the first half nanosecond, as in the
    decks that start the ring with a kick. The band bits keep their ctl_bufs
    here: the thirteen banks on one bit line couple thirteen times the ring's
    swing into it, and behind held bits the settled levels came 0.5 mV higher
    at tt, which moved the transistor run's phase errors by up to 0.4 ps.
    """
    banks, holds = [], []
    for index, level in enumerate(BANK_LEVELS):
        banks.append(f"Xbank{index} np nn {ports('b')} 0 band_bank")
        holds += [f"v(xbank{index}.x{side}{bit})={level:.4f}" for bit in off_bits(band) for side in "pn"]
    vectors = [f"v(xbank{index}.x{side}{bit})" for index in range(len(BANK_LEVELS)) for bit in off_bits(band)
               for side in "pn"]
    sources = "".join(periodic_source(node + "_ac", node + "_ac", fit) for node, fit in zip(("np", "nn"), fits))
    ramp = "min(time*2e9,1)"
    rings = "".join(f"B{node} {node} 0 v={start:.6e}+{ramp}*(v({node}_ac)-{start:.6e})\n"
                    for node, start in zip(("np", "nn"), balanced))
    return f"""band banks {band} under the ring's swing
{spice.includes()}
{supplies()}
* BANKS
{chr(10).join(banks)}

* RING NODES
{sources}{rings}
* CONTROLS
{bus('b', band)}
.ic {' '.join(holds)}
{transient(BANK_STEP * scale, BANK_STOP, name + '.dat', vectors)}"""


def window_mean(t, v, start, stop):
    """Mean of a sampled waveform between start and stop, with the samples joined by straight lines."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (t.ndim == 1 and t.shape == v.shape and t.size >= 2):
        raise MeasureError("time and value must be equal 1-D arrays")
    if not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise MeasureError("waveform is garbled")
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"mean window {start:g} to {stop:g} s lies outside the run")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return float(np.trapezoid(values, times) / (stop - start))


def settled_level(levels, rates):
    """The start level at which a node's drift rate falls through zero, by linear interpolation.

    The rate must fall as the level rises, or the level is no settled state,
    and exactly one crossing may lie in the span.
    """
    levels = np.asarray(levels, dtype=float)
    rates = np.asarray(rates, dtype=float)
    if levels.ndim != 1 or levels.shape != rates.shape or levels.size < 2:
        raise MeasureError("need equal lists of two or more levels and rates")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(rates))) or np.any(np.diff(levels) <= 0):
        raise MeasureError("levels must rise strictly and every rate be finite")
    falls = np.nonzero((rates[:-1] > 0) & (rates[1:] <= 0))[0]
    rises = np.nonzero((rates[:-1] < 0) & (rates[1:] >= 0))[0]
    if falls.size != 1 or rises.size:
        raise MeasureError(f"the drift rate crosses zero falling {falls.size} and rising {rises.size} times, "
                           "one falling crossing expected")
    k = falls[0]
    return float(levels[k] + rates[k] / (rates[k] - rates[k + 1]) * (levels[k + 1] - levels[k]))


def bank_seeds(c, folder, band, t, p, n):
    """Settled levels of the open band switches' nodes under the ring's swing, by node name within a bank.

    t, p and n are one stage's outputs from an oscillator run, whose first
    sample is the balanced operating point.
    """
    bits = off_bits(band)
    if not bits:
        return {}
    fits = [periodic_fit(t, v, OSC_SKIP, t[-1], RING_HARMONICS) for v in (p, n)]
    name = f"bank_b{band}"
    run_stepped(lambda scale: bank_deck(c, band, (p[0], n[0]), fits, name, scale), name, folder)
    columns = 2 * len(bits)
    tb, waves = spice.read_wrdata(folder / f"{name}.dat", columns * len(BANK_LEVELS))
    period = 1 / fits[0][0]
    # the last sample can fall a hair short of the stop time, as wrdata prints nine digits
    late = (tb[-1] - BANK_AVERAGE * period, tb[-1])
    early = (late[0] - BANK_SPAN * period, late[1] - BANK_SPAN * period)
    seeds = {}
    for column, (bit, side) in enumerate((bit, side) for bit in bits for side in "pn"):
        rates = [(window_mean(tb, waves[index * columns + column], *late)
                  - window_mean(tb, waves[index * columns + column], *early)) / (BANK_SPAN * period)
                 for index in range(len(BANK_LEVELS))]
        seeds[f"x{side}{bit}"] = settled_level(BANK_LEVELS, rates)
    return seeds


def tap(c, vc):
    """psel of the precharge tap nearest vc."""
    low = c["vdd"] - VSG_LOW
    step = (VSG_LOW - VSG_HIGH) / 7
    return int(np.clip(round((vc - low) / step), 0, 7))


def choose_band(c, folder, pool, target=TARGET, measured=None):
    """The band whose window holds the target nearest its middle, searched as the controller does.

    measured holds the bands already run, band: ((vc at tap 0, vc at tap 7),
    (f at tap 0, f at tap 7)), and gains the bands that this search runs, so a
    second search in the same bench runs only the bands the first did not.
    """
    vc_fast, vc_slow = c["vdd"] - VSG_LOW, c["vdd"] - VSG_HIGH
    psel = tap(c, 0.5 * (vc_fast + vc_slow))
    measured = {} if measured is None else measured
    ends = {band: frequencies for band, (_, frequencies) in measured.items()}

    def measure(bands):
        jobs = {(band, vc): pool.submit(osc_frequency, c, folder, band, vc, psel)
                for band in bands if band not in ends for vc in (vc_fast, vc_slow)}
        for band in {band for band, _ in jobs}:
            (vc_a, fast), (vc_b, slow) = jobs[band, vc_fast].result(), jobs[band, vc_slow].result()
            ends[band] = (fast, slow)
            measured[band] = ((vc_a, vc_b), (fast, slow))

    def position(band):
        fast, slow = ends[band]
        return (fast - target) / (fast - slow)

    # binary search on the window's ends, then the neighbour on the side that
    # would bring the target nearer the middle of its window
    low, high, probe = 0, 15, BAND_START
    for _ in range(BAND_ROUNDS):
        measure([probe])
        fast, slow = ends[probe]
        if fast < target:
            high = probe - 1
        elif slow > target:
            low = probe + 1
        else:
            neighbour = probe - 1 if position(probe) < 0.5 else probe + 1
            if 0 <= neighbour <= 15:
                try:
                    measure([neighbour])
                except spice.SimError as error:
                    print(f"# band {neighbour} left out: {error}", file=sys.stderr)
            break
        if low > high:
            break
        probe = (low + high) // 2

    holding = [band for band in ends if 0 <= position(band) <= 1]
    if not holding:
        raise spice.SimError(f"no measured band holds {target / 1e9:g} GHz: {ends}")
    band = min(holding, key=lambda b: abs(position(b) - 0.5))
    return band, measured[band], position(band)


def fit_tuning(c, folder, pool, band, window, position, target=TARGET):
    """f(vc) on the chosen band, the lock vc and the local Kv (Hz/V, magnitude)."""
    vc_fast, vc_slow = c["vdd"] - VSG_LOW, c["vdd"] - VSG_HIGH
    guess = vc_fast + position * (vc_slow - vc_fast)
    points = [guess + offset for offset in KV_OFFSETS]
    psel = tap(c, guess)
    jobs = [pool.submit(osc_frequency, c, folder, band, vc, psel) for vc in points]
    results = [job.result() for job in jobs]
    (vc_a, vc_b), (fast, slow) = window
    vcs = np.array([vc_a, vc_b] + [point for point, _ in results])
    freqs = np.array([fast, slow] + [f for _, f in results])
    order = np.argsort(vcs)
    vcs, freqs = vcs[order], freqs[order]
    if np.any(np.diff(freqs) >= 0):
        raise spice.SimError(f"frequency does not fall as vc rises: {list(zip(vcs, freqs))}")
    poly = np.polyfit(vcs, freqs, 2)
    roots = [r.real for r in np.roots(poly - np.array([0, 0, target])) if abs(r.imag) < 1e-9]
    roots = [r for r in roots if vcs[0] <= r <= vcs[-1]]
    if not roots:
        raise spice.SimError(f"the fit does not reach {target / 1e9:g} GHz inside the window")
    lock = min(roots, key=lambda r: abs(r - guess))
    kv = -np.polyval(np.polyder(poly), lock)
    residual = np.max(np.abs(np.polyval(poly, vcs) - freqs))
    return poly, lock, kv, (vcs, freqs), residual, results[0][0]


# SETTLING RUN

def predict_settling(tuning, parts, i_up, i_dn, preset, lag, cycles, mode):
    """t_div - t_ref at each reference edge of the settling run, from the cycle model.

    parts are the corner's C1, C2 and R. The run starts with vc and the filter
    at preset and the divider lag behind the reference.
    """
    c1, c2, r = parts
    errors, _ = cycle.run(mode.fref, mode.n, i_up, i_dn, r, c1, c2, tuning, preset, preset, lag, cycles)
    return np.asarray(errors)


def fine_windows(errors, start, margin=40e-12, tail=400e-12, fall_tail=130e-12, grow=True, period=PERIOD):
    """Time windows around the PFD's edges in which the step must stay small.

    ASAP7 transients through the PFD stall at steps of 5 ps and more, while the
    time between edges can take long steps. The rising window runs from the
    earlier edge less the margin to the later edge plus the reset tail, and
    the falling window likewise with a shorter tail. With the step left free
    outside the windows, coarse steps at ss_wire2x stalled 390 ps after the
    later edge of a 7 ps error and 65 ps after the window of the first
    cycle's 100 ps pulse, so there the rising tail is 400 ps and, with grow,
    lengthens by the error itself.
    """
    windows = []
    for k, error in enumerate(errors):
        edge = start + k * period
        spread = margin + 0.25 * abs(error)
        windows.append((edge + min(error, 0) - spread,
                        edge + max(error, 0) + spread + tail + (abs(error) if grow else 0.0)))
        fall = edge + 0.5 * period
        windows.append((fall + min(error, 0) - spread, fall + max(error, 0) + spread + fall_tail))
    windows.sort()
    merged = [list(windows[0])]
    for low, high in windows[1:]:
        if low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return merged


def step_control(windows, scale=1.0, direct=False):
    """Holds the time step near 1.8 ps inside the windows and leaves it to the deck's own control outside.

    A 14 ps sine, gated by a PWL window and read through a 1 ps RC, sets the
    step by truncation error, with no breakpoint restarts.
    Nothing in the circuit reads these nodes.

    direct puts the capacitor on the gated sine itself, which holds no charge
    once the gate has closed. Through the RC the step restarts from a few fs
    at the gate's last breakpoint and stays short while the RC's charge decays,
    about 27 time points a window. The settling deck at ss took 6.6% fewer time
    points with it, and its phase errors moved by 0.07 ps at most.
    """
    points = ["0 0"]
    for low, high in windows:
        low = max(low, 2e-12)
        points.append(f"{low - 1e-12:.7e} 0 {low:.7e} 1 {high:.7e} 1 {high + 1e-12:.7e} 0")
    rows = ["+ " + " ".join(points[k:k + 4]) for k in range(0, len(points), 4)]
    reader = "Cpace pace 0 1p\n" if direct else "Rpace pace paced 1\nCpace paced 0 1p\n"
    return ("* STEP CONTROL\nVgate gate 0 PWL(\n" + "\n".join(rows) + ")\n"
            f"Bpace pace 0 v=v(gate)*sin(2*pi*time/{14 * scale:.2f}p)\n{reader}")


def settle_deck(c, controller, poly, span, lock, start, windows, mode, scale=1.0):
    vdd = c["vdd"]
    low, high = span
    a, b, d = poly
    clamp = f"min(max(v(vc),{low:.5f}),{high:.5f})"
    tuning = f"({a:.6e}*{clamp}*{clamp}+{b:.6e}*{clamp}+{d:.6e})"
    ref_edges = [start + k * mode.period for k in range(mode.cycles)]
    stop = start + (mode.cycles - 0.5) * mode.period
    title = f" at {mode.fref / 1e6:g} MHz and N = {mode.n}" if mode.label else ""
    return f"""settling run{title}: transistor PFD, pump, bias and filter with a fitted oscillator and divider
{spice.includes()}
{supplies()}
* BLOCKS
Xbias ib vsw vfix vpre {ports('psel')} vdd 0 bias
Xpfd ref div up upb dn dnb lead lag vfix vdd 0 pfd
{'' if mode.irange else held('irange', 0)}Xcp up upb dn dnb vctl ib {ports('icode')} irange vdd 0 cp
Xlf vctl vc vpre loop_en pre_vc pre_fil vdd 0 lf

{controller}
* No ring here, so bias_byp drives a capacitor for its bypass switches' gates
Cbyp bias_byp 0 {{{BYPASS_LOAD:.2e}+cwire}}

* FITTED OSCILLATOR AND DIVIDER
* tau is the divider's lead in ns, tau' = f(vc)/f0 - 1. Integrating the excess
* alone keeps the node small, so the solver's relative tolerance holds it to fs.
* The node is 1 uF driven 1e12 times harder than 1 aF, so the header's rshunt
* leaks it over 1000 s, where 1 aF would forget the start lag within 1 ns.
Btau 0 tau i=1e3*({tuning}/{mode.target:.6e}-1)
Ctau tau 0 1e-6
Bdiv div_src 0 v={vdd / 2}*(1+tanh(70*sin(2*pi*{mode.fref:.6e}*(time-{start:.6e}+v(tau)*1e-9))))
Rdiv div_src div_in 50
Xdivbuf div_in div vddl 0 ctl_buf

* REFERENCE
{clock('ref', ref_edges, vdd, 0.5 * mode.period)}
{step_control(windows, scale, direct=True)}
.ic v(vctl)={lock:.5f} v(vc)={lock:.5f} v(tau)={-START_LAG * 1e9:.4f}
{pfd_clear('xpfd.')}
{transient(COARSE_STEP, stop, mode.name('settle') + '.dat', ['v(ref)', 'v(div)', 'v(vc)'], cosim.SETUP, cosim.REPORT,
           SETTLE_OPTIONS)}"""


def settling_run(c, folder, band, icode, pump, parts, poly, span, lock, mode):
    """The settling run with the controller's RTL co-simulated, started in acquire on the bench's codes."""
    start = 1e-9
    predicted = predict_settling(fitted_tuning(poly, span), parts, pump["i_up"], pump["i_dn"], lock, START_LAG,
                                 mode.cycles, mode)
    windows = fine_windows(predicted, start, tail=SETTLE_TAIL, fall_tail=0.0, grow=False, period=mode.period)
    library, word = cosim.build(folder / mode.name("cosim"), band, icode, tap(c, lock), mode.register, mode.n)
    # With the range bit set the controller drives it, so the run shows that the
    # mode sets it. The integer run holds it low.
    drives = CONTROLLER_DRIVES + ["irange"] if mode.irange else CONTROLLER_DRIVES
    controller = cosim.netlist(library, word, c["vdd"], CONTROLLER_RELEASE,
                               {"ref_clk": "ref", "div_clk": "div", "lead": "lead", "lag": "lag"}, drives)
    name = mode.name("settle")
    log = run_stepped(lambda scale: settle_deck(c, controller, poly, span, lock, start, windows, mode, scale), name,
                      folder, "settle")
    t, (ref, div, vc) = spice.read_wrdata(folder / f"{name}.dat", 3)
    half = c["vdd"] / 2
    ref_edges = wave.crossings(t, ref, half, "rise")
    div_edges = wave.crossings(t, div, half, "rise")
    errors = phase_errors(ref_edges, div_edges, mode.period)
    if errors.size < mode.cycles - 1:
        raise spice.SimError(f"{name} gave {errors.size} reference edges, {mode.cycles} expected")
    locked, rises = cosim.lock_events(log)
    return errors, predicted, (ref_edges, np.interp(ref_edges, t, vc)), (locked, rises)


def model_gap(errors, predicted):
    """Largest distance between the settling run's phase errors and the cycle model's, over the cycles both hold.

    The run ends half a period after its last reference edge, so its last
    divider edge may be missing, and one cycle less than the model is allowed.
    """
    errors = np.asarray(errors, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if errors.ndim != 1 or predicted.ndim != 1 or not 0 <= predicted.size - errors.size <= 1 or errors.size < 1:
        raise MeasureError(f"the run gives {errors.shape} phase errors against the model's {predicted.shape}")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(predicted))):
        raise MeasureError("a phase error is not finite")
    return float(np.max(np.abs(errors - predicted[:errors.size])))


def settling_title(mode):
    return f"{mode.label} settling run" if mode.label else "settling run"


def report_settling(mode, errors, predicted, gap, edges, locked, rises, codes):
    title = settling_title(mode)
    band, icode, psel = codes
    print(f"# {title}: transistor PFD, pump, bias and filter, fitted oscillator and divider, "
          f"{mode.cycles} cycles of {mode.fref / 1e6:g} MHz at N = {mode.n} from a {START_LAG * 1e12:.0f} ps lag")
    print(f"# {title} phase error (ps): " + " ".join(f"{e * 1e12:.1f}" for e in errors))
    print(f"# cycle model of the {title} (ps): " + " ".join(f"{e * 1e12:.1f}" for e in predicted))
    print(f"# {title} against the cycle model: {gap * 1e12:.1f} ps apart at most, "
          f"bound {SETTLE_AGREEMENT * 1e12:.0f} ps")
    print(f"# controller RTL co-simulated from reset in acquire on band {band}, icode {icode}, psel {psel}; "
          f"lock rose at " + (", ".join(f"cycle {(edge - edges[0]) / mode.period:.1f}" for edge in rises)
                              or "no point") + f" and reads {locked} at the end")


def settling_figure(mode, errors, gap):
    """Largest phase error over the last LAST_CYCLES, once the run follows the cycle model within SETTLE_AGREEMENT."""
    if not gap <= SETTLE_AGREEMENT:
        raise MeasureError(f"the {settling_title(mode)} parts from the cycle model by {gap * 1e12:.1f} ps, "
                           f"over {SETTLE_AGREEMENT * 1e12:.0f} ps")
    return worst_error(errors, LAST_CYCLES)


def bench_runs(corner, only):
    """Whether the bench runs the integer mode and the 100 MHz mode's settling run at this corner.

    only is LOOP_ONLY from the environment: empty for the bench as CI runs it,
    or ref100 for the 100 MHz settling run alone at any corner.
    """
    if only == "":
        return True, corner in REF100_CORNERS
    if only == "ref100":
        return False, True
    raise MeasureError(f"LOOP_ONLY = {only!r}: only ref100 is known")


def write_settle(path, edges, vcs, errors, predicted):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_s", "vc_v", "phase_err_ps", "model_ps"])
        for edge, vc, error, model in zip(edges, vcs, errors, predicted):
            writer.writerow([f"{edge:.6e}", f"{vc:.6f}", f"{error * 1e12:.3f}", f"{model * 1e12:.3f}"])


def write_ref100(folder, result):
    errors, predicted, (edges, vcs), _ = result
    write_settle(Path(folder) / f"{REF100.name('settle')}.csv", edges, vcs, errors, predicted)


# 100 MHZ REFERENCE MODE

def ref100_count(frequency):
    """Divider cycles at ratio 16 over the trim's 32 cycles of 100 MHz, the window starting on a divider edge."""
    try:
        return math.floor(trim.counts_ref100(frequency))
    except trim.TrimError as error:
        raise MeasureError(str(error)) from error


def pick_icode_ref100(f_tap0, f_tap7, n):
    """Pump code of the 100 MHz mode at ratio n from the counts at tap 0 and tap 7, as the trim picks it."""
    delta = ref100_count(f_tap0) - ref100_count(f_tap7)
    if delta <= 0:
        raise MeasureError(f"tap 0 reads {delta} counts over tap 7: the band does not tune")
    icode = trim.pick_icode_ref100(n, delta)
    if not trim.REF100_ICODE_LOW <= icode <= trim.REF100_ICODE_HIGH:
        raise MeasureError(f"the trim picks icode {icode} at N = {n} from a {delta}-count difference, outside "
                           f"{trim.REF100_ICODE_LOW} to {trim.REF100_ICODE_HIGH}")
    return icode, delta


def ref100_setup(c, folder, pool, measured):
    """Band, trim, tuning fit and pump of the 100 MHz mode at its ratio, found as the integer mode's are."""
    import pumpq

    band, window, position = choose_band(c, folder, pool, REF100.target, measured)
    (_, _), (f_tap0, f_tap7) = window
    icode, delta = pick_icode_ref100(f_tap0, f_tap7, REF100.n)
    print(f"# 100 MHz trim at N = {REF100.n}: band {band}, counts {ref100_count(f_tap0)} at tap 0 and "
          f"{ref100_count(f_tap7)} at tap 7, difference {delta}, icode {icode}", flush=True)
    poly, lock, kv, (vcs, freqs), residual, _ = fit_tuning(c, folder, pool, band, window, position, REF100.target)
    pump = pumpq.pump_charges(c, folder, lock, icode, irange=REF100.irange)
    return {"band": band, "position": position, "icode": icode, "delta": delta, "poly": poly, "lock": lock,
            "kv": kv, "vcs": vcs, "freqs": freqs, "residual": residual, "pump": pump, "psel": tap(c, lock)}


def ref100_settling(c, folder, setup, parts):
    poly, vcs = setup["poly"], setup["vcs"]
    return settling_run(c, folder, setup["band"], setup["icode"], setup["pump"], parts, poly, (vcs[0], vcs[-1]),
                        setup["lock"], REF100)


def report_ref100(setup, parts, result):
    """Prints the 100 MHz mode's inputs and settling run; returns its figure once the run follows the model."""
    errors, predicted, (edges, _), (locked, rises) = result
    pump, kv = setup["pump"], setup["kv"]
    loop = Loop(pump["i_up"], pump["i_dn"], kv, REF100.n, parts[2], parts[0], parts[1], fref=REF100.fref)
    f3, peak = loop.bandwidth()
    design = trim.DESIGN_UNITS * trim.DESIGN_IU * trim.DESIGN_KV / trim.DESIGN_N
    print(f"# 100 MHz mode at N = {REF100.n}: band {setup['band']}, window position {setup['position']:.2f}, "
          f"icode {setup['icode']} with irange high")
    for vc, f in zip(setup["vcs"], setup["freqs"]):
        print(f"#   f({vc:.4f} V) {f / 1e9:.4f} GHz")
    print(f"# lock vc {setup['lock']:.4f} V, Kv {kv / 1e9:.3f} GHz/V, fit residual {setup['residual'] / 1e6:.1f} MHz")
    print(f"# Icp from the charge of one {pump['width'] * 1e12:.0f} ps pulse: up {pump['i_up'] * 1e6:.2f} uA, "
          f"dn {pump['i_dn'] * 1e6:.2f} uA; Icp·Kv/N {loop.icp * kv / REF100.n / design:.3f} of the integer "
          f"design point")
    print(f"# crossover {loop.crossover() / 1e6:.2f} MHz, PM {loop.phase_margin():.1f} deg, f-3dB {f3 / 1e6:.2f} MHz, "
          f"peaking {peak:.2f} dB")
    gap = model_gap(errors, predicted)
    report_settling(REF100, errors, predicted, gap, edges, locked, rises,
                    (setup["band"], setup["icode"], setup["psel"]))
    return gap


def report_times(timings, began):
    for label, seconds in timings.items():
        print(f"# time {label}: {seconds:.0f} s")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# time bench: {time.time() - began:.0f} s wall, {(usage.ru_utime + usage.ru_stime) / 60:.1f} "
          f"core-minutes of ngspice")


# TRANSISTOR RUN

# BLOCK POWER
# The transistor run meters each block's supply with a 0 V source in copies of
# the levels, so the product netlists keep one vdd.
METERED = {
    "saiga_analog": {"pfd": ["Xpfd"], "cp": ["Xcp"], "bias": ["Xbias"], "lf": ["Xlf"], "divider": ["Xdiv"]},
    "vco": {"ring": ["Xs0", "Xs1", "Xs2", "Xs3", "Xs4"], "replica": ["Xrep"], "de2se": ["Xse"],
            "outbuf": ["Xob"]},
}
METER_PATHS = {"saiga_analog": "xana.", "vco": "xana.xvco."}


def metered_level(text, level, blocks):
    """A level's netlist with each named instance's vdd moved to vdd_<block> behind a 0 V source."""
    lines, found = [], set()
    for line in text.splitlines():
        name = line.split()[0] if line.split() else ""
        block = next((block for block, names in blocks.items() if name in names), None)
        if block is not None:
            words = line.split()
            if words.count("vdd") != 1:
                raise MeasureError(f"{level}: {name} has {words.count('vdd')} vdd ports, one expected")
            line = " ".join(f"vdd_{block}" if word == "vdd" else word for word in words)
            found.add(name)
        elif line.lower().startswith(".ends"):
            lines += [f"Vmeter_{block} vdd vdd_{block} 0" for block in blocks]
        lines.append(line)
    missing = sorted(set(sum(blocks.values(), [])) - found)
    if missing:
        raise MeasureError(f"{level}: no instance {', '.join(missing)} to meter")
    return "\n".join(lines) + "\n"


def check_block_power(block_power, total, tolerance=0.01):
    """The blocks' powers must add up to the supply's, and every block but the filter must draw power."""
    drawing = [block for block, value in block_power.items() if value <= 0 and block != "lf"]
    if drawing:
        raise MeasureError(f"{', '.join(drawing)} draw no power from their meters: check the meters' sign")
    parts = sum(block_power.values())
    if abs(parts - total) > tolerance * total:
        raise MeasureError(f"the blocks' power adds up to {parts * 1e3:.3f} mW, the supply gives {total * 1e3:.3f} mW")


def metered_includes(folder):
    """spice.includes() with the analog and vco levels replaced by metered copies in folder."""
    lines = []
    for line in spice.includes().splitlines():
        level = Path(line.split(maxsplit=1)[1]).stem if line.startswith(".include") else ""
        if level in METERED:
            copy = Path(folder) / f"metered_{level}.sp"
            copy.write_text(metered_level(Path(line.split(maxsplit=1)[1]).read_text(), level, METERED[level]))
            line = f".include {copy}"
        lines.append(line)
    return "\n".join(lines)


def meter_vectors():
    return [f"i(v.{METER_PATHS[level]}vmeter_{block})" for level, blocks in METERED.items() for block in blocks]


def bank_holds(prefix, seeds):
    """The open band switches' nodes of all five banks started at their settled levels."""
    if not seeds:
        return ""
    return ".ic " + " ".join(f"v({prefix}xb{stage}.{node})={level:.5f}" for stage in range(5)
                             for node, level in sorted(seeds.items())) + "\n"


def analog_deck(c, icode, band, vc, psel, ref_edges, stop, closed, data, vectors, windows, seeds, scale=1.0,
                includes=None):
    vdd = c["vdd"]
    # Both PFD flops start cleared in the open deck too: at ff the operating
    # point with the divider finds no solution while their state is left open.
    hold = pfd_clear('xana.xpfd.') + divider_clear('xana.xdiv.')
    if closed:
        # vc follows vctl through the closed switch. With an .ic on both sides
        # of it the operating point at ff went to source stepping and failed.
        hold += f".ic v(xana.vctl)={vc:.5f}\n"
    else:
        hold += f"Vvc vc 0 {vc:.5f}\n"
    # The balanced ring leaves the divider's clock at mid-supply in the operating
    # point, where the slow corner finds no solution, so it starts low.
    hold += ".ic v(xana.div)=0\n"
    hold += bank_holds("xana.xvco.", seeds)
    rst = f"PWL(0 {vdd} {RST_RELEASE:.4e} {vdd} {RST_RELEASE + EDGE:.4e} 0)"
    return f"""whole loop on transistors{'' if closed else ', open with vc held'}
{includes or spice.includes()}
{supplies()}
* LOOP
{held('irange', 0)}Xana ref ck_out div_clk lead lag vc {ports('b')} {ports('icode')} irange {ports('ndiv')} div_rst {ports('psel')} \
pre_vc pre_fil loop_en bias_byp vdd 0 saiga_analog

* CONTROLS
{bus('b', band, held)}{bus('icode', icode, held)}{bus('ndiv', NDIV, held)}{bus('psel', psel, held)}\
{held('loop_en', 1 if closed else 0)}{held('pre_vc', 0)}{held('pre_fil', 0)}{held('bias_byp', 0)}{control('div_rst', rst)}
{forwarding_load()}
* REFERENCE
{clock('ref', ref_edges, vdd)}
{step_control(windows, scale)}
{hold}{ring_kick('xana.xvco.', 'xana.', vdd)}
{transient(LOOP_STEP * scale, stop, data, vectors)}"""


def alignment_run(c, folder, icode, band, vc, kv, seeds):
    """Open loop at the lock vc: frequency there, first divider edge, reference buffer delay.

    The divider's first edge comes NDIV ring periods after its reset, 5.00 to
    5.07 ns at the four corners, and the run ends about one and a half ring
    periods after it. The 0.6 ns that it used to run beyond that moved the
    measured frequency by at most 0.06 MHz, 15 uV of vc.
    """
    probe = 2e-9
    stop = RST_RELEASE + (NDIV + 1.5) / TARGET
    vectors = ["v(ref_src)", "v(ref)", "v(div_clk)", "v(ck_out)"]
    windows = fine_windows([0.0], probe)
    run_stepped(lambda scale: analog_deck(c, icode, band, vc, tap(c, vc), [probe], stop, False, "align.dat",
                                          vectors, windows, seeds, scale), "align", folder)
    t, (source, ref, div, out) = spice.read_wrdata(folder / "align.dat", 4)
    half = c["vdd"] / 2
    delay = wave.crossings(t, ref, half, "rise")[0] - wave.crossings(t, source, half, "rise")[0]
    frequency = wave.frequency(t, out, half, skip=3e-9)
    div_edges = wave.crossings(t, div, half, "rise")
    div_edges = div_edges[div_edges > RST_RELEASE]
    if div_edges.size < 1:
        raise spice.SimError("the divider gave no edge in the alignment run")
    # the lock vc moves by the frequency error over the measured Kv
    return div_edges[0], delay, frequency, vc + (frequency - TARGET) / kv


def transistor_run(c, folder, icode, band, vc, first_div, delay, seeds):
    pins = first_div + PERIOD * np.arange(FREE_CYCLES + STEP_CYCLES)
    pins[FREE_CYCLES:] += PHASE_STEP
    stop = pins[-1] + 0.5 * PERIOD
    vectors = ["v(ref)", "v(div_clk)", "v(ck_out)", "v(vc)", "v(vdd)", "i(vsupply)", "v(xana.vctl)",
               "v(xana.xlf.x)"] + meter_vectors()
    expected = np.where(np.arange(pins.size) < FREE_CYCLES, 0.0, -PHASE_STEP)
    windows = fine_windows(expected, pins[0] - delay, margin=80e-12, tail=260e-12)
    includes = metered_includes(folder)
    run_stepped(lambda scale: analog_deck(c, icode, band, vc, tap(c, vc), pins - delay, stop, True, "cycles.dat",
                                          vectors, windows, seeds, scale, includes), "cycles", folder)
    t, columns = spice.read_wrdata(folder / "cycles.dat", len(vectors))
    ref, div, out, vc_wave, vdd_wave, supply, vctl, x = columns[:8]
    # wrdata prints time to nine digits, so the run's last sample can fall a
    # hair short of the stop time asked for: the windows end at that sample
    stop = t[-1]
    half = c["vdd"] / 2
    ref_edges = wave.crossings(t, ref, half, "rise")
    div_edges = wave.crossings(t, div, half, "rise")
    if ref_edges.size != pins.size:
        raise spice.SimError(f"transistor run gave {ref_edges.size} reference edges, {pins.size} expected")
    errors = phase_errors(ref_edges, div_edges, PERIOD)
    count = count_error(ref_edges, div_edges, ref_edges[0] - 0.5 * PERIOD, stop)
    # ngspice gives a source's current flowing in at its positive terminal
    power = average_power(t, vdd_wave, -supply, ref_edges[0], stop)
    # a meter's positive terminal is the supply side, so its current is the block's
    blocks = [block for level in METERED.values() for block in level]
    block_power = {block: average_power(t, vdd_wave, amps, ref_edges[0], stop, signed=True)
                   for block, amps in zip(blocks, columns[8:])}
    check_block_power(block_power, power)
    spur = spur_dbc(t, out, TARGET, SPUR_OFFSET, ref_edges[-1 - SPUR_CYCLES], ref_edges[-1])
    with open(folder / "cycles.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "t_ref_s", "ref_step_ps", "vc_v", "phase_err_ps"])
        for k, (edge, error) in enumerate(zip(ref_edges, errors)):
            step = PHASE_STEP * 1e12 if k >= FREE_CYCLES else 0.0
            writer.writerow([k, f"{edge:.6e}", f"{step:.1f}", f"{np.interp(edge, t, vc_wave):.6f}",
                             f"{error * 1e12:.3f}"])
    middle = ref_edges[:FREE_CYCLES] + 0.5 * PERIOD
    state = {"ref_edges": ref_edges, "vctl": np.interp(ref_edges, t, vctl), "x": np.interp(ref_edges, t, x),
             "middle": [np.interp(middle, t, wave) for wave in (vctl, x, vdd_wave)],
             "ring_hz": cycle_frequencies(t, out, half, ref_edges),
             "vc_mean": [np.mean(vc_wave[(t >= a) & (t < b)]) for a, b in zip(ref_edges[:-1], ref_edges[1:])]}
    return errors, state, count, power, block_power, spur


# MODEL AGREEMENT

def zero_error_charge(parts, pump, errors, vctl, x, vdd):
    """Net charge into vctl per reference edge that the pump's currents times the phase error leave unexplained.

    vctl, x and vdd are sampled halfway through each free cycle, when the
    edge's pulses are over. The filter's charge C1·(x - vdd) + C2·(vctl - vdd)
    then changes by the charge of the edges between the samples, and UP gives
    i_up times a positive error out of vctl, DN i_dn times a negative one into it.
    """
    c1, c2, _ = parts
    samples = [np.asarray(v, dtype=float) for v in (vctl, x, vdd)]
    errors = np.asarray(errors, dtype=float)
    if any(v.shape != (FREE_CYCLES,) for v in samples) or errors.size < FREE_CYCLES:
        raise MeasureError(f"need the filter at {FREE_CYCLES} free cycles and their phase errors")
    if not (all(np.all(np.isfinite(v)) for v in samples) and np.all(np.isfinite(errors[:FREE_CYCLES]))):
        raise MeasureError("a filter sample or phase error is not finite")
    vctl, x, vdd = samples
    charge = c1 * (x - vdd) + c2 * (vctl - vdd)
    edges = errors[1:FREE_CYCLES]
    pumped = np.where(edges > 0, -pump["i_up"] * edges, -pump["i_dn"] * edges)
    return float(np.mean(np.diff(charge) - pumped))


def step_prediction(tuning, parts, pump, errors, state):
    """The ring's offset from the fitted f(vc) and the cycle model's prediction of the cycles after the step.

    The offset is the ring's frequency less the fitted f(vc) over the last
    free cycle, held through the step cycles. The transistor run starts with
    the band switches' nodes settled, so the ring keeps that offset. The pump's
    net charge at zero error, measured over the free cycles, is added at each
    edge. The prediction starts from the state at the last free edge.
    """
    c1, c2, r = parts
    if errors.size != FREE_CYCLES + STEP_CYCLES:
        raise MeasureError(f"need {FREE_CYCLES + STEP_CYCLES} phase errors, got {errors.size}")
    ring, vc_mean = (np.asarray(state[key], dtype=float) for key in ("ring_hz", "vc_mean"))
    if ring.shape != vc_mean.shape or ring.shape != (errors.size - 1,):
        raise MeasureError(f"need the ring's frequency and vc over {errors.size - 1} reference cycles, "
                           f"got {ring.shape} and {vc_mean.shape}")
    drift = ring - tuning(vc_mean)
    if not np.all(np.isfinite(drift)):
        raise MeasureError("a ring frequency or vc is not finite")
    last = FREE_CYCLES - 1
    offset = float(drift[last])
    charge = zero_error_charge(parts, pump, errors, *state["middle"])
    shift = np.concatenate([[0.0], np.full(STEP_CYCLES, PHASE_STEP)])
    predicted, _ = cycle.run(FREF, NDIV, pump["i_up"], pump["i_dn"], r, c1, c2, tuning, state["vctl"][last],
                             state["x"][last], errors[last], STEP_CYCLES + 1, ref_shift=shift, offset_hz=offset,
                             edge_charge=charge)
    return offset, drift, charge, np.asarray(predicted)[1:]


# BENCH

def main():
    import divcheck
    import pumpq

    began = time.time()
    c = spice.corner()
    folder = spice.workdir()
    timings = {}

    def timed(label, function, *args):
        start = time.time()
        result = function(*args)
        timings[label] = time.time() - start
        return result

    def transistor_cycles(icode, band, lock, kv, swing_vc):
        seeds = timed("band switch levels", bank_seeds, c, folder, band, *stage_outputs(folder, band, swing_vc))
        first_div, delay, f_lock, lock_closed = timed("alignment run", alignment_run, c, folder, icode, band, lock,
                                                      kv, seeds)
        result = timed("transistor run", transistor_run, c, folder, icode, band, lock_closed, first_div, delay,
                       seeds)
        return (seeds, delay, f_lock, lock_closed), result

    if c["temp"] < 0:
        _first_attempt.update(ring=COLD_ATTEMPT)
    integer, ref100 = bench_runs(c["name"], os.environ.get("LOOP_ONLY", ""))
    c1, c2, r = product_filter()
    parts = (c1 * c["cscale"], c2 * c["cscale"], r * c["rscale"])
    measured = {}
    if not integer:
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            setup100 = timed("100 MHz band search, fit and pump", ref100_setup, c, folder, pool, measured)
        result100 = timed("100 MHz settling run", ref100_settling, c, folder, setup100, parts)
        gap100 = report_ref100(setup100, parts, result100)
        report_times(timings, began)
        spice.figure("ref100_settle_err_ps", settling_figure(REF100, result100[0], gap100) * 1e12)
        write_ref100(folder, result100)
        return

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        band, window, position = timed("band search", choose_band, c, folder, pool, TARGET, measured)
        (_, _), (f_tap0, f_tap7) = window
        icode, delta = pick_icode(f_tap0, f_tap7, NDIV)
        spread = trim.delta_counts(f_tap0, f_tap7, NDIV, FREF)
        print(f"# trim: band {band}, counts {tap_count(f_tap0, NDIV)} at tap 0 and {tap_count(f_tap7, NDIV)} "
              f"at tap 7, difference {delta} ({spread[0]} to {spread[1]} over the counter's phase), icode {icode}",
              flush=True)
        poly, lock, kv, (vcs, freqs), residual, swing_vc = timed("tuning fit", fit_tuning, c, folder, pool, band,
                                                                 window, position)
        pump = timed("pump", pumpq.pump_charges, c, folder, lock, icode)
        span = (vcs[0], vcs[-1])
        tuning = fitted_tuning(poly, span)
        if ref100:
            setup100 = timed("100 MHz band search, fit and pump", ref100_setup, c, folder, pool, measured)

        cycles_job = pool.submit(transistor_cycles, icode, band, lock, kv, swing_vc)
        settle_job = pool.submit(timed, "settling run", settling_run, c, folder, band, icode, pump, parts, poly, span,
                                 lock, INTEGER)
        # 4 GHz at N = 16 is counted in the transistor run, and every ratio at the top frequency here
        divider_job = pool.submit(timed, "divider check", divcheck.check, folder / "divcheck", None,
                                  (divcheck.top_frequency(c["name"]),))
        if ref100:
            settle100_job = pool.submit(timed, "100 MHz settling run", ref100_settling, c, folder, setup100, parts)
        settle_errors, predicted, (settle_edges, settle_vcs), (settle_lock, lock_rises) = settle_job.result()
        (seeds, delay, f_lock, lock_closed), (errors, state, count, power, block_power, spur) = cycles_job.result()
        divider_error = divider_job.result()
        result100 = settle100_job.result() if ref100 else None

    offset, drift, charge, step_model = step_prediction(tuning, parts, pump, errors, state)
    model_pct = model_error_pct(step_model, errors[FREE_CYCLES:], PHASE_STEP)
    loop = Loop(pump["i_up"], pump["i_dn"], kv, NDIV, parts[2], parts[0], parts[1])
    f3, peak = loop.bandwidth()
    settle_gap = model_gap(settle_errors, predicted)

    print(f"# corner {c['name']}: band {band}, window position {position:.2f}, icode {icode}")
    for vc, f in zip(vcs, freqs):
        print(f"#   f({vc:.4f} V) {f / 1e9:.4f} GHz")
    print(f"# lock vc {lock:.4f} V, Kv {kv / 1e9:.3f} GHz/V, fit residual {residual / 1e6:.1f} MHz")
    print(f"# Icp from the charge of one {pump['width'] * 1e12:.0f} ps pulse: up {pump['i_up'] * 1e6:.2f} uA "
          f"({pump['q_up'] * 1e15:.3f} fC), dn {pump['i_dn'] * 1e6:.2f} uA ({pump['q_dn'] * 1e15:.3f} fC)")
    print(f"# product filter C1 {parts[0] * 1e12:.2f} pF, C2 {parts[1] * 1e12:.3f} pF, R {parts[2] / 1e3:.3f} kOhm "
          f"at this corner; crossover {loop.crossover() / 1e6:.2f} MHz, PM {loop.phase_margin():.1f} deg, "
          f"f-3dB {f3 / 1e6:.2f} MHz, peaking {peak:.2f} dB")
    print(f"# alignment run: {f_lock / 1e9:.4f} GHz at {lock:.4f} V, closed at {lock_closed:.4f} V, "
          f"reference buffer {delay * 1e12:.1f} ps")
    report_settling(INTEGER, settle_errors, predicted, settle_gap, settle_edges, settle_lock, lock_rises,
                    (band, icode, tap(c, lock)))
    print("# transistor run phase error (ps): " + " ".join(f"{e * 1e12:.1f}" for e in errors))
    print("# cycle model after the step (ps): " + " ".join(f"{e * 1e12:.1f}" for e in step_model))
    print("# open band switches' nodes started at " + (", ".join(f"{node} {level * 1e3:.1f} mV" for node, level in
                                                          sorted(seeds.items())) or "none, every bit is set"))
    print(f"# free-running offset {offset / 1e6:.2f} MHz, the ring less the fitted f(vc) over the last free cycle, "
          f"given to the model for every step cycle")
    print("# ring frequency less the fitted f(vc) over each reference cycle (MHz): "
          + " ".join(f"{d / 1e6:.2f}" for d in drift))
    print(f"# pump's net charge per edge at zero error over the free cycles {charge * 1e15:.3f} fC "
          f"({charge / (0.5 * (pump['i_up'] + pump['i_dn'])) * 1e12:.1f} ps of error at Icp)")
    print(f"# spur from an FFT of ck_out over the last {SPUR_CYCLES} reference cycles, a short-run estimate")
    print(f"# divider ratio error {divider_error}, edge count error {count}")
    gap100 = report_ref100(setup100, parts, result100) if ref100 else None
    report_times(timings, began)

    spice.figure("settle_err_ps", settling_figure(INTEGER, settle_errors, settle_gap) * 1e12)
    spice.figure("settle_lock", settle_lock, "{:d}")
    spice.figure("cycles_count_err", count + divider_error, "{:g}")
    spice.figure("cycles_model_err_pct", model_pct)
    print("# power by block in the transistor run (mW): "
          + ", ".join(f"{block} {value * 1e3:.3f}" for block, value in block_power.items()))
    spice.figure("cycles_power_mw", power * 1e3)
    spice.figure("cycles_spur_dbc", spur)
    if ref100:
        spice.figure("ref100_settle_err_ps", settling_figure(REF100, result100[0], gap100) * 1e12)
        write_ref100(folder, result100)

    # Written last, so the lock plot is drawn only from a bench that ran through
    write_settle(folder / "settle.csv", settle_edges, settle_vcs, settle_errors, predicted)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, wave.WaveError, MeasureError, LoopError, cycle.CycleError,
            trim.TrimError, cosim.BuildError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
