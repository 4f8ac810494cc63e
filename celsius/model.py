# ==========================================================================
# model.py: error and noise model of the converter
# ==========================================================================
"""The converter as its equations, with parameters from block simulations
at one corner (bench model).

Current ratio (cgen), weak inversion, body at source, same VGS:

    I2/I1   = r_law * r_gate * r_rest
    r_law   = (1 - exp(-VG/UT)) / (1 - exp(-VD1/UT))     VG = VDS of MB1
    r_gate  = exp((VG - VR) / (n UT))                     MA1's gate is VR
    n       = dVGS / (UT ln 2)                            diodes at I2, 2 I2
    r_rest  = the pins' I2/I1 over r_law * r_gate: the copies' errors and
              drain-induced terms, from the same simulation

with the pins at VREF (DC). The loops draw the currents with a sawtooth on
each pin (below). cgen alone with that sawtooth from ideal sources gives
a ratio 0.6 % (tt) to 1.0 % (ss, 0 C) above DC, but the transistor core's
own pin currents stay within 0.1 % of DC, so the term is printed
(sawtooth_term_pct) and not applied.

Loop k (cfc), locked. IIN's capacitance a_k (C_IN-, its wire, and what
cgen's output pin k puts on it: the extracted wiring, wells and drain, from
an AC run of cgen at the corner) is charged by I_k; in phase 1 (CK high,
duty D_k) C_SC (c) shares with it and is then emptied, so V(IIN) over one
period, in units of its sampled value V_s (end of phase 1), is

    phase 1   w(x) = 1 - c/(a + c) * D * (1 - x)        x = t / (D T)
    phase 2   w(y) = 1 + c/a * (1 - D) * y              y = (t - D T) / ((1 - D) T)

The famp's mean output current is zero at lock: mean over t of
i_k(V_s w(t) - VREF) = 0, with i_k the famp's DC transfer at the loop's
lock VC (offset, finite gain and the tanh of the pair included); and the
charge taken per period is c V_s, so

    f_k     = I_k / (c V_s,k)
    f2/f1   = I2/I1 * V_s,1 / V_s,2

A linear famp gives V_s = VREF / mean(w): f = I/(c VREF) * mean(w),
mean(w) = 1 - c/(a + c) D^2/2 + c/a (1 - D)^2/2, so a unit of duty moves
f by d ln(mean(w))/dD (-0.27 at c/a = 0.31): the loops' duty mismatch
reaches f2/f1 through it, and so does a capacitance that one loop's IIN
carries and the other's does not (-0.40 % of f a pF at D = 0.5). Each
ring's lock VC follows from f at two test VCs (the starver's exponential
law); it places the core's start.

Count and calibration: code = round(N f2/f1), N = 2^W periods of f1; a
line through the 10 and 60 C codes gives the temperature (celsius.cal);
error_c is the worst error over 0..70 C, with its sign. The loop terms
are taken at the corner's temperature and held over 0..70 C.

Noise (estimates from ngspice .noise; a clocked circuit has no periodic
noise analysis here): the spectrum of I2/I1 from cgen (one behavioural
node, so I1's and I2's common noise cancels), each famp's input noise
v_n (output current noise / gm) referred to f as v_n/VREF, the scr's kT/C
(2 kT C_SC of charge per period, independent periods), and the count's
quantisation (1/sqrt(12) count). Resolution is the rms difference of two
consecutive readings over sqrt(2), over a window T_w = N/f1:

    sigma^2 = integral S(f) * 2 sin^2(pi f T_w) * sinc^2(pi f T_w) df

(white noise S0 gives S0/(2 T_w), the variance of one window's mean),
over the .noise sweep's 0.01 Hz to 100 kHz, referred to temperature by
the calibration's slope. The kernel sets the band (~1/T_w, 10 Hz): the
loops' own bandwidth (~1.5 kHz) is taken as wide, so it filters nothing.

The transistor core (bench model, started at the lock points) gives f2/f1
over the last part of its run; f2f1_error_pct = (model / core - 1) * 100.

Command line: ``python3 -m celsius.model DIR --temp T --vdd V --window S``
reads the parts' files under DIR (see read_parts) and prints
f2f1_error_pct, resolution_mk and error_c, with information lines; with
``--lock-points`` it prints only each ring's lock VC (vcl1, vcl2). It
exits 2 with a message on a missing or garbled input, or when the core's
f2/f1 moves by more than 0.1 % (a third of the agreement row) between the
two halves of its window: the model's own figures are then printed, the
agreement is not.
"""

