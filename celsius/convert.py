# ==========================================================================
# convert.py: figures of one whole conversion
# ==========================================================================
"""Figures of one whole conversion (bench convert).

From the transient record of the convert deck:

    lock time   t_L - t_EN, where t_L is the start of the first window of
                16 periods of a clock after which every such window (moving
                by one period) up to the end of the counting window has a mean
                frequency within 0.1 % of the counting window's mean
                frequency; the later of CK1 and CK2. A clock that is never
                inside the band gives lock_ms = nan (a failed row, with the
                reason on stderr).
    code error  CODE - N * <I2> / <I1>, cgen's output currents averaged
                over the conversion (BUSY rising to DONE rising).
    tester diff the tester's own count minus CODE: rising edges of TCLK2
                between TCLK1 rising edges k and k + N, k the third TCLK1
                edge after BUSY rises.
    power       <I_VDD> * VDD + <I_VREF> * VREF over the conversion (the
                transistors, the clock pins' own devices included), plus the
                logic's power from its d_cosim toggles and the kit's typical
                Liberty (celsius.logic_power), the internal energy of the
                pins on CK1 and CK2 included, both also printed apart.

Command line:
    python3 -m celsius.convert DIR --vdd V [--vref 0.128] [--ten S] [--n 64]
        [--netlist build/celsius_logic.json]
DIR holds convert.dat (wrdata with one time column: time ck1 ck2 tclk1
tclk2 busy done i2 i1 idd iref), convert_code.txt (CODE DONE ERR) and
logic_toggles_window.txt (the d_cosim wrapper's toggle record over the
conversion window). Prints lock_ms,
code_error, tester_diff, power_nw and, for information, f1_hz, f2_hz,
i2_i1, code, power_analog_nw, power_logic_nw. Exits 2 with a message when
an input is missing or garbled or the conversion did not complete.
"""

import argparse
import math
import os
import sys

import numpy as np

from celsius import edges

COLUMNS = ["time", "ck1", "ck2", "tclk1", "tclk2", "busy", "done", "i2", "i1", "idd", "iref"]
LOCK_BAND = 1e-3


class ConvertError(ValueError):
    pass


