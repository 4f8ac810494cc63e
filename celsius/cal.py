# ==========================================================================
# cal.py: two-point calibration and box-method temperature coefficient
# ==========================================================================
"""Two-point calibration and box-method temperature coefficient.

Calibration (specification, binding rows): the ratio r(T) = I2/I1 rises
linearly with temperature; a straight line through its 10 C and 60 C points
turns it into a temperature,

    T_est = 10 + (r - r10) * 50 / (r60 - r10),

and the calibration error at each point is T_est - T.

Temperature coefficient, box method over the quantity's range:

    tc = (max - min) / (mean * (Tmax - Tmin)) * 1e6   [ppm/C]

Command line: ``python3 -m celsius.cal FILE`` reads a whitespace table, one
row per temperature, with the columns

    temp_c  vd1_mv  i1  i2

as ngspice writes them with ``echo`` lines or with ``wrdata`` after
``set wr_singlescale`` (4 columns). Plain ``wrdata`` repeats the sweep's
scale before every vector (``temp vd1_mv temp i1 temp i2``, 6 columns); that
layout is read too, and its scale columns must agree. An optional first line
of column names (``set wr_vecnames``) is skipped; lines starting with ``#``
or ``*`` are comments. It prints ``tc_ppm = X`` (the TC of vd1_mv) and
``cal_error_c = E`` once per temperature, in the table's order, and exits
with status 2 and a message on missing or garbled input.
"""

import sys

import numpy as np

CAL_LO_C = 10.0
CAL_HI_C = 60.0


class CalError(ValueError):
    """Input that calibration or the TC cannot use."""


def _finite_pair(temps, values, what):
    t = np.asarray(temps, dtype=float)
    v = np.asarray(values, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise CalError(f"{what}: temperatures and values must be 1-D sequences")
    if t.size != v.size:
        raise CalError(f"{what}: {t.size} temperatures but {v.size} values")
    if t.size == 0:
        raise CalError(f"{what}: no points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise CalError(f"{what}: a temperature or value is not finite")
    return t, v


def _point(t, r, temp_c):
    hits = np.flatnonzero(np.isclose(t, temp_c, rtol=0.0, atol=1e-6))
    if hits.size == 0:
        raise CalError(f"calibration: no point at {temp_c:g} C")
    if hits.size > 1 and not np.allclose(r[hits], r[hits[0]]):
        raise CalError(f"calibration: {hits.size} different ratios at {temp_c:g} C")
    return r[hits[0]]


def two_point(temps_c, ratios):
    """Calibrate r(T) through its 10 C and 60 C points.

    Returns (t_est, error): arrays of the estimated temperature and of
    t_est - T at every point, in the input's order.
    """
    t, r = _finite_pair(temps_c, ratios, "calibration")
    r10 = _point(t, r, CAL_LO_C)
    r60 = _point(t, r, CAL_HI_C)
    if r60 == r10:
        raise CalError("calibration: the ratio is equal at 10 C and 60 C (zero slope)")
    t_est = CAL_LO_C + (r - r10) * (CAL_HI_C - CAL_LO_C) / (r60 - r10)
    return t_est, t_est - t


def tc_box_ppm(temps_c, values):
    """Box-method temperature coefficient of values over temps_c, in ppm/C."""
    t, v = _finite_pair(temps_c, values, "tc")
    span = t.max() - t.min()
    if span <= 0:
        raise CalError("tc: needs two different temperatures")
    mean = v.mean()
    if mean == 0:
        raise CalError("tc: the mean of the quantity is zero")
    return float((v.max() - v.min()) / (abs(mean) * span) * 1e6)


def read_table(path):
    """Read temp_c, vd1_mv, i1, i2 columns (see the module's text)."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as err:
        raise CalError(f"{path}: cannot read ({err.strerror})") from None
    rows = []
    first_data = True
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text[0] in "#*":
            continue
        words = text.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            if first_data and not rows and not any(_is_number(word) for word in words):
                first_data = False
                continue  # a line of column names
            raise CalError(f"{path}:{number}: not a row of numbers: {text[:60]!r}") from None
        first_data = False
        if len(values) == 6:
            scale = values[0::2]
            if not np.allclose(scale, scale[0], rtol=1e-9, atol=1e-12):
                raise CalError(f"{path}:{number}: wrdata scale columns disagree: {scale}")
            values = [scale[0], values[1], values[3], values[5]]
        if len(values) != 4:
            raise CalError(f"{path}:{number}: {len(words)} columns, expected 4 "
                           "(temp_c vd1_mv i1 i2) or 6 (wrdata)")
        rows.append(values)
    if not rows:
        raise CalError(f"{path}: no rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise CalError(f"{path}: a value is not finite")
    return {"temp_c": table[:, 0], "vd1_mv": table[:, 1], "i1": table[:, 2], "i2": table[:, 3]}


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def report(table):
    """The lines that the command prints for a table from read_table."""
    if np.any(table["i1"] == 0):
        raise CalError("i1 is zero at some temperature: no ratio")
    ratio = table["i2"] / table["i1"]
    lines = [f"tc_ppm = {tc_box_ppm(table['temp_c'], table['vd1_mv']):.6g}"]
    _, error = two_point(table["temp_c"], ratio)
    lines += [f"cal_error_c = {e:.6g}" for e in error]
    return lines


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python3 -m celsius.cal FILE  (columns: temp_c vd1_mv i1 i2)", file=sys.stderr)
        return 2
    try:
        lines = report(read_table(args[0]))
    except CalError as err:
        print(f"celsius.cal: {err}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
