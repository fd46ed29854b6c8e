import functools
import math

import numpy as np

FREF = 250e6
BITS = 16
MODULUS = 1 << BITS
SEED = 0xACE1
RESET_RATIO = 16
OFFSET_MIN, OFFSET_MAX = -3, 4


class ModulatorError(ValueError):
    pass


# DITHER

@functools.cache
def dither_period(seed=SEED):
    """One period (65535 bits) of the Fibonacci LFSR x^16 + x^14 + x^13 + x^11 + 1 from seed, bit 0 of each state."""
    state = int(seed)
    if not 0 < state < MODULUS:
        raise ModulatorError(f"the LFSR seed must be a nonzero 16-bit value, got {seed}")
    bits = np.empty(MODULUS - 1, dtype=np.int64)
    for k in range(MODULUS - 1):
        bits[k] = state & 1
        feedback = (state ^ (state >> 2) ^ (state >> 3) ^ (state >> 5)) & 1
        state = (state >> 1) | (feedback << 15)
    if state != seed:
        raise ModulatorError("the LFSR did not return to its seed after 65535 steps")
    return bits


def dither_bits(count, seed=SEED):
    period = dither_period(seed)
    return np.resize(period, count)


# MODULATOR

def check_inputs(n_int, frac):
    if int(n_int) != n_int or not 0 <= n_int < 32:
        raise ModulatorError(f"n_int must be a 5-bit integer, got {n_int}")
    if int(frac) != frac or not 0 <= frac < MODULUS:
        raise ModulatorError(f"frac must be a 16-bit integer, got {frac}")
    return int(n_int), int(frac)


def accumulate(inputs):
    """Carries and register values of a 16-bit accumulator fed with inputs, one value a clock edge.

    Index j is the register after j edges, so carry[0] = 0 and value[0] = 0.
    The running sum is kept whole, so each carry is the step of its quotient.
    """
    total = np.concatenate(([0], np.cumsum(inputs, dtype=np.int64)))
    quotient = total // MODULUS
    carry = np.concatenate(([0], np.diff(quotient)))
    return carry, total % MODULUS


def run(n_int, frac, edges, dither=True):
    """Registers of one enabled run from the cleared state, index j after j edges (j = 0 to edges).

    Returns a dict of arrays: step, acc1 to acc3, c1 to c3, offset and ndiv.
    ndiv[0] is the value the run starts from (the integer part).
    """
    n_int, frac = check_inputs(n_int, frac)
    j = np.arange(edges + 1)

    # dither, shaped by one difference so that it adds no mean
    bits = dither_bits(edges + 1) if dither and frac else np.zeros(edges + 1, dtype=np.int64)
    previous = np.concatenate(([0], bits[:-1]))
    step = np.where(j == 0, 0, frac + np.concatenate(([0], bits[:-1] - previous[:-1])))

    # stages, each fed by the last register of the one before
    c1, acc1 = accumulate(step[:-1])
    c2, acc2 = accumulate(acc1[:-1])
    c3, acc3 = accumulate(acc2[:-1])

    # error cancellation, with the first carry two edges late and the second one
    def late(x, count):
        return np.concatenate((np.zeros(count, dtype=np.int64), x[:-count]))

    offset_now = late(c1, 2) + late(c2, 1) - late(c2, 2) + c3 - 2 * late(c3, 1) + late(c3, 2)
    offset = late(offset_now, 1)
    ndiv = n_int + late(offset, 1)
    return {"step": step, "acc1": acc1, "acc2": acc2, "acc3": acc3, "c1": c1, "c2": c2, "c3": c3,
            "offset": offset, "ndiv": ndiv}


def ratios(n_int, frac, cycles, enable=None, dither=True):
    """ndiv after each of cycles div_clk edges from reset, with enable sampled at each edge.

    A held edge gives the integer part and clears the modulator, so every
    enabled stretch starts the same run afresh.
    """
    n_int, frac = check_inputs(n_int, frac)
    enable = np.ones(cycles, dtype=bool) if enable is None else np.asarray(enable, dtype=bool)
    if enable.shape != (cycles,):
        raise ModulatorError(f"enable must hold one value for each of the {cycles} cycles")
    out = np.full(cycles, n_int, dtype=np.int64)
    rises = np.flatnonzero(enable & ~np.concatenate(([False], enable[:-1])))
    if rises.size == 0:
        return out
    fresh = run(n_int, frac, int(cycles - rises[0]), dither)["ndiv"]
    for start in rises:
        held = np.flatnonzero(~enable[start:])
        stop = start + (held[0] if held.size else cycles - start)
        out[start:stop] = fresh[1:stop - start + 1]
    return out


