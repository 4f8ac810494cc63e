# ==========================================================================
# test_plots.py: tests of the datasheet plot script
# ==========================================================================
"""Tests of doc/plots.py: a small run folder, and inputs it must refuse."""

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

CELLS = "* The cells of bench X\n* cgen, extracted by Magic\n.subckt cgen\n* nbias\n.subckt nbias\n"


def dc_folder(folder, vd1_mv=8.0):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n")
    (folder / "run.log").write_text("")
    (folder / "cells.spice").write_text(CELLS)
    rows = []
    for temp in range(70, -10, -10):
        ut = 1.380649e-23 * (temp + 273.15) / 1.602176634e-19
        i1 = 3e-9
        rows.append(f"{temp:.1f} {vd1_mv:.6f} {i1:.6e} {i1 / (1 - np.exp(-vd1_mv * 1e-3 / ut)):.6e}")
    (folder / "cgen_dc.dat").write_text("temp-sweep vd1 i1 i2\n" + "\n".join(rows) + "\n")


def square(t, f, start=0.0):
    return np.where((t >= start) & (np.mod((t - start) * f, 1.0) < 0.5), 1.8, 0.0)


def convert_folder(folder, f1=20e3, f2=70e3):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.param ten=20u\n")
    (folder / "cells.spice").write_text(CELLS)
    t = np.arange(0, 6e-3, 0.5e-6)
    ck1, ck2 = square(t, f1, 0.1e-3), square(t, f2, 0.1e-3)
    busy = np.where((t > 2.1e-3) & (t < 5.5e-3), 1.8, 0.0)
    done = np.where(t > 5.5e-3, 1.8, 0.0)
    zero = np.zeros_like(t)
    np.savetxt(folder / "convert.dat", np.column_stack([t, ck1, ck2, ck1, ck2, busy, done, zero, zero, zero, zero]))


@pytest.fixture
def run(tmp_path):
    for corner in plots.CORNERS:
        dc_folder(tmp_path / "spec" / "cgen_dc" / corner)
        dc_folder(tmp_path / "spec" / "cgen_dc" / f"{corner}_sample_1", vd1_mv=8.2)
        dc_folder(tmp_path / "spec" / "cgen_dc" / f"{corner}_sample_2", vd1_mv=7.8)
        convert_folder(tmp_path / "spec" / "convert" / corner)
    return tmp_path


def test_known_run(run, tmp_path, capsys):
    out = tmp_path / "img"
    assert plots.main([str(run), "--name", "test run", "--out", str(out)]) == 0
    for name in ("i2_i1", "cal_error", "vd1", "lock"):
        assert 0 < (out / f"{name}.png").stat().st_size < 60_000
    line = capsys.readouterr().out.splitlines()[0]
    f1, f2 = (float(v) for v in re.findall(r"CK\d ([0-9.]+) Hz", line))
    assert f1 == pytest.approx(20e3, rel=1e-3) and f2 == pytest.approx(70e3, rel=1e-3)
    busy, done = (float(v) for v in re.findall(r"(?:BUSY|DONE) ([0-9.]+) ms", line))
    assert busy == pytest.approx(2.1, abs=0.001) and done == pytest.approx(5.5, abs=0.001)


def test_ideal_law_calibrates_to_zero(run):
    corners, seeds, refused, kinds = plots.dc_runs(run)
    assert np.max(np.abs(plots.calibrated_error(corners["tt"]))) < 0.1
    assert len(seeds["tt"]) == 2 and refused == []
    assert kinds == {"cgen": "extracted", "nbias": "schematic"}


def test_refused_seed_is_listed(run):
    seed = run / "spec" / "cgen_dc" / "ss_cold_sample_2"
    (seed / "cgen_dc.dat").unlink()
    (seed / "run.log").write_text("cgen_dc: refused: not started at 0 C after a start-up transient\n")
    _, seeds, refused, _ = plots.dc_runs(run)
    assert refused == ["ss_cold 2"] and len(seeds["ss_cold"]) == 1


def test_missing_seed_fails(run, tmp_path, capsys):
    (run / "spec" / "cgen_dc" / "tt_sample_1" / "cgen_dc.dat").unlink()
    assert plots.main([str(run), "--out", str(tmp_path / "img")]) == 2
    assert "no refusal" in capsys.readouterr().err


def test_garbled_table_fails(run, tmp_path, capsys):
    (run / "spec" / "cgen_dc" / "ff_hot" / "cgen_dc.dat").write_text("10 8.0 x 1e-8\n")
    assert plots.main([str(run), "--out", str(tmp_path / "img")]) == 2
    assert "not a row of numbers" in capsys.readouterr().err


def test_short_record_fails(run, tmp_path, capsys):
    (run / "spec" / "convert" / "tt" / "convert.dat").write_text("0 0 0 0 0 0 0 0 0\n")
    assert plots.main([str(run), "--out", str(tmp_path / "img")]) == 2
    assert "9 columns, expected 11" in capsys.readouterr().err


def test_missing_run_fails(tmp_path, capsys):
    assert plots.main([str(tmp_path / "nowhere"), "--out", str(tmp_path / "img")]) == 2
    assert "not a sign-off run folder" in capsys.readouterr().err
