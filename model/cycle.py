import math

import numpy as np

# 3-point Gauss-Legendre on [0, 1]
GAUSS_NODES = 0.5 + 0.5 * np.array([-math.sqrt(0.6), 0.0, math.sqrt(0.6)])
GAUSS_WEIGHTS = np.array([5.0, 8.0, 5.0]) / 18.0
NEWTON_STEPS = 8
MAX_EVENTS = 100000


class CycleError(ValueError):
    pass


class Filter:
    """C2 from vctl to VDD, R from vctl to x, C1 from x to VDD, driven by a constant current.

    With VDD constant the plates' reference drops out. The charge-weighted mean
    m = (C2·vctl + C1·vx)/(C1 + C2) ramps at I/(C1 + C2), and the difference
    d = vctl - vx settles to I·R·C1/(C1 + C2) with τ = R·C1·C2/(C1 + C2).
    """

    def __init__(self, r, c1, c2):
        self.r, self.c1, self.c2 = r, c1, c2
        self.total = c1 + c2
        self.tau = r * c1 * c2 / self.total

    def advance(self, v_ctl, v_x, current, t):
        """vctl and vx after t seconds (t may be an array) of current into vctl."""
        mean = (self.c2 * v_ctl + self.c1 * v_x) / self.total + current * t / self.total
        final = current * self.r * self.c1 / self.total
        difference = (v_ctl - v_x) * np.exp(-t / self.tau) - final * np.expm1(-t / self.tau)
        return mean + difference * self.c1 / self.total, mean - difference * self.c2 / self.total


class Oscillator:
    """Phase of the oscillator in cycles, ∫ f(vctl(t)) dt, on Gauss-Legendre sub-intervals no longer than step."""

    def __init__(self, tuning, offset_hz, step):
        self.tuning, self.offset, self.step = tuning, offset_hz, step

    def frequency(self, vc):
        f = np.asarray(self.tuning(vc), dtype=float) + self.offset
        if f.shape != np.shape(vc) or not np.all(np.isfinite(f)) or np.any(f <= 0):
            raise CycleError("tuning gave a frequency that is not positive and finite")
        return f

    def cycles(self, filt, v_ctl, v_x, current, length):
        """Cumulative phase at the ends of the sub-intervals covering [0, length], and those ends."""
        count = max(1, math.ceil(length / self.step))
        ends = np.linspace(0.0, length, count + 1)
        width = length / count
        points = (ends[:-1, None] + width * GAUSS_NODES).ravel()
        f = self.frequency(filt.advance(v_ctl, v_x, current, points)[0]).reshape(count, 3)
        return ends, np.concatenate([[0.0], np.cumsum(width * f @ GAUSS_WEIGHTS)])

    def cross(self, filt, v_ctl, v_x, current, start, needed):
        """Time after start at which the phase gained from start reaches needed, by Newton's method."""
        t = start + needed / self.frequency(filt.advance(v_ctl, v_x, current, np.array([start]))[0])[0]
        for _ in range(NEWTON_STEPS):
            length = t - start
            points = start + length * GAUSS_NODES
            v = filt.advance(v_ctl, v_x, current, np.append(points, t))[0]
            f = self.frequency(v)
            gained = length * f[:3] @ GAUSS_WEIGHTS
            change = (gained - needed) / f[3]
            t -= change
            if abs(change) < 1e-19:
                break
        return t


def _positive(name, value, allow_zero=False):
    value = float(value)
    if not math.isfinite(value) or value < 0 or (value == 0 and not allow_zero):
        raise CycleError(f"{name} must be {'non-negative' if allow_zero else 'positive'} and finite, got {value}")
    return value