import argparse
import math
import sys

import numpy as np
from scipy.optimize import brentq

from celsius import cal, edges
from celsius.line import LineError, read_record

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
VREF = 0.128

# wire estimates that cells/scr.spice and cells/cfc.spice put beside the
# MIMs on the top plate and on IIN (the MIMs themselves come from the corner)
C_SC_WIRE = 2e-15
C_IN_WIRE = 3e-15

WINDOW_BITS = 11
VC_STEP = 0.02
TEMPS_C = np.arange(0.0, 71.0, 10.0)


class ModelError(ValueError):
    """Inputs that the model cannot use."""


# ---- cgen -------------------------------------------------------------------

def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c, dtype=float) + KELVIN) / CHARGE


def ratio_law(vd1, vg, temp_c):
    """(1 - exp(-VG/UT)) / (1 - exp(-VD1/UT))."""
    ut = thermal_voltage(temp_c)
    vd1 = np.asarray(vd1, dtype=float)
    if np.any(vd1 <= 0):
        raise ModelError("VD1 must be positive")
    return -np.expm1(-np.asarray(vg, dtype=float) / ut) / -np.expm1(-vd1 / ut)


def slope_factor(dvgs, temp_c):
    """n from the VGS step of a diode at I and 2 I."""
    return np.asarray(dvgs, dtype=float) / (thermal_voltage(temp_c) * math.log(2.0))


def cgen_terms(table):
    """r_law, r_gate, r_rest and the pins' ratio at each temperature."""
    t = table["temp_c"]
    n = slope_factor(table["dvn"], t)
    r_pins = table["i2"] / table["i1"]
    r_law = ratio_law(table["vd1"], table["vg"], t)
    r_gate = np.exp((table["vg"] - table["vr"]) / (n * thermal_voltage(t)))
    return {"n": n, "r_law": r_law, "r_gate": r_gate, "r_rest": r_pins / (r_law * r_gate), "r_pins": r_pins}


# ---- loops ------------------------------------------------------------------

def waveform(c, a, duty, points=2000):
    """V(IIN) / V_s over one period on an even time grid (midpoints)."""
    if not (c > 0 and a > 0 and 0 < duty < 1):
        raise ModelError(f"loop values out of range: C_SC {c}, C_IN- {a}, duty {duty}")
    t = (np.arange(points) + 0.5) / points
    first = t < duty
    w = np.empty(points)
    w[first] = 1.0 - c / (a + c) * duty * (1.0 - t[first] / duty)
    w[~first] = 1.0 + c / a * (1.0 - duty) * (t[~first] - duty) / (1.0 - duty)
    return w


def iin_capacitance(c_mim, c_pin):
    """IIN's capacitance: C_IN- at the corner, its wire, and cgen's pin."""
    if not (c_mim > 0 and 0 <= c_pin < c_mim):
        raise ModelError(f"IIN values out of range: C_IN- {c_mim}, cgen's pin {c_pin}")
    return c_mim + C_IN_WIRE + c_pin


def mean_to_sample(c, a, duty):
    """mean(w): the mean of V(IIN) over its sampled value."""
    if not (c > 0 and a > 0 and 0 < duty < 1):
        raise ModelError(f"loop values out of range: C_SC {c}, C_IN- {a}, duty {duty}")
    return 1.0 - c / (a + c) * duty ** 2 / 2.0 + c / a * (1.0 - duty) ** 2 / 2.0


def duty_sensitivity(c, a, duty):
    """d ln(mean(w)) / dD: the relative change of f for a unit of duty."""
    slope = -c / (a + c) * duty - c / a * (1.0 - duty)
    return slope / mean_to_sample(c, a, duty)


