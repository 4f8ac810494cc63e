# ==========================================================================
# test_line.py: tests of the line sensitivity measurement
# ==========================================================================
"""Tests of celsius.line: line sensitivity in C/V."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from celsius import line

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
EXPECTED = 0.0075 / 0.01 / 0.36  # 2.0833 C/V


def test_slope():
    assert line.slope_per_c(3.6, 4.1) == pytest.approx(0.01, rel=1e-12)
    assert line.slope_per_c(4.1, 3.6) == pytest.approx(-0.01, rel=1e-12)


@pytest.mark.parametrize("r_lo, r_hi, v_lo, v_hi, slope", [
    (3.75, 3.7575, 1.62, 1.98, 0.01),    # rising ratio
    (3.7575, 3.75, 1.62, 1.98, 0.01),    # falling ratio
    (3.75, 3.7575, 1.62, 1.98, -0.01),   # falling calibration slope
    (3.7575, 3.75, 1.98, 1.62, 0.01),    # supplies given high first
])
def test_known_answer_is_absolute(r_lo, r_hi, v_lo, v_hi, slope):
    assert line.sensitivity_c_per_v(r_lo, r_hi, v_lo, v_hi, slope) == pytest.approx(EXPECTED, rel=1e-9)


def test_scales_the_right_way():
    # twice the ratio change, twice the figure; twice the supply step, half
    assert line.sensitivity_c_per_v(3.75, 3.765, 1.62, 1.98, 0.01) == pytest.approx(2 * EXPECTED)
    assert line.sensitivity_c_per_v(3.75, 3.7575, 1.26, 1.98, 0.01) == pytest.approx(EXPECTED / 2)


@pytest.mark.parametrize("args, words", [
    ((3.75, 3.7575, 1.8, 1.8, 0.01), "dV = 0"),
    ((3.75, 3.7575, 1.62, 1.98, 0.0), "slope is zero"),
    ((3.75, float("nan"), 1.62, 1.98, 0.01), "not finite"),
    ((3.75, "3.7x", 1.62, 1.98, 0.01), "not a number"),
    ((None, 3.75, 1.62, 1.98, 0.01), "not a number"),
])
def test_refuses(args, words):
    with pytest.raises(line.LineError, match=words):
        line.sensitivity_c_per_v(*args)


def run(*args):
    return subprocess.run([sys.executable, "-m", "celsius.line", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, check=False)


def test_command():
    out = run(CASES / "meas_line_values.txt")
    assert out.returncode == 0, out.stderr
    assert out.stdout.startswith("sensitivity_c_per_v = ")
    assert float(out.stdout.split("=")[1]) == pytest.approx(EXPECTED, rel=1e-5)


def test_command_refuses(tmp_path):
    out = run(CASES / "meas_line_missing.txt")
    assert out.returncode == 2 and "missing ratio_60c" in out.stderr
    twice = tmp_path / "twice.txt"
    twice.write_text((CASES / "meas_line_values.txt").read_text() + "ratio_lo = 3.7\n")
    out = run(twice)
    assert out.returncode == 2 and "given twice" in out.stderr
    garbled = tmp_path / "garbled.txt"
    garbled.write_text((CASES / "meas_line_values.txt").read_text().replace("3.75\n", "3,75\n"))
    out = run(garbled)
    assert out.returncode == 2 and "not a number" in out.stderr
    assert run().returncode == 2


# ---- whole-circuit records (bench line): --lo / --hi

TEN = 20e-6
T_STOP = 2.6e-3


def clock_edges(f, t_lock, t0=30e-6, slow=0.8, drift=0.0):
    """Rising edges from t0: periods at slow * f until the edge at or after
    t_lock (exactly known), then at f * (1 + drift * (t - t_lock) / 1 ms)
    up to T_STOP. Returns (edges, lock edge)."""
    edges, t = [t0], t0
    while t < t_lock:
        t += 1.0 / (slow * f)
        edges.append(t)
    lock = t
    while True:
        step = 1.0 / (f * (1.0 + drift * (t - lock) / 1e-3))
        if t + step >= T_STOP - 1e-6:
            break
        t += step
        edges.append(t)
    return np.array(edges), lock


def square(edges, vdd, ramp=1e-9):
    """A clock with 1 ns ramps centred on the rising edges, falling halfway."""
    t, v = [0.0], [0.0]
    periods = np.diff(edges)
    for k, te in enumerate(edges[:-1]):
        tf = te + periods[k] / 2
        t += [te - ramp / 2, te + ramp / 2, tf - ramp / 2, tf + ramp / 2]
        v += [0.0, vdd, vdd, 0.0]
    t.append(T_STOP)
    v.append(0.0)
    return np.array(t), np.array(v)


def write_record(path, vdd, ck1, ck2):
    """wrdata layout: time ck1 ck2 on one time axis."""
    (t1, v1), (t2, v2) = square(ck1, vdd), square(ck2, vdd)
    t = np.unique(np.round(np.concatenate((t1, t2)), 13))  # 0.1 ps grid: no near-duplicates
    np.savetxt(path, np.column_stack((t, np.interp(t, t1, v1), np.interp(t, t2, v2))), fmt="%.12e")


def run_files(tmp_path, f2_hi=75.15e3, lock=((0.5e-3, 0.8e-3), (0.6e-3, 0.4e-3)), values=None, drift=0.0,
              drift_side="hi", slow=0.8):
    """Values file and two records: f1 = 20 kHz, f2 = 75 kHz at 1.62 V and
    f2_hi at 1.98 V (75.15 kHz: ratio 3.7575, 2.0833 C/V with slope 0.01/C)."""
    folder = tmp_path
    (folder / "line_values.txt").write_text(values if values is not None else
                                            "vdd_lo = 1.62\nten = 2E-05\nvdd_hi = 1.98\n"  # as the deck echoes them
                                            "ratio_10c = 3.6\nratio_60c = 4.1\n")
    for side, vdd, f2, (l1, l2) in (("lo", 1.62, 75e3, lock[0]), ("hi", 1.98, f2_hi, lock[1])):
        ck1, _ = clock_edges(20e3, l1, slow=slow)
        ck2, _ = clock_edges(f2, l2, slow=slow, drift=drift if side == drift_side else 0.0)
        write_record(folder / f"line_{side}.dat", vdd, ck1, ck2)
    return [folder / "line_values.txt", "--lo", folder / "line_lo.dat", "--hi", folder / "line_hi.dat"]


def printed(stdout):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in stdout.splitlines()}


def test_records_known_answer(tmp_path):
    out = run(*run_files(tmp_path))
    assert out.returncode == 0, out.stderr
    got = printed(out.stdout)
    assert out.stdout.splitlines()[-1].startswith("sensitivity_c_per_v = ")
    assert got["sensitivity_c_per_v"] == pytest.approx(EXPECTED, rel=1e-5)
    # each supply's own figures, not swapped, not halved
    assert got["f1_hz_lo"] == pytest.approx(20e3, rel=1e-7)
    assert got["f2_hz_lo"] == pytest.approx(75e3, rel=1e-7)
    assert got["f2_f1_lo"] == pytest.approx(3.75, rel=1e-7)
    assert got["f2_hz_hi"] == pytest.approx(75.15e3, rel=1e-7)
    assert got["f2_f1_hi"] == pytest.approx(3.7575, rel=1e-7)
    assert got["slope_per_c"] == pytest.approx(0.01, rel=1e-9)
    assert abs(got["drift_c_per_v_lo"]) < 1e-4 and abs(got["drift_c_per_v_hi"]) < 1e-4


def test_records_falling_ratio_same_figure(tmp_path):
    out = run(*run_files(tmp_path, f2_hi=74.85e3))
    assert out.returncode == 0, out.stderr
    assert printed(out.stdout)["sensitivity_c_per_v"] == pytest.approx(EXPECTED, rel=1e-5)


@pytest.mark.parametrize("lock", [((0.5e-3, 0.8e-3), (0.6e-3, 0.4e-3)),   # CK2 later at 1.62 V, CK1 at 1.98 V
                                  ((0.8e-3, 0.5e-3), (0.4e-3, 0.6e-3))])  # the other way round
def test_records_lock_is_the_later_clock(tmp_path, lock):
    out = run(*run_files(tmp_path, lock=lock))
    assert out.returncode == 0, out.stderr
    got = printed(out.stdout)
    for side, (l1, l2) in zip(("lo", "hi"), lock):
        f2 = 75e3 if side == "lo" else 75.15e3
        expected = max(clock_edges(20e3, l1)[1], clock_edges(f2, l2)[1]) - TEN
        assert got[f"lock_ms_{side}"] == pytest.approx(expected * 1e3, abs=1e-6)


def test_records_refuse_a_loop_locked_inside_the_window(tmp_path):
    # CK2 at 1.98 V runs 3 % slow up to 1.62 ms, inside the last millisecond
    # (from 1.6 ms); its 16-period windows reach the band only after that
    out = run(*run_files(tmp_path, lock=((0.5e-3, 0.5e-3), (0.5e-3, 1.62e-3)), slow=0.97))
    assert out.returncode == 2 and "not locked before the averaging window" in out.stderr


@pytest.mark.parametrize("side, vdd", [("lo", "1.62"), ("hi", "1.98")])
def test_records_refuse_a_ratio_still_settling(tmp_path, side, vdd):
    # f2 at one supply rises 0.04 %/ms after its lock: every period stays
    # inside the 0.1 % lock band, but f2/f1 moves 0.02 % between the window's
    # halves (0.5 ms apart), 0.21 C/V with the slope 0.01/C over 0.36 V
    args = run_files(tmp_path, drift=4e-4, drift_side=side)
    out = run(*args, "--max-drift", "0.25")
    assert out.returncode == 0, out.stderr
    got = printed(out.stdout)
    assert got[f"drift_c_per_v_{side}"] == pytest.approx(0.2083, rel=0.05)
    assert got[f"drift_c_per_v_{'hi' if side == 'lo' else 'lo'}"] < 1e-4
    out = run(*args)
    assert out.returncode == 2 and f"at {vdd} V f2/f1 still drifts" in out.stderr
    # the information stays for diagnosis, the figure is not printed
    assert f"f2_f1_{side} = " in out.stdout and "sensitivity_c_per_v" not in out.stdout


def test_records_refuse_a_clock_that_never_settles(tmp_path):
    # f2 at 1.98 V rises 0.5 %/ms to the end: its last 16-period window lies
    # 0.2 % above the mean of the last millisecond
    out = run(*run_files(tmp_path, drift=5e-3))
    assert out.returncode == 2 and "at 1.98 V CK2 never settles" in out.stderr


def test_records_refuse_bad_input(tmp_path):
    args = run_files(tmp_path)
    good = (tmp_path / "line_hi.dat").read_text()
    (tmp_path / "line_hi.dat").write_text(good.replace("e-", "x-", 1))
    out = run(*args)
    assert out.returncode == 2 and "cannot read" in out.stderr
    (tmp_path / "line_hi.dat").write_text("\n".join(line.rsplit(" ", 1)[0] for line in good.splitlines()))
    out = run(*args)
    assert out.returncode == 2 and "expected 3 columns" in out.stderr
    (tmp_path / "line_hi.dat").unlink()
    out = run(*args)
    assert out.returncode == 2 and "cannot read" in out.stderr
    assert run(*args[:3]).returncode == 2  # --lo without --hi


def test_records_refuse_bad_values(tmp_path):
    base = "vdd_lo = 1.62\nvdd_hi = 1.98\nten = 20e-6\nratio_10c = 3.6\nratio_60c = 4.1\n"
    out = run(*run_files(tmp_path, values=base + "ratio_lo = 3.75\n"))
    assert out.returncode == 2 and "ratio_lo is not expected" in out.stderr
    out = run(*run_files(tmp_path, values=base.replace("ten = 20e-6\n", "")))
    assert out.returncode == 2 and "missing ten" in out.stderr
    out = run(*run_files(tmp_path, values=base.replace("ratio_60c = 4.1", "ratio_60c = ")))
    assert out.returncode == 2


@pytest.mark.parametrize("r10, r60", [("4.1", "3.6"), ("-0.03", "4.1"), ("0.9", "4.1")])
def test_command_refuses_a_generator_in_a_wrong_state(tmp_path, r10, r60):
    bad = tmp_path / "bad.txt"
    bad.write_text((CASES / "meas_line_values.txt").read_text()
                   .replace("ratio_10c = 3.6", f"ratio_10c = {r10}").replace("ratio_60c = 4.1", f"ratio_60c = {r60}"))
    out = run(bad)
    assert out.returncode == 2 and "rise with temperature" in out.stderr