def run(fref, n, i_up, i_dn, r, c1, c2, tuning, v_ctl, v_x, error, cycles, ref_shift=None,
        offset_hz=0.0, reset_width=0.0, step=1e-12, edge_charge=0.0):
    """Cycle-by-cycle run of the tristate PFD, pump, filter, oscillator and divider.

    Returns t_div - t_ref at each of the first cycles reference edges and vctl at
    each of them. Reference edge k falls at k/fref + ref_shift[k]. offset_hz is
    added to f(vc). It is one number, or one for each reference edge, in which
    case value k holds from edge k to edge k + 1 and value 0 also before the
    first edge. The first
    divider edge falls error after the first reference edge, and v_ctl and v_x
    hold just before the earlier of the two. UP sinks i_up from vctl, which lowers
    vc and raises the frequency, and DN sources i_dn into it. Once both are
    asserted they stay on together for reset_width before the reset clears them.
    edge_charge (C) goes into vctl at each reference edge besides the pump's
    currents, for the net charge a real pump gives with both pulses equal.
    Between events the filter is solved exactly and the phase integrated by
    Gauss-Legendre quadrature, so edges are exact to well below a femtosecond.
    """
    fref, n = _positive("fref", fref), _positive("n", n)
    i_up, i_dn = _positive("i_up", i_up), _positive("i_dn", i_dn)
    r, c1, c2 = _positive("r", r), _positive("c1", c1), _positive("c2", c2)
    reset_width, step = _positive("reset_width", reset_width, True), _positive("step", step)
    v_ctl, v_x, error, edge_charge = (float(x) for x in (v_ctl, v_x, error, edge_charge))
    if not all(math.isfinite(x) for x in (v_ctl, v_x, error, edge_charge)):
        raise CycleError("start state, error and edge charge must be finite")
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 1:
        raise CycleError(f"cycles must be a positive whole number, got {cycles}")
    cycles = int(cycles)
    offsets = np.asarray(offset_hz, dtype=float)
    if offsets.ndim == 0:
        offsets = np.full(cycles, float(offsets))
    if offsets.ndim != 1 or offsets.size < cycles or not np.all(np.isfinite(offsets[:cycles])):
        raise CycleError(f"offset_hz must be one finite number or {cycles} of them")
    shift = np.zeros(cycles) if ref_shift is None else np.asarray(ref_shift, dtype=float)
    if shift.ndim != 1 or shift.size < cycles or not np.all(np.isfinite(shift[:cycles])):
        raise CycleError(f"ref_shift must hold {cycles} finite displacements")
    if abs(error) >= 1 / fref:
        raise CycleError(f"start error {error:g} s is a whole reference period or more")

    try:
        tuning(np.full(2, v_ctl))
        curve = tuning
    except TypeError:
        curve = np.vectorize(tuning, otypes=[float])
    filt = Filter(r, c1, c2)
    osc = Oscillator(curve, offsets[0], step)

    ref_times = np.arange(cycles) / fref + shift[:cycles]
    if np.any(np.diff(ref_times) <= 0):
        raise CycleError("ref_shift reorders the reference edges")
    ref_edges, div_edges, vcs = [], [], []
    t = min(ref_times[0], ref_times[0] + error)
    first_div = ref_times[0] + error
    up = down = False
    reset_at = None
    needed = None  # oscillator cycles left to the next divider edge

    for _ in range(MAX_EVENTS):
        if len(ref_edges) >= cycles and len(div_edges) >= cycles:
            break
        current = i_dn * down - i_up * up
        later = min(ref_times[len(ref_edges)] if len(ref_edges) < cycles else math.inf,
                    reset_at if reset_at is not None else math.inf,
                    first_div if needed is None else math.inf)

        # divider edge before the next fixed event
        divider = math.inf
        gained = 0.0
        if needed is not None:
            horizon = later if math.isfinite(later) else t + 4 * needed / osc.frequency(np.array([v_ctl]))[0]
            ends, phase = osc.cycles(filt, v_ctl, v_x, current, horizon - t)
            if phase[-1] >= needed:
                k = int(np.searchsorted(phase, needed))
                v_a, v_b = filt.advance(v_ctl, v_x, current, ends[k - 1])
                divider = t + ends[k - 1] + osc.cross(filt, v_a, v_b, current, 0.0, needed - phase[k - 1])
            elif math.isfinite(later):
                gained = phase[-1]
            else:
                raise CycleError("the divider gave no edge in four expected periods")
        when = min(later, divider)

        # advance to the event
        if needed is not None:
            needed = 0.0 if when == divider else needed - gained
        v_ctl, v_x = filt.advance(v_ctl, v_x, current, when - t)
        t = when

        # PFD
        if when == divider or (needed is None and when == first_div):
            div_edges.append(t)
            needed = n
            down = True
        elif reset_at is not None and when == reset_at:
            up = down = False
            reset_at = None
        else:
            ref_edges.append(t)
            vcs.append(v_ctl)
            osc.offset = offsets[len(ref_edges) - 1]
            v_ctl += edge_charge / c2
            up = True
        if up and down and reset_at is None:
            reset_at = t + reset_width
            if reset_width == 0:
                up = down = False
                reset_at = None
    else:
        raise CycleError(f"run did not finish within {MAX_EVENTS} events")

    errors = np.array(div_edges[:cycles]) - np.array(ref_edges[:cycles])
    return errors, np.array(vcs)