def sampled_level(famp_dv, famp_i, c, a, duty, vref=VREF):
    """V_s at which the famp's mean output current is zero."""
    dv = np.asarray(famp_dv, dtype=float)
    i = np.asarray(famp_i, dtype=float)
    if dv.size < 3 or dv.size != i.size or np.any(np.diff(dv) <= 0):
        raise ModelError("the famp transfer needs increasing input steps and one current per step")
    if not (i[0] < 0 < i[-1]):
        raise ModelError("the famp's output current does not rise through zero with V(INP) - VREF "
                         "(wrong sense or no crossing in the sweep)")
    w = waveform(c, a, duty)

    def mean_current(level):
        return float(np.mean(np.interp(level * w - vref, dv, i)))

    lo, hi = (vref + dv[0]) / w.min(), (vref + dv[-1]) / w.max()
    if not (lo < hi and mean_current(lo) < 0 < mean_current(hi)):
        raise ModelError("the famp sweep is too narrow for the ripple on V(IIN)")
    return brentq(mean_current, lo, hi, xtol=1e-12)


def duty_of(t, v, vdd):
    """Mean high time over whole periods / mean period, rising to rising."""
    rises = edges.rising_edges(t, v, vdd / 2.0, vdd / 5.0)
    falls = edges.rising_edges(t, vdd - np.asarray(v, dtype=float), vdd / 2.0, vdd / 5.0)
    rises = rises[1:]
    if rises.size < 3:
        raise ModelError(f"{rises.size} rising edges after the first: too few for a duty")
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise ModelError(f"{inside.size} falling edges inside one period")
        highs.append(inside[0] - start)
    return float(np.sum(highs) / (rises[-1] - rises[0]))


# ---- count, calibration, resolution ----------------------------------------

def code_of(f2_f1, bits=WINDOW_BITS):
    """The count of f2 over 2^bits periods of f1, rounded."""
    return np.floor((2 ** bits) * np.asarray(f2_f1, dtype=float) + 0.5)


def calibrated_error(temps_c, readings):
    """Error after the 10/60 C line at each temperature, and its slope per C."""
    _, error = cal.two_point(temps_c, readings)
    t = np.asarray(temps_c, dtype=float)
    r = np.asarray(readings, dtype=float)
    slope = (r[np.isclose(t, 60.0)][0] - r[np.isclose(t, 10.0)][0]) / 50.0
    return error, slope


