import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import cycle, trim

# PFD, PUMP AND PRESET PATH
LEAD_LAG_THRESHOLD = 30e-12  # for a parameter set without a measured threshold
FLAG_DELAY = 20e-12  # flag flip-flop clock to output
VC_TAU = 2e-9  # vpre into the ring's gates alone, with the filter switched off
COMPLIANCE = 0.1  # V beyond the window at which the pump runs out of headroom
TUNING_MARGIN = 0.05  # V beyond the window over which f(vc) is extended
STEP = 10e-12  # longest quadrature interval of the oscillator's phase
GRID = 1e-12  # phase grid of a span with the loop open
PRESET_STEP = 50e-12  # integration step of the precharge buffer
BANDS = trim.BANDS
TAPS = 8

KEYS = ("corner", "source", "vdd", "fref", "band_f_tap0", "band_f_tap7", "tap_vc", "band_tuning", "iu",
        "up_to_down", "r", "c1", "c2", "reset_width", "preset_slew", "preset_natural", "preset_damping")
BIAS_KEYS = ("bias_step_hz", "bias_drift_hz", "bias_tau_s")  # optional, all three or none
REF100_KEYS = ("iu_ref100", "up_to_down_ref100")  # optional, both or none: the pump with irange high
THRESHOLD_KEY = "lead_lag_threshold"  # optional
THRESHOLD_FIELDS = ("lead_s", "lag_s", "source")


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    corner: str
    source: str
    vdd: float
    fref: float
    f_tap0: np.ndarray  # Hz, per band
    f_tap7: np.ndarray
    taps: np.ndarray  # V, tap 0 to tap 7
    tuning: dict  # band: (vc row, f row), measured in the window
    iu: float  # A, pump unit
    up_to_down: float
    r: float
    c1: float
    c2: float
    reset_width: float  # s
    preset_slew: float  # V/s, vpre driving the filter
    preset_natural: float  # rad/s
    preset_damping: float
    bias_step: float = 0.0  # Hz, ring offset as the bias bypass opens
    bias_drift: float = 0.0  # Hz, ring offset that the filtered bias approaches
    bias_tau: float = 1.0  # s, the bias filter's RC
    lead_threshold: float = LEAD_LAG_THRESHOLD  # s, divider late by more sets lead
    lag_threshold: float = LEAD_LAG_THRESHOLD  # s, divider early by more sets lag
    threshold_source: str = ""
    iu_ref100: float = None  # A, pump unit with irange high, Icp = 2·(8 + icode)·iu_ref100
    up_to_down_ref100: float = None


def _number(data, key, positive=True):
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{key} must be a finite number, got {value!r}")
    if positive and value <= 0:
        raise ParameterError(f"{key} must be positive, got {value}")
    return float(value)


def _row(data, key, size=None):
    try:
        values = np.asarray(data[key], dtype=float)
    except (TypeError, ValueError) as error:
        raise ParameterError(f"{key} is not a row of numbers") from error
    if values.ndim != 1 or (size is not None and values.size != size) or values.size == 0:
        raise ParameterError(f"{key} must hold {size or 'some'} numbers, got shape {values.shape}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ParameterError(f"{key} holds a value that is not positive and finite")
    return values


def _threshold(data):
    """Lead and lag thresholds (s) and their source from a parameter set's lead_lag_threshold entry.

    Each side is a bracket [clear, set]: the largest skew that left the flag
    clear and the smallest that set it. The model takes the bracket's middle,
    and a single measured figure is written as [x, x].
    """
    entry = data[THRESHOLD_KEY]
    if not isinstance(entry, dict) or sorted(entry) != sorted(THRESHOLD_FIELDS):
        raise ParameterError(f"{THRESHOLD_KEY} must hold exactly {', '.join(THRESHOLD_FIELDS)}")
    if not isinstance(entry["source"], str) or not entry["source"].strip():
        raise ParameterError(f"{THRESHOLD_KEY}.source must name the run that measured it")
    middles = []
    for side in ("lead_s", "lag_s"):
        bracket = entry[side]
        if not isinstance(bracket, list) or len(bracket) != 2 or \
                any(isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x) for x in bracket):
            raise ParameterError(f"{THRESHOLD_KEY}.{side} must be two numbers, the skew left clear and the skew set")
        clear, set_at = (float(x) for x in bracket)
        if not 0 < clear <= set_at or set_at > 1e-9:
            raise ParameterError(f"{THRESHOLD_KEY}.{side} = {bracket} is not a bracket of seconds above zero")
        middles.append(0.5 * (clear + set_at))
    return {"lead_threshold": middles[0], "lag_threshold": middles[1], "threshold_source": entry["source"]}


