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
REF100_REFERENCE_FLOOR = -150.0  # dBc/Hz, an assumed floor for the 100 MHz reference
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


# BIAS NETWORK

def node_frequency_noise(sensitivity, voltage_psd):
    """S_df = S²·S_v: the ring's frequency noise (Hz²/Hz) from one node's voltage density (V²/Hz)
    through the ring's sensitivity to that node (Hz/V)."""
    return float(sensitivity) ** 2 * np.asarray(voltage_psd, dtype=float)


def coherent_frequency_noise(sensitivities, amplitudes):
    """S_df = |Σ_k S_k·a_k|² for nodes that one source drives.

    sensitivities maps a node to the ring's df/dv (Hz/V), amplitudes a node to the
    source's signed or complex amplitude there (V/√Hz). A node the source does not
    reach is left out of amplitudes.
    """
    stray = set(amplitudes) - set(sensitivities)
    if stray:
        raise NoiseError(f"no sensitivity for node {sorted(stray)}")
    total = sum(float(sensitivities[node]) * np.asarray(amplitude) for node, amplitude in amplitudes.items())
    return np.abs(total) ** 2


def frequency_noise(sensitivities, sources):
    """Ring frequency noise of independent sources, each a {node: amplitude} map, added in power."""
    return sum(coherent_frequency_noise(sensitivities, amplitudes) for amplitudes in sources.values())


def frequency_ssb(f, frequency_psd):
    """L(f) of the free ring from its frequency noise: S_phi = S_df/f², L = S_phi/2."""
    f = np.asarray(f, dtype=float)
    return 0.5 * np.asarray(frequency_psd, dtype=float) / f ** 2


def loglog_resample(f, freq, psd):
    """A density sampled at rising freq, read at f (inside freq) on log-log axes.

    A segment with a zero at either end is read linearly, because a log-log line
    through zero does not exist.
    """
    f, freq, psd = np.log(np.asarray(f, float)), np.log(np.asarray(freq, float)), np.asarray(psd, float)
    if f.min() < freq[0] - 1e-9 or f.max() > freq[-1] + 1e-9:
        raise NoiseError("density does not cover the frequencies asked for")
    k = np.clip(np.searchsorted(freq, f), 1, freq.size - 1)
    t = np.clip((f - freq[k - 1]) / (freq[k] - freq[k - 1]), 0.0, 1.0)
    low, high = psd[k - 1], psd[k]
    positive = (low > 0) & (high > 0)
    with np.errstate(divide="ignore"):
        geometric = np.exp((1 - t) * np.log(np.where(positive, low, 1.0)) + t * np.log(np.where(positive, high, 1.0)))
    return np.where(positive, geometric, low + t * (high - low))


# CHARGE PUMP

def pump_density(slow, fast, duty):
    """Density of the mean pump current error (A²/Hz) that the loop sees, slow·duty² + fast·duty.

    The bench splits the pump's .noise (both halves on) in two. The slow part is
    the mirrors' noise behind the sink's gate filter, which is constant across a
    pulse of a few tens of ps. Each pulse samples it, and the mean current error is
    duty times the noise, so its density scales as duty². The gate filter keeps it
    far below fref/2, where the sampling folds nothing back. The fast part is the
    output devices' and switches' own channel noise, white far beyond the inverse
    pulse width. Over a pulse of width τ it integrates to a charge of variance
    (fast/2)·τ, new in every period T, which makes the mean current's density
    2·(fast/2)·τ/T²·T = fast·duty.
    """
    return slow * duty ** 2 + fast * duty


# LOOP TRANSFERS

def output_noise(loop, f, f0, ring, bias, pump_slow, pump_fast, duty, temp_k, reference_floor=REFERENCE_FLOOR):
    """Single-sideband noise at the output from each source through its own transfer (linear, per Hz).

    ring is a RingNoise, bias maps each source of the ring's bias network to its
    frequency noise on f (Hz²/Hz, single-sided, at this carrier), pump_slow and
    pump_fast are the pump's densities split as pump_density() takes them, and duty
    the fraction of the reference period for which the pump is on.
    """
    f = np.asarray(f, dtype=float)
    clash = set(bias) & {"ring", "pump", "resistor", "reference"}
    if clash:
        raise NoiseError(f"bias source named as another part: {sorted(clash)}")
    error = np.abs(loop.error_transfer(f)) ** 2
    closed = loop.closed_loop(f) ** 2
    s = 2j * np.pi * f
    parts = {"ring": ring.ssb(f, f0) * error}

    # the bias nodes move the ring's frequency, which the loop corrects like the ring's own noise
    for name, frequency_psd in bias.items():
        parts[name] = frequency_ssb(f, frequency_psd) * error

    # pump current to output phase is 2πN/Icp times the closed loop
    parts["pump"] = (0.5 * pump_density(pump_slow, pump_fast, duty) * (2 * np.pi * loop.n / loop.icp) ** 2
                     * closed)

    # the resistor's 4kTR reaches vctl through C1/(C1 + C2 + sRC1C2), then the oscillator's Kv/f
    divider = np.abs(loop.c1 / (loop.c1 + loop.c2 + s * loop.r * loop.c1 * loop.c2)) ** 2
    parts["resistor"] = 0.5 * 4 * BOLTZMANN * temp_k * loop.r * divider * (loop.kv / f) ** 2 * error

    parts["reference"] = 10 ** (reference_floor / 10) * loop.n ** 2 * closed
    return parts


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

def plot(path, f, parts, title, network=()):
    """Output phase noise by source, in dBc/Hz, with the parts named in network summed as the bias network."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def decibels(values):
        values = np.asarray(values, dtype=float)
        return 10 * np.log10(np.where(values > 0, values, np.nan))

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    total = sum(parts.values())
    for name, values in parts.items():
        style = ":" if name in network else "-"
        axes.semilogx(f, decibels(values), style, label=name)
    if network:
        axes.semilogx(f, decibels(sum(parts[name] for name in network)), "--", linewidth=1.5,
                      label="bias network")
    axes.semilogx(f, decibels(total), "k", linewidth=2, label="total")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title(title)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left", fontsize="small")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
