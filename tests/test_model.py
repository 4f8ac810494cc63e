# ==========================================================================
# test_model.py: tests of the error and noise model
# ==========================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from celsius import model

CASES = Path(__file__).parent / "cases"


# ---- the ideal law ----------------------------------------------------------

# UT = k T / q = 8.617333e-5 V/K * T
#   0 C: UT = 23.53825 mV, 8/23.53825 = 0.339872, e^-0.339872 = 0.711861,
#        1 - 0.711861 = 0.288139; VG = 0.3 V: 1 - e^-12.745 = 0.999997
#        I2/I1 = 0.999997 / 0.288139 = 3.47054
#  27 C: UT = 25.86493 mV, 8/25.86493 = 0.309299, e^-0.309299 = 0.733961,
#        0.266039; 1 - e^-11.599 = 0.999991; I2/I1 = 3.75882
#  70 C: UT = 29.57038 mV, 8/29.57038 = 0.270541, e^-0.270541 = 0.762967,
#        0.237033; 1 - e^-10.145 = 0.999961; I2/I1 = 4.21865
@pytest.mark.parametrize("temp_c, expected", [(0.0, 3.47054), (27.0, 3.75882), (70.0, 4.21865)])
def test_ratio_law_by_hand(temp_c, expected):
    assert model.ratio_law(8e-3, 0.3, temp_c) == pytest.approx(expected, rel=2e-5)


def test_ratio_law_rises_with_temperature_and_falls_with_vd1():
    assert model.ratio_law(8e-3, 0.3, 60.0) > model.ratio_law(8e-3, 0.3, 10.0)
    assert model.ratio_law(9e-3, 0.3, 27.0) < model.ratio_law(8e-3, 0.3, 27.0)


def test_ratio_law_refuses_a_drain_voltage_at_or_below_zero():
    with pytest.raises(model.ModelError):
        model.ratio_law(0.0, 0.3, 27.0)


def test_cgen_terms_of_the_law_table():
    # i2 = the law * 1 nA, i1 = 1 nA, VR = VG, dVGS = 1.5 UT ln 2
    table = model.read_columns(CASES / "model_cgen_law.dat", ("temp_c", "vd1", "vg", "vr", "dvn", "i1", "i2"))
    terms = model.cgen_terms(table)
    assert terms["n"] == pytest.approx(np.full(8, 1.5), rel=1e-9)
    assert terms["r_gate"] == pytest.approx(np.ones(8), abs=1e-12)
    assert terms["r_rest"] == pytest.approx(np.ones(8), abs=1e-9)
    assert terms["r_pins"][-1] == pytest.approx(3.47054, rel=2e-5)


def test_gate_term_sign():
    # VR 1 mV above VG: MA1 runs more current, so I2/I1 falls by e^(-1 mV / (n UT))
    table = model.read_columns(CASES / "model_cgen_law.dat", ("temp_c", "vd1", "vg", "vr", "dvn", "i1", "i2"))
    table["vr"] = table["vr"] + 1e-3
    terms = model.cgen_terms(table)
    ut70 = 8.617333e-5 * 343.15
    assert terms["r_gate"][0] == pytest.approx(math.exp(-1e-3 / (1.5 * ut70)), rel=1e-6)
    assert terms["r_gate"][0] < 1.0


# ---- calibration and the worst error ----------------------------------------

def test_calibration_known_bow():
    # r = 3.5 + 0.01 T + 1e-5 (T - 10)(T - 60): the line through 10 and 60 C
    # has slope 0.01, so the error is 1e-5 (T - 10)(T - 60) / 0.01:
    # 0 C: +0.6, 35 C: -0.625, 70 C: +0.6
    temps = np.array([0.0, 10.0, 35.0, 60.0, 70.0])
    ratio = 3.5 + 0.01 * temps + 1e-5 * (temps - 10.0) * (temps - 60.0)
    error, slope = model.calibrated_error(temps, ratio)
    assert slope == pytest.approx(0.01, rel=1e-12)
    assert error == pytest.approx([0.6, 0.0, -0.625, 0.0, 0.6], abs=1e-9)
    assert model.worst_signed(error) == pytest.approx(-0.625)


