# ==========================================================================
# edges.py: edges, periods and averages of sampled waveforms
# ==========================================================================
"""Edges, periods and averages of sampled waveforms.

A waveform is two equal-length sequences: strictly increasing time (s) and
value. A rising edge is counted when the value, having been at or below
threshold - hysteresis/2, reaches threshold + hysteresis/2; its time is the
last upward crossing of the threshold itself before that, interpolated
linearly between samples. Edges count inside a window [t_start, t_stop].

    period     = (t_last_edge - t_first_edge) / (n_edges - 1)
    frequency  = 1 / period
    average    = (1 / (t_stop - t_start)) * integral of v dt over the window,
                 trapezoid rule on the samples, with the window's ends
                 interpolated, so uneven time steps weigh correctly.
"""

import numpy as np


class WaveformError(ValueError):
    """A waveform or window that the measurement cannot use."""


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise WaveformError("time and value must be 1-D sequences")
    if t.size != v.size:
        raise WaveformError(f"{t.size} time points but {v.size} values")
    if t.size < 2:
        raise WaveformError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError("a time or value is not finite")
    if np.any(np.diff(t) <= 0):
        raise WaveformError("time is not strictly increasing")
    return t, v


def _window(t, t_start, t_stop):
    lo = t[0] if t_start is None else float(t_start)
    hi = t[-1] if t_stop is None else float(t_stop)
    if not (np.isfinite(lo) and np.isfinite(hi)):
        raise WaveformError("the window's ends must be finite")
    lo, hi = max(lo, t[0]), min(hi, t[-1])
    if hi <= lo:
        raise WaveformError(f"empty window: [{t_start}, {t_stop}] holds none of "
                            f"the waveform's span [{t[0]:g}, {t[-1]:g}]")
    return lo, hi


def rising_edges(t, v, threshold, hysteresis=0.0, t_start=None, t_stop=None):
    """Times of the rising edges through threshold, with hysteresis, in the window."""
    t, v = _waveform(t, v)
    if not np.isfinite(threshold) or not np.isfinite(hysteresis) or hysteresis < 0:
        raise WaveformError("threshold must be finite and hysteresis finite and >= 0")
    lo, hi = _window(t, t_start, t_stop)
    low, high = threshold - hysteresis / 2.0, threshold + hysteresis / 2.0
    armed = v[0] <= low
    crossing = None
    edges = []
    for k in range(1, t.size):
        if v[k - 1] < threshold <= v[k]:
            crossing = t[k - 1] + (threshold - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])
        if armed and v[k] >= high:
            when = crossing if crossing is not None else t[k]
            if lo <= when <= hi:
                edges.append(when)
            armed = False
        elif not armed and v[k] <= low:
            armed = True
            crossing = None
    return np.array(edges)


def count_rising(t, v, threshold, hysteresis=0.0, t_start=None, t_stop=None):
    """Number of rising edges in the window."""
    return int(rising_edges(t, v, threshold, hysteresis, t_start, t_stop).size)


def period(t, v, threshold, hysteresis=0.0, t_start=None, t_stop=None):
    """Mean period between the first and last rising edges in the window."""
    edges = rising_edges(t, v, threshold, hysteresis, t_start, t_stop)
    if edges.size < 2:
        raise WaveformError(f"a period needs two rising edges in the window, found {edges.size}")
    return float((edges[-1] - edges[0]) / (edges.size - 1))


def frequency(t, v, threshold, hysteresis=0.0, t_start=None, t_stop=None):
    """1 / period."""
    return 1.0 / period(t, v, threshold, hysteresis, t_start, t_stop)


def average(t, v, t_start=None, t_stop=None):
    """Time average of v over the window (trapezoid rule, ends interpolated)."""
    t, v = _waveform(t, v)
    lo, hi = _window(t, t_start, t_stop)
    inside = (t > lo) & (t < hi)
    tt = np.concatenate(([lo], t[inside], [hi]))
    vv = np.concatenate(([np.interp(lo, t, v)], v[inside], [np.interp(hi, t, v)]))
    area = np.sum((vv[1:] + vv[:-1]) * np.diff(tt)) / 2.0
    return float(area / (hi - lo))