class Stepper:
    """The loop of run(), advanced one span at a time so that a controller can act between spans.

    needed is the number of oscillator cycles left to the next divider edge,
    and up and down are the PFD's outputs. The attributes n, i_up, i_dn,
    tuning and offset may change between spans. A span may hold one reference
    edge. Filter and phase are carried exactly from span to span, so a run of
    spans gives the same edges as run().
    """

    def __init__(self, n, i_up, i_dn, r, c1, c2, tuning, v_ctl, v_x, needed, reset_width=0.0, step=1e-12,
                 start=0.0, edge_charge=0.0):
        self.n = _positive("n", n)
        self.i_up, self.i_dn = _positive("i_up", i_up), _positive("i_dn", i_dn)
        self.filter = Filter(_positive("r", r), _positive("c1", c1), _positive("c2", c2))
        self.reset_width = _positive("reset_width", reset_width, True)
        self.oscillator = Oscillator(tuning, 0.0, _positive("step", step))
        self.v_ctl, self.v_x, self.t, self.edge_charge = (float(x) for x in (v_ctl, v_x, start, edge_charge))
        self.needed = _positive("needed", needed, True)
        if not all(math.isfinite(x) for x in (self.v_ctl, self.v_x, self.t, self.edge_charge)):
            raise CycleError("start state, time and edge charge must be finite")
        self.up = self.down = False
        self.reset_at = None

    @property
    def tuning(self):
        return self.oscillator.tuning

    @tuning.setter
    def tuning(self, curve):
        self.oscillator.tuning = curve

    @property
    def offset(self):
        return self.oscillator.offset

    @offset.setter
    def offset(self, value):
        self.oscillator.offset = float(value)

    def advance(self, stop, reference=None):
        """Runs from the present time to stop, with a reference edge at reference; returns the divider edges."""
        if not (math.isfinite(stop) and stop >= self.t):
            raise CycleError(f"span end {stop} lies before the present time {self.t}")
        if reference is not None and not self.t <= reference <= stop:
            raise CycleError(f"reference edge {reference} lies outside the span {self.t} to {stop}")
        filt, osc = self.filter, self.oscillator
        edges = []

        for _ in range(MAX_EVENTS):
            current = self.i_dn * self.down - self.i_up * self.up
            later = min(math.inf if reference is None else reference,
                        math.inf if self.reset_at is None else self.reset_at, stop)

            # divider edge before the next fixed event
            divider, gained = math.inf, 0.0
            if later > self.t:
                ends, phase = osc.cycles(filt, self.v_ctl, self.v_x, current, later - self.t)
                if phase[-1] >= self.needed:
                    k = int(np.searchsorted(phase, self.needed))
                    v_a, v_b = filt.advance(self.v_ctl, self.v_x, current, ends[k - 1])
                    divider = self.t + ends[k - 1] + osc.cross(filt, v_a, v_b, current, 0.0,
                                                               self.needed - phase[k - 1])
                    divider = min(divider, later)
                else:
                    gained = phase[-1]
            when = min(later, divider)

            # advance to the event
            self.needed = 0.0 if when == divider else self.needed - gained
            self.v_ctl, self.v_x = filt.advance(self.v_ctl, self.v_x, current, when - self.t)
            self.t = when

            # PFD
            if when == divider:
                edges.append(when)
                self.needed = self.n
                self.down = True
            elif self.reset_at is not None and when == self.reset_at:
                self.up = self.down = False
                self.reset_at = None
            elif reference is not None and when == reference:
                reference = None
                self.v_ctl += self.edge_charge / filt.c2
                self.up = True
            else:
                return edges
            if self.up and self.down and self.reset_at is None:
                self.reset_at = self.t + self.reset_width
                if self.reset_width == 0:
                    self.up = self.down = False
                    self.reset_at = None
        raise CycleError(f"span did not finish within {MAX_EVENTS} events")
