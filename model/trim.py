"""Band search and pump-current trim, the rules that the controller uses."""

import math
from dataclasses import dataclass

import numpy as np

from model.loop import Loop, LoopError

FREF = 250e6
TAP_CYCLES = 64
TAP_SPAN = 0.2  # V between tap 0 (VSG 0.545 V) and tap 7 (VSG 0.345 V)
BANDS = 16
BASE_UNITS = 8  # Icp = (8 + icode)·Iu
ICODE_MAX = 31

# DESIGN POINT OF THE FILTER
# Icp·Kv/N at tt and N = 16: 20 units of the 1.5 uA design Iu and Kv = 4.6 GHz/V.
DESIGN_UNITS = 20
DESIGN_IU = 1.5e-6
DESIGN_KV = 4.6e9
DESIGN_N = 16

# units·delta is held at the design product, since delta is proportional to Kv/N
RULE_CONSTANT = round(DESIGN_UNITS * DESIGN_KV * TAP_CYCLES * TAP_SPAN / (DESIGN_N * FREF))

# Codes the rule may pick: delta from 10 to 21 counts, which covers chords of
# Kv/f from 0.8 to 1.55 per volt with either count phase. The slow corner's band 2
# reads a chord of 0.91 per volt and a delta of 10. With the ring bias low-pass
# in, N = 14 at the fast corner counts a delta of 21, which picks code 6.
ICODE_LOW = 6
ICODE_HIGH = 21


# 100 MHZ REFERENCE MODE
# Search and trim count with the divider at 16, so delta no longer carries 1/N
# and the rule takes N in: units = C·N/delta, C = 677/64 in the controller's
# fixed point, which aims at 0.92 of the integer mode's Icp·Kv/N. The pump's
# range bit doubles the unit. Over N = 35 to 45 and chords of 0.8 to 1.55 per
# volt with either count phase the rule picks codes 8 to 28.
REF100_FREF = 100e6
REF100_RATIOS = tuple(range(35, 46))
REF100_DEFAULT_N = 40
REF100_COUNT_RATIO = 16
REF100_SEARCH_CYCLES = 16
REF100_TAP_CYCLES = 32
REF100_RANGE = 2
REF100_RULE_Q6 = 677
REF100_ICODE_LOW = 8
REF100_ICODE_HIGH = 28


class TrimError(ValueError):
    pass


