# ==========================================================================
# test_settle.py: tests of the settling time
# ==========================================================================
import numpy as np
import pytest

from celsius import settle


def exponential(tau, t0=0.0, end=2e-3, n=4001):
    t = np.linspace(0, end, n)
    x = np.where(t < t0, 0.0, 1.0 - np.exp(-(t - t0) / tau))
    return t, x


def test_first_order_settling_known_answer():
    # 1 - exp(-t/tau) is within 1e-3 of 1 after tau * ln(1000).
    tau = 100e-6
    t, x = exponential(tau)
    seconds, final = settle.settling_time(t, x, 1e-3)
    assert final == pytest.approx(1.0, abs=1e-6)
    assert seconds == pytest.approx(tau * np.log(1000), rel=0.01)


def test_counts_from_t0():
    t, x = exponential(100e-6, t0=0.5e-3)
    seconds, _ = settle.settling_time(t, x, 1e-3, t0=0.5e-3)
    assert seconds == pytest.approx(100e-6 * np.log(1000), rel=0.01)


def test_falling_signal_and_late_excursion():
    t, x = exponential(50e-6)
    x = 2.0 - x  # falls from 2 to 1
    x[(t > 1.2e-3) & (t < 1.25e-3)] += 0.01  # a late glitch outside the band
    seconds, _ = settle.settling_time(t, x, 1e-3)
    assert seconds == pytest.approx(1.25e-3, abs=2e-6)


def test_worst_of_two_signals_in_both_orders(tmp_path):
    t, slow = exponential(200e-6)
    _, fast = exponential(20e-6)
    for first, second in ((slow, fast), (fast, slow)):
        path = tmp_path / "w.dat"
        np.savetxt(path, np.column_stack([t, first, t, second]))
        out = []
        import contextlib
        import io
        buffer = io.StringIO()
        with contextlib.redirect_stdout(buffer):
            settle.main([str(path), "0", "a:rel:1e-3", "b:rel:1e-3"])
        out = buffer.getvalue()
        value = float(out.strip().split("\n")[-1].split("=")[1])
        assert value == pytest.approx(0.2 * np.log(1000), rel=0.01)


def test_never_settles_fails():
    t = np.linspace(0, 1e-3, 1001)
    x = t * 1e3  # a ramp to the end
    with pytest.raises(settle.SettleError):
        settle.settling_time(t, x, 1e-3)


def test_garbled_inputs_fail(tmp_path):
    with pytest.raises(settle.SettleError):
        settle.settling_time([0, 1], [0, 1], 0.1)
    with pytest.raises(settle.SettleError):
        settle.settling_time([0, 1, 2, 3], [0, np.nan, 1, 1], 0.1)
    with pytest.raises(settle.SettleError):
        settle.settling_time([0, 1, 2, 3], [0, 1, 1, 1], -0.1)
    bad = tmp_path / "bad.dat"
    bad.write_text("0 1\n1 x\n")
    with pytest.raises(settle.SettleError):
        settle.main([str(bad), "0", "a:rel:1e-3"])
    with pytest.raises(settle.SettleError):
        settle.main([str(tmp_path / "missing.dat"), "0", "a:rel:1e-3"])
    with pytest.raises(settle.SettleError):
        settle.main([str(bad), "zero", "a:rel:1e-3"])
    with pytest.raises(settle.SettleError):
        settle.band(1.0, "percent", 1e-3)
