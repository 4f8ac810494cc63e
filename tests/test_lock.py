# ==========================================================================
# test_lock.py: tests of the two-loop spread and ratio windows
# ==========================================================================
import math

import numpy as np
import pytest

from celsius import lock
from celsius.line import LineError


def square(edge_times, t):
    """1.8 V square wave rising at each edge time, high for half the period."""
    v = np.zeros_like(t)
    for a, b in zip(edge_times[:-1], edge_times[1:]):
        v[(t >= a) & (t < a + (b - a) / 2)] = 1.8
    return v


def test_spread_known_answer():
    periods = np.tile([1.0, 1.01], 50)
    times = np.concatenate([[0.0], np.cumsum(periods)])
    expected = 0.01 / math.sqrt(2.0) / 1.005 * 100.0
    assert lock.spread_pct(times) == pytest.approx(expected, rel=1e-3)


def test_spread_of_a_steady_clock_is_zero():
    assert lock.spread_pct(np.arange(100) * 5e-5) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(3.9, 3.9039), (3.9039, 3.9)])
def test_ratio_span_either_order(first, second):
    period = 50e-6
    ck1 = np.arange(33) * period
    t_mid = ck1[16]
    # CK2 with a continuous phase whose rate steps from first to second at t_mid
    n_mid = first * t_mid / period
    n = np.arange(1, int(n_mid + second * 16) - 1)
    ck2 = np.where(n <= n_mid, n * period / first, t_mid + (n - n_mid) * period / second)
    span = lock.ratio_span_pct(ck1, ck2)
    assert span == pytest.approx(abs(second - first) / ((first + second) / 2) * 100.0, rel=0.1)


def test_too_few_windows_fail():
    with pytest.raises(LineError):
        lock.ratio_span_pct(np.arange(17) * 1e-5, np.arange(80) * 2.5e-6)


def test_unlocked_record_fails():
    t = np.linspace(0, 4e-3, 400001)
    ck1 = np.cumsum(np.linspace(40e-6, 60e-6, 80))
    ck2 = np.arange(0, 4e-3, 13e-6)
    record = {"time": t, "ck1": square(ck1, t), "ck2": square(ck2, t)}
    result, refusal = lock.measure(record, 1.8, 0.0, 2e-3)
    assert "CK1" in refusal and "lock_ms_ck1" not in result


def test_locked_record(tmp_path):
    t = np.linspace(0, 4e-3, 800001)
    ck1 = np.arange(0, 4e-3, 10e-6)
    ck2 = np.arange(0, 4e-3, 2.5e-6)
    data = np.column_stack([t, square(ck1, t), square(ck2, t)])
    path = tmp_path / "run.dat"
    np.savetxt(path, data)
    assert lock.main([str(path), "--vdd", "1.8", "--ten", "0", "--window", "2e-3"]) == 0


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0 0 0\n1e-6 x 0\n")
    assert lock.main([str(path), "--vdd", "1.8", "--ten", "0", "--window", "1e-3"]) == 2


@pytest.mark.parametrize("f1, f2", [(20e3, 75e3), (75e3, 20e3)])
def test_mean_ratio_known_answer(f1, f2):
    ck1 = np.arange(40) / f1
    ck2 = 3e-7 + np.arange(150) / f2
    assert lock.mean_ratio(ck1, ck2) == pytest.approx(f2 / f1, rel=1e-9)


def test_mean_ratio_needs_edges():
    with pytest.raises(LineError):
        lock.mean_ratio(np.array([0.0, 1e-5]), np.arange(10) * 1e-6)
