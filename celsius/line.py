# ==========================================================================
# line.py: line sensitivity of the calibrated temperature
# ==========================================================================
"""Line sensitivity of the temperature reading, in C/V.

The reading's ratio (f2/f1, or I2/I1) is taken at two supplies; the
calibration slope s = (r60 - r10) / 50 per C comes from the same deck's
10 C and 60 C points. The supply moves the reading by d(ratio)/s degrees, so

    sensitivity = |(r_hi - r_lo) / s| / |v_hi - v_lo|   [C/V]

an absolute figure whatever the sign of the ratio's change or of its slope.

Command line: ``python3 -m celsius.line FILE`` reads ``name = value`` lines
(as ngspice's ``echo`` or ``print`` writes them; other lines are ignored)
with the names

    vdd_lo  vdd_hi  ratio_lo  ratio_hi  ratio_10c  ratio_60c

each exactly once, and prints ``sensitivity_c_per_v = X``.

From a whole-circuit run (bench line), the two ratios are the measured
f2/f1 instead:

    python3 -m celsius.line FILE --lo LO.dat --hi HI.dat [--window 1e-3]
        [--max-drift 0.2]

FILE then gives ``vdd_lo vdd_hi ten ratio_10c ratio_60c`` (ten: the time
at which EN rises, s) and no ratio_lo or ratio_hi; LO.dat and HI.dat are
the transient records at vdd_lo and vdd_hi (wrdata with one time column:
time ck1 ck2). For each record and clock:

    edges       rising edges through vdd/2 with vdd/5 of hysteresis
    f           (n - 1) / (t_n - t_1) over the n edges in the last
                ``window`` seconds of the record
    lock        t_L - ten, t_L the start of the first window of 16 periods
                after which every such window (moving by one period) to the
                end of the record has a mean frequency within 0.1 % of f;
                the later of CK1 and CK2 (the lock row's definition)
    drift       f2/f1 over the window's second half minus f2/f1 over its
                first half, in C/V as the figure is: |drift / slope| / dV

The window must begin after both locks, and the drift stay within
max-drift (C/V) at each supply: a ratio still settling by 0.1 % moves the
figure by ~1 C/V, so lock alone does not make the figure. Otherwise the
run is refused. Besides the figure it prints, for information, f1_hz,
f2_hz, f2_f1, lock_ms and drift_c_per_v at each supply (suffixes _lo and
_hi) and slope_per_c, also when it refuses the run (a lock time only
where both clocks settle).

It exits with status 2 and a message when a name is missing or repeated,
a value or record is garbled, the calibration points are not those of a
running current generator (1 < ratio_10c < ratio_60c), or a loop did not
lock and settle before the window.
"""

import argparse
import math
import re
import sys

import numpy as np

from celsius import edges

NAMES = ("vdd_lo", "vdd_hi", "ratio_lo", "ratio_hi", "ratio_10c", "ratio_60c")
RUN_NAMES = ("vdd_lo", "vdd_hi", "ten", "ratio_10c", "ratio_60c")
KNOWN = NAMES + ("ten",)
COLUMNS = ("time", "ck1", "ck2")
LOCK_BAND = 1e-3
LOCK_PERIODS = 16


class LineError(ValueError):
    """Inputs that a line sensitivity cannot be taken from."""


def _number(value, name):
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise LineError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(x):
        raise LineError(f"{name} is not finite")
    return x


def slope_per_c(ratio_10c, ratio_60c):
    """Calibration slope (ratio per C) through the 10 C and 60 C points."""
    r10 = _number(ratio_10c, "ratio_10c")
    r60 = _number(ratio_60c, "ratio_60c")
    return (r60 - r10) / 50.0


def sensitivity_c_per_v(ratio_lo, ratio_hi, vdd_lo, vdd_hi, slope):
    """|d ratio / slope| / |d vdd|, in C/V."""
    r_lo = _number(ratio_lo, "ratio_lo")
    r_hi = _number(ratio_hi, "ratio_hi")
    v_lo = _number(vdd_lo, "vdd_lo")
    v_hi = _number(vdd_hi, "vdd_hi")
    s = _number(slope, "slope")
    if v_hi == v_lo:
        raise LineError("the two supplies are equal (dV = 0)")
    if s == 0.0:
        raise LineError("the calibration slope is zero")
    return abs((r_hi - r_lo) / s) / abs(v_hi - v_lo)


