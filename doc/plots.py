# ==========================================================================
# plots.py: the datasheet's curves from one sign-off run
# ==========================================================================
import argparse
import io
import os
import re
import sys
from pathlib import Path

import numpy as np
from PIL import Image

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib                                  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt                    # noqa: E402

from celsius import cal, convert, edges            # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
SIZE_IN = (6.0, 4.0)
DPI     = 100


class PlotError(ValueError):
    """An input that the plots cannot use."""


# ---------------------------------------------------------------- inputs
def read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: cannot read ({error})") from None


def corner_line(folder):
    """Signoff's first deck line, e.g. 'ss, 1.62 V, 0 C, res high, cap high'."""
    first = read_text(folder / "run.sp").splitlines()[:1]
    found = re.match(r"\* run at (\S+), ([0-9.]+) V, (-?[0-9.]+) C", first[0]) if first else None
    if not found:
        raise PlotError(f"{folder / 'run.sp'}: no '* run at PROCESS, VDD V, TEMP C' first line")
    return found.group(1), float(found.group(2)), float(found.group(3))


def netlists(folder):
    """Each cell of a bench run and whether it was extracted or a schematic."""
    kinds = {}
    for line in read_text(folder / "cells.spice").splitlines():
        found = re.fullmatch(r"\* (\w+)(, extracted by Magic)?", line.strip())
        if found:
            kinds[found.group(1)] = "extracted" if found.group(2) else "schematic"
    if "cgen" not in kinds:
        raise PlotError(f"{folder / 'cells.spice'}: no cgen among the cells it lists")
    return kinds


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not found:
        raise PlotError(f"not a SPICE number: {text!r}")
    return float(found.group(1)) * scale.get(found.group(2), 1.0)


def deck_parameter(folder, name):
    found = re.findall(rf"^\.param {name}=(\S+)", read_text(folder / "run.sp"), re.MULTILINE)
    if not found:
        raise PlotError(f"{folder / 'run.sp'}: no .param {name}")
    return spice_number(found[-1])


def dc_table(folder):
    """Table of one cgen_dc run, in rising temperature, or None if it refused."""
    path = folder / "cgen_dc.dat"
    if not path.exists():
        if "cgen_dc: refused:" in read_text(folder / "run.log"):
            return None
        raise PlotError(f"{path}: missing, and the run's log records no refusal")
    try:
        table = cal.read_table(path)
    except cal.CalError as error:
        raise PlotError(str(error)) from None
    order = np.argsort(table["temp_c"])
    return {key: value[order] for key, value in table.items()}


def dc_runs(run):
    """cgen_dc at each corner, its seeds, the refused seeds and the netlists."""
    root = run / "spec" / "cgen_dc"
    corners, seeds, refused = {}, {c: [] for c in CORNERS}, []
    for corner in CORNERS:
        table = dc_table(root / corner)
        if table is None:
            raise PlotError(f"{root / corner}: the corner's own run refused its state")
        corners[corner] = table
        numbers = sorted(int(p.name.rsplit("_", 1)[1]) for p in root.glob(f"{corner}_sample_*"))
        if not numbers:
            raise PlotError(f"{root}: no mismatch seeds at {corner}")
        for number in numbers:
            table = dc_table(root / f"{corner}_sample_{number}")
            if table is None:
                refused.append(f"{corner} {number}")
            else:
                seeds[corner].append(table)
    return corners, seeds, refused, netlists(root / "tt")


def calibrated_error(table):
    try:
        _, error = cal.two_point(table["temp_c"], table["i2"] / table["i1"])
    except cal.CalError as err:
        raise PlotError(str(err)) from None
    return error


