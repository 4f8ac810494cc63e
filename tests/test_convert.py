# ==========================================================================
# test_convert.py: tests of the conversion figures
# ==========================================================================
import math

import numpy as np
import pytest

from celsius import convert

VDD = 1.8


def square(t, edges_at, width):
    """A 0/VDD waveform high for `width` after each time in edges_at."""
    v = np.zeros_like(t)
    for e in edges_at:
        v[(t >= e) & (t < e + width)] = VDD
    return v


def clock_edges(f_before, f_after, t_step, t_end, t0=0.0):
    """Rising-edge times of a clock that runs at f_before until t_step, then f_after."""
    times, t = [], t0
    while t < t_end:
        times.append(t)
        t += 1.0 / (f_before if t < t_step else f_after)
    return np.array(times)


def test_lock_known_answer():
    e = clock_edges(18e3, 20e3, 1.0e-3, 6e-3)
    since, f_final = convert.locked_since(e, 2e-3, 6e-3)
    assert f_final == pytest.approx(20e3, rel=1e-9)
    # The first 16-period window wholly after the step starts at the first edge after it.
    assert since == pytest.approx(e[e >= 1.0e-3][0], abs=1e-9)


def test_lock_band_is_one_per_mille_not_more():
    # 0.2 % off before the step: out of the 0.1 % band, so the lock is no
    # earlier than the 16-period window that holds half old periods.
    e = clock_edges(20e3 * 1.002, 20e3, 1.0e-3, 6e-3)
    since, _ = convert.locked_since(e, 2e-3, 6e-3)
    step = e[e >= 1.0e-3][0]
    assert step - 8.5 / 20e3 <= since <= step
    # 0.05 % off: inside the band from the start.
    e = clock_edges(20e3 * 1.0005, 20e3, 1.0e-3, 6e-3)
    since, _ = convert.locked_since(e, 2e-3, 6e-3)
    assert since == pytest.approx(e[0], abs=1e-9)


def test_never_locked_gives_none():
    # A frequency that keeps ramping never stays inside the band.
    e = np.cumsum(1.0 / np.linspace(15e3, 25e3, 200))
    since, _ = convert.locked_since(e, e[100], e[-1])
    assert since is None


def record_for(lock1, lock2, ratio=3.75, code=241):
    """A synthetic convert record: ck1 20 kHz, ck2 75 kHz, each steps to its final
    frequency at its own lock time; BUSY at 2.2 ms, DONE at 5.6 ms."""
    t = np.arange(0.0, 6e-3, 0.2e-6)
    e1 = clock_edges(18e3, 20e3, lock1, 6e-3, t0=1e-6)
    e2 = clock_edges(70e3, 75e3, lock2, 6e-3, t0=1e-6)
    rec = {
        "time": t,
        "ck1": square(t, e1, 0.5 / 20e3),
        "ck2": square(t, e2, 0.5 / 75e3),
        "tclk1": square(t, e1, 0.5 / 20e3),
        "tclk2": square(t, e2, 0.5 / 75e3),
        "busy": np.where(t >= 2.2e-3, VDD, 0.0),
        "done": np.where(t >= 5.6e-3, VDD, 0.0),
        "i2": np.full_like(t, 12e-9),
        "i1": np.full_like(t, 12e-9 / ratio),
        "idd": np.full_like(t, 100e-9),
        "iref": np.full_like(t, 1e-9),
    }
    return rec


def test_measure_known_answers():
    rec = record_for(1.0e-3, 0.5e-3)
    fig = convert.measure(rec, 241, VDD, 0.128, 20e-6, 64)
    assert fig["code_error"] == pytest.approx(241 - 64 * 3.75, abs=1e-6)  # +1, not -1
    assert fig["f1_hz"] == pytest.approx(20e3, rel=1e-3)
    assert fig["f2_hz"] == pytest.approx(75e3, rel=1e-3)
    assert fig["power_analog_nw"] == pytest.approx(100e-9 * VDD * 1e9 + 1e-9 * 0.128 * 1e9, rel=1e-6)
    # 64 periods of 20 kHz hold 240 periods of 75 kHz: tester count 240, code 241.
    assert fig["tester_diff"] in (-1, -2)
    assert fig["lock_ms"] == pytest.approx((1.0e-3 - 20e-6) * 1e3, abs=0.06)


@pytest.mark.parametrize("lock1, lock2", [(1.2e-3, 0.4e-3), (0.4e-3, 1.2e-3)])
def test_lock_is_the_later_of_the_two(lock1, lock2):
    fig = convert.measure(record_for(lock1, lock2), 241, VDD, 0.128, 20e-6, 64)
    assert fig["lock_ms"] == pytest.approx((1.2e-3 - 20e-6) * 1e3, abs=0.06)


def test_unlocked_clock_gives_nan():
    rec = record_for(1.0e-3, 0.5e-3)
    t = rec["time"]
    e2 = np.cumsum(1.0 / np.linspace(60e3, 90e3, 500)) + 1e-6
    rec["ck2"] = square(t, e2[e2 < 6e-3], 0.4 / 90e3)
    fig = convert.measure(rec, 241, VDD, 0.128, 20e-6, 64)
    assert math.isnan(fig["lock_ms"])


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(convert.ConvertError):
        convert.read_record(tmp_path / "absent.dat")
    bad = tmp_path / "convert.dat"
    bad.write_text("0 1 2\n")
    with pytest.raises(convert.ConvertError):
        convert.read_record(bad)
    code = tmp_path / "convert_code.txt"
    code.write_text("241 1\n")
    with pytest.raises(convert.ConvertError):
        convert.read_code(code)
    code.write_text("70000 1 0\n")
    with pytest.raises(convert.ConvertError):
        convert.read_code(code)
    # A conversion that ended with ERR is refused by the command line.
    code.write_text("241 0 1\n")
    assert convert.main([str(tmp_path), "--vdd", "1.8"]) == 2


def test_no_busy_fails():
    rec = record_for(1.0e-3, 0.5e-3)
    rec["busy"] = np.zeros_like(rec["time"])
    with pytest.raises(convert.ConvertError):
        convert.measure(rec, 241, VDD, 0.128, 20e-6, 64)