def test_calibration_catches_a_factor_of_two_and_a_sign():
    temps = np.array([0.0, 10.0, 35.0, 60.0, 70.0])
    ratio = 3.5 + 0.01 * temps + 2e-5 * (temps - 10.0) * (temps - 60.0)
    error, _ = model.calibrated_error(temps, ratio)
    assert model.worst_signed(error) == pytest.approx(-1.25)
    error, _ = model.calibrated_error(temps, 3.5 + 0.01 * temps - 1e-5 * (temps - 10.0) * (temps - 60.0))
    assert model.worst_signed(error) == pytest.approx(+0.625)


@pytest.mark.parametrize("values, worst", [([0.5, -0.7, 0.6], -0.7), ([-0.5, 0.7, -0.6], 0.7),
                                           ([0.7, -0.5], 0.7), ([-0.5, 0.7], 0.7)])
def test_worst_signed_in_both_orders(values, worst):
    assert model.worst_signed(values) == worst


def test_code_quantises_the_count():
    # 2048 * 3.7 = 7577.6 -> 7578; 2048 * 3.70002 = 7577.64 -> 7578
    assert model.code_of(3.7) == 7578
    assert model.code_of(3.70002) == 7578
    assert model.code_of(3.7, bits=6) == 237  # 236.8


# ---- the loop ---------------------------------------------------------------

def test_mean_to_sample_by_hand():
    # c/a = 0.625, c/(a + c) = 0.384615, D = 0.5:
    # 1 - 0.384615 * 0.125 + 0.625 * 0.125 = 1 - 0.048077 + 0.078125 = 1.030048
    assert model.mean_to_sample(1.25, 2.0, 0.5) == pytest.approx(1.030048, rel=1e-6)
    # slope in D: -c/(a + c) D - c/a (1 - D) = -0.192308 - 0.3125 = -0.504808
    step = model.mean_to_sample(1.25, 2.0, 0.51) - model.mean_to_sample(1.25, 2.0, 0.49)
    assert step / 0.02 == pytest.approx(-0.504808, rel=1e-3)


def test_extra_iin_capacitance_slows_its_loop_by_hand():
    # c = 1.254 pF, a = 4.029 pF and 1 pF more, D = 0.5:
    #   c/(a + c) = 0.237365, c/a = 0.311244: mean = 1 - 0.029671 + 0.038906 = 1.009235
    #   c/(a + c) = 0.199586, c/a = 0.249354: mean = 1 - 0.024948 + 0.031169 = 1.006221
    # so the loop with 1 pF more on IIN runs 0.2986 % slower
    base = model.mean_to_sample(1.254, 4.029, 0.5)
    more = model.mean_to_sample(1.254, 5.029, 0.5)
    assert base == pytest.approx(1.009235, abs=2e-6)
    assert more / base - 1.0 == pytest.approx(-0.002986, abs=3e-6)


def test_iin_capacitance_adds_the_wire_and_the_pin():
    assert model.iin_capacitance(4.026e-12, 1.08e-12) == pytest.approx(5.109e-12, rel=1e-9)
    assert model.iin_capacitance(4.026e-12, 0.04e-12) == pytest.approx(4.069e-12, rel=1e-9)


@pytest.mark.parametrize("mim, pin", [(0.0, 1e-12), (4e-12, -1e-15), (4e-12, 5e-12), (float("nan"), 0.0)])
def test_iin_capacitance_out_of_range_fails(mim, pin):
    with pytest.raises(model.ModelError, match="IIN values"):
        model.iin_capacitance(mim, pin)


def test_garbled_pin_capacitance_fails():
    with pytest.raises(model.ModelError):
        model.read_values(CASES / "model_cgen_cout_garbled.txt", ("c_out1", "c_out2"))


