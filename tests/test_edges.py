# ==========================================================================
# test_edges.py: tests of edges, periods and averages
# ==========================================================================
"""Tests of celsius.edges: rising edges, period, frequency and average."""

import numpy as np
import pytest

from celsius import edges

F = 1e3  # Hz


def wave(n=4001, stop=10e-3, seed=1):
    """-cos(2 pi F t): rises through 0 at 0.25 ms + k ms, falls at 0.75 ms + k ms."""
    rng = np.random.default_rng(seed)
    t = np.sort(rng.uniform(0, stop, n))
    t = np.concatenate(([0.0], t, [stop]))
    return t, -np.cos(2 * np.pi * F * t)


def test_rising_edges_are_the_rising_ones():
    t, v = wave()
    e = edges.rising_edges(t, v, 0.0, 0.2)
    assert e.size == 10
    assert np.allclose(e, 0.25e-3 + 1e-3 * np.arange(10), atol=2e-7)


def test_threshold_moves_the_edge_the_right_way():
    t, v = wave(n=20001)
    e = edges.rising_edges(t, v, 0.5, 0.1)
    # -cos(x) = 0.5 at x = 2 pi / 3: a third of a period after each start
    assert np.allclose(e, 1e-3 / 3 + 1e-3 * np.arange(10), atol=2e-7)


def test_window_counts_only_inside():
    t, v = wave()
    # rising edges at 2.25, 3.25, 4.25, 5.25 ms (falling ones at 2.75 ... 4.75 ms)
    assert edges.count_rising(t, v, 0.0, 0.2, 2e-3, 5e-3) == 3
    assert edges.count_rising(t, v, 0.0, 0.2, 2.3e-3, 5.2e-3) == 2
    assert edges.count_rising(t, v, 0.0, 0.2, 2.2e-3, 5.3e-3) == 4


def test_hysteresis_rejects_chatter():
    t = np.linspace(0, 1, 10001)
    v = (t - 0.5) + 0.02 * np.sin(2 * np.pi * 200 * t)  # dithers across 0 near t = 0.5
    assert edges.count_rising(t, v, 0.0, 0.0) > 1
    assert edges.count_rising(t, v, 0.0, 0.1) == 1


def test_period_and_frequency():
    t, v = wave()
    assert edges.period(t, v, 0.0, 0.2) == pytest.approx(1e-3, rel=1e-4)
    assert edges.frequency(t, v, 0.0, 0.2) == pytest.approx(1e3, rel=1e-4)
    t2, v2 = wave(stop=5e-3)
    assert edges.frequency(t2, -np.cos(2 * np.pi * 2 * F * t2), 0.0, 0.2) == pytest.approx(2e3, rel=1e-4)


def test_average_uneven_steps():
    t = np.array([0.0, 0.1, 0.15, 0.5, 0.9, 1.0])
    assert edges.average(t, t) == pytest.approx(0.5, abs=1e-12)
    assert edges.average(t, t, 0.2, 0.6) == pytest.approx(0.4, abs=1e-12)
    # a 25 % duty pulse sampled unevenly: 1 from 0.1 to 0.35, else 0
    tp = np.array([0.0, 0.05, 0.1, 0.1 + 1e-9, 0.2, 0.35 - 1e-9, 0.35, 0.7, 1.0])
    vp = np.array([0, 0, 0, 1, 1, 1, 0, 0, 0], dtype=float)
    assert edges.average(tp, vp) == pytest.approx(0.25, abs=1e-6)
    assert edges.average(tp, vp, 0.1, 0.6) == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("call, words", [
    (lambda t, v: edges.average(t, v, 20e-3, 30e-3), "empty window"),
    (lambda t, v: edges.count_rising(t, v, 0.0, 0.2, 5e-3, 5e-3), "empty window"),
    (lambda t, v: edges.average(t[::-1], v), "strictly increasing"),
    (lambda t, v: edges.average(t, v[:-1]), "time points but"),
    (lambda t, v: edges.average(t, np.where(t > 5e-3, np.nan, v)), "not finite"),
    (lambda t, v: edges.count_rising(t, v, 0.0, -0.1), "hysteresis"),
    (lambda t, v: edges.period(t, v, 0.0, 0.2, 0, 1.1e-3), "two rising edges"),
    (lambda t, v: edges.average([0.0], [1.0]), "two samples"),
])
def test_refuses(call, words):
    t, v = wave()
    with pytest.raises(edges.WaveformError, match=words):
        call(t, v)
