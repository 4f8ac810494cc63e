# ==========================================================================
# test_logic_power.py: tests of the logic power estimate
# ==========================================================================
"""Tests of celsius.logic_power on a hand-made Liberty, netlist and toggle
record (tests/cases/logic_power_tiny.*), worked by hand, and on the kit's
typical Liberty for one known table entry."""

import os
import shutil
import subprocess

import pytest

from celsius import logic_power as lp

CASES = os.path.join(os.path.dirname(__file__), "cases")
LIB = os.path.join(CASES, "logic_power_tiny.lib")
NET = os.path.join(CASES, "logic_power_tiny.json")
TOG = os.path.join(CASES, "logic_power_tiny_toggles.txt")

# Worked by hand (V = 2.0 V from nom_voltage, slew 0.01 ns, load 1 fF, no wire):
#   leakage 3 x 1.0 + 0.5                                  =  3.5  nW
#   clk (a port): and2 A 1000*0.001 + 1000*0.003 = 4 pJ,
#                 dff CLK 1000*0.010 + 1000*0.020 = 30 pJ
#   gck: 2 dff CLK 2*(100*0.010 + 100*0.020)     = 6 pJ  -> clock 40 nW over 1 ms
#   gck driven by the and2: 100*0.002 + 100*0.005 = 0.7 pJ,
#        charge 100 rises * 0.004 pF * 4 V^2     = 1.6 pJ -> drive 2.3 nW
#   data 50 * ((0.004 + 0.006)/2 + 0.5*0.001*4)  = 0.35 pJ -> data 0.35 nW
KW = dict(slew_ns=0.01, load_pf=0.001, wire_pf=0.0)


def load(tog_path=TOG):
    net = lp.read_netlist(NET)
    lib = lp.read_liberty(LIB, {t for _, t, _ in net.cells})
    return lib, net, lp.read_toggles(tog_path)


def write(tmp_path, name, text):
    p = tmp_path / name
    p.write_text(text)
    return str(p)


def test_known_answer():
    lib, net, tog = load()
    e = lp.estimate(lib, net, tog, **KW)
    assert e.leakage_nw == pytest.approx(3.5, rel=1e-9)
    assert e.clock_nw == pytest.approx(40.0, rel=1e-9)
    assert e.drive_nw == pytest.approx(2.3, rel=1e-9)
    assert e.data_nw == pytest.approx(0.35, rel=1e-9)
    assert e.total_nw == pytest.approx(46.15, rel=1e-9)


def test_doubling_frequency_doubles_dynamic_part(tmp_path):
    lib, net, tog = load()
    e1 = lp.estimate(lib, net, tog, **KW)
    p = write(tmp_path, "t2.txt", "time_s 1.0e-3\nclk 2000 2000\ngck 200 200\nq_toggles 100\nend\n")
    e2 = lp.estimate(lib, net, lp.read_toggles(p), **KW)
    assert e2.dynamic_nw == pytest.approx(2 * e1.dynamic_nw, rel=1e-12)
    assert e2.leakage_nw == pytest.approx(e1.leakage_nw, rel=1e-12)
    # the same edges over twice the time: half the dynamic power
    p = write(tmp_path, "t3.txt", "time_s 2.0e-3\nclk 1000 1000\ngck 100 100\nq_toggles 50\nend\n")
    e3 = lp.estimate(lib, net, lp.read_toggles(p), **KW)
    assert e3.dynamic_nw == pytest.approx(e1.dynamic_nw / 2, rel=1e-12)


@pytest.mark.parametrize("rises, falls, expect", [
    (1000, 0, 1000 * (0.001 + 0.010)),      # rising-edge tables only
    (0, 1000, 1000 * (0.003 + 0.020)),      # falling-edge tables only
])
def test_rise_and_fall_tables_not_swapped(tmp_path, rises, falls, expect):
    lib, net, _ = load()
    p = write(tmp_path, "t.txt", f"time_s 1.0e-3\nclk {rises} {falls}\nq_toggles 0\nend\n")
    e = lp.estimate(lib, net, lp.read_toggles(p), **KW)
    assert e.clock_nw == pytest.approx(expect, rel=1e-9)
    assert e.drive_nw == 0.0                 # clk is a port: its charge is not the logic's