def read_record(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ConvertError(f"cannot read {path}: {error}") from None
    if data.shape[1] != len(COLUMNS) or data.shape[0] < 10:
        raise ConvertError(f"{path}: expected {len(COLUMNS)} columns ({' '.join(COLUMNS)}) and 10 rows or more, "
                           f"found {data.shape[1]} columns and {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise ConvertError(f"{path} holds a value that is not a finite number")
    return {name: data[:, k] for k, name in enumerate(COLUMNS)}


def read_code(path):
    try:
        words = open(path).read().split()
        code, done, err = (float(word) for word in words)
    except (OSError, ValueError) as error:
        raise ConvertError(f"cannot read CODE DONE ERR from {path}: {error}") from None
    if not (code == int(code) and 0 <= code < 65536):
        raise ConvertError(f"{path}: code {code} is not a 16-bit count")
    return int(code), done > 0.5, err > 0.5


LOCK_PERIODS = 16


def locked_since(edge_times, window_start, window_end, band=LOCK_BAND, periods=LOCK_PERIODS):
    """(lock time or None, mean frequency in the window) for one clock's rising edges."""
    edge_times = np.asarray(edge_times, dtype=float)
    inside = edge_times[(edge_times >= window_start) & (edge_times <= window_end)]
    if inside.size < 3:
        raise ConvertError("fewer than three clock edges inside the counting window")
    f_final = (inside.size - 1) / (inside[-1] - inside[0])
    used = edge_times[edge_times <= window_end]
    if used.size < periods + 2:
        raise ConvertError(f"fewer than {periods + 2} clock edges before the end of the window")
    f = periods / (used[periods:] - used[:-periods])  # window k starts at used[k]
    bad = np.nonzero(np.abs(f / f_final - 1.0) > band)[0]
    if bad.size == 0:
        return float(used[0]), f_final
    k = bad[-1] + 1
    if k >= f.size:
        return None, f_final
    return float(used[k]), f_final


def tester_count(t, tclk1, tclk2, threshold, hysteresis, window_start, n, skip=3):
    e1 = edges.rising_edges(t, tclk1, threshold, hysteresis)
    e1 = e1[e1 >= window_start]
    if e1.size < skip + n:
        raise ConvertError(f"TCLK1 shows {e1.size} rising edges after BUSY, fewer than the {skip + n} the tester needs")
    start, stop = e1[skip - 1], e1[skip - 1 + n]
    e2 = edges.rising_edges(t, tclk2, threshold, hysteresis)
    return int(np.count_nonzero((e2 >= start) & (e2 < stop)))


def first_rise(t, v, threshold, hysteresis, what):
    found = edges.rising_edges(t, v, threshold, hysteresis)
    if found.size == 0:
        raise ConvertError(f"{what} never rises")
    return float(found[0])


def measure(record, code, vdd, vref, t_en, n):
    t = record["time"]
    threshold, hysteresis = vdd / 2, vdd / 5
    t_busy = first_rise(t, record["busy"], threshold, hysteresis, "BUSY")
    t_done = first_rise(t, record["done"], threshold, hysteresis, "DONE")
    if t_done <= t_busy:
        raise ConvertError("DONE rises before BUSY")
    lock = []
    freq = []
    for name in ("ck1", "ck2"):
        times = edges.rising_edges(t, record[name], threshold, hysteresis)
        since, f_final = locked_since(times, t_busy, t_done)
        if since is None:
            print(f"celsius.convert: {name} never stays within {LOCK_BAND:.1%} of its final frequency "
                  f"over {LOCK_PERIODS} periods before the end of the conversion", file=sys.stderr)
        lock.append(math.nan if since is None else since - t_en)
        freq.append(f_final)
    i2 = edges.average(t, record["i2"], t_busy, t_done)
    i1 = edges.average(t, record["i1"], t_busy, t_done)
    if not (i1 > 0 and i2 > 0):
        raise ConvertError(f"output currents not positive: I2 = {i2}, I1 = {i1}")
    ratio = i2 / i1
    tester = tester_count(t, record["tclk1"], record["tclk2"], threshold, hysteresis, t_busy, n)
    power = edges.average(t, record["idd"], t_busy, t_done) * vdd + edges.average(t, record["iref"], t_busy, t_done) * vref
    return {
        "lock_ms": (math.nan if any(map(math.isnan, lock)) else max(lock)) * 1e3,
        "code_error": code - n * ratio,
        "tester_diff": tester - code,
        "power_analog_nw": power * 1e9,
        "f1_hz": freq[0],
        "f2_hz": freq[1],
        "i2_i1": ratio,
        "lock1_ms": lock[0] * 1e3,
        "lock2_ms": lock[1] * 1e3,
    }


def logic_power_nw(folder, netlist, vdd):
    from celsius import logic_power as lp
    try:
        net = lp.read_netlist(netlist, "celsius_logic")
        toggles = lp.read_toggles(os.path.join(folder, "logic_toggles_window.txt"))
        liberty = lp.read_liberty(lp.DEFAULT_LIBERTY, {kind for _, kind, _ in net.cells})
        estimate = lp.estimate(liberty, net, toggles, vdd=vdd, slew_ns=0.1, load_pf=0.003, wire_pf=0.001)
    except lp.InputError as error:
        raise ConvertError(f"logic power: {error}") from None
    return estimate.total_nw


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m celsius.convert")
    parser.add_argument("folder")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--vref", type=float, default=0.128)
    parser.add_argument("--ten", type=float, default=20e-6)
    parser.add_argument("--n", type=int, default=64)
    parser.add_argument("--netlist", default="build/celsius_logic.json")
    args = parser.parse_args(argv)
    try:
        code, done, err = read_code(os.path.join(args.folder, "convert_code.txt"))
        if err or not done:
            raise ConvertError(f"the conversion did not complete (DONE {int(done)}, ERR {int(err)})")
        record = read_record(os.path.join(args.folder, "convert.dat"))
        figures = measure(record, code, args.vdd, args.vref, args.ten, args.n)
        logic = logic_power_nw(args.folder, args.netlist, args.vdd)
    except ConvertError as error:
        print(f"celsius.convert: error: {error}", file=sys.stderr)
        return 2
    figures["power_logic_nw"] = logic
    figures["power_nw"] = figures["power_analog_nw"] + logic
    figures["code"] = code
    figures["expected_code"] = code - figures["code_error"]
    for name in ("lock_ms", "code_error", "tester_diff", "power_nw", "f1_hz", "f2_hz", "i2_i1", "code",
                 "expected_code", "lock1_ms", "lock2_ms", "power_analog_nw", "power_logic_nw"):
        print(f"{name} = {figures[name]:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