def conversion(folder):
    """Edges of CK1 and CK2, BUSY, DONE and EN of one convert run."""
    path = folder / "convert.dat"
    names = ("time", "ck1", "ck2", "busy", "done")
    columns = [convert.COLUMNS.index(name) for name in names]
    try:
        with open(path, encoding="utf-8") as handle:
            width = len(handle.readline().split())
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: cannot read ({error})") from None
    if width != len(convert.COLUMNS):
        raise PlotError(f"{path}: {width} columns, expected {len(convert.COLUMNS)} ({' '.join(convert.COLUMNS)})")

    # Only the columns drawn: the record runs to 160 MB.
    try:
        data = np.loadtxt(path, usecols=columns, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: cannot read ({error})") from None
    record = dict(zip(names, data.T))
    _, vdd, _ = corner_line(folder)
    threshold, hysteresis = vdd / 2, vdd / 5
    try:
        t = record["time"]
        busy = convert.first_rise(t, record["busy"], threshold, hysteresis, "BUSY")
        done = convert.first_rise(t, record["done"], threshold, hysteresis, "DONE")
        clocks = {}
        for name in ("ck1", "ck2"):
            times = edges.rising_edges(t, record[name], threshold, hysteresis)
            since, final = convert.locked_since(times, busy, done)
            clocks[name] = (times, since, final)
    except (edges.WaveformError, convert.ConvertError) as error:
        raise PlotError(f"{path}: {error}") from None
    return {"busy": busy, "done": done, "en": deck_parameter(folder, "ten"), "clocks": clocks,
            "netlists": netlists(folder)}


# ---------------------------------------------------------------- figures
def netlist_text(kinds, cells):
    extracted = [c for c in cells if kinds.get(c) == "extracted"]
    schematic = [c for c in cells if kinds.get(c) == "schematic"]
    parts = []
    if extracted:
        parts.append(", ".join(extracted) + " extracted (Magic, C only)")
    if schematic:
        parts.append(", ".join(schematic) + " schematic")
    return "; ".join(parts)


def figure(title, name, netlist):
    fig, ax = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    fig.suptitle(title, fontsize=10, y=0.985)
    ax.set_title(f"{netlist}; {name}", fontsize=7.5)
    ax.grid(True, linewidth=0.4, alpha=0.5)
    ax.tick_params(labelsize=8)
    return fig, ax


def save(fig, path):
    fig.tight_layout(rect=(0, 0, 1, 0.97))
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=DPI, format="png")
    plt.close(fig)

    # 256 colours: a third of the size, and the lines look the same
    image = Image.open(buffer).convert("RGB").quantize(colors=256)
    image.save(path, optimize=True)
    print(f"plots: {path} ({os.path.getsize(path) // 1024} kB)")


def limit_lines(ax, low, high):
    for value in (low, high):
        ax.axhline(value, color="black", linestyle="--", linewidth=0.8)


def plot_ratio(corners, kinds, name, path):
    fig, ax = figure("I2/I1 against temperature, three corners", name, netlist_text(kinds, ["cgen", "nbias"]))
    for corner, table in corners.items():
        ax.plot(table["temp_c"], table["i2"] / table["i1"], "o-", markersize=3, color=COLOURS[corner],
                label=corner)
    ax.set_xlabel("temperature (C)", fontsize=8)
    ax.set_ylabel("I2/I1", fontsize=8)
    ax.legend(fontsize=8)
    save(fig, path)


def plot_seeded(ax, corners, seeds, value):
    """Each corner's mismatch seeds thin, the corner itself bold."""
    for corner in CORNERS:
        for table in seeds[corner]:
            ax.plot(table["temp_c"], value(table), color=COLOURS[corner], linewidth=0.5, alpha=0.35)
        table = corners[corner]
        ax.plot(table["temp_c"], value(table), "o-", markersize=3, linewidth=1.8,
                color=COLOURS[corner], label=f"{corner} ({len(seeds[corner])} seeds, thin)")


def plot_cal_error(corners, seeds, refused, kinds, name, path):
    fig, ax = figure("I2/I1 error after a line through 10 and 60 C", name,
                     netlist_text(kinds, ["cgen", "nbias"]))
    plot_seeded(ax, corners, seeds, calibrated_error)
    limit_lines(ax, -2.0, 2.0)
    ax.set_xlabel("temperature (C)", fontsize=8)
    ax.set_ylabel("error (C)", fontsize=8)
    ax.legend(fontsize=7, loc="lower left")
    note(ax, refused)
    save(fig, path)


def plot_vd1(corners, seeds, refused, kinds, name, path):
    fig, ax = figure("Sensing drain voltage VD1 against temperature", name,
                     netlist_text(kinds, ["cgen", "nbias"]))
    plot_seeded(ax, corners, seeds, lambda table: table["vd1_mv"])
    limit_lines(ax, 7.0, 9.0)
    ax.set_ylim(6.0, max(10.0, ax.get_ylim()[1]))
    ax.set_xlabel("temperature (C)", fontsize=8)
    ax.set_ylabel("VD1 (mV)", fontsize=8)
    ax.legend(fontsize=7, loc="lower left")
    note(ax, refused)
    save(fig, path)