def test_exclude_removes_only_that_nets_pins():
    lib, net, tog = load()
    e = lp.estimate(lib, net, tog, exclude=("clk",), **KW)
    assert e.clock_nw == pytest.approx(6.0, rel=1e-9)
    assert e.drive_nw == pytest.approx(2.3, rel=1e-9)


def test_table_interpolation():
    lib, _, _ = load()
    r, f = lib.cells["tiny_dff"].input_energy("CLK", 0.505)
    assert r == pytest.approx(0.020, rel=1e-9)
    assert f == pytest.approx(0.020, rel=1e-9)
    r, _ = lib.cells["tiny_dff"].input_energy("CLK", 5.0)       # clamped at the end
    assert r == pytest.approx(0.030, rel=1e-9)


def test_kit_liberty_flop_clock_energy():
    kit = lp.DEFAULT_LIBERTY
    assert os.path.isfile(kit), f"kit Liberty missing: {kit}"
    lib = lp.read_liberty(kit, {"sky130_fd_sc_hd__dfrtp_1"})
    c = lib.cells["sky130_fd_sc_hd__dfrtp_1"]
    r, f = c.input_energy("CLK", 0.1224740)
    assert r == pytest.approx(0.0160178, rel=1e-6)
    assert f == pytest.approx(0.0244951, rel=1e-6)
    assert c.leakage_nw == pytest.approx(0.0116522800, rel=1e-6)
    assert c.sequential and lib.nom_voltage == pytest.approx(1.8)


@pytest.mark.parametrize("text, msg", [
    ("time_s 1e-3\nclk 1000 abc\nq_toggles 5\nend\n", "garbled line"),
    ("time_s 1e-3\nclk 1000 1000\nq_toggles 5\n", "no 'end'"),
    ("clk 1000 1000\nq_toggles 5\nend\n", "time_s"),
    ("time_s 1e-3\nclk 1000 1000\nend\n", "q_toggles"),
    ("time_s 1e-3\nclk -1 1000\nq_toggles 5\nend\n", "garbled line"),
    ("", "no 'end'"),
])
def test_garbled_toggle_record_fails(tmp_path, text, msg):
    p = write(tmp_path, "bad.txt", text)
    with pytest.raises(lp.InputError, match=msg):
        lp.read_toggles(p)


def test_unknown_net_fails(tmp_path):
    lib, net, _ = load()
    p = write(tmp_path, "t.txt", "time_s 1e-3\nnosuch 10 10\nq_toggles 0\nend\n")
    with pytest.raises(lp.InputError, match="nosuch"):
        lp.estimate(lib, net, lp.read_toggles(p), **KW)


def test_missing_files_fail(tmp_path):
    with pytest.raises(lp.InputError, match="cannot read"):
        lp.read_toggles(str(tmp_path / "none.txt"))
    with pytest.raises(lp.InputError, match="cannot read"):
        lp.read_netlist(str(tmp_path / "none.json"))
    with pytest.raises(lp.InputError, match="cannot read"):
        lp.read_liberty(str(tmp_path / "none.lib"))


def test_garbled_netlist_and_liberty_fail(tmp_path):
    p = write(tmp_path, "n.json", "{ not json")
    with pytest.raises(lp.InputError, match="not JSON"):
        lp.read_netlist(p)
    p = write(tmp_path, "n2.json", '{"modules": {}}')
    with pytest.raises(lp.InputError, match="no module"):
        lp.read_netlist(p)
    p = write(tmp_path, "x.lib", "this is not a library")
    with pytest.raises(lp.InputError, match="not a Liberty"):
        lp.read_liberty(p)
    with pytest.raises(lp.InputError, match="lacks cell"):
        lp.read_liberty(LIB, {"tiny_dff", "no_such_cell"})
    text = open(LIB).read().replace('values ("0.010, 0.030");', 'values ("0.010, x");')
    p = write(tmp_path, "g.lib", text)
    with pytest.raises(lp.InputError, match="not a number"):
        lp.read_liberty(p)
    p = write(tmp_path, "t.lib", open(LIB).read()[:-40])
    with pytest.raises(lp.InputError):
        lp.read_liberty(p)


