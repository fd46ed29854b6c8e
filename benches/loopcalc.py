"""Loop filter sizing and the loop's crossover, phase margin and bandwidth."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

CAP_RATIO = 10.0  # C1 / C2
FREF = 250e6
CROSSOVER = 4.9e6


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class Loop:
    icp: float  # A
    kv: float  # Hz/V, magnitude
    n: int
    c1: float
    c2: float
    r: float
    fref: float = FREF

    def open_loop(self, f, delay=None):
        """Open-loop gain at frequency f (Hz). delay defaults to half a reference period."""
        if delay is None:
            delay = 0.5 / self.fref
        s = 2j * np.pi * np.asarray(f, dtype=float)
        series = self.c1 * self.c2 / (self.c1 + self.c2)
        impedance = (1 + s * self.r * self.c1) / (s * (self.c1 + self.c2) * (1 + s * self.r * series))
        kv_rad = 2 * np.pi * self.kv
        return self.icp / (2 * np.pi) * impedance * kv_rad / (s * self.n) * np.exp(-s * delay)

    def crossover(self, delay=None):
        """Frequency at which the open-loop gain falls through one."""
        return brentq(lambda f: abs(self.open_loop(f, delay)) - 1.0, 1e3, 0.5 * self.fref)

    def phase_margin(self, delay=None):
        """Phase margin in degrees, with half a reference period of sampling delay by default."""
        return 180.0 + math.degrees(np.angle(self.open_loop(self.crossover(delay), delay)))

    def closed_loop(self, f, delay=None):
        """Magnitude of the reference-to-divider transfer."""
        gain = self.open_loop(f, delay)
        return np.abs(gain / (1 + gain))

    def bandwidth(self, delay=None):
        """Closed-loop -3 dB frequency (Hz) and peaking (dB)."""
        f = np.logspace(4, math.log10(0.5 * self.fref), 20000)
        response = self.closed_loop(f, delay)
        below = np.nonzero(response < 10 ** (-3 / 20))[0]
        if below.size == 0:
            raise LoopError("closed loop never falls 3 dB below the Nyquist rate")
        k = below[0]
        level = 10 ** (-3 / 20)
        f3 = f[k - 1] + (level - response[k - 1]) * (f[k] - f[k - 1]) / (response[k] - response[k - 1])
        return f3, 20 * math.log10(response.max())

    def natural(self):
        """Natural frequency (rad/s) and damping of the equivalent second-order loop."""
        kv_rad = 2 * np.pi * self.kv
        omega = math.sqrt(self.icp * kv_rad / (2 * np.pi * self.n * (self.c1 + self.c2)))
        return omega, omega * self.r * self.c1 / 2


def size_filter(icp, kv, n, crossover=CROSSOVER, fref=FREF):
    """C1, C2 = C1/10 and R for a crossover at crossover (Hz), from Icp (A) and Kv (Hz/V).

    The zero sits at crossover/sqrt(11) and the pole at sqrt(11)·crossover, which puts the
    crossover at the peak of the lead, and the gain is one there when
    C1 + C2 = Icp·Kv/(2π·N·ωn²) with Kv in rad/s/V and ωn = ωc/11^(1/4).
    """
    for name, value in (("icp", icp), ("kv", kv), ("n", n), ("crossover", crossover)):
        if not (np.isfinite(value) and value > 0):
            raise LoopError(f"{name} must be positive and finite, got {value}")
    spread = CAP_RATIO + 1
    omega_c = 2 * np.pi * crossover
    omega_n = omega_c / spread ** 0.25
    total = icp * 2 * np.pi * kv / (2 * np.pi * n * omega_n ** 2)
    c1 = total * CAP_RATIO / spread
    c2 = c1 / CAP_RATIO
    r = math.sqrt(spread) / (omega_c * c1)
    return Loop(icp=icp, kv=kv, n=n, c1=c1, c2=c2, r=r, fref=fref)


if __name__ == "__main__":
    import sys

    if len(sys.argv) != 4:
        sys.exit("usage: loopcalc.py ICP_A KV_HZ_PER_V N")
    loop = size_filter(float(sys.argv[1]), float(sys.argv[2]), int(sys.argv[3]))
    f3, peak = loop.bandwidth()
    omega, zeta = loop.natural()
    print(f"c1 = {loop.c1 * 1e12:.2f} pF, c2 = {loop.c2 * 1e12:.3f} pF, r = {loop.r / 1e3:.3f} kOhm")
    print(f"crossover = {loop.crossover() / 1e6:.2f} MHz, pm = {loop.phase_margin():.1f} deg")
    print(f"f3db = {f3 / 1e6:.2f} MHz, peaking = {peak:.2f} dB, zeta = {zeta:.2f}")