def note(ax, refused):
    text = "refused as not started: " + (", ".join(refused) if refused else "none")
    ax.text(0.99, 0.02, text, transform=ax.transAxes, ha="right", va="bottom", fontsize=6.5)


def plot_lock(runs, name, path):
    kinds = runs["tt"]["netlists"]
    fig, axes = plt.subplots(2, 1, figsize=SIZE_IN, dpi=DPI, sharex=True)
    fig.suptitle("Lock of both loops after EN: frequency of each period", fontsize=10, y=0.985)
    axes[0].set_title(netlist_text(kinds, ["cgen", "nbias", "famp", "scr", "vco"]) + "; logic RTL; "
                      + name, fontsize=7)
    for ax, clock in zip(axes, ("ck1", "ck2")):
        level = 0.95
        for corner, result in runs.items():
            times, since, final = result["clocks"][clock]
            middle = (times[1:] + times[:-1]) / 2
            frequency = 1.0 / np.diff(times)
            lock = "not locked" if since is None else f"locked {(since - result['en']) * 1e3:.4g} ms"
            ax.plot(middle * 1e3, frequency / 1e3, linewidth=0.9, color=COLOURS[corner],
                    label=f"{corner}: {lock}")
            ax.plot([result["busy"] * 1e3, result["done"] * 1e3], [level, level], linewidth=3,
                    color=COLOURS[corner], transform=ax.get_xaxis_transform(), solid_capstyle="butt")
            level -= 0.05
            if since is not None:
                ax.axvline(since * 1e3, color=COLOURS[corner], linestyle=":", linewidth=0.9)
        finals = [result["clocks"][clock][2] / 1e3 for result in runs.values()]
        ax.set_ylim(0.4 * min(finals), 1.3 * max(finals))
        ax.set_ylabel(f"f of {clock.upper()} (kHz)", fontsize=8)
        ax.grid(True, linewidth=0.4, alpha=0.5)
        ax.tick_params(labelsize=8)
        ax.legend(fontsize=6.5, loc="lower right")
    en = runs["tt"]["en"] * 1e3
    axes[1].set_xlabel(f"time (ms); EN rises at {en:g} ms; bars: counting window (BUSY to DONE)",
                       fontsize=8)
    save(fig, path)


def timing_line(corner, result):
    words = [f"plots: convert {corner}: EN {result['en'] * 1e3:.6g} ms, BUSY {result['busy'] * 1e3:.6g} ms, "
             f"DONE {result['done'] * 1e3:.6g} ms"]
    for clock, (_, since, final) in result["clocks"].items():
        lock = "not locked" if since is None else f"locked {(since - result['en']) * 1e3:.8g} ms after EN"
        words.append(f"{clock.upper()} {final:.8g} Hz in the window, {lock}")
    return "; ".join(words)


# ---------------------------------------------------------------- main
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py",
                                     description="The datasheet's PNGs from one sign-off run folder.")
    parser.add_argument("run", nargs="?", default="build/signoff/celsius", help="the run folder")
    parser.add_argument("--name", help="the run as every title names it (default: sign-off run in RUN)")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent / "img"),
                        help="folder for i2_i1.png, cal_error.png, vd1.png, lock.png (default doc/img)")
    args = parser.parse_args(argv)
    run = Path(args.run)
    name = args.name or f"sign-off run in {args.run}"
    out = Path(args.out)

    try:
        if not (run / "spec").is_dir():
            raise PlotError(f"{run}: not a sign-off run folder (no spec/)")
        corners, seeds, refused, kinds = dc_runs(run)
        runs = {corner: conversion(run / "spec" / "convert" / corner) for corner in CORNERS}
        for corner, result in runs.items():
            print(timing_line(corner, result))
        out.mkdir(parents=True, exist_ok=True)
        plot_ratio(corners, kinds, name, out / "i2_i1.png")
        plot_cal_error(corners, seeds, refused, kinds, name, out / "cal_error.png")
        plot_vd1(corners, seeds, refused, kinds, name, out / "vd1.png")
        plot_lock(runs, name, out / "lock.png")
    except PlotError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