def worst_signed(values):
    """The value of largest magnitude, with its sign (the first on a tie)."""
    v = np.asarray(values, dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise ModelError("no finite values to take a worst from")
    return float(v[np.argmax(np.abs(v))])


def window_variance(freq, psd, window_s):
    """sigma^2 of one reading from a one-sided PSD, two-reading kernel."""
    f = np.asarray(freq, dtype=float)
    s = np.asarray(psd, dtype=float)
    if f.size < 2 or f.size != s.size or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ModelError("a spectrum needs increasing positive frequencies and one value each")
    if np.any(s < 0) or not np.all(np.isfinite(s)):
        raise ModelError("a spectrum holds a negative or non-finite density")
    if not window_s > 0:
        raise ModelError("the window must be positive")
    step = 1.0 / (64.0 * window_s)
    fine = np.arange(f[0], f[-1], min(step, (f[-1] - f[0]) / 1000.0))
    density = np.exp(np.interp(np.log(fine), np.log(f), np.log(np.maximum(s, 1e-300))))
    x = math.pi * fine * window_s
    kernel = 2.0 * np.sin(x) ** 2 * (np.sin(x) / x) ** 2
    return float(np.trapezoid(density * kernel, fine))


def kt_c_variance(temp_c, c, level, periods):
    """Relative variance of one loop's count from the scr's kT/C."""
    return 2.0 * BOLTZMANN * (temp_c + KELVIN) / (c * level ** 2 * periods)


# ---- inputs -----------------------------------------------------------------

def read_columns(path, names, skip_header=True):
    """A whitespace table with one header line and len(names) columns."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as err:
        raise ModelError(f"{path}: cannot read ({err.strerror})") from None
    if skip_header and lines:
        lines = lines[1:]
    rows = []
    for number, line in enumerate(lines, 2 if skip_header else 1):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise ModelError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
        if len(values) != len(names):
            raise ModelError(f"{path}:{number}: {len(values)} columns, expected {len(names)} ({' '.join(names)})")
        rows.append(values)
    if len(rows) < 2:
        raise ModelError(f"{path}: {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: a value is not finite")
    return {name: data[:, k] for k, name in enumerate(names)}


def read_values(path, names):
    """'name = value' lines; each of names must be there once."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as err:
        raise ModelError(f"{path}: cannot read ({err.strerror})") from None
    found = {}
    for line in lines:
        name, sep, value = line.partition("=")
        name = name.strip().lower()
        if sep and name in names:
            if name in found:
                raise ModelError(f"{path}: {name} is given twice")
            try:
                found[name] = float(value.split()[0])
            except (ValueError, IndexError):
                raise ModelError(f"{path}: {name} = {value.strip()!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    return found


def read_blocks(folder):
    """The block parts' files (cgen, famp, vco), as benches/model.sh leaves them."""
    parts = {
        "cgen": read_columns(f"{folder}/cgen/model_cgen.dat", ("temp_c", "vd1", "vg", "vr", "dvn", "i1", "i2")),
        "cgen_op": read_values(f"{folder}/cgen/model_cgen_op.txt", ("v1o#branch", "v2o#branch")),
        "cgen_loop": read_values(f"{folder}/cgen/model_cgen_loop.txt", ("i1_loop", "i2_loop")),
        "cgen_cout": read_values(f"{folder}/cgen/model_cgen_cout.txt", ("c_out1", "c_out2")),
        "noise_ratio": read_columns(f"{folder}/cgen/model_noise_ratio.dat", ("f", "v")),
        "famp": read_columns(f"{folder}/famp/model_famp.dat", ("sweep", "dv", "i1", "i2")),
        "famp_ac": read_values(f"{folder}/famp/model_famp.txt", ("gm", "go", "vcl1", "vcl2", "c_sc", "c_in")),
        "noise_famp": read_columns(f"{folder}/famp/model_noise_famp.dat", ("f", "v")),
    }
    try:
        parts["vco"] = read_record(f"{folder}/vco/model_vco.dat")
        parts["vco_b"] = read_record(f"{folder}/vco/model_vco_b.dat")
    except LineError as err:
        raise ModelError(str(err)) from None
    temps = parts["cgen"]["temp_c"]
    for temp in TEMPS_C:
        if not np.any(np.isclose(temps, temp)):
            raise ModelError(f"cgen table: no point at {temp:g} C")
    return parts


def read_parts(folder):
    """The block parts and the transistor core's record."""
    parts = read_blocks(folder)
    parts["core_i"] = read_columns(f"{folder}/core/model_core_i.dat", ("time", "i1", "i2", "vd1"), skip_header=False)
    try:
        parts["core"] = read_record(f"{folder}/core/model_core.dat")
    except LineError as err:
        raise ModelError(str(err)) from None
    return parts


# ---- the model --------------------------------------------------------------

def core_ratio(record, vdd, window):
    """f1, f2 and f2/f1 of the transistor core over the record's last
    window, and the drift of f2/f1 (second half over first half, minus 1)."""
    t = record["time"]
    t_end = float(t[-1])
    if not 0 < window < t_end - t[0]:
        raise ModelError(f"the window ({window:g} s) does not fit in the core's record ({t_end:g} s)")
    spans = ((t_end - window, t_end), (t_end - window, t_end - window / 2.0), (t_end - window / 2.0, t_end))
    found = {}
    for name in ("ck1", "ck2"):
        times = edges.rising_edges(t, record[name], vdd / 2.0, vdd / 5.0)
        rates = []
        for lo, hi in spans:
            inside = times[(times >= lo) & (times <= hi)]
            if inside.size < 3:
                raise ModelError(f"transistor core: {inside.size} {name.upper()} edges in "
                                 f"[{lo * 1e3:.3f}, {hi * 1e3:.3f}] ms, fewer than 3")
            rates.append((inside.size - 1) / (inside[-1] - inside[0]))
        found[name] = rates
    f1, f2 = found["ck1"][0], found["ck2"][0]
    drift = (found["ck2"][2] / found["ck1"][2]) / (found["ck2"][1] / found["ck1"][1]) - 1.0
    return f1, f2, f2 / f1, drift


def loop_figures(parts, temp_c, vdd):
    """cgen's terms at the corner and both loops' levels, f and lock VC."""
    out = {}
    cgen = parts["cgen"]
    terms = cgen_terms(cgen)
    corner = parts["cgen_op"]
    r_dc = corner["v2o#branch"] / corner["v1o#branch"]
    loop = parts["cgen_loop"]
    r_corner = r_dc
    r_sawtooth = loop["i2_loop"] / loop["i1_loop"]
    if not (r_dc > 1.0 and r_sawtooth > 1.0):
        raise ModelError(f"I2/I1 = {r_dc:g} at the corner: a current generator not started")
    at = np.argmin(np.abs(cgen["temp_c"] - temp_c))
    out["n"] = float(terms["n"][at])
    out["r_law"] = float(terms["r_law"][at])
    out["r_gate"] = float(terms["r_gate"][at])
    out["r_rest"] = float(terms["r_rest"][at])
    out["i2_i1"] = float(r_corner)
    out["sawtooth_term_pct"] = (r_sawtooth / r_dc - 1.0) * 100.0

    # loops: duty, famp at each lock VC, sampled level, f
    c_sc = parts["famp_ac"]["c_sc"] + C_SC_WIRE
    out["c_sc_pf"] = c_sc * 1e12
    vco = parts["vco"]
    famp = parts["famp"]
    levels = []
    for k, name, current in ((1, "ck1", corner["v1o#branch"]), (2, "ck2", corner["v2o#branch"])):
        c_in = iin_capacitance(parts["famp_ac"]["c_in"], parts["cgen_cout"][f"c_out{k}"])
        out[f"c_in_{k}_pf"] = c_in * 1e12
        duty = duty_of(vco["time"], vco[name], vdd)
        level = sampled_level(famp["dv"], famp[f"i{k}"], c_sc, c_in, duty)
        f_lock = current / (c_sc * level)
        f_a = edges.frequency(vco["time"], vco[name], vdd / 2.0, vdd / 5.0)
        f_b = edges.frequency(parts["vco_b"]["time"], parts["vco_b"][name], vdd / 2.0, vdd / 5.0)
        if not f_b > f_a:
            raise ModelError(f"ring {k}: f does not rise with VC ({f_a:g} Hz, then {f_b:g} Hz 20 mV higher)")
        vc_test = parts["famp_ac"][f"vcl{k}"]
        out[f"duty_{k}"] = duty
        out[f"duty_slope_{k}"] = duty_sensitivity(c_sc, c_in, duty)
        out[f"vs_{k}_mv"] = level * 1e3
        out[f"f{k}_hz_model"] = f_lock
        # the starver's exponential law through the two test points
        out[f"vc_lock_{k}"] = vc_test + VC_STEP * math.log(f_lock / f_a) / math.log(f_b / f_a)
        levels.append(level)
    loop_gain = levels[0] / levels[1]
    out["loop_term_pct"] = (loop_gain - 1.0) * 100.0
    out["f2_f1_model"] = r_corner * loop_gain
    return out, terms, levels


def model_figures(parts, temp_c, vdd):
    """The model's own figures at one corner (no transistor core)."""
    out, terms, levels = loop_figures(parts, temp_c, vdd)
    temps = parts["cgen"]["temp_c"]
    loop_gain = levels[0] / levels[1]
    f2_f1 = out["f2_f1_model"]

    # error over 0..70 C after the 10/60 C line, count quantised
    codes = code_of(terms["r_pins"] * loop_gain)
    error, slope_code = calibrated_error(temps, codes)
    order = np.argsort(temps)
    for t, e in zip(temps[order], error[order]):
        out[f"error_c_{t:.0f}"] = float(e)
    out["error_c"] = worst_signed(error[(temps >= 0) & (temps <= 70)])
    slope = slope_code / 2 ** WINDOW_BITS
    out["slope_per_c"] = slope

    # resolution over 2^11 periods of f1
    periods = 2 ** WINDOW_BITS
    window_s = periods / out["f1_hz_model"]
    noise = parts["noise_ratio"]
    var_cgen = window_variance(noise["f"], (noise["v"] * loop_gain) ** 2, window_s)
    famp_noise = parts["noise_famp"]
    gm = parts["famp_ac"]["gm"]
    if not gm > 0:
        raise ModelError(f"famp gm = {gm}: not positive")
    var_famp = 2.0 * f2_f1 ** 2 * window_variance(famp_noise["f"], (famp_noise["v"] / gm / VREF) ** 2, window_s)
    c_sc = out["c_sc_pf"] * 1e-12
    var_ktc = f2_f1 ** 2 * (kt_c_variance(temp_c, c_sc, levels[0], periods)
                            + kt_c_variance(temp_c, c_sc, levels[1], periods * f2_f1))
    var_quant = 1.0 / 12.0 / periods ** 2
    to_mk = 1e3 / slope
    out["window_ms"] = window_s * 1e3
    out["res_cgen_mk"] = math.sqrt(var_cgen) * to_mk
    out["res_famp_mk"] = math.sqrt(var_famp) * to_mk
    out["res_ktc_mk"] = math.sqrt(var_ktc) * to_mk
    out["res_quant_mk"] = math.sqrt(var_quant) * to_mk
    out["resolution_mk"] = math.sqrt(var_cgen + var_famp + var_ktc + var_quant) * to_mk
    return out


def compare(parts, out, vdd, window, max_drift=1e-3):
    """The model's f2/f1 against the transistor core's, in %."""
    f1_core, f2_core, ratio_core, drift = core_ratio(parts["core"], vdd, window)
    out["f1_hz_core"] = f1_core
    out["f2_hz_core"] = f2_core
    out["f2_f1_core"] = ratio_core
    out["drift_core_pct"] = drift * 100.0
    core_i = parts["core_i"]
    t_end = float(parts["core"]["time"][-1])
    means = {}
    for name, current in (("ck1", "i1"), ("ck2", "i2")):
        times = edges.rising_edges(parts["core"]["time"], parts["core"][name], vdd / 2.0, vdd / 5.0)
        inside = times[times >= t_end - window]
        means[current] = edges.average(core_i["time"], core_i[current], inside[0], inside[-1])
    out["i1_core"] = means["i1"]
    out["i2_core"] = means["i2"]
    out["i2_i1_core"] = means["i2"] / means["i1"]
    out["vd1_core_mv"] = edges.average(core_i["time"], core_i["vd1"], t_end - window, t_end) * 1e3
    if abs(drift) > max_drift:
        raise ModelError(f"transistor core: f2/f1 moves by {drift * 100:.4f} % between the halves of its "
                         f"window (more than {max_drift * 100:g} %): not steady")
    out["f2f1_error_pct"] = (out["f2_f1_model"] / ratio_core - 1.0) * 100.0
    return out


FIGURES = ("f2f1_error_pct", "resolution_mk", "error_c")
NOISE_NOTE = ("celsius.model: resolution_mk and res_*_mk are estimates from ngspice .noise on cgen and famp "
              "(no periodic noise analysis of the clocked loops)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m celsius.model")
    parser.add_argument("folder")
    parser.add_argument("--temp", type=float, required=True, help="the corner's temperature, C")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--window", type=float, help="the core's averaging window, s")
    parser.add_argument("--lock-points", action="store_true",
                        help="print each ring's lock VC from the block parts alone (for the core's start)")
    args = parser.parse_args(args=sys.argv[1:] if argv is None else argv)
    if not args.lock_points and args.window is None:
        parser.error("--window is needed unless --lock-points")
    try:
        if args.lock_points:
            out = loop_figures(read_blocks(args.folder), args.temp, args.vdd)[0]
            print(f"vcl1 = {out['vc_lock_1']:.4f}")
            print(f"vcl2 = {out['vc_lock_2']:.4f}")
            return 0
        parts = read_parts(args.folder)
        out = model_figures(parts, args.temp, args.vdd)
    except (ModelError, LineError, edges.WaveformError, cal.CalError) as err:
        print(f"celsius.model: {err}", file=sys.stderr)
        return 2
    try:
        compare(parts, out, args.vdd, args.window)
    except (ModelError, edges.WaveformError) as err:
        # the model's own figures stay printed; the agreement is not made
        for name, value in out.items():
            print(f"{name} = {value:.8g}")
        print(NOISE_NOTE, file=sys.stderr)
        print(f"celsius.model: {err}", file=sys.stderr)
        return 2
    for name, value in out.items():
        if name not in FIGURES:
            print(f"{name} = {value:.8g}")
    for name in FIGURES:
        print(f"{name} = {out[name]:.6g}")
    print(NOISE_NOTE, file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
