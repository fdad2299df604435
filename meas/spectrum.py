"""SNDR and SFDR of a coherent record.

A coherent record holds an integer number of input periods (the input at bin k of an N-point
record, k and N coprime), so no window is needed: the signal falls in bin k alone.

    P[m]  = |X[m]|^2 for m = 1 .. N/2 (one-sided; DC, m = 0, is left out)
    SNDR  = 10 log10( P[k] / sum_{m != 0, k} P[m] )
    SFDR  = 10 log10( P[k] / max_{m != 0, k} P[m] )

Codes are used as they are; their offset lands in DC, which is excluded.
"""
import math

import numpy as np


class RecordError(ValueError):
    """The record cannot give a figure (too short, not finite, a bad bin, no signal)."""


def _power_spectrum(codes, signal_bin):
    x = np.asarray(codes, dtype=float)
    if x.ndim != 1:
        raise RecordError("record must be one-dimensional")
    n = x.size
    if n < 8:
        raise RecordError(f"record of {n} points is too short")
    if not np.all(np.isfinite(x)):
        raise RecordError("record holds a value that is not finite")
    if not isinstance(signal_bin, (int, np.integer)) or not 0 < signal_bin < n // 2:
        raise RecordError(f"signal bin {signal_bin!r} is not inside 1..{n // 2 - 1}")
    if math.gcd(int(signal_bin), n) != 1:
        raise RecordError(f"bin {signal_bin} and length {n} are not coprime: not a coherent record")
    p = np.abs(np.fft.rfft(x)) ** 2
    p[1:-1] *= 2.0  # one-sided; the Nyquist bin (n even) is its own
    p[0] = 0.0
    if p[signal_bin] <= 0.0:
        raise RecordError("no signal in the signal bin")
    return p


def sndr_db(codes, signal_bin):
    """Signal to noise and distortion ratio of a coherent record, in dB."""
    p = _power_spectrum(codes, signal_bin)
    rest = p.sum() - p[signal_bin]
    if rest <= 0.0:
        return math.inf
    return 10.0 * math.log10(p[signal_bin] / rest)


def sfdr_db(codes, signal_bin):
    """Spurious-free dynamic range of a coherent record, in dB (largest other bin)."""
    p = _power_spectrum(codes, signal_bin)
    others = np.delete(p, [0, signal_bin])
    worst = others.max()
    if worst <= 0.0:
        return math.inf
    return 10.0 * math.log10(p[signal_bin] / worst)


def spectrum_db(codes, signal_bin):
    """One-sided spectrum in dB relative to the signal bin (DC set to -inf), for plots."""
    p = _power_spectrum(codes, signal_bin)
    with np.errstate(divide="ignore"):
        return 10.0 * np.log10(p / p[signal_bin])
