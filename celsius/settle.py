# ==========================================================================
# settle.py: settling time of a start-up transient
# ==========================================================================
"""Settling time of a start-up transient.

A signal has settled at the first time t_s after which it stays inside its
band around its final value until the end of the record:

    |x(t) - x_end| <= tol(x)     for every sample t >= t_s

where x_end is the mean over the last `tail` seconds of the record and the
band is relative (rel * |x_end|) or absolute (abs). Several signals settle
at the latest of their settling times. Times are counted from `t0` (the
supply ramp or the EN edge).

Command line: python3 -m celsius.settle FILE T0 NAME:KIND:TOL [NAME:KIND:TOL ...]
  FILE   ngspice wrdata table, in the order of the NAME arguments: either one
         time column then one column per signal (wr_singlescale), or a
         time, value pair per signal.
  KIND   rel or abs; TOL the band (fraction for rel, signal units for abs).
Prints 'settle_ms = X' (milliseconds after T0) and one line per signal.
"""

import math
import sys

import numpy as np


class SettleError(ValueError):
    pass


def settling_time(t, x, tol, t0=0.0, tail=20e-6):
    """Seconds from t0 after which x stays within tol of its final value."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or t.size < 3:
        raise SettleError("time and signal must be equal-length 1-D records of 3 samples or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise SettleError("the record holds a value that is not a finite number")
    if np.any(np.diff(t) < 0):
        raise SettleError("time does not increase")
    if not (tol > 0 and math.isfinite(tol)):
        raise SettleError(f"the band must be a positive number, not {tol}")
    if not t[0] <= t0 < t[-1]:
        raise SettleError(f"t0 = {t0} lies outside the record ({t[0]} to {t[-1]})")
    if t[-1] - t0 <= 2 * tail:
        raise SettleError("the record after t0 is too short to know the final value")
    last = t >= t[-1] - tail
    final = float(np.mean(x[last]))
    outside = np.nonzero(np.abs(x - final) > tol)[0]
    if outside.size == 0:
        return 0.0, final
    k = outside[-1]
    if t[k] >= t[-1] - tail:
        raise SettleError("the signal is still outside its band at the end of the record: it never settled")
    # The band is left at sample k and entered before sample k + 1.
    return max(float(t[k + 1]) - t0, 0.0), final


def band(final, kind, tol):
    if kind == "rel":
        if final == 0:
            raise SettleError("a relative band around a final value of zero")
        return abs(final) * tol
    if kind == "abs":
        return tol
    raise SettleError(f"band kind must be rel or abs, not {kind!r}")


def read_wrdata(path, count):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SettleError(f"cannot read {path}: {error}") from None
    if data.shape[1] == count + 1:
        return data[:, 0], [data[:, k + 1] for k in range(count)]
    if data.shape[1] == 2 * count:
        return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]
    raise SettleError(f"{path} has {data.shape[1]} columns, expected {count + 1} or {2 * count} for {count} signals")


def main(argv):
    if len(argv) < 3:
        raise SettleError("usage: python3 -m celsius.settle FILE T0 NAME:KIND:TOL [...]")
    path, specs = argv[0], argv[2:]
    try:
        t0 = float(argv[1])
        parsed = [(name, kind, float(tol)) for name, kind, tol in (spec.split(":") for spec in specs)]
    except ValueError:
        raise SettleError(f"garbled arguments: {' '.join(argv[1:])}") from None
    t, signals = read_wrdata(path, len(parsed))
    worst = 0.0
    for (name, kind, tol), x in zip(parsed, signals):
        final = float(np.mean(x[t >= t[-1] - 20e-6]))
        seconds, final = settling_time(t, x, band(final, kind, tol), t0)
        print(f"settle_{name}_ms_info: {seconds * 1e3:.4f} (final {final:.6g})")
        worst = max(worst, seconds)
    print(f"settle_ms = {worst * 1e3:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SettleError as error:
        print(f"celsius.settle: error: {error}", file=sys.stderr)
        sys.exit(2)
