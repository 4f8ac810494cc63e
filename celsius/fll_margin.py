# ==========================================================================
# fll_margin.py: phase margin of the sampled frequency-locked loop
# ==========================================================================
"""Phase margin of the sampled frequency-locked loop (cfc).

Small-signal loop, broken at the famp input (v = V_IN- - VREF), at a lock point:

  famp          i   = gm * v                      (current into VC)
  loop filter   VC  = i * Z(s)                    C_OUT from VC to REP, the replica
                                                  diode g_rep under REP (the zero
                                                  resistor), famp output g_o = gm/a0,
                                                  c_vc on VC and c_rep on REP to ground
  vco           df  = k_vco * VC                  (Hz/V)
  scr           di  = c_sc * vref * df            (charge per period times df)
  V_IN- node    v   = -di / (s*c_in + g_sc)       g_sc = f_lock * c_sc (the SC resistor)
  sampling      the charge of a period leaves, on average, half a period later:
                exp(-s*T/2), T = 1/f_lock

  L(s) = gm * Z(s) * k_vco * c_sc * vref * exp(-s*T/2) / (s*c_in + g_sc)

The phase margin is 180 deg + arg L(j w_c) at every crossing |L(j w_c)| = 1; the
smallest is reported.

Command line: python3 -m celsius.fll_margin FILE
FILE holds lines "name = value" (SI units; '#' or '*' starts a comment). A name
ending in _<n> belongs to loop n only, other names are shared by all loops. One
line "pm_deg = <number>" is printed per loop, in loop order.
"""

import math
import sys

import numpy as np

REQUIRED = ("gm", "a0", "g_rep", "c_out", "c_in", "c_sc", "vref", "k_vco", "f_lock")
OPTIONAL = {"c_vc": 0.0, "c_rep": 0.0}
POSITIVE = REQUIRED + ("c_vc", "c_rep")


class FigureError(ValueError):
    """A block figure is missing, garbled or out of its physical range."""


def filter_impedance(s, p):
    """VC / i for the loop filter: nodal solve of VC and REP."""
    g_o = p["gm"] / p["a0"]
    y_c = s * p["c_out"]
    y11 = g_o + s * p["c_vc"] + y_c
    y22 = p["g_rep"] + s * p["c_rep"] + y_c
    det = y11 * y22 - y_c * y_c
    return y22 / det


def loop_gain(s, p):
    """Open-loop gain L(s) of the sampled FLL (positive means negative feedback)."""
    g_sc = p["f_lock"] * p["c_sc"]
    delay = np.exp(-s / (2.0 * p["f_lock"]))
    return (p["gm"] * filter_impedance(s, p) * p["k_vco"] * p["c_sc"] * p["vref"]
            * delay / (s * p["c_in"] + g_sc))


def phase_margin(p, points=20000):
    """Return (pm_deg, f_c_hz) at the crossing with the smallest margin."""
    check(p)
    f_hi = p["f_lock"] / 2.0          # Nyquist of the sampled loop
    f = np.logspace(math.log10(f_hi) - 9.0, math.log10(f_hi), points)
    s = 2j * math.pi * f
    mag = np.abs(loop_gain(s, p))
    if mag[0] <= 1.0:
        raise FigureError("loop gain below 1 at the lowest frequency: no crossing")
    idx = np.nonzero((mag[:-1] > 1.0) & (mag[1:] <= 1.0))[0]
    if idx.size == 0:
        raise FigureError("loop gain stays above 1 up to f_lock/2: unstable sampled loop")
    best = None
    for i in idx:
        # refine the crossing by bisection in log f
        lo, hi = f[i], f[i + 1]
        for _ in range(60):
            mid = math.sqrt(lo * hi)
            if abs(loop_gain(2j * math.pi * mid, p)) > 1.0:
                lo = mid
            else:
                hi = mid
        fc = math.sqrt(lo * hi)
        ph = np.angle(loop_gain(2j * math.pi * fc, p), deg=True)
        # unwrap against the low-frequency phase (type-1/2 loop: -90..-180 deg)
        ph_path = np.unwrap(np.angle(loop_gain(2j * math.pi * np.logspace(
            math.log10(f[0]), math.log10(fc), 4000), p)))
        ph = math.degrees(ph_path[-1])
        pm = 180.0 + ph
        if best is None or pm < best[0]:
            best = (pm, fc)
    return best


def check(p):
    for k in REQUIRED:
        if k not in p:
            raise FigureError(f"missing figure: {k}")
    for k in POSITIVE:
        v = p.get(k, OPTIONAL.get(k))
        if not isinstance(v, float) or not math.isfinite(v):
            raise FigureError(f"figure {k} is not a finite number")
        if v < 0.0 or (k in REQUIRED and v == 0.0):
            raise FigureError(f"figure {k} = {v} out of range (must be > 0)")


def parse(text):
    """Parse "name = value" lines into {loop: params}; loop 0 means a single loop."""
    shared, per_loop = {}, {}
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if "=" not in line:
            raise FigureError(f"line {n}: expected 'name = value': {raw.strip()!r}")
        name, _, val = (x.strip() for x in line.partition("="))
        try:
            value = float(val)
        except ValueError:
            raise FigureError(f"line {n}: value of {name!r} is not a number: {val!r}")
        base, sep, tag = name.rpartition("_")
        if sep and tag.isdigit() and base in REQUIRED + tuple(OPTIONAL):
            per_loop.setdefault(int(tag), {})[base] = value
        elif name in REQUIRED or name in OPTIONAL:
            shared[name] = value
        # other names (e.g. a deck's extra prints) are ignored
    loops = {}
    for tag in sorted(per_loop) or [0]:
        p = dict(OPTIONAL)
        p.update(shared)
        p.update(per_loop.get(tag, {}))
        check(p)
        loops[tag] = p
    return loops


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m celsius.fll_margin FILE", file=sys.stderr)
        return 2
    try:
        with open(argv[0], encoding="utf-8") as fh:
            loops = parse(fh.read())
        results = [(tag, phase_margin(p)) for tag, p in loops.items()]
    except OSError as exc:
        print(f"fll: cannot read {argv[0]}: {exc.strerror}", file=sys.stderr)
        return 1
    except FigureError as exc:
        print(f"fll: {argv[0]}: {exc}", file=sys.stderr)
        return 1
    for tag, (pm, fc) in results:
        print(f"pm_deg = {pm:.2f}")
        print(f"# loop {tag}: crossover {fc:.1f} Hz", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
