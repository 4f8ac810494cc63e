# ==========================================================================
# lock.py: lock, period spread and ratio windows of both loops
# ==========================================================================
"""For each clock of a two-loop record (time ck1 ck2) after both locks:

    lock_ms        t_L - ten, t_L from celsius.line.lock_and_frequency
    spread_pct     rms of (P_k+1 - P_k) / mean(P) / sqrt(2), periods P in the
                   window: the rms spread of one period, period to period
    ratio_span_pct (max - min) / mean of f2/f1 over windows of 16 CK1 periods
                   moving by one period, f2 from the CK2 edges inside; the
                   count's 64-period windows spread less than these
    f2_f1          f2/f1 over the whole window, each from its first to its
                   last rising edge there (runs at two solver settings are
                   compared on it)

A clock not locked before the window fails the run (exit 2) after the
spreads are printed.
"""

import argparse
import math
import sys

import numpy as np

from celsius import edges
from celsius.line import LineError, lock_and_frequency, read_record

RATIO_PERIODS = 16


def spread_pct(edge_times):
    """rms period-to-period change over sqrt(2), in % of the mean period."""
    periods = np.diff(np.asarray(edge_times, dtype=float))
    if periods.size < 3:
        raise LineError(f"{periods.size} periods: too few for a spread")
    steps = np.diff(periods)
    return float(np.sqrt(np.mean(steps ** 2)) / math.sqrt(2.0) / np.mean(periods) * 100.0)


def ratio_span_pct(ck1, ck2, periods=RATIO_PERIODS):
    """Span of f2/f1 over windows of `periods` CK1 periods, moving by one."""
    ck1 = np.asarray(ck1, dtype=float)
    ck2 = np.asarray(ck2, dtype=float)
    ratios = []
    for start in range(0, ck1.size - periods):
        t_a, t_b = ck1[start], ck1[start + periods]
        inside = ck2[(ck2 >= t_a) & (ck2 <= t_b)]
        if inside.size < 3:
            raise LineError(f"{inside.size} CK2 edges in a {periods}-period window of CK1")
        f1 = periods / (t_b - t_a)
        f2 = (inside.size - 1) / (inside[-1] - inside[0])
        ratios.append(f2 / f1)
    if len(ratios) < 2:
        raise LineError(f"{len(ratios)} windows of {periods} CK1 periods: too few for a span")
    ratios = np.array(ratios)
    return float((ratios.max() - ratios.min()) / ratios.mean() * 100.0)


def mean_ratio(ck1, ck2):
    """f2/f1, each frequency from its first to its last edge."""
    rates = []
    for name, times in (("CK1", ck1), ("CK2", ck2)):
        times = np.asarray(times, dtype=float)
        if times.size < 3:
            raise LineError(f"{times.size} {name} edges: too few for a frequency")
        rates.append((times.size - 1) / (times[-1] - times[0]))
    return float(rates[1] / rates[0])


def measure(record, vdd, ten, window):
    """Figures over the last `window` seconds, and why the loops are not
    locked there (or None)."""
    t = record["time"]
    t_end = float(t[-1])
    if not 0 < window < t_end - ten:
        raise LineError(f"the window ({window:g} s) does not fit between EN ({ten:g} s) and the end ({t_end:g} s)")
    result = {}
    inside = {}
    refusal = None
    for name in ("ck1", "ck2"):
        times = edges.rising_edges(t, record[name], vdd / 2.0, vdd / 5.0)
        t_lock, _ = lock_and_frequency(times, t_end, window)
        if t_lock is None or t_lock > t_end - window:
            refusal = f"{name.upper()} is not locked before the window (the last {window * 1e3:g} ms)"
        else:
            result[f"lock_ms_{name}"] = (t_lock - ten) * 1e3
        inside[name] = times[times >= t_end - window]
        result[f"spread_pct_{name}"] = spread_pct(inside[name])
    result["ratio_span_pct"] = ratio_span_pct(inside["ck1"], inside["ck2"])
    result["f2_f1"] = mean_ratio(inside["ck1"], inside["ck2"])
    return result, refusal


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m celsius.lock")
    parser.add_argument("record")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--ten", type=float, required=True)
    parser.add_argument("--window", type=float, required=True)
    parser.add_argument("--tag", default="")
    args = parser.parse_args(args=sys.argv[1:] if argv is None else argv)
    try:
        result, refusal = measure(read_record(args.record), args.vdd, args.ten, args.window)
    except (LineError, edges.WaveformError) as err:
        print(f"celsius.lock: {err}", file=sys.stderr)
        return 2
    for name, value in result.items():
        print(f"{name}{args.tag} = {value:.6g}")
    if refusal:
        # spreads stay printed, for diagnosis; the run is not a locked one
        print(f"celsius.lock: {refusal}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
