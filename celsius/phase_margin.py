# ==========================================================================
# phase_margin.py: phase margin from an AC sweep of a loop gain
# ==========================================================================
"""Phase margin from an AC sweep of a loop gain.

L(f) is the return ratio of a negative-feedback loop (closed loop
A / (1 + L)), so a stable loop's phase starts near 0 deg (or -90 deg with an
integrator) at low frequency. The phase is unwrapped along the sweep and
shifted by whole turns so that its first point lies in (-180, 180] deg.
At each frequency where |L| crosses 1 (log-log interpolation between
samples, phase interpolated in log f),

    PM = 180 + phase(f_u)   [deg]

and where |L| crosses 1 more than once the smallest margin is reported,
with its frequency.

Command line: ``python3 -m celsius.phase_margin FILE`` reads the file that ngspice's
``wrdata FILE v(loop)`` writes after an AC analysis: three columns,

    frequency_hz  re(L)  im(L)

(an optional first line of names from ``set wr_vecnames`` is skipped;
``#``/``*`` lines are comments). Four columns ``frequency 0 re im``, as
written when the scale is complex, are read too. It prints ``pm_deg = X``
and ``unity_hz = F``, and exits with status 2 and a message on missing or
garbled input or a gain that never crosses 1.
"""

import sys

import numpy as np


class LoopError(ValueError):
    """A sweep that a phase margin cannot be taken from."""


def _sweep(freq, values, what):
    f = np.asarray(freq, dtype=float)
    if f.ndim != 1 or f.size < 2:
        raise LoopError("the sweep needs at least two frequencies")
    if np.size(values) != f.size:
        raise LoopError(f"{f.size} frequencies but {np.size(values)} {what}")
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise LoopError("frequencies must be finite and positive")
    if np.any(np.diff(f) <= 0):
        raise LoopError("frequencies must rise strictly")
    return f


def phase_margin(freq, loop_gain):
    """(unity_hz, pm_deg) from complex loop-gain samples."""
    g = np.asarray(loop_gain, dtype=complex)
    f = _sweep(freq, g, "gain values")
    if not np.all(np.isfinite(g)):
        raise LoopError("a gain value is not finite")
    if np.any(g == 0):
        raise LoopError("a gain value is zero: no phase")
    return phase_margin_polar(f, np.abs(g), np.degrees(np.angle(g)))


def phase_margin_polar(freq, magnitude, phase_deg, db=False):
    """(unity_hz, pm_deg) from magnitude (linear, or dB with db=True) and phase in degrees."""
    f = _sweep(freq, magnitude, "magnitudes")
    mag = np.asarray(magnitude, dtype=float)
    ph = np.asarray(phase_deg, dtype=float)
    if ph.shape != mag.shape:
        raise LoopError(f"{mag.size} magnitudes but {ph.size} phases")
    if not (np.all(np.isfinite(mag)) and np.all(np.isfinite(ph))):
        raise LoopError("a magnitude or phase is not finite")
    level = mag if db else np.log10(np.where(mag > 0, mag, np.nan)) * 20.0
    if not np.all(np.isfinite(level)):
        raise LoopError("a magnitude is zero or negative")
    phase = np.degrees(np.unwrap(np.radians(ph)))
    phase -= 360.0 * np.ceil((phase[0] - 180.0) / 360.0)
    logf = np.log10(f)
    found = []
    for k in range(f.size - 1):
        a, b = level[k], level[k + 1]
        if a == 0.0:
            x = logf[k]
        elif (a > 0) != (b > 0) and b != 0.0:
            x = logf[k] + (0.0 - a) * (logf[k + 1] - logf[k]) / (b - a)
        else:
            continue
        p = np.interp(x, logf, phase)
        found.append((180.0 + p, 10.0 ** x))
    if level[-1] == 0.0:
        found.append((180.0 + phase[-1], f[-1]))
    if not found:
        raise LoopError(f"|L| never crosses 1 (from {level.min():.3g} to {level.max():.3g} dB)")
    pm, fu = min(found)
    return float(fu), float(pm)


def read_wrdata(path):
    """(freq, complex gain) from an AC wrdata file (see the module's text)."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as err:
        raise LoopError(f"{path}: cannot read ({err.strerror})") from None
    rows = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text[0] in "#*":
            continue
        try:
            values = [float(word) for word in text.split()]
        except ValueError:
            if not rows and number == _first_content(lines):
                continue  # a line of vector names
            raise LoopError(f"{path}:{number}: not a row of numbers: {text[:60]!r}") from None
        if len(values) == 4:
            values = [values[0], values[2], values[3]]
        if len(values) != 3:
            raise LoopError(f"{path}:{number}: {len(values)} columns, expected 3 (frequency re im)")
        rows.append(values)
    if len(rows) < 2:
        raise LoopError(f"{path}: fewer than two rows")
    table = np.array(rows)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def _first_content(lines):
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if text and text[0] not in "#*":
            return number
    return 0


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python3 -m celsius.phase_margin FILE  (columns: frequency re(L) im(L))", file=sys.stderr)
        return 2
    try:
        unity, pm = phase_margin(*read_wrdata(args[0]))
    except LoopError as err:
        print(f"celsius.phase_margin: {err}", file=sys.stderr)
        return 2
    print(f"pm_deg = {pm:.6g}")
    print(f"unity_hz = {unity:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