def residue(states, frac, first, count=MODULUS):
    """Integer r in sum(ndiv - n_int) = count·frac/2^16 + r over count outputs from edge first of a run.

    ndiv[t] - n_int = (step[t-5] - D³acc3[t-2]) / 2^16 exactly, D being the
    difference over one edge, so over a window the steps' dither telescopes to
    a change of one bit and the third accumulator leaves the change of its
    second difference. Both come from the states, not from the outputs.
    """
    step, acc3 = states["step"], states["acc3"]
    if first < 6 or first + count - 3 >= acc3.size:
        raise ModulatorError("the window must start at edge 6 or later and end within the run")
    dither = int(np.sum(step[first - 5:first + count - 5])) - count * int(frac)

    def curvature(j):
        return int(acc3[j] - 2 * acc3[j - 1] + acc3[j - 2])

    scaled = dither - (curvature(first + count - 3) - curvature(first - 3))
    if scaled % MODULUS:
        raise ModulatorError("the states do not give a whole residue, so they are not those of one run")
    return scaled // MODULUS


# SPECTRA
# One-sided densities from Welch's average over half-overlapped Blackman-Harris
# segments, whose sidelobes sit far enough down that the shaped noise near half
# the reference does not leak into the bands at a hundredth of it.

def blackman_harris(size):
    phase = 2 * np.pi * np.arange(size) / size
    return 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)


def hann(size):
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(size) / size)


def density(x, fref=FREF, segment=4096):
    """Welch's one-sided density of x sampled at fref, each segment less its own mean."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 2 * segment or not np.all(np.isfinite(x)):
        raise ModulatorError(f"a spectrum needs a finite sequence of at least {2 * segment} values")
    window = blackman_harris(segment)
    starts = range(0, x.size - segment + 1, segment // 2)
    power = np.zeros(segment // 2 + 1)
    for start in starts:
        piece = x[start:start + segment]
        power += np.abs(np.fft.rfft((piece - np.mean(piece)) * window)) ** 2
    power *= 2 / (len(starts) * fref * np.sum(window ** 2))
    power[0] /= 2
    power[-1] /= 2
    return np.fft.rfftfreq(segment, 1 / fref), power


def error_spectrum(ndiv, fref=FREF, segment=4096):
    """Density of the ratio sequence less its mean, cycles²/Hz."""
    return density(ndiv, fref, segment)


def phase_spectrum(ndiv, n, fref=FREF, segment=4096):
    """Density of the divider's phase, rad²/Hz, from the running sum of N_k - N ring periods (2π/N rad each).

    N is the programmed ratio, not the sequence's mean. A window's mean differs
    from it by a few cycles in 2^16, and that difference would run up as a ramp.
    """
    phase = 2 * np.pi / n * np.cumsum(np.asarray(ndiv, dtype=float) - n)
    return density(phase, fref, segment)


def shaped_phase(f, n, fref=FREF):
    """Closed form of the above for an ideal MASH 1-1-1: (2π/N)²/12/fref·(2 sin(πf/fref))^4, one-sided."""
    return 2 * (2 * np.pi / n) ** 2 / (12 * fref) * (2 * np.sin(np.pi * np.asarray(f) / fref)) ** 4


def loop_jitter(f, phase_density, loop, fref=FREF):
    """RMS time error of the output (s) for a divider phase density through the loop's closed-loop transfer.

    The output follows the divider's phase as it follows the reference's, so
    its phase is N·H·φ ring radians, N·fref·2π of them a second.
    """
    f = np.asarray(f, dtype=float)
    inside = f > 0
    power = np.trapezoid(phase_density[inside] * loop.closed_loop(f[inside]) ** 2, f[inside])
    return math.sqrt(power) / (2 * np.pi * fref)


def slope(ndiv, low=(1 / 100, 1 / 50), high=(1 / 20, 1 / 10), fref=FREF, segment=4096):
    """Rise of the error spectrum in dB a decade between two bands given as fractions of fref."""
    f, psd = error_spectrum(ndiv, fref, segment)
    levels, centres = [], []
    for bottom, top in (low, high):
        inside = (f >= bottom * fref) & (f <= top * fref)
        if np.count_nonzero(inside) < 4:
            raise ModulatorError(f"the band {bottom} to {top} of fref holds fewer than 4 bins")
        levels.append(np.mean(psd[inside]))
        centres.append(math.sqrt(bottom * top) * fref)
    if min(levels) <= 0:
        raise ModulatorError("a band holds no error power")
    return 10 * math.log10(levels[1] / levels[0]) / math.log10(centres[1] / centres[0])


def largest_line(ndiv, low=1 / 1000):
    """Largest bin of the error's periodogram against an ideal MASH 1-1-1's noise there, dB, from low·fref up.

    The periodogram takes a Hann window over the whole sequence and is scaled
    to the density of (2 sin(πf/fref))^6/12 cycles² a unit of f/fref. Shaped
    white noise reads about 10 dB, the largest of 2^15 bins.
    """
    x = np.asarray(ndiv, dtype=float)
    if x.ndim != 1 or x.size < 1024 or not np.all(np.isfinite(x)):
        raise ModulatorError("a line search needs a finite sequence of at least 1024 values")
    x = x - np.mean(x)
    window = hann(x.size)
    bins = np.abs(np.fft.rfft(x * window)) ** 2 / np.sum(window ** 2)
    f = np.arange(bins.size) / x.size
    inside = f >= low
    ideal = (2 * np.sin(np.pi * f[inside])) ** 6 / 12
    if not np.any(bins[inside] > 0):
        raise ModulatorError("the sequence has no error power")
    return 10 * math.log10(np.max(bins[inside] / ideal))
