# ==========================================================================
# test_fll_margin.py: tests of the sampled-loop phase margin
# ==========================================================================
"""Tests of celsius.fll_margin: known answers, parsing, and inputs that must fail."""

import math

import pytest

from celsius import fll_margin


def single_pole_loop(f_lock=20e3, c_in=2e-12, kp=0.5, k_vco=4e5):
    """Figures that make L(s) = A exp(-sT/2) / (s c_in + g_sc) exactly.

    C_OUT is made huge (the integrator vanishes) and a0 huge (no output
    conductance), so famp + filter is the constant Kp = gm / g_rep.
    """
    gm = 11e-9
    return dict(gm=gm, a0=1e12, g_rep=gm / kp, c_out=1e3, c_in=c_in,
                c_sc=1.25e-12, vref=0.128, k_vco=k_vco, f_lock=f_lock,
                c_vc=0.0, c_rep=0.0)


def closed_form(p):
    """PM of A exp(-sT/2)/(s C + G): |L| = 1 at w_c = sqrt(A^2 - G^2)/C."""
    a = p["gm"] / p["g_rep"] * p["k_vco"] * p["c_sc"] * p["vref"]
    g = p["f_lock"] * p["c_sc"]
    wc = math.sqrt(a * a - g * g) / p["c_in"]
    phase = -math.atan(wc * p["c_in"] / g) - wc / (2.0 * p["f_lock"])
    return 180.0 + math.degrees(phase), wc / (2.0 * math.pi)


@pytest.mark.parametrize("f_lock,c_in", [(20e3, 2e-12), (12e3, 4e-12), (75e3, 1e-12)])
def test_single_pole_with_half_period_delay(f_lock, c_in):
    # k_vco = f / (n UT) with n UT = 45 mV, as a subthreshold-starved vco
    p = single_pole_loop(f_lock=f_lock, c_in=c_in, k_vco=f_lock / 0.045)
    pm, fc = fll_margin.phase_margin(p)
    pm_ref, fc_ref = closed_form(p)
    assert pm == pytest.approx(pm_ref, abs=0.05)
    assert fc == pytest.approx(fc_ref, rel=1e-4)


def test_delay_is_half_a_period_not_a_period_nor_absent():
    # w_c T/2 is ~20 deg here: a full-period delay or none would move PM by ~20 deg
    p = single_pole_loop(f_lock=12e3, c_in=2e-12, k_vco=3e5)
    pm, fc = fll_margin.phase_margin(p)
    wc = 2 * math.pi * fc
    delay_deg = math.degrees(wc / (2 * p["f_lock"]))
    assert delay_deg > 10.0
    pm_ref, _ = closed_form(p)
    assert abs(pm - pm_ref) < 0.05
    assert abs(pm - (pm_ref - delay_deg)) > 9.0
    assert abs(pm - (pm_ref + delay_deg)) > 9.0


def test_proportional_gain_doubled_moves_crossover():
    # a factor of 2 in the proportional path (gm or 1/g_rep) must show
    p = single_pole_loop()
    _, fc1 = fll_margin.phase_margin(p)
    q = dict(p, gm=2 * p["gm"])
    _, fc2 = fll_margin.phase_margin(q)
    assert fc2 / fc1 == pytest.approx(closed_form(q)[1] / closed_form(p)[1], rel=1e-3)
    assert fc2 / fc1 > 1.9


def test_pi_zero_costs_phase():
    # with a finite C_OUT the integrator adds phase lag: PM must drop
    p = single_pole_loop()
    pm_p, _ = fll_margin.phase_margin(p)
    pm_pi, _ = fll_margin.phase_margin(dict(p, c_out=2.5e-12))
    assert pm_pi < pm_p - 5.0


def test_wrong_sign_is_caught():
    # negative VCO gain means positive feedback: a figure out of range
    with pytest.raises(fll_margin.FigureError):
        fll_margin.phase_margin(dict(single_pole_loop(), k_vco=-4e5))


def test_unstable_loop_reports_no_crossing():
    # enormous proportional gain: |L| > 1 up to f_lock/2
    with pytest.raises(fll_margin.FigureError):
        fll_margin.phase_margin(single_pole_loop(kp=1e4))


FILE = """
* block figures written by benches/fll_blocks.sp
gm = 1.1e-8
a0 = 1700
g_rep = 2.2e-8
c_out = 2.5e-12
c_in = 2e-12
c_sc = 1.25e-12
vref = 0.128
c_vc = 2e-14
k_vco_1 = 3.7e5
f_lock_1 = 20000
k_vco_2 = 1.39e6
f_lock_2 = 75000
other_figure = 3
"""


def test_parse_two_loops_in_order():
    loops = fll_margin.parse(FILE)
    assert list(loops) == [1, 2]
    assert loops[1]["f_lock"] == 20000.0 and loops[2]["f_lock"] == 75000.0
    assert loops[1]["gm"] == loops[2]["gm"] == 1.1e-8
    assert loops[1]["c_rep"] == 0.0


def test_cli_prints_one_pm_per_loop(tmp_path, capsys):
    f = tmp_path / "fig.txt"
    f.write_text(FILE)
    assert fll_margin.main([str(f)]) == 0
    out = capsys.readouterr().out.strip().splitlines()
    assert len(out) == 2 and all(line.startswith("pm_deg = ") for line in out)
    pms = [float(line.split("=")[1]) for line in out]
    loops = fll_margin.parse(FILE)
    for pm, tag in zip(pms, (1, 2)):
        assert pm == pytest.approx(fll_margin.phase_margin(loops[tag])[0], abs=0.01)


@pytest.mark.parametrize("text", [
    FILE.replace("gm = 1.1e-8\n", ""),                 # missing figure
    FILE.replace("c_in = 2e-12", "c_in = two pF"),      # garbled value
    FILE.replace("vref = 0.128", "vref 0.128"),         # garbled line
    FILE.replace("k_vco_2 = 1.39e6", "k_vco_2 = nan"),  # not finite
    FILE.replace("c_out = 2.5e-12", "c_out = 0"),       # out of range
    "",                                                 # empty file
])
def test_bad_input_fails(tmp_path, capsys, text):
    f = tmp_path / "bad.txt"
    f.write_text(text)
    assert fll_margin.main([str(f)]) != 0
    captured = capsys.readouterr()
    assert "pm_deg" not in captured.out
    assert captured.err.strip()


def test_missing_file_fails(tmp_path):
    assert fll_margin.main([str(tmp_path / "none.txt")]) != 0