def parameters(data):
    """Checked parameter set from a dict in the layout of tests/cases/logic_params_*.json."""
    if not isinstance(data, dict):
        raise ParameterError("a parameter set must be a JSON object")
    missing = [key for key in KEYS if key not in data]
    unknown = sorted(set(data) - set(KEYS) - set(BIAS_KEYS) - set(REF100_KEYS) - {THRESHOLD_KEY})
    if missing or unknown:
        raise ParameterError(f"parameter set: missing {missing}, unknown {unknown}")
    for key in ("corner", "source"):
        if not isinstance(data[key], str) or not data[key].strip():
            raise ParameterError(f"{key} must be a non-empty string")

    f_tap0, f_tap7 = _row(data, "band_f_tap0", BANDS), _row(data, "band_f_tap7", BANDS)
    taps = _row(data, "tap_vc", TAPS)
    if np.any(f_tap0 <= f_tap7):
        raise ParameterError("a band is not faster at tap 0 than at tap 7")
    if np.any(np.diff(f_tap0) >= 0) or np.any(np.diff(f_tap7) >= 0):
        raise ParameterError("the bands do not slow from code 0 to code 15")
    if np.any(np.diff(taps) <= 0):
        raise ParameterError("tap_vc must rise from tap 0 to tap 7")

    raw = data["band_tuning"]
    if not isinstance(raw, dict) or not raw:
        raise ParameterError("band_tuning must map a band to its (vc, f) points")
    tuning = {}
    for name, points in raw.items():
        try:
            band = int(name)
            vc, f = (np.asarray(row, dtype=float) for row in points)
        except (TypeError, ValueError) as error:
            raise ParameterError(f"band_tuning[{name!r}] must be a band and two rows") from error
        if not 0 <= band < BANDS or vc.ndim != 1 or vc.shape != f.shape or vc.size < 3 or \
                np.unique(vc).size != vc.size or not np.all(np.isfinite(vc)) or not np.all(np.isfinite(f)) \
                or np.any(f <= 0):
            raise ParameterError(f"band_tuning[{name!r}] needs three or more distinct vc with positive f")
        tuning[band] = (vc, f)

    values = {key: _number(data, key) for key in ("vdd", "fref", "iu", "up_to_down", "r", "c1", "c2",
                                                   "preset_slew", "preset_natural", "preset_damping")}
    values["reset_width"] = _number(data, "reset_width", positive=False)
    if values["reset_width"] < 0:
        raise ParameterError("reset_width must not be negative")

    # BIAS FILTER
    given = [key for key in BIAS_KEYS if key in data]
    if given and len(given) != len(BIAS_KEYS):
        raise ParameterError(f"the bias filter needs all of {', '.join(BIAS_KEYS)}, got {', '.join(given)}")
    if given:
        values.update(bias_step=_number(data, "bias_step_hz", positive=False),
                      bias_drift=_number(data, "bias_drift_hz", positive=False),
                      bias_tau=_number(data, "bias_tau_s"))
    if THRESHOLD_KEY in data:
        values.update(_threshold(data))

    # PUMP WITH IRANGE HIGH
    given = [key for key in REF100_KEYS if key in data]
    if given and len(given) != len(REF100_KEYS):
        raise ParameterError(f"the doubled pump range needs both of {', '.join(REF100_KEYS)}, got {', '.join(given)}")
    values.update({key: _number(data, key) for key in given})
    return Parameters(data["corner"], data["source"], f_tap0=f_tap0, f_tap7=f_tap7, taps=taps, tuning=tuning,
                      **values)


