# ==========================================================================
# test_duty.py: tests of the duty's effect on f2/f1
# ==========================================================================
import numpy as np
import pytest

from celsius import duty

C_HALF = 0.625e-12
C_IN = 4e-12


def simulated_frequency(d, c_half=C_HALF, c_in=C_IN, current=3.2e-9, vref=0.128):
    """Steady state by stepping the sharing sequence, T found by bisection."""
    def mean_minus_vref(period):
        v = 0.0
        c = c_in + c_half
        samples = []
        for _ in range(400):
            for half in (d * period, (1 - d) * period):
                start = v * c_in / c
                v = start + current * half / c
                samples.append((half, start, v))
        tail = samples[-2:]
        mean = sum(h * (a + b) / 2 for h, a, b in tail) / period
        return mean - vref
    lo, hi = 1e-7, 1e-2
    for _ in range(80):
        mid = np.sqrt(lo * hi)
        if mean_minus_vref(mid) > 0:
            hi = mid
        else:
            lo = mid
    return 1.0 / np.sqrt(lo * hi)


def test_matches_a_stepped_simulation():
    f_half = simulated_frequency(0.5)
    for d in (0.45, 0.55, 0.6):
        expected = 100 * (simulated_frequency(d) / f_half - 1)
        assert duty.ratio_error_pct(0.5, d, C_HALF, C_IN) == pytest.approx(expected, abs=2e-4)


def test_known_value_and_symmetry():
    # 55 % against 50 %: +0.0052 % (second order), the same for 45 %
    assert duty.ratio_error_pct(0.5, 0.55, C_HALF, C_IN) == pytest.approx(0.00525, abs=2e-4)
    assert duty.ratio_error_pct(0.5, 0.45, C_HALF, C_IN) == pytest.approx(
        duty.ratio_error_pct(0.5, 0.55, C_HALF, C_IN), rel=1e-9)


def test_order_of_the_loops_flips_the_sign():
    a = duty.ratio_error_pct(0.52, 0.6, C_HALF, C_IN)
    b = duty.ratio_error_pct(0.6, 0.52, C_HALF, C_IN)
    assert a > 0 > b
    assert a == pytest.approx(-b, rel=0.01)


def test_larger_capacitor_ratio_moves_more():
    small = duty.ratio_error_pct(0.5, 0.6, C_HALF, C_IN)
    large = duty.ratio_error_pct(0.5, 0.6, 2 * C_HALF, C_IN)
    assert large > 1.5 * small


@pytest.mark.parametrize("text", ["duty_1 = 0.5\nduty_2 = 0.5\nc_half = 1e-12\n",
                                  "duty_1 = 0.5\nduty_2 = x\nc_half = 1e-12\nc_in = 4e-12\n",
                                  "duty_1 = 1.5\nduty_2 = 0.5\nc_half = 1e-12\nc_in = 4e-12\n",
                                  "garbled line\n"])
def test_bad_input_fails(tmp_path, text):
    path = tmp_path / "duty.txt"
    path.write_text(text)
    assert duty.main([str(path)]) == 1


def test_missing_file_fails(tmp_path):
    assert duty.main([str(tmp_path / "none.txt")]) == 1


def test_prints_the_figure(tmp_path, capsys):
    path = tmp_path / "duty.txt"
    path.write_text("duty_1 = 0.5\nduty_2 = 0.55\nc_half = 0.625e-12\nc_in = 4e-12\n")
    assert duty.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert out.startswith("f2f1_duty_pct = 0.005")
