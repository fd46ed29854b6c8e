import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
RING_STAGES = 5
RING_NODES = 10
# The constant relating a stage's rise time to its delay, taken as 0.75 after Hajimiri,
# Limotyrakis and Lee, "Jitter and Phase Noise in Ring Oscillators"
ETA = 0.75
# The budget's bracket VDD/Vchar + VDD/Vsw of about 18 at 0.665 V and Vsw = 175 mV
VCHAR = 0.047  # V
REFERENCE_FLOOR = -150.0  # dBc/Hz, an assumed floor for the 250 MHz reference
JITTER_BAND = (1e4, 1e8)  # Hz


class NoiseError(ValueError):
    pass


def _finite(name, values, positive=False):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or (positive and np.any(values <= 0)):
        raise NoiseError(f"{name} must be finite{' and positive' if positive else ''}")
    return values


def cycle_mean(phase, values):
    """Mean over one cycle of samples at phase (rad, rising within one cycle), closed periodically."""
    phase = _finite("phase", phase)
    values = np.broadcast_to(_finite("samples", values), phase.shape)
    if phase.ndim != 1 or phase.size < 4 or np.any(np.diff(phase) <= 0) or phase[-1] - phase[0] >= 2 * np.pi:
        raise NoiseError("phase must hold at least four rising samples within one cycle")
    closed_phase = np.append(phase, phase[0] + 2 * np.pi)
    closed = np.append(values, values[0])
    return float(np.trapezoid(closed, closed_phase) / (2 * np.pi))


# RING OSCILLATOR

@dataclass(frozen=True)
class RingNoise:
    """Phase diffusion of the free-running ring, S_phi(f) = thermal/(2πf)² + flicker/(f·(2πf)²)."""
    thermal: float  # rad²/s
    flicker: float  # rad²
    f0: float  # Hz, the frequency at which the ISF was taken

    def ssb(self, f, f0=None):
        """Single-sideband phase noise L(f), linear, scaled as f0² to another carrier."""
        f = np.asarray(f, dtype=float)
        scale = 1.0 if f0 is None else (f0 / self.f0) ** 2
        return scale * 0.5 * (self.thermal + self.flicker / f) / (2 * np.pi * f) ** 2

    def corner(self):
        """Offset at which the flicker part meets the thermal part (Hz)."""
        return self.flicker / self.thermal


def ring_noise(phase, isf, white, flicker_corner, f0, nodes=RING_NODES):
    """Ring phase noise from one node's impulse sensitivity and noise current over the cycle.

    After Hajimiri and Lee, "A General Theory of Phase Noise in Electrical
    Oscillators": a charge q injected at phase x shifts the phase by
    Γ(x)·q/q_max, given here directly as isf (rad/C). A cyclostationary white
    current of single-sided density white(x) (A²/Hz) makes the phase a random walk
    with S_phi = <isf²·white>/(2πf)² per node. Its flicker part, white·f_corner/f,
    reaches the phase only through the cycle's mean <isf·√white> (Γ_dc in that
    paper's terms), which gives 1/f³. The nodes are independent and alike.
    """
    isf = _finite("isf", isf)
    white = _finite("white", white)
    if np.any(white < 0) or not (math.isfinite(flicker_corner) and flicker_corner >= 0) or nodes < 1:
        raise NoiseError("noise density, flicker corner and node count must be non-negative")
    if isf.shape != np.shape(phase) or (white.size != 1 and white.shape != isf.shape):
        raise NoiseError("isf and white must be sampled at the same phases")

    # kicks may come in any order and phase
    phase = np.mod(_finite("phase", phase), 2 * np.pi)
    order = np.argsort(phase)
    phase, isf = phase[order], isf[order]
    if white.size != 1:
        white = white[order]
    thermal = nodes * cycle_mean(phase, isf ** 2 * white)
    flicker = nodes * cycle_mean(phase, isf * np.sqrt(white)) ** 2 * flicker_corner
    return RingNoise(thermal, flicker, float(_finite("f0", f0, positive=True)))


def ring_equation(offset, f0, power, vdd, swing, temp_k, stages=RING_STAGES, eta=ETA, vchar=VCHAR):
    """L_ring(Δf) of Miyazaki, Hashimoto and Onodera, "A Performance Prediction of Clock Generation PLLs",
    Section 2.2.2, Eq. 3, with the swing R_L·I_ring and linear rather than in dB."""
    for name, value in (("f0", f0), ("power", power), ("vdd", vdd), ("swing", swing), ("temp_k", temp_k)):
        _finite(name, value, positive=True)
    offset = np.asarray(offset, dtype=float)
    return (8 * stages / (3 * eta) * BOLTZMANN * temp_k / power * (vdd / vchar + vdd / swing)
            * f0 ** 2 / offset ** 2)


def period_jitter(ssb, offset, f0):
    """J = sqrt(c·T0) with c = L(Δf)·Δf²/f0², from Miyazaki, Hashimoto and Onodera, "A Performance
    Prediction of Clock Generation PLLs", Section 2.2.1, Eq. 1."""
    return math.sqrt(ssb * offset ** 2 / f0 ** 2 / f0)


# LOOP TRANSFERS

def output_noise(loop, f, f0, ring, pump_psd, duty, temp_k, reference_floor=REFERENCE_FLOOR):
    """Single-sideband noise at the output from each source through its own transfer (linear, per Hz).

    ring is a RingNoise, pump_psd the pump's current density while it is on (A²/Hz,
    single-sided), duty the fraction of the reference period for which it is on.
    """
    f = np.asarray(f, dtype=float)
    error = np.abs(loop.error_transfer(f)) ** 2
    closed = loop.closed_loop(f) ** 2
    s = 2j * np.pi * f

    # pump current to output phase is 2πN/Icp times the closed loop
    pump = 0.5 * pump_psd * duty * (2 * np.pi * loop.n / loop.icp) ** 2 * closed

    # the resistor's 4kTR reaches vctl through C1/(C1 + C2 + sRC1C2), then the oscillator's Kv/f
    divider = np.abs(loop.c1 / (loop.c1 + loop.c2 + s * loop.r * loop.c1 * loop.c2)) ** 2
    resistor = 0.5 * 4 * BOLTZMANN * temp_k * loop.r * divider * (loop.kv / f) ** 2 * error

    reference = 10 ** (reference_floor / 10) * loop.n ** 2 * closed
    return {"ring": ring.ssb(f, f0) * error, "pump": pump, "resistor": resistor, "reference": reference}


def rms_jitter(f, ssb, f0, band=JITTER_BAND):
    """sqrt(2·∫L df)/(2π·f0) over band, L single-sided, on the points of f inside it (log-spaced)."""
    f = _finite("f", f, positive=True)
    ssb = np.broadcast_to(_finite("L", ssb), f.shape)
    inside = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 16 or np.any(np.diff(f) <= 0):
        raise NoiseError("frequency grid must rise and cover the jitter band")
    area = np.trapezoid(ssb[inside] * f[inside], np.log(f[inside]))
    return math.sqrt(2 * area) / (2 * np.pi * f0)


def grid(band=JITTER_BAND, points=2000):
    return np.logspace(math.log10(band[0]), math.log10(band[1]), points)


# PLOT

def plot(path, f, parts, title):
    """Output phase noise by source, in dBc/Hz."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    total = sum(parts.values())
    for name, values in parts.items():
        axes.semilogx(f, 10 * np.log10(values), label=name)
    axes.semilogx(f, 10 * np.log10(total), "k", linewidth=2, label="total")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title(title)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