_ASSIGN = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_values(path, names=NAMES):
    """The named values from a file of 'name = value' lines: each of names
    exactly once; any other value name of this module must be absent."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as err:
        raise LineError(f"{path}: cannot read ({err.strerror})") from None
    found = {}
    for line in lines:
        match = _ASSIGN.match(line)
        if match and match[1].lower() in KNOWN:
            name = match[1].lower()
            if name not in names:
                raise LineError(f"{path}: {name} is not expected here")
            if name in found:
                raise LineError(f"{path}: {name} is given twice")
            found[name] = _number(match[2], name)
    missing = [name for name in names if name not in found]
    if missing:
        raise LineError(f"{path}: missing {', '.join(missing)}")
    return found


def read_record(path):
    """A transient record: columns time ck1 ck2, time strictly increasing."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise LineError(f"cannot read {path}: {err}") from None
    if data.shape[1] != len(COLUMNS) or data.shape[0] < 10:
        raise LineError(f"{path}: expected {len(COLUMNS)} columns ({' '.join(COLUMNS)}) and 10 rows or more, "
                        f"found {data.shape[1]} columns and {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise LineError(f"{path} holds a value that is not a finite number")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise LineError(f"{path}: time is not strictly increasing")
    return {name: data[:, k] for k, name in enumerate(COLUMNS)}


def lock_and_frequency(edge_times, t_end, window, band=LOCK_BAND, periods=LOCK_PERIODS):
    """(t_L, f) of one clock: f over the edges in [t_end - window, t_end],
    t_L the start of the first window of `periods` periods after which every
    such window (moving by one period) to t_end has a mean frequency within
    band of f; t_L is None when the last such window is outside the band."""
    edge_times = np.asarray(edge_times, dtype=float)
    used = edge_times[edge_times <= t_end]
    inside = used[used >= t_end - window]
    if inside.size < 3:
        raise LineError(f"{inside.size} clock edges in the last {window:g} s: the loop did not run")
    if used.size < periods + 2:
        raise LineError(f"{used.size} clock edges in the record, fewer than {periods + 2}")
    f = (inside.size - 1) / (inside[-1] - inside[0])
    mean = periods / (used[periods:] - used[:-periods])  # window k starts at used[k]
    off = np.nonzero(np.abs(mean / f - 1.0) > band)[0]
    if off.size == 0:
        return float(used[0]), float(f)
    if off[-1] == mean.size - 1:
        return None, float(f)
    return float(used[off[-1] + 1]), float(f)


def _frequency(edge_times, t_start, t_stop):
    inside = edge_times[(edge_times >= t_start) & (edge_times <= t_stop)]
    if inside.size < 3:
        raise LineError(f"{inside.size} clock edges in [{t_start:g}, {t_stop:g}] s, fewer than 3")
    return (inside.size - 1) / (inside[-1] - inside[0])


def measure_run(record, vdd, ten, window):
    """f1, f2, f2/f1, the lock time in ms (the later of the two; nan if a
    clock never settles), the ratio's drift (second half of the window minus
    first half) and, in "refusal", why the run cannot make the figure (or
    None)."""
    t = record["time"]
    t_end = float(t[-1])
    if not 0 < window < t_end - ten:
        raise LineError(f"the window ({window:g} s) does not fit between EN ({ten:g} s) and the end ({t_end:g} s)")
    found = {}
    halves = {}
    t_mid = t_end - window / 2.0
    for name in ("ck1", "ck2"):
        times = edges.rising_edges(t, record[name], vdd / 2.0, vdd / 5.0)
        found[name] = lock_and_frequency(times, t_end, window)
        halves[name] = (_frequency(times, t_end - window, t_mid), _frequency(times, t_mid, t_end))
    f1, f2 = found["ck1"][1], found["ck2"][1]
    drift = halves["ck2"][1] / halves["ck1"][1] - halves["ck2"][0] / halves["ck1"][0]
    refusal = None
    never = [name.upper() for name in ("ck1", "ck2") if found[name][0] is None]
    if never:
        t_lock = math.nan
        refusal = (f"at {vdd:g} V {' and '.join(never)} never settle{'s' if len(never) == 1 else ''}: the last "
                   f"{LOCK_PERIODS}-period window is "
                   f"outside the {LOCK_BAND:.1%} band around the mean frequency over the last {window * 1e3:g} ms")
    else:
        t_lock = max(found["ck1"][0], found["ck2"][0])
        if t_lock > t_end - window:
            refusal = (f"at {vdd:g} V a loop is not locked before the averaging window (the last "
                       f"{window * 1e3:g} ms of {t_end * 1e3:g} ms): its last {LOCK_PERIODS}-period window outside "
                       f"the {LOCK_BAND:.1%} band starts {(t_lock - ten) * 1e3:.3f} ms after EN")
    return {"f1_hz": f1, "f2_hz": f2, "f2_f1": f2 / f1, "lock_ms": (t_lock - ten) * 1e3, "drift": drift,
            "refusal": refusal}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m celsius.line",
        description="Line sensitivity in C/V from 'name = value' lines (" + " ".join(NAMES) + "), "
                    "or, with --lo and --hi, from two whole-circuit records and (" + " ".join(RUN_NAMES) + ").")
    parser.add_argument("values")
    parser.add_argument("--lo", help="record at vdd_lo: time ck1 ck2")
    parser.add_argument("--hi", help="record at vdd_hi: time ck1 ck2")
    parser.add_argument("--window", type=float, default=1e-3, help="averaging window at the end of each record, s")
    parser.add_argument("--max-drift", type=float, default=0.2,
                        help="largest drift of f2/f1 across the window at either supply, in C/V")
    args = parser.parse_args(args=sys.argv[1:] if argv is None else argv)
    if (args.lo is None) != (args.hi is None):
        parser.error("--lo and --hi go together")
    info = {}
    refusals = []
    try:
        if args.lo is None:
            v = read_values(args.values)
        else:
            v = read_values(args.values, RUN_NAMES)
            if not (math.isfinite(args.window) and math.isfinite(args.max_drift) and args.max_drift > 0):
                raise LineError("the window and max-drift must be finite, max-drift > 0")
            for side, path in (("lo", args.lo), ("hi", args.hi)):
                run = measure_run(read_record(path), v[f"vdd_{side}"], v["ten"], args.window)
                reason = run.pop("refusal")
                if reason:
                    refusals.append(reason)
                v[f"ratio_{side}"] = run.pop("f2_f1")
                info[f"f2_f1_{side}"] = v[f"ratio_{side}"]
                info.update({f"{name}_{side}": value for name, value in run.items()})
        if not 1.0 < v["ratio_10c"] < v["ratio_60c"]:
            raise LineError(f"ratio_10c = {v['ratio_10c']:g}, ratio_60c = {v['ratio_60c']:g}: I2/I1 must exceed 1 "
                            "and rise with temperature (a current generator off or in a wrong state?)")
        s = slope_per_c(v["ratio_10c"], v["ratio_60c"])
        x = sensitivity_c_per_v(v["ratio_lo"], v["ratio_hi"], v["vdd_lo"], v["vdd_hi"], s)
        for side in ("lo", "hi") if info else ():
            drift = sensitivity_c_per_v(0.0, info.pop(f"drift_{side}"), v["vdd_lo"], v["vdd_hi"], s)
            info[f"drift_c_per_v_{side}"] = drift
            if drift > args.max_drift:
                refusals.append(f"at {v[f'vdd_{side}']:g} V f2/f1 still drifts across the window by "
                                f"{drift:.3g} C/V (more than {args.max_drift:g}): the loops have not settled")
    except (LineError, edges.WaveformError) as err:
        print(f"celsius.line: {err}", file=sys.stderr)
        return 2
    for side in ("lo", "hi"):
        for name in ("f1_hz", "f2_hz", "f2_f1", "lock_ms", "drift_c_per_v"):
            key = f"{name}_{side}"
            if key in info and math.isfinite(info[key]):
                print(f"{key} = {info[key]:.8g}")
    if info:
        print(f"slope_per_c = {s:.6g}")
    if refusals:
        # the information above stays, for diagnosis; the figure is not made
        for reason in refusals:
            print(f"celsius.line: {reason}", file=sys.stderr)
        return 2
    print(f"sensitivity_c_per_v = {x:.6g}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
