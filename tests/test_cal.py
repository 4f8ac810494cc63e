# ==========================================================================
# test_cal.py: tests of the calibration and TC measurement
# ==========================================================================
"""Tests of celsius.cal: two-point calibration, box TC and the command."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from celsius import cal

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
T = np.arange(0, 71, 10.0)
# r rises 0.01 per C with a known bow: after the line through 10 and 60 C the
# error is exactly 1e-3 (T - 10)(T - 60) C.
R = 3.5 + 0.01 * T + 1e-5 * (T - 10) * (T - 60)
ERR = 1e-3 * (T - 10) * (T - 60)


def test_two_point_known_answer():
    t_est, err = cal.two_point(T, R)
    assert np.allclose(err, ERR, atol=1e-9)
    assert np.allclose(t_est, T + ERR, atol=1e-9)
    assert err[0] == pytest.approx(0.6) and err[3] == pytest.approx(-0.6)


def test_two_point_exact_at_the_calibration_points_and_order_free():
    order = np.array([7, 2, 5, 0, 6, 1, 4, 3])
    _, err = cal.two_point(T[order], R[order])
    assert np.allclose(err, ERR[order], atol=1e-9)
    assert err[list(order).index(1)] == pytest.approx(0, abs=1e-12)
    assert err[list(order).index(6)] == pytest.approx(0, abs=1e-12)


def test_two_point_falling_ratio_still_reads_temperature():
    _, err = cal.two_point(T, 10 - R)
    assert np.allclose(err, ERR, atol=1e-9)


@pytest.mark.parametrize("temps, ratios, words", [
    (T[T != 10], R[T != 10], "no point at 10 C"),
    (T[T != 60], R[T != 60], "no point at 60 C"),
    (T, np.where((T == 10) | (T == 60), 3.7, R), "zero slope"),
    (T, R[:-1], "temperatures but"),
    (T, np.where(T == 30, np.nan, R), "not finite"),
    (np.where(T == 70, np.inf, T), R, "not finite"),
])
def test_two_point_refuses(temps, ratios, words):
    with pytest.raises(cal.CalError, match=words):
        cal.two_point(temps, ratios)


def test_tc_box_known_answer_both_orders():
    v = np.array([8.0, 8.1, 7.9, 8.0])
    t = np.array([0.0, 10.0, 60.0, 70.0])
    expected = 0.2 / (8.0 * 70.0) * 1e6  # 357.14 ppm/C
    assert cal.tc_box_ppm(t, v) == pytest.approx(expected, rel=1e-12)
    # the largest value after the smallest, and the other way round
    assert cal.tc_box_ppm(t[::-1], v[::-1]) == pytest.approx(expected, rel=1e-12)
    assert cal.tc_box_ppm(t, v[[0, 2, 1, 3]]) == pytest.approx(expected, rel=1e-12)


def test_tc_box_refuses():
    with pytest.raises(cal.CalError, match="two different temperatures"):
        cal.tc_box_ppm([27, 27], [8.0, 8.1])
    with pytest.raises(cal.CalError, match="mean"):
        cal.tc_box_ppm([0, 70], [-1.0, 1.0])
    with pytest.raises(cal.CalError, match="not finite"):
        cal.tc_box_ppm([0, 70], [8.0, float("nan")])


def run(*args):
    return subprocess.run([sys.executable, "-m", "celsius.cal", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, check=False)


@pytest.mark.parametrize("name", ["meas_cal_table.txt", "meas_cal_wrdata.txt"])
def test_command_prints_tc_and_each_error(name):
    out = run(CASES / name)
    assert out.returncode == 0, out.stderr
    lines = out.stdout.split("\n")
    assert lines[0] == f"tc_ppm = {0.08 / (8.005 * 70) * 1e6:.6g}"  # 142.77
    errors = [float(line.split("=")[1]) for line in lines if line.startswith("cal_error_c = ")]
    assert np.allclose(errors, ERR, atol=1e-6)


@pytest.mark.parametrize("args, words", [
    ([CASES / "meas_cal_no60.txt"], "no point at 60 C"),
    ([CASES / "meas_cal_garbled.txt"], "5 columns"),
    ([CASES / "meas_nothing_here.txt"], "cannot read"),
    ([], "usage"),
])
def test_command_refuses(args, words):
    out = run(*args)
    assert out.returncode == 2
    assert words in out.stderr
    assert "tc_ppm" not in out.stdout


def test_reader_refuses_words_and_disagreeing_scale(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("0 8 1e-9 3e-9\n10 8 x 3e-9\n")
    with pytest.raises(cal.CalError, match="not a row of numbers"):
        cal.read_table(bad)
    bad.write_text("0 8 0 1e-9 0 3e-9\n10 8 11 1e-9 10 3e-9\n")
    with pytest.raises(cal.CalError, match="scale columns disagree"):
        cal.read_table(bad)
    bad.write_text("# nothing\n")
    with pytest.raises(cal.CalError, match="no rows"):
        cal.read_table(bad)
