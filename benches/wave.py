"""Edge and frequency measurements on sampled waveforms."""

import numpy as np


class WaveError(ValueError):
    pass


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise WaveError("time and value must be equal 1-D arrays of two or more samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveError("waveform holds a non-finite sample")
    if np.any(np.diff(t) < 0):
        raise WaveError("time is not monotonic")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated. edge is rise, fall or both."""
    if edge not in ("rise", "fall", "both"):
        raise WaveError(f"unknown edge {edge!r}")
    t, v = _check(t, v)
    above = v >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, skip=0.0, least=4):
    """Mean frequency from rising crossings after time skip; needs least periods."""
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= skip]
    if edges.size < least + 1:
        raise WaveError(f"only {max(edges.size - 1, 0)} periods after {skip:g} s, {least} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def differential_frequency(t, vp, vn, skip=0.0, least=4):
    """Frequency of vp - vn from its zero crossings."""
    vp = np.asarray(vp, dtype=float)
    vn = np.asarray(vn, dtype=float)
    return frequency(t, vp - vn, 0.0, skip, least)