def load(path, extra=None):
    """Checked parameter set from a file, with the keys of extra added or replaced."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ParameterError(f"cannot read the parameter set {path}: {error}") from error
    if extra and isinstance(data, dict):
        data = {**data, **extra}
    return parameters(data)


# RING

class Ring:
    """Ring frequency against band and vc.

    The band table gives each band's ends at tap 0 and tap 7. Between them the
    curve takes the shape of a quadratic through the measured tuning points of
    the nearest measured band, f = f0 + (f7 - f0)·s(x) with x from 0 at tap 0
    to 1 at tap 7 and s(x) = a·x² + (1 - a)·x. Beyond the window the curve runs
    on straight with the end slopes, and it is flat past TUNING_MARGIN.
    """

    def __init__(self, params):
        self.f_tap0, self.f_tap7 = params.f_tap0, params.f_tap7
        self.low, self.high = float(params.taps[0]), float(params.taps[-1])
        self.span = self.high - self.low
        bends = {}
        for band, (vc, f) in params.tuning.items():
            x = (vc - self.low) / self.span
            fit = np.polyfit(x, f, 2)
            ends = np.polyval(fit, [0.0, 1.0])
            if ends[1] >= ends[0]:
                raise ParameterError(f"band {band}'s tuning points do not fall from tap 0 to tap 7")
            bends[band] = fit[0] / (ends[1] - ends[0])
            if abs(bends[band]) > 1:
                raise ParameterError(f"band {band}'s tuning curve turns inside the window")
        measured = np.array(sorted(bends))
        self.bend = np.array([bends[int(measured[np.argmin(np.abs(measured - band))])] for band in range(BANDS)])

    @staticmethod
    def shape(x, a):
        inside = a * x * x + (1 - a) * x
        below = (1 - a) * x
        above = 1 + (1 + a) * (x - 1)
        return np.where(x < 0, below, np.where(x > 1, above, inside))

    def frequency(self, band, vc):
        margin = TUNING_MARGIN / self.span
        x = np.clip((np.asarray(vc, dtype=float) - self.low) / self.span, -margin, 1 + margin)
        return self.f_tap0[band] + (self.f_tap7[band] - self.f_tap0[band]) * self.shape(x, self.bend[band])

    def curve(self, band):
        return lambda vc: self.frequency(band, vc)


# BIAS FILTER

def bias_offset(params, t):
    """Ring frequency offset (Hz) t seconds after the bias bypass opened (t may be an array)."""
    settled = np.exp(-np.asarray(t, dtype=float) / params.bias_tau)
    return params.bias_step * settled + params.bias_drift * (1 - settled)


def mean_bias_offset(params, begin, end):
    """Mean of bias_offset over [begin, end], s after the bypass opened."""
    if not end > begin:
        return float(bias_offset(params, begin))
    tau = params.bias_tau
    share = tau * (math.exp(-begin / tau) - math.exp(-end / tau)) / (end - begin)
    return params.bias_drift + (params.bias_step - params.bias_drift) * share


# PRESET PATH

def preset_response(v, rate, target, span, slew, natural, damping, step=PRESET_STEP):
    """vpre while it drives the filter: times, voltages over span (s) and the rate (V/s) at the end.

    The precharge buffer answers a tap change as a second-order system whose
    rate of change cannot exceed slew. It slews over most of a large step and
    then rings about the tap.
    """
    count = max(1, math.ceil(span / step))
    dt = span / count
    values = np.empty(count + 1)
    values[0] = v
    for k in range(count):
        pull = natural * natural * (target - v) - 2 * damping * natural * rate
        rate = min(max(rate + pull * dt, -slew), slew)
        v += rate * dt
        values[k + 1] = v
    return np.linspace(0.0, span, count + 1), values, rate


@dataclass(frozen=True)
class Controls:
    band: int
    icode: int
    ndiv: int
    div_rst: int
    psel: int
    pre_vc: int
    pre_fil: int
    loop_en: int
    bias_byp: int = 0


# LOOP

class AnalogModel:
    """The analog loop as the controller sees it, advanced one reference period at a time.

    span() takes the controller's outputs as they stand after a reference edge
    and returns the div_clk, lead and lag changes up to the next edge. With
    loop_en high and both preset switches off, the PFD, pump, filter and ring
    run in the cycle model. Otherwise vpre moves toward the selected tap, as
    preset_response() while it drives the filter and with VC_TAU while it
    drives vc alone, and a filter that nothing drives holds its charge. The
    divider leaves reset with start_phase·N ring cycles already counted.
    With pump_in_hold the pump's pulses also charge a filter that nothing
    drives, as the PFD keeps comparing while the trim counts. From the edge
    at which bias_byp falls the ring runs bias_offset() faster, and the
    offset is zero again as soon as bias_byp rises.
    """

    def __init__(self, params, start_phase=0.0, pump_in_hold=False):
        if not 0 <= start_phase < 1:
            raise ParameterError(f"start_phase must lie in [0, 1), got {start_phase}")
        self.params = params
        self.ring = Ring(params)
        self.start_phase = start_phase
        self.pump_in_hold = pump_in_hold
        self.filter = cycle.Filter(params.r, params.c1, params.c2)
        middle = float(params.taps[4])
        self.vpre = self.vc = self.v_ctl = self.v_x = middle  # settled on the reset outputs
        self.rate = 0.0
        self.plates_driven = True
        self.held = True
        self.needed = 0.0
        self.stepper = None
        self.up = self.down = False
        self.t_up = self.t_down = 0.0
        self.error = math.nan  # divider less reference edge of the last PFD reset
        self.div_edges = 0
        self.pending = []
        self.opened = None  # time at which the bias bypass opened
        self.offset = 0.0  # Hz, the bias filter's mean offset over the last span

    def pump(self, icode):
        icp = (trim.BASE_UNITS + icode) * self.params.iu
        ratio = self.params.up_to_down
        return 2 * icp * ratio / (1 + ratio), 2 * icp / (1 + ratio)

    def span(self, start, stop, controls, reference=True, next_edge=None):
        """Events (time, signal, value) from the reference edge at start to the next one at stop.

        With reference false no reference edge comes at start, as while the
        reference is stopped, and next_edge (default stop) is the time of the
        next one, which decides whether a DN pulse set in the span lasts long
        enough to set lag.
        """
        if not stop > start:
            raise ParameterError(f"span {start} to {stop} is empty")
        p = self.params
        curve = self.ring.curve(controls.band)
        edges = []

        # BIAS FILTER
        if controls.bias_byp:
            self.opened = None
        elif self.opened is None:
            self.opened = start
        self.offset = self.bias_offset(start, stop)

        # DIVIDER RESET
        if controls.div_rst:
            if not self.held:
                self.pending = [event for event in self.pending if event[1] != "div_clk"]
                self.pending.append((start + FLAG_DELAY, "div_clk", 0))
            self.held = True
            self.stepper = None
        elif self.held:
            self.held = False
            self.needed = controls.ndiv * (1 - self.start_phase)

        plates = bool(controls.pre_fil or (controls.loop_en and controls.pre_vc))
        drives_vc = bool(controls.pre_vc or (controls.loop_en and controls.pre_fil))
        target = float(p.taps[controls.psel])

        if controls.loop_en and not plates and not drives_vc and not self.held:
            # CLOSED LOOP
            i_up, i_dn = self.pump(controls.icode)
            if self.stepper is None:
                self.stepper = cycle.Stepper(controls.ndiv, i_up, i_dn, p.r, p.c1, p.c2, curve, self.v_ctl,
                                             self.v_x, self.needed, reset_width=p.reset_width, step=STEP,
                                             start=start)
                self.stepper.up, self.stepper.down = self.up, self.down
            stepper = self.stepper
            stepper.n, stepper.i_up, stepper.i_dn, stepper.tuning = controls.ndiv, i_up, i_dn, curve
            # The offset is held at its mean over the span, which keeps the phase
            # gained over the span exact. That is close enough while tau is long
            # against a reference period.
            stepper.offset = self.offset
            edges = stepper.advance(stop, reference=start if reference else None)
            low, high = p.taps[0] - COMPLIANCE, p.taps[-1] + COMPLIANCE
            stepper.v_ctl, stepper.v_x = (float(np.clip(v, low, high)) for v in (stepper.v_ctl, stepper.v_x))
            self.v_ctl, self.v_x, self.vc, self.needed = stepper.v_ctl, stepper.v_x, stepper.v_ctl, stepper.needed
            self.vpre, self.rate = target, 0.0
        else:
            # PRESET PATH OR HOLD
            self.stepper = None
            length = stop - start
            if plates and not self.plates_driven:
                self.vpre, self.rate = (p.c2 * self.v_ctl + p.c1 * self.v_x) / (p.c1 + p.c2), 0.0
            if plates:
                times, values, self.rate = preset_response(self.vpre, self.rate, target, length, p.preset_slew,
                                                           p.preset_natural, p.preset_damping)
            else:
                times = np.linspace(0.0, length, 65)
                values = target + (self.vpre - target) * np.exp(-times / VC_TAU)
                self.rate = 0.0
            if drives_vc:
                self.vc = self.vpre
            if not self.held:
                grid = np.linspace(0.0, length, max(2, math.ceil(length / GRID)) + 1)
                vc = np.interp(grid, times, values) if drives_vc else np.full(grid.size, self.vc)
                frequency = curve(vc)
                if self.opened is not None:
                    frequency = frequency + bias_offset(p, start + grid - self.opened)
                edges = [start + t for t in self._open_edges(grid, frequency, controls.ndiv)]
            self.vpre = float(values[-1])
            if drives_vc:
                self.vc = self.vpre
            if plates:
                self.v_ctl = self.v_x = self.vpre
            elif self.pump_in_hold and not self.held:
                self.charge_held(start, stop, edges, controls.icode, reference)
        self.plates_driven = plates

        events = self.pfd_flags(start, stop, edges, reference, next_edge)
        half = 0.5 * controls.ndiv / (float(curve(np.array([self.vc]))[0]) + self.offset)
        for edge in edges:
            self.div_edges += 1
            events += [(edge, "div_clk", 1), (edge + half, "div_clk", 0)]

        events += self.pending
        now = sorted((event for event in events if event[0] < stop), key=lambda event: event[0])
        self.pending = [event for event in events if event[0] >= stop]
        return now

    def bias_offset(self, begin, end):
        """Mean ring offset (Hz) from the bias filter over [begin, end]."""
        if self.opened is None:
            return 0.0
        return mean_bias_offset(self.params, begin - self.opened, end - self.opened)

    def charge_held(self, start, stop, edges, icode, reference=True):
        """Charges the undriven filter with the pump's pulses over the span, before the PFD state moves on."""
        i_up, i_dn = self.pump(icode)
        up, down, time = self.up, self.down, start
        steps = []
        if reference and down:
            down = False
        elif reference:
            up = True
        for edge in edges:
            steps.append((edge - time, i_dn * down - i_up * up))
            if up:
                up = False
            else:
                down = True
            time = edge
        steps.append((stop - time, i_dn * down - i_up * up))
        low, high = self.params.taps[0] - COMPLIANCE, self.params.taps[-1] + COMPLIANCE
        for length, current in steps:
            self.v_ctl, self.v_x = (float(np.clip(v, low, high))
                                    for v in self.filter.advance(self.v_ctl, self.v_x, current, length))

    def _open_edges(self, grid, frequency, n):
        """Divider edges (s after the span's start) from the ring's frequency on a time grid."""
        phase = np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(grid))])
        if phase[-1] < self.needed:
            self.needed -= phase[-1]
            return []
        targets = self.needed + n * np.arange(int((phase[-1] - self.needed) // n) + 1)
        self.needed = float(targets[-1] + n - phase[-1])
        return list(np.interp(targets, phase, grid))

    def pfd_flags(self, start, stop, edges, reference=True, next_edge=None):
        """lead and lag as the PFD's flip-flops sample them, from the reference edge at start and the divider's edges.

        A flag is sampled its side's threshold after its own pulse rises (past
        the reset width), so it is set when the other input comes later than
        that. Without a reference edge at start only the divider's edges act.
        """
        p = self.params
        lead_sample = p.reset_width + p.lead_threshold + FLAG_DELAY
        lag_sample = p.reset_width + p.lag_threshold + FLAG_DELAY
        following = stop if next_edge is None else next_edge
        events = []
        if reference and self.down:
            self.up = self.down = False
            self.error = self.t_down - start
            events.append((start + lead_sample, "lead", 0))
        elif reference and not self.up:
            self.up, self.t_up = True, start
            late = not edges or edges[0] > start + p.lead_threshold
            events.append((start + lead_sample, "lead", int(late)))
        for edge in edges:
            if self.up:
                self.up = self.down = False
                self.error = edge - self.t_up
                events.append((edge + lag_sample, "lag", 0))
            elif not self.down:
                self.down, self.t_down = True, edge
                events.append((edge + lag_sample, "lag", int(following - edge > p.lag_threshold)))
        return events