def _frequencies(name, values, size=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or (size is not None and values.size != size):
        raise TrimError(f"{name} must hold {size or 'a row of'} frequencies, got shape {values.shape}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise TrimError(f"{name} holds a frequency that is not positive and finite")
    return values


# COUNTS

def counts(f_hz, n, fref=FREF, cycles=TAP_CYCLES):
    """Divider cycles in a window of cycles reference periods, before it is read as an integer."""
    if not (math.isfinite(f_hz) and f_hz > 0 and n > 0):
        raise TrimError(f"cannot count {f_hz} Hz divided by {n}")
    return cycles * f_hz / (n * fref)


def readings(count):
    """Integers the counter can read for an exact count, depending on the window's phase."""
    return sorted({math.floor(count), math.ceil(count)})


def delta_counts(f_tap0, f_tap7, n, fref=FREF, cycles=TAP_CYCLES):
    """Lowest and highest delta = count(tap 0) - count(tap 7) over both phase outcomes of each count."""
    fast, slow = readings(counts(f_tap0, n, fref, cycles)), readings(counts(f_tap7, n, fref, cycles))
    return fast[0] - slow[-1], fast[-1] - slow[0]


def counts_ref100(f_hz, cycles=REF100_TAP_CYCLES):
    """Count of the 100 MHz mode, divider at 16: N at the target over 16 cycles, 2N over 32."""
    return counts(f_hz, REF100_COUNT_RATIO, REF100_FREF, cycles)


def delta_counts_ref100(f_tap0, f_tap7):
    """delta of the 100 MHz mode's trim over both phase outcomes, whatever N is programmed."""
    return delta_counts(f_tap0, f_tap7, REF100_COUNT_RATIO, REF100_FREF, REF100_TAP_CYCLES)


def pick_icode(delta):
    """icode = units - 8, units = 294/delta rounded with halves up, clamped to the pump's 5 bits.

    Halves round up, as the controller's integer division (2·294 + delta) // (2·delta) does.
    """
    if isinstance(delta, bool) or not isinstance(delta, (int, float, np.integer, np.floating)) or \
            not math.isfinite(delta) or not float(delta).is_integer() or delta <= 0:
        raise TrimError(f"delta must be a positive whole count, got {delta!r}")
    delta = int(delta)
    units = (2 * RULE_CONSTANT + delta) // (2 * delta)
    return min(max(units - BASE_UNITS, 0), ICODE_MAX)



def pick_icode_ref100(n, delta):
    """icode in the 100 MHz mode, units = 677·N/(64·delta) rounded with halves up, clamped to 5 bits.

    The same integer arithmetic as the controller: (2·677·N + 64·delta) // (128·delta).
    """
    for name, value in (("n", n), ("delta", delta)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) or \
                not math.isfinite(value) or not float(value).is_integer() or value <= 0:
            raise TrimError(f"{name} must be a positive whole number, got {value!r}")
    n, delta = int(n), int(delta)
    units = (2 * REF100_RULE_Q6 * n + 64 * delta) // (128 * delta)
    return min(max(units - BASE_UNITS, 0), ICODE_MAX)

# BAND SEARCH

def search_band(f_fast, f_slow, target, f_middle=None):
    """Band the controller keeps for target (Hz), band k at f_fast[k] on tap 0 and f_slow[k] on tap 7.

    Each step counts with vc held at the middle of the window, taken as the mean
    of the two ends unless f_middle is given. A band still faster than the
    target keeps its bit, so the search ends on the slowest band that is not
    slower than the target, and the band after it has been counted too. Of the
    two, the one whose middle lies nearer the target is kept, the faster on a tie.
    """
    f_fast = _frequencies("f_fast", f_fast, BANDS)
    f_slow = _frequencies("f_slow", f_slow, BANDS)
    middle = 0.5 * (f_fast + f_slow) if f_middle is None else _frequencies("f_middle", f_middle, BANDS)
    if not (math.isfinite(target) and target > 0):
        raise TrimError(f"target must be a positive frequency, got {target}")
    if np.any(f_fast <= f_slow):
        raise TrimError("a band is not faster at tap 0 than at tap 7")

    band = 0
    for bit in (8, 4, 2, 1):
        if middle[band | bit] >= target:
            band |= bit

    neighbour = band + 1
    if middle[band] >= target and neighbour < BANDS and \
            abs(middle[neighbour] - target) < abs(middle[band] - target):
        return neighbour
    return band


# LOOP AFTER TRIM

@dataclass(frozen=True)
class Bands:
    f_fast: np.ndarray  # Hz at tap 0, per band
    f_slow: np.ndarray  # Hz at tap 7, per band
    vc_fast: float  # tap 0, V
    vc_slow: float  # tap 7, V


@dataclass(frozen=True)
class Trimmed:
    n: int
    band: int
    vc: float  # lock vc, interpolated between the taps
    kv: float  # local Kv at the lock vc, Hz/V
    delta: tuple  # lowest and highest count difference
    icode: tuple  # codes picked at those two
    bandwidth: tuple  # lowest and highest f-3dB, Hz
    peaking: float  # highest, dB
    phase_margin: float  # lowest, deg
    loops: tuple = ()  # one Loop for each count difference
    gain: tuple = ()  # lowest and highest Icp·Kv/N against the design point's


def window_band(table, band, target):
    """Steps the band once toward the target when the target lies outside its window, as the trim does."""
    f_fast, f_slow = table.f_fast, table.f_slow
    if target > f_fast[band] and band > 0:
        band -= 1
    elif target < f_slow[band] and band < BANDS - 1:
        band += 1
    if not f_slow[band] <= target <= f_fast[band]:
        raise TrimError(f"calibration fails: {target / 1e9:.4g} GHz lies outside band {band}'s window "
                        f"{f_slow[band] / 1e9:.4g} to {f_fast[band] / 1e9:.4g} GHz")
    return band


def trimmed_band(table, n, fref=FREF):
    """Band kept for N after the search and the trim's window check."""
    target = n * fref
    return window_band(table, search_band(table.f_fast, table.f_slow, target), target)


def trimmed_band_ref100(table, n):
    """Band kept for N in the 100 MHz mode, searched and checked against N·100 MHz."""
    return trimmed_band(table, n, REF100_FREF)


def design_gain():
    """Icp·Kv/N of the design point on which the product filter was sized (A·Hz/V)."""
    return DESIGN_UNITS * DESIGN_IU * DESIGN_KV / DESIGN_N


def after_trim(table, ns, iu, kv_local, r, c1, c2, up_to_down=1.0, fref=FREF):
    """Loop at each N after the band search and trim, over both phase outcomes of each count.

    kv_local(band, vc) is the oscillator's local gain (Hz/V, magnitude) at vc, iu the
    pump's unit current (A, the mean of up and down), up_to_down the ratio i_up/i_dn.
    The lock vc is taken on the line between the two taps' frequencies.
    """
    def rule(n, f_fast, f_slow):
        low, high = delta_counts(f_fast, f_slow, n, fref)
        return [(delta, pick_icode(delta)) for delta in range(low, high + 1)]

    return _trimmed(table, ns, iu, kv_local, r, c1, c2, up_to_down, fref, rule, (ICODE_LOW, ICODE_HIGH))


def after_trim_ref100(table, ns, iu, kv_local, r, c1, c2, up_to_down=1.0):
    """after_trim() in the 100 MHz mode: counts at ratio 16, units = 677·N/(64·delta), 5 ns sampling delay.

    iu is the pump's unit with the range bit set, so Icp = (8 + icode)·iu. With
    no measurement of it, REF100_RANGE times the integer mode's unit stands in.
    """
    def rule(n, f_fast, f_slow):
        low, high = delta_counts_ref100(f_fast, f_slow)
        return [(delta, pick_icode_ref100(n, delta)) for delta in range(low, high + 1)]

    return _trimmed(table, ns, iu, kv_local, r, c1, c2, up_to_down, REF100_FREF, rule,
                    (REF100_ICODE_LOW, REF100_ICODE_HIGH))


def _trimmed(table, ns, iu, kv_local, r, c1, c2, up_to_down, fref, rule, allowed):
    f_fast = _frequencies("f_fast", table.f_fast, BANDS)
    f_slow = _frequencies("f_slow", table.f_slow, BANDS)
    vc_fast, vc_slow = float(table.vc_fast), float(table.vc_slow)
    table = Bands(f_fast, f_slow, vc_fast, vc_slow)
    if not (math.isfinite(iu) and iu > 0 and math.isfinite(up_to_down) and up_to_down > 0):
        raise TrimError(f"pump unit {iu} A or up/down ratio {up_to_down} is not positive")
    if not (math.isfinite(vc_fast) and math.isfinite(vc_slow) and vc_fast < vc_slow):
        raise TrimError(f"tap 0 at {vc_fast} V must lie below tap 7 at {vc_slow} V")

    rows = []
    for n in ns:
        target = n * fref
        band = trimmed_band(table, n, fref)
        position = (f_fast[band] - target) / (f_fast[band] - f_slow[band])
        vc = vc_fast + position * (vc_slow - vc_fast)
        kv = float(kv_local(band, vc))
        if not (math.isfinite(kv) and kv > 0):
            raise TrimError(f"local Kv at band {band}, {vc:.4f} V is {kv}")

        picks = rule(n, f_fast[band], f_slow[band])
        codes, widths, peaks, margins, loops, gains = [], [], [], [], [], []
        for delta, icode in picks:
            if not allowed[0] <= icode <= allowed[1]:
                raise TrimError(f"N = {n}: delta {delta} picks icode {icode}, outside {allowed[0]} to {allowed[1]}")
            icp = (BASE_UNITS + icode) * iu
            i_up, i_dn = 2 * icp * up_to_down / (1 + up_to_down), 2 * icp / (1 + up_to_down)
            try:
                loop = Loop(i_up, i_dn, kv, n, r, c1, c2, fref=fref)
                f3, peak = loop.bandwidth()
                margin = loop.phase_margin()
            except LoopError as error:
                raise TrimError(f"N = {n}, icode {icode}: {error}") from error
            codes.append(icode)
            widths.append(f3)
            peaks.append(peak)
            margins.append(margin)
            loops.append(loop)
            gains.append(loop.icp * kv / n / design_gain())
        rows.append(Trimmed(n, band, vc, kv, (picks[0][0], picks[-1][0]), (min(codes), max(codes)),
                            (min(widths), max(widths)), max(peaks), min(margins), tuple(loops),
                            (min(gains), max(gains))))
    return rows


def limits(rows):
    """bw_min (Hz), bw_max (Hz) and pm_min (deg) over the rows of after_trim."""
    if not rows:
        raise TrimError("no rows to summarise")
    return (min(row.bandwidth[0] for row in rows), max(row.bandwidth[1] for row in rows),
            min(row.phase_margin for row in rows))
