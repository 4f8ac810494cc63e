# ==========================================================================
# test_phase_margin.py: tests of the AC loop phase margin
# ==========================================================================
"""Tests of celsius.phase_margin: phase margin from an AC loop-gain sweep."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from celsius import phase_margin

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def two_pole(f, fu_over_p=1.0):
    """L = K / (s (1 + s/p)) with |L(fu)| = 1: PM = 90 - atan(fu/p)."""
    p = 2 * np.pi * 1e3
    x = fu_over_p
    s = 2j * np.pi * f
    return p * x * np.sqrt(1 + x * x) / (s * (1 + s / p))


@pytest.mark.parametrize("x, pm", [(1.0, 45.0), (np.sqrt(3), 30.0), (1 / np.sqrt(3), 60.0)])
def test_known_margin(x, pm):
    f = np.logspace(1, 5, 401)
    fu, got = phase_margin.phase_margin(f, two_pole(f, x))
    assert got == pytest.approx(pm, abs=0.05)
    assert fu == pytest.approx(1e3 * x, rel=2e-3)


def test_unwraps_through_minus_180():
    # three poles: the phase passes -180 before |L| falls to 1 (an unstable loop)
    f = np.logspace(0, 6, 601)
    s = 2j * np.pi * f
    p = 2 * np.pi * 100
    g = 1000 / (1 + s / p) ** 3
    fu, pm = phase_margin.phase_margin(f, g)
    w = np.sqrt(1000 ** (2 / 3) - 1)  # |L| = 1 at w * 100 Hz
    assert fu == pytest.approx(100 * w, rel=2e-3)
    assert pm == pytest.approx(180 - 3 * np.degrees(np.arctan(w)), abs=0.1)
    assert pm < 0


def test_phase_from_a_whole_turn_away():
    f = np.logspace(1, 5, 401)
    g = two_pole(f)
    mag, ph = np.abs(g), np.degrees(np.angle(g)) + 360.0
    assert phase_margin.phase_margin_polar(f, mag, ph)[1] == pytest.approx(45.0, abs=0.05)
    assert phase_margin.phase_margin_polar(f, 20 * np.log10(mag), ph - 720.0, db=True)[1] == pytest.approx(45.0, abs=0.05)


@pytest.mark.parametrize("phases, pm, fu", [
    ([-90, -120, -150, -100, -100], 30.0, 10 ** 1.5),
    ([-90, -150, -120, -100, -100], 30.0, 10 ** 0.5),
])
def test_worst_of_several_crossings_in_either_order(phases, pm, fu):
    f = np.logspace(0, 3, 301)
    lf = np.log10(f)
    level = np.interp(lf, [0, 1, 2, 3], [20, -20, 20, -20])  # crosses 0 dB at 10^0.5, 10^1.5, 10^2.5
    phase = np.interp(lf, [0, 0.5, 1.5, 2.5, 3], phases)
    got_fu, got = phase_margin.phase_margin_polar(f, level, phase, db=True)
    assert got == pytest.approx(pm, abs=1e-6)
    assert got_fu == pytest.approx(fu, rel=1e-6)


@pytest.mark.parametrize("f, g, words", [
    (np.logspace(1, 5, 41), two_pole(np.logspace(1, 5, 41)) * 1e-6, "never crosses 1"),
    (np.logspace(1, 5, 41), two_pole(np.logspace(1, 5, 41))[:-1], "frequencies but"),
    (np.logspace(5, 1, 41), two_pole(np.logspace(1, 5, 41)), "rise strictly"),
    (np.logspace(1, 5, 41), np.where(np.arange(41) == 7, np.nan, two_pole(np.logspace(1, 5, 41))), "not finite"),
    ([1.0], [2.0], "at least two"),
])
def test_refuses(f, g, words):
    with pytest.raises(phase_margin.LoopError, match=words):
        phase_margin.phase_margin(f, g)


def run(*args):
    return subprocess.run([sys.executable, "-m", "celsius.phase_margin", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, check=False)


def test_command_reads_wrdata():
    out = run(CASES / "meas_loop_wrdata.txt")
    assert out.returncode == 0, out.stderr
    values = dict(line.split(" = ") for line in out.stdout.strip().split("\n"))
    assert float(values["pm_deg"]) == pytest.approx(45.0, abs=0.5)
    assert float(values["unity_hz"]) == pytest.approx(1e3, rel=0.02)


@pytest.mark.parametrize("name, words", [
    ("meas_loop_nocross.txt", "never crosses 1"),
    ("meas_loop_garbled.txt", "not a row of numbers"),
    ("meas_nothing_here.txt", "cannot read"),
])
def test_command_refuses(name, words):
    out = run(CASES / name)
    assert out.returncode == 2
    assert words in out.stderr
    assert "pm_deg" not in out.stdout
