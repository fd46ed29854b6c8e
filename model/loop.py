import math

import numpy as np
from scipy.optimize import brentq, minimize_scalar

FREF = 250e6
CAP_RATIO = 10.0  # C1 / C2
CROSSOVER = 4.9e6


class LoopError(ValueError):
    pass


def positive(name, value, allow_zero=False):
    value = float(value)
    if not math.isfinite(value) or value < 0 or (value == 0 and not allow_zero):
        raise LoopError(f"{name} must be {'non-negative' if allow_zero else 'positive'} and finite, got {value}")
    return value


class Loop:
    """Linear phase-domain model of the charge-pump loop.

    The pump gain is the mean of the up and down currents over 2π (A/rad). The
    filter's C2 and its R in series with C1 both return to VDD, which is an AC
    ground here. The oscillator integrates Kv (Hz/V) into phase, and the PFD's
    sampling is taken as a delay of half a reference period unless given.
    """

    def __init__(self, i_up, i_dn, kv, n, r, c1, c2, fref=FREF, delay=None):
        self.i_up = positive("i_up", i_up)
        self.i_dn = positive("i_dn", i_dn)
        self.kv = positive("kv", kv)
        self.n = positive("n", n)
        self.r = positive("r", r)
        self.c1 = positive("c1", c1)
        self.c2 = positive("c2", c2, allow_zero=True)
        self.fref = positive("fref", fref)
        self.delay = 0.5 / self.fref if delay is None else positive("delay", delay, allow_zero=True)

    @property
    def icp(self):
        return 0.5 * (self.i_up + self.i_dn)

    @property
    def zero_time(self):
        return self.r * self.c1

    @property
    def pole_time(self):
        return self.r * self.c1 * self.c2 / (self.c1 + self.c2)

    def impedance(self, f):
        """Filter impedance seen by the pump, Z(s) = (1 + sRC1) / (s(C1 + C2)(1 + sRC1C2/(C1 + C2)))."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return (1 + s * self.zero_time) / (s * (self.c1 + self.c2) * (1 + s * self.pole_time))

    def open_loop(self, f):
        """G(s) = Icp/2π · Z(s) · 2πKv/s / N · exp(-s·delay)."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.icp / (2 * np.pi) * self.impedance(f) * 2 * np.pi * self.kv / (s * self.n) * np.exp(-s * self.delay)

    def closed_loop(self, f):
        gain = self.open_loop(f)
        return np.abs(gain / (1 + gain))

    def error_transfer(self, f):
        return 1 / (1 + self.open_loop(f))

    def phase(self, f):
        """Unwrapped phase of G in degrees: two integrators, the lead of the zero, the lag of the pole and the delay."""
        omega = 2 * np.pi * np.asarray(f, dtype=float)
        radians = (-np.pi + np.arctan(omega * self.zero_time) - np.arctan(omega * self.pole_time)
                   - omega * self.delay)
        return np.degrees(radians)

    def crossover(self):
        magnitude = lambda f: abs(self.open_loop(f)) - 1.0  # noqa: E731
        low, high = 1e2, 0.5 * self.fref
        if magnitude(low) < 0 or magnitude(high) > 0:
            raise LoopError("open-loop gain does not fall through one below half the reference rate")
        return brentq(magnitude, low, high, xtol=1e-6, rtol=1e-12)

    def phase_margin(self):
        return 180.0 + float(self.phase(self.crossover()))

    def bandwidth(self):
        """Half-power frequency of the reference-to-divider transfer (Hz) and its peaking (dB)."""
        level = math.sqrt(0.5)
        f = np.logspace(2, math.log10(0.5 * self.fref), 4000)
        response = self.closed_loop(f)
        below = np.nonzero(response < level)[0]
        if below.size == 0:
            raise LoopError("closed loop never falls 3 dB below half the reference rate")
        k = below[0]
        if k == 0:
            raise LoopError("closed loop is 3 dB down at 100 Hz")
        f3 = brentq(lambda x: self.closed_loop(x) - level, f[k - 1], f[k], xtol=1e-6, rtol=1e-12)
        top = int(np.argmax(response))
        if 0 < top < k:
            peak = -minimize_scalar(lambda x: -self.closed_loop(x), bounds=(f[top - 1], f[top + 1]),
                                    method="bounded", options={"xatol": 1.0}).fun
        else:
            peak = response[top]
        return f3, 20 * math.log10(max(peak, response[top]))

    def natural(self):
        """Natural frequency (rad/s) and damping of the loop without C2 and delay."""
        omega = math.sqrt(self.icp * 2 * np.pi * self.kv / (2 * np.pi * self.n * (self.c1 + self.c2)))
        return omega, omega * self.zero_time / 2


def size_filter(icp, kv, n, crossover=CROSSOVER, fref=FREF):
    """C1, C2 = C1/10 and R for a crossover at crossover (Hz), from Icp (A) and Kv (Hz/V).

    The zero sits at crossover/√11 and the pole at √11·crossover, so the crossover
    falls on the peak of the lead, and the gain is one there when
    C1 + C2 = Icp·Kv/(2π·N·ωn²), Kv in rad/s/V and ωn = ωc/11^(1/4).
    Miyazaki, Hashimoto and Onodera, "A Performance Prediction of Clock Generation
    PLLs", Section 2.4, Eq. 18, writes the same sum with 2π·Icp and Kv in Hz/V.
    """
    for name, value in (("icp", icp), ("kv", kv), ("n", n), ("crossover", crossover)):
        positive(name, value)
    spread = CAP_RATIO + 1
    omega_c = 2 * np.pi * crossover
    omega_n = omega_c / spread ** 0.25
    total = icp * 2 * np.pi * kv / (2 * np.pi * n * omega_n ** 2)
    c1 = total * CAP_RATIO / spread
    c2 = c1 / CAP_RATIO
    r = math.sqrt(spread) / (omega_c * c1)
    return Loop(icp, icp, kv, n, r, c1, c2, fref=fref)
