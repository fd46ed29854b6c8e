"""Duty cycle of a sampled clock."""

import numpy as np

from wave import WaveError, crossings


def high_fractions(t, v, level, skip=0.0, least=4, spread=0.25):
    """Share of each whole period after skip that v spends above level.

    A period runs from one rising crossing to the next. It must hold exactly
    one falling crossing and lie within spread of the median period, so a
    glitch or a missed edge raises WaveError rather than giving a duty cycle.
    """
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    rises = rises[rises >= skip]
    falls = falls[falls >= skip]
    if rises.size < least + 1:
        raise WaveError(f"only {max(rises.size - 1, 0)} whole periods after {skip:g} s, {least} needed")

    periods = np.diff(rises)
    median = np.median(periods)
    odd = np.nonzero(np.abs(periods - median) > spread * median)[0]
    if odd.size:
        raise WaveError(f"period of {periods[odd[0]]:.4g} s from {rises[odd[0]]:.6g} s, median {median:.4g} s")

    fractions = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise WaveError(f"{inside.size} falling edges in the period from {start:.6g} s")
        fractions.append((inside[0] - start) / (stop - start))
    return np.array(fractions)


def duty_cycle(t, v, level, skip=0.0, least=4, spread=0.25):
    """Mean duty cycle, in percent, over whole periods after skip."""
    return 100.0 * float(np.mean(high_fractions(t, v, level, skip, least, spread)))
