"""Readings of simulated waveforms on ngspice's uneven time steps: the average of a signal over a
window (supply power), the edges of a logic line, and a node's value just before given times
(a stage's output at the end of its amplify phase).

Every function refuses input it cannot read (not one increasing time vector, a waveform of
another length or not finite, a window outside the record): a reading that can't be made fails.
"""
import numpy as np


class WaveError(ValueError):
    """The waveforms cannot give the reading asked for."""


def _check(t, *waves):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or not np.all(np.diff(t) > 0):
        raise WaveError("time must be one increasing vector")
    out = []
    for w in waves:
        w = np.asarray(w, dtype=float)
        if w.shape != t.shape or not np.all(np.isfinite(w)):
            raise WaveError("a waveform does not match the time vector or is not finite")
        out.append(w)
    return t, out


def window_average(t, v, t1, t2):
    """(1 / (t2 - t1)) * integral of v dt from t1 to t2, v linear between the time points."""
    t, (v,) = _check(t, v)
    if not t[0] <= t1 < t2 <= t[-1]:
        raise WaveError(f"window {t1:.4g}..{t2:.4g} s is not inside the record {t[0]:.4g}..{t[-1]:.4g} s")
    inner = (t > t1) & (t < t2)
    ts = np.concatenate(([t1], t[inner], [t2]))
    vs = np.interp(ts, t, v)
    return float(np.sum(0.5 * (vs[1:] + vs[:-1]) * np.diff(ts)) / (t2 - t1))


def edges(t, v, level, rising):
    """Times at which v crosses level upward (rising=True) or downward (linear between points)."""
    t, (v,) = _check(t, v)
    above = v > level
    idx = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def values_before(t, v, times, dt):
    """v at each of times - dt (linear between points); every instant must lie in the record."""
    t, (v,) = _check(t, v)
    ts = np.asarray(times, dtype=float) - dt
    if ts.size and (ts.min() < t[0] or ts.max() > t[-1]):
        raise WaveError("an instant lies outside the record")
    return np.interp(ts, t, v)
