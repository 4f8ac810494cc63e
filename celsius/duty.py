# ==========================================================================
# duty.py: CK duty's effect on f2/f1 through the scr
# ==========================================================================
"""f2/f1 moved by the two loops' CK duties, through the two-capacitor scr.

Each half period one capacitor C_h (C_SC/2, empty) joins C_IN- on IN and
leaves holding V at the half's end. With halves d*T and (1-d)*T, k =
C_IN-/(C_IN- + C_h) and u = I*T/(C_IN- + C_h), the ends are

    V_a = u (d + k (1-d)) / (1 - k^2)      V_b = u (1 - d + k d) / (1 - k^2)

and the famp holds the period's mean of V_IN- at VREF:

    mean = u S(d) / (2 (1 - k^2)),  S(d) = d (a + k b) + (1-d) (b + k a)

with a = d + k (1-d) and b = 1 - d + k d, so f = 1/T is proportional to
S(d). S is symmetric about d = 1/2: a duty error moves f only in second
order.

Command line: python3 -m celsius.duty FILE
FILE holds "name = value" lines with duty_1, duty_2 (0..1), c_half and
c_in (F). Prints f2f1_duty_pct = 100 (S(duty_2)/S(duty_1) - 1).
"""

import math
import sys

REQUIRED = ("duty_1", "duty_2", "c_half", "c_in")


class DutyError(ValueError):
    """A figure is missing, garbled or out of range."""


def mean_factor(duty, c_half, c_in):
    """S(d): the period's mean of V_IN- in units of I*T/(2 (C_IN- + C_h) (1 - k^2))."""
    if not 0.0 < duty < 1.0:
        raise DutyError(f"duty {duty} outside 0..1")
    if c_half <= 0.0 or c_in <= 0.0:
        raise DutyError("capacitances must be positive")
    k = c_in / (c_in + c_half)
    end_a = duty + k * (1.0 - duty)
    end_b = 1.0 - duty + k * duty
    return duty * (end_a + k * end_b) + (1.0 - duty) * (end_b + k * end_a)


def ratio_error_pct(duty_1, duty_2, c_half, c_in):
    """f2/f1 against I2/I1 in %, from the duties alone."""
    return 100.0 * (mean_factor(duty_2, c_half, c_in) / mean_factor(duty_1, c_half, c_in) - 1.0)


def parse(text):
    values = {}
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        name, sep, val = (x.strip() for x in line.partition("="))
        if not sep:
            raise DutyError(f"line {n}: expected 'name = value': {raw.strip()!r}")
        if name not in REQUIRED:
            continue
        try:
            values[name] = float(val)
        except ValueError:
            raise DutyError(f"line {n}: {name} is not a number: {val!r}")
        if not math.isfinite(values[name]):
            raise DutyError(f"line {n}: {name} is not finite")
    for name in REQUIRED:
        if name not in values:
            raise DutyError(f"missing figure: {name}")
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m celsius.duty FILE", file=sys.stderr)
        return 2
    try:
        with open(argv[0], encoding="utf-8") as fh:
            v = parse(fh.read())
        error = ratio_error_pct(v["duty_1"], v["duty_2"], v["c_half"], v["c_in"])
    except OSError as exc:
        print(f"duty: cannot read {argv[0]}: {exc.strerror}", file=sys.stderr)
        return 1
    except DutyError as exc:
        print(f"duty: {argv[0]}: {exc}", file=sys.stderr)
        return 1
    print(f"f2f1_duty_pct = {error:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