def test_waveform_mean_matches_the_closed_form():
    for duty in (0.3, 0.5, 0.62):
        w = model.waveform(1.25, 4.0, duty, points=20000)
        assert np.mean(w) == pytest.approx(model.mean_to_sample(1.25, 4.0, duty), rel=1e-6)
        assert w.max() == pytest.approx(1.0 + 1.25 / 4.0 * (1.0 - duty), rel=1e-3)


def test_linear_famp_gives_vref_over_the_mean():
    dv = np.linspace(-0.1, 0.1, 201)
    level = model.sampled_level(dv, 1e-8 * dv, 1.25e-12, 4e-12, 0.5, vref=0.128)
    assert level == pytest.approx(0.128 / model.mean_to_sample(1.25e-12, 4e-12, 0.5), rel=1e-6)


def test_famp_offset_moves_the_level_by_its_own_size():
    # an output current of zero at +1 mV (offset) raises the level by 1 mV / mean
    dv = np.linspace(-0.1, 0.1, 201)
    base = model.sampled_level(dv, 1e-8 * dv, 1.25e-12, 4e-12, 0.5)
    moved = model.sampled_level(dv, 1e-8 * (dv - 1e-3), 1.25e-12, 4e-12, 0.5)
    assert (moved - base) == pytest.approx(1e-3 / model.mean_to_sample(1.25e-12, 4e-12, 0.5), rel=1e-4)


def test_famp_of_the_wrong_sense_fails():
    dv = np.linspace(-0.1, 0.1, 201)
    with pytest.raises(model.ModelError):
        model.sampled_level(dv, -1e-8 * dv, 1.25e-12, 4e-12, 0.5)


def test_duty_of_a_known_clock():
    # 10 us period, high for 3 us, edges 1 ns
    starts = np.arange(20) * 10e-6
    t = np.column_stack([starts, starts + 1e-9, starts + 3e-6, starts + 3e-6 + 1e-9]).ravel()
    v = np.tile([0.0, 1.8, 1.8, 0.0], 20)
    assert model.duty_of(t, v, 1.8) == pytest.approx(0.3, abs=1e-3)


# ---- noise ------------------------------------------------------------------

def test_white_noise_over_a_window():
    # S0 = 1e-8 /Hz, T = 0.1 s: sigma^2 = S0 / (2 T) = 5e-8
    f = np.logspace(-3, 5, 81)
    variance = model.window_variance(f, np.full(f.size, 1e-8), 0.1)
    assert variance == pytest.approx(5e-8, rel=0.01)


def test_window_variance_halves_with_twice_the_window():
    f = np.logspace(-3, 5, 81)
    one = model.window_variance(f, np.full(f.size, 1e-8), 0.1)
    two = model.window_variance(f, np.full(f.size, 1e-8), 0.2)
    assert two / one == pytest.approx(0.5, rel=0.02)


def test_kt_c_by_hand():
    # 2 k T / (C V^2 N) at 27 C, 1.25 pF, 0.128 V, 2048 periods:
    # 2 * 4.1441e-21 / (1.25e-12 * 0.016384 * 2048) = 1.9760e-10
    assert model.kt_c_variance(27.0, 1.25e-12, 0.128, 2048) == pytest.approx(1.9760e-10, rel=1e-3)


def test_negative_density_fails():
    with pytest.raises(model.ModelError):
        model.window_variance([1.0, 10.0], [1e-8, -1e-8], 0.1)


# ---- inputs -----------------------------------------------------------------

def test_garbled_cgen_table_fails():
    with pytest.raises(model.ModelError, match="not a row of numbers"):
        model.read_columns(CASES / "model_cgen_garbled.dat", ("temp_c", "vd1", "vg", "vr", "dvn", "i1", "i2"))