def test_command_line(tmp_path, capsys):
    assert lp.main(["--liberty", LIB, "--netlist", NET, "--toggles", TOG,
                    "--slew-ns", "0.01", "--load-pf", "0.001", "--wire-pf", "0"]) == 0
    out = capsys.readouterr().out
    assert "logic_power_nw = 46.15" in out
    bad = write(tmp_path, "bad.txt", "time_s 1e-3\nclk x\nend\n")
    assert lp.main(["--liberty", LIB, "--netlist", NET, "--toggles", bad]) == 2
    assert "logic_power: error" in capsys.readouterr().err
    assert lp.main(["--liberty", LIB, "--netlist", str(tmp_path / "none.json"),
                    "--toggles", TOG]) == 2
    assert "cannot read netlist" in capsys.readouterr().err


def test_synthesis_of_the_logic(tmp_path):
    assert shutil.which("yosys"), "yosys missing"
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    out = str(tmp_path / "logic.json")
    lp.synthesise(os.path.join(root, "rtl", "celsius_logic.sv"), lp.DEFAULT_LIBERTY, out)
    net = lp.read_netlist(out)
    flops = [t for _, t, _ in net.cells if "__df" in t]
    assert 85 <= len(flops) <= 100
    for name in ("clk", "ck1", "ck2", "gclk_l", "gclk_m", "gclk_p", "gclk_s", "gck1", "gck2",
                 "pre[1]", "c1[9]", "q2[15]"):
        assert name in net.names, name


def test_toggle_records_of_the_cosim_wrapper(tmp_path):
    """The d_cosim wrapper, run in Icarus on one conversion (N = 64, f2/f1 =
    3.765), writes both records with the synthesised netlist's net names."""
    for tool in ("yosys", "iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} missing"
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    rtl = os.path.join(root, "rtl")
    vvp = str(tmp_path / "tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", vvp, os.path.join(rtl, "celsius_logic.sv"),
                    os.path.join(rtl, "celsius_cosim.sv"),
                    os.path.join(root, "tests", "rtl", "tb_celsius_cosim.sv")], check=True)
    run = subprocess.run(["vvp", "-n", vvp, "+toggles=" + str(tmp_path / "run.txt"),
                          "+window=" + str(tmp_path / "window.txt")],
                         check=True, capture_output=True, text=True)
    assert "done = 1" in run.stdout and "err = 0" in run.stdout
    assert "code = 241" in run.stdout
    out = str(tmp_path / "logic.json")
    lp.synthesise(os.path.join(rtl, "celsius_logic.sv"), lp.DEFAULT_LIBERTY, out)
    net = lp.read_netlist(out)
    lib = lp.read_liberty(lp.DEFAULT_LIBERTY, {t for _, t, _ in net.cells})
    whole = lp.read_toggles(str(tmp_path / "run.txt"))
    window = lp.read_toggles(str(tmp_path / "window.txt"))
    # the whole run up to the last clk edge before 7 ms; the window is 64 ck1
    # periods (3.2 ms) plus the handshakes (under 1 ms)
    assert 6.9e-3 < whole.time_s < 7.0e-3
    assert 3.2e-3 < window.time_s < 4.2e-3
    # every clk, ck1 and ck2 edge of the window, within the edges at its ends
    assert abs(window.edges["clk"][0] - window.time_s * 32768) <= 1
    assert abs(window.edges["ck1"][0] - window.time_s * 20e3) <= 1
    assert abs(window.edges["ck2"][0] - window.time_s * 75.3e3) <= 1
    # ck2 gated clock: the 241 counted edges and the synchroniser's two more
    assert 241 <= window.edges["gck2"][0] <= 244
    for tog in (whole, window):
        e = lp.estimate(lib, net, tog, vdd=1.8, exclude=("ck1", "ck2"))
        assert e.total_nw > e.leakage_nw > 0
