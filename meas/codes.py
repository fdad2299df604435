"""Output codes from the converter's simulated digital outputs.

The logic registers dout[7:0] and valid once a conversion, at one tick. The bench brings them
out through dac_bridge as 0/vddd levels. A record starts at valid's first rise: from there
conversion k is read at t_k = t_valid + (k + 1/2) T, halfway between two register updates,
and each bit is 1 above half the supply. Every read must find valid high: a record that loses
valid is refused, as is one too short for the samples asked.
"""
import numpy as np


class CodeError(ValueError):
    """The waveforms cannot give the record asked for."""


def rising_edge(t, v, level):
    """Time at which v first crosses level upward (linear between points)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v > level
    idx = np.flatnonzero(~above[:-1] & above[1:])
    if idx.size == 0:
        raise CodeError("no rising edge")
    i = idx[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def read_codes(t, valid, bits, period, count, vdd, skip=0):
    """Codes of `count` conversions after `skip` valid ones.

    t: times (s, increasing); valid: its waveform; bits: sequence of 8 waveforms, bits[0] = LSB;
    period: conversion period (s); vdd: logic high level.
    """
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or not np.all(np.diff(t) > 0):
        raise CodeError("time must be one increasing vector")
    waves = [np.asarray(valid, dtype=float)] + [np.asarray(b, dtype=float) for b in bits]
    if len(bits) != 8:
        raise CodeError(f"{len(bits)} bit waveforms, 8 wanted")
    for w in waves:
        if w.shape != t.shape or not np.all(np.isfinite(w)):
            raise CodeError("a waveform does not match the time vector or is not finite")
    if period <= 0 or count < 1 or skip < 0 or vdd <= 0:
        raise CodeError("period, count, skip or vdd out of range")
    level = vdd / 2.0
    t0 = rising_edge(t, waves[0], level)
    ts = t0 + (skip + np.arange(count) + 0.5) * period
    if ts[-1] > t[-1]:
        raise CodeError(f"record ends at {t[-1]:.4g} s, sample {count} needs {ts[-1]:.4g} s")
    val = np.interp(ts, t, waves[0]) > level
    if not np.all(val):
        raise CodeError(f"valid is low at {int(np.sum(~val))} of the sample instants")
    codes = np.zeros(count, dtype=int)
    for i, b in enumerate(waves[1:]):
        codes += (np.interp(ts, t, b) > level).astype(int) << i
    return codes
