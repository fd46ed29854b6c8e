import math

import numpy as np

RIPPLE_AMPLITUDE = 5e-3  # V, half of 10 mV peak to peak
RIPPLE_FREQUENCY = 50e6  # Hz


class JitterError(ValueError):
    pass


def worse_pushing(static_pct, ripple_pct):
    """Pushing (% of frequency per % of VDD) of larger magnitude, static or under the ripple."""
    values = [static_pct, ripple_pct]
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in values):
        raise JitterError(f"pushing must be two finite numbers, got {values}")
    return float(max(abs(value) for value in values))


def ripple_jitter(pushing_pct, vdd, loop, amplitude=RIPPLE_AMPLITUDE, fm=RIPPLE_FREQUENCY):
    """Peak-to-peak time deviation from a sine of amplitude on VDD at fm (s).

    The ripple moves the frequency by p·A/VDD of itself, so the edges wander by
    p·A/(2π·fm·VDD) either way before the loop acts, and the loop leaves the
    error transfer's share of that: dj_pp = p·A/(π·VDD·fm)·|E(j2π·fm)|.
    """
    for name, value in (("vdd", vdd), ("amplitude", amplitude), ("fm", fm)):
        if not (math.isfinite(value) and value > 0):
            raise JitterError(f"{name} must be positive, got {value}")
    if not math.isfinite(pushing_pct):
        raise JitterError(f"pushing must be finite, got {pushing_pct}")
    return abs(pushing_pct) * amplitude / (math.pi * vdd * fm) * float(np.abs(loop.error_transfer(fm)))