def test_short_cgen_table_fails():
    with pytest.raises(model.ModelError, match="columns"):
        model.read_columns(CASES / "model_cgen_short.dat", ("temp_c", "vd1", "vg", "vr", "dvn", "i1", "i2"))


def test_missing_value_fails():
    with pytest.raises(model.ModelError, match="missing go"):
        model.read_values(CASES / "model_famp_missing.txt", ("gm", "go", "vcl1", "vcl2"))


def test_missing_folder_fails_the_command(tmp_path, capsys):
    assert model.main([str(tmp_path), "--temp", "27", "--vdd", "1.8", "--window", "3e-4"]) == 2
    assert "cannot read" in capsys.readouterr().err


# ---- the transistor core's ratio --------------------------------------------

def _clocks(f1, f2, t_end, chirp=0.0):
    """A record of two 50 % clocks with 1 ns edges; f2 rises by chirp over the record."""
    def edge_times(f, rate):
        times, t = [], 0.0
        while t < t_end:
            times.append(t)
            t += 1.0 / (f * (1.0 + rate * t / t_end))
        return np.array(times)
    grid = []
    levels = {}
    for name, f, rate in (("ck1", f1, 0.0), ("ck2", f2, chirp)):
        rises = edge_times(f, rate)
        falls = rises + 0.5 / f
        grid += [rises, rises + 1e-9, falls, falls + 1e-9]
        levels[name] = (rises, falls)
    t = np.unique(np.concatenate(grid))
    t = t[t < t_end]
    record = {"time": t}
    for name, (rises, falls) in levels.items():
        last_rise = np.searchsorted(rises + 1e-9, t, side="right") - 1
        last_fall = np.searchsorted(falls + 1e-9, t, side="right") - 1
        high = (last_rise >= 0) & ((last_fall < 0) | (rises[np.maximum(last_rise, 0)] > falls[np.maximum(last_fall, 0)]))
        record[name] = np.where(high, 1.8, 0.0)
    return record


def _currents(record):
    t = record["time"]
    return {"time": t, "i1": np.full(t.size, 2e-9), "i2": np.full(t.size, 7.5e-9), "vd1": np.full(t.size, 8e-3)}


def test_core_ratio_of_known_clocks():
    f1, f2, ratio, drift = model.core_ratio(_clocks(20e3, 75e3, 1e-3), 1.8, 0.4e-3)
    assert f1 == pytest.approx(20e3, rel=1e-5)
    assert f2 == pytest.approx(75e3, rel=1e-5)
    assert ratio == pytest.approx(3.75, rel=1e-5)
    assert abs(drift) < 1e-5


def test_core_ratio_still_moving_is_refused():
    # f2 rises 1 % over the record: about 0.2 % between the window's halves
    record = _clocks(20e3, 75e3, 1e-3, chirp=0.01)
    _, _, _, drift = model.core_ratio(record, 1.8, 0.4e-3)
    assert drift > 1e-3
    with pytest.raises(model.ModelError, match="not steady"):
        model.compare({"core": record, "core_i": _currents(record)}, {"f2_f1_model": 3.75}, 1.8, 0.4e-3)


def test_agreement_sign():
    # a model 0.2 % above the transistors reads +0.2 %
    record = _clocks(20e3, 75e3, 1e-3)
    out = model.compare({"core": record, "core_i": _currents(record)}, {"f2_f1_model": 3.75 * 1.002}, 1.8, 0.4e-3)
    assert out["f2f1_error_pct"] == pytest.approx(0.2, abs=1e-3)
    assert out["i2_i1_core"] == pytest.approx(3.75, rel=1e-9)


def test_duty_sensitivity_by_hand():
    # c/a = 0.3125, c/(a + c) = 0.238095, D = 0.5: slope -0.119048 - 0.15625
    # = -0.275298; mean 1 - 0.029762 + 0.039063 = 1.009301; -0.272762 per unit
    assert model.duty_sensitivity(1.25, 4.0, 0.5) == pytest.approx(-0.272762, rel=1e-5)
