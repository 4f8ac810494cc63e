# ==========================================================================
# logic_power.py: the logic's power from its toggles and the kit's Liberty
# ==========================================================================
"""Power of the conversion logic from its toggles and the kit's Liberty.

The logic runs as RTL inside the transistor run (d_cosim), so its power is
estimated here and added to the transistor power:

    P = P_leak + (E_clock + E_drive + E_data) / T

    P_leak  = sum over cells of cell_leakage_power
    E_clock = sum over each counted net n, each input pin p on n:
                  R_n * E_rise(p) + F_n * E_fall(p)
    E_drive = sum over each counted net n driven by a logic cell:
                  R_n * C_n * V^2                      (charge drawn on rises)
                + R_n * E_out,rise + F_n * E_out,fall  (combinational driver)
    E_data  = Q * (E_q + C_q * V^2 / 2)

with R_n, F_n the rising and falling edges of net n and Q the flop and latch
output toggles, both counted in the run (the d_cosim wrapper writes them), T
the simulated time, E the Liberty internal_power tables read at the given
input slew (and output load), C_n the Liberty pin capacitances on n plus a
wire estimate, and E_q the mean output energy of the netlist's sequential
cells. Nets driven from outside (clk, ck1, ck2) draw their pin charge from
their drivers, not from the logic. Pins on an excluded net are left out:
they are simulated as transistors in the same run.

What it leaves out: the internal energy of combinational gates switched by
data (a few fJ per toggle, far below the clock pins at these rates).

Command line:
    python -m celsius.logic_power --netlist build/celsius_logic.json \
        --toggles logic_toggles.txt [--liberty LIB] [--exclude ck1 --exclude ck2]
    python -m celsius.logic_power --synth rtl/celsius_logic.sv --netlist build/celsius_logic.json ...
prints "logic_power_nw = X" and its parts; exits 2 with a message on a
missing or garbled input.
"""

from __future__ import annotations

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field

DEFAULT_LIBERTY = os.path.join(
    os.environ.get("PDK_ROOT", "$PDK_ROOT"),  # unset: the read fails, naming the path
    "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")


class InputError(Exception):
    """A missing or garbled input file."""


# --------------------------------------------------------------- Liberty

@dataclass
class Table:
    index_1: list[float]
    index_2: list[float] | None
    values: list[list[float]]          # [len(index_1)][len(index_2) or 1]

    def at(self, x: float, y: float | None = None) -> float:
        def interp(xs, x):
            if len(xs) == 1:
                return 0, 0, 0.0
            if x <= xs[0]:
                return 0, 1, 0.0
            if x >= xs[-1]:
                return len(xs) - 2, len(xs) - 1, 1.0
            for i in range(len(xs) - 1):
                if xs[i] <= x <= xs[i + 1]:
                    return i, i + 1, (x - xs[i]) / (xs[i + 1] - xs[i])
            raise AssertionError("unreachable")
        i0, i1, fx = interp(self.index_1, x)
        if self.index_2 is None:
            return self.values[i0][0] * (1 - fx) + self.values[i1][0] * fx
        j0, j1, fy = interp(self.index_2, y if y is not None else self.index_2[0])
        v0 = self.values[i0][j0] * (1 - fy) + self.values[i0][j1] * fy
        v1 = self.values[i1][j0] * (1 - fy) + self.values[i1][j1] * fy
        return v0 * (1 - fx) + v1 * fx


@dataclass
class Power:
    related_pin: str | None
    rise: Table | None
    fall: Table | None


@dataclass
class Pin:
    name: str
    direction: str = ""
    capacitance: float = 0.0
    clock: bool = False
    power: list[Power] = field(default_factory=list)


@dataclass
class Cell:
    name: str
    leakage_nw: float
    pins: dict[str, Pin]
    sequential: bool

    def input_energy(self, pin: str, slew: float) -> tuple[float, float]:
        """(rise, fall) internal energy in pJ of one transition on an input pin."""
        p = self.pins.get(pin)
        if p is None:
            raise InputError(f"cell {self.name} has no pin {pin}")
        groups = [g for g in p.power if g.rise or g.fall]
        if not groups:
            return 0.0, 0.0
        r = sum(g.rise.at(slew) if g.rise else 0.0 for g in groups) / len(groups)
        f = sum(g.fall.at(slew) if g.fall else 0.0 for g in groups) / len(groups)
        return r, f

    def output_energy(self, pin: str, slew: float, load: float) -> tuple[float, float]:
        """(rise, fall) internal energy in pJ of one output transition."""
        p = self.pins.get(pin)
        if p is None:
            raise InputError(f"cell {self.name} has no pin {pin}")
        clocks = {q.name for q in self.pins.values() if q.clock}
        groups = [g for g in p.power if (g.rise or g.fall) and g.related_pin in clocks]
        if not groups:
            groups = [g for g in p.power if g.rise or g.fall]
        if not groups:
            return 0.0, 0.0
        r = sum(g.rise.at(slew, load) if g.rise else 0.0 for g in groups) / len(groups)
        f = sum(g.fall.at(slew, load) if g.fall else 0.0 for g in groups) / len(groups)
        return r, f


_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


def _tokens(text: str):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    return _TOKEN.findall(text)


def _find(toks, t, i):
    try:
        return toks.index(t, i)
    except ValueError:
        raise InputError(f"Liberty: missing {t!r} (file truncated?)") from None


def _parse_group(toks, i):
    """Parse the body of a group starting after '{'; returns (items, next index).
    items: list of (kind, name, args/value, subitems)."""
    items = []
    while i < len(toks):
        t = toks[i]
        if t == "}":
            return items, i + 1
        name = t
        i += 1
        if i >= len(toks):
            break
        if toks[i] == ":":                            # simple attribute
            j = _find(toks, ";", i)
            items.append(("attr", name, " ".join(toks[i + 1:j]).strip('"'), None))
            i = j + 1
        elif toks[i] == "(":                          # group or complex attribute
            j = _find(toks, ")", i)
            args = [a.strip('"') for a in toks[i + 1:j] if a != ","]
            i = j + 1
            if i < len(toks) and toks[i] == "{":
                sub, i = _parse_group(toks, i + 1)
                items.append(("group", name, args, sub))
            else:
                if i < len(toks) and toks[i] == ";":
                    i += 1
                items.append(("complex", name, args, None))
        else:
            raise InputError(f"Liberty: unexpected token {toks[i]!r} after {name!r}")
    raise InputError("Liberty: unbalanced braces (file truncated?)")


def _numbers(args) -> list[float]:
    out = []
    for a in args:
        for s in a.split(","):
            s = s.strip()
            if s:
                try:
                    out.append(float(s))
                except ValueError:
                    raise InputError(f"Liberty: not a number in a table: {s!r}") from None
    return out


def _table(item, templates) -> Table:
    _, _, args, sub = item
    tmpl = templates.get(args[0] if args else "", {})
    idx1 = tmpl.get("index_1")
    idx2 = tmpl.get("index_2")
    rows = None
    for kind, name, a, _ in sub:
        if kind != "complex":
            continue
        if name == "index_1":
            idx1 = _numbers(a)
        elif name == "index_2":
            idx2 = _numbers(a)
        elif name == "values":
            rows = [_numbers([r]) for r in a]
    if rows is None:
        raise InputError("Liberty: power table without values")
    if idx1 is None:                                  # scalar table
        if sum(len(r) for r in rows) != 1:
            raise InputError("Liberty: power table without index_1")
        idx1 = [0.0]
    if idx2 is None:
        flat = [v for r in rows for v in r]
        if len(flat) != len(idx1):
            raise InputError("Liberty: table size does not match index_1")
        return Table(idx1, None, [[v] for v in flat])
    if len(rows) != len(idx1) or any(len(r) != len(idx2) for r in rows):
        raise InputError("Liberty: table size does not match index_1 x index_2")
    return Table(idx1, idx2, rows)


@dataclass
class Liberty:
    cells: dict[str, Cell]
    nom_voltage: float | None


def read_liberty(path: str, only: set[str] | None = None) -> Liberty:
    """Read the cells (all, or those named in `only`) of a Liberty file."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise InputError(f"cannot read Liberty {path}: {e.strerror}") from None
    head = re.search(r"\blibrary\s*\(", text)
    if not head:
        raise InputError(f"{path}: not a Liberty file (no library group)")
    m = re.search(r"\bnom_voltage\s*:\s*([-+0-9.eE]+)", text)
    nom = float(m.group(1)) if m else None

    templates: dict[str, dict[str, list[float]]] = {}
    for tm in re.finditer(r"power_lut_template\s*\(\s*\"?([\w.]+)\"?\s*\)\s*\{([^}]*)\}", text):
        t = {}
        for k in ("index_1", "index_2"):
            im = re.search(k + r"\s*\(\s*\"([^\"]*)\"", tm.group(2))
            if im:
                t[k] = _numbers([im.group(1)])
        templates[tm.group(1)] = t

    starts = [(mm.start(), mm.group(1)) for mm in
              re.finditer(r"\bcell\s*\(\s*\"?([\w$.]+)\"?\s*\)\s*\{", text)]
    cells: dict[str, Cell] = {}
    for k, (pos, name) in enumerate(starts):
        if only is not None and name not in only:
            continue
        end = starts[k + 1][0] if k + 1 < len(starts) else len(text)
        toks = _tokens(text[pos:end])
        try:
            ob = toks.index("{")
        except ValueError:
            raise InputError(f"Liberty: cell {name} has no body") from None
        body, _ = _parse_group(toks, ob + 1)
        leak = None
        seq = False
        pins: dict[str, Pin] = {}
        for kind, gname, args, sub in body:
            if kind == "attr" and gname == "cell_leakage_power":
                try:
                    leak = float(args)
                except ValueError:
                    raise InputError(f"Liberty: cell {name}: bad cell_leakage_power {args!r}") from None
            elif kind == "group" and gname in ("ff", "latch", "statetable"):
                seq = True
            elif kind == "group" and gname == "pin":
                pin = Pin(args[0] if args else "")
                for k2, n2, a2, s2 in sub:
                    if k2 == "attr" and n2 == "direction":
                        pin.direction = a2
                    elif k2 == "attr" and n2 == "capacitance":
                        pin.capacitance = float(a2)
                    elif k2 == "attr" and n2 == "clock":
                        pin.clock = a2 == "true"
                    elif k2 == "group" and n2 == "internal_power":
                        rel = None
                        rise = fall = None
                        for k3, n3, a3, s3 in s2:
                            if k3 == "attr" and n3 == "related_pin":
                                rel = a3
                            elif k3 == "group" and n3 == "rise_power":
                                rise = _table((k3, n3, a3, s3), templates)
                            elif k3 == "group" and n3 == "fall_power":
                                fall = _table((k3, n3, a3, s3), templates)
                        pin.power.append(Power(rel, rise, fall))
                pins[pin.name] = pin
        if leak is None:
            raise InputError(f"Liberty: cell {name} has no cell_leakage_power")
        cells[name] = Cell(name, leak, pins, seq)
    if only is not None:
        missing = sorted(only - set(cells))
        if missing:
            raise InputError(f"Liberty {path} lacks cell(s): {', '.join(missing)}")
    return Liberty(cells, nom)


# --------------------------------------------------------------- netlist

@dataclass
class Netlist:
    cells: list[tuple[str, str, dict[str, int]]]   # (instance, type, pin -> bit)
    names: dict[str, int]                          # "net" / "net[i]" -> bit
    inputs: set[int]                               # bits driven from outside


def read_netlist(path: str, top: str = "celsius_logic") -> Netlist:
    """Read a yosys write_json netlist (one flat module)."""
    try:
        with open(path) as f:
            data = json.load(f)
    except OSError as e:
        raise InputError(f"cannot read netlist {path}: {e.strerror}") from None
    except json.JSONDecodeError as e:
        raise InputError(f"netlist {path} is not JSON: {e}") from None
    try:
        mod = data["modules"][top]
        raw_cells = mod["cells"]
        netnames = mod["netnames"]
        ports = mod.get("ports", {})
    except (KeyError, TypeError):
        raise InputError(f"netlist {path} has no module {top} with cells and netnames") from None
    names: dict[str, int] = {}
    for n, v in netnames.items():
        bits = v.get("bits", [])
        off = v.get("offset", 0)
        upto = v.get("upto", 0)
        if len(bits) == 1 and "offset" not in v:
            names.setdefault(n, bits[0])
        for i, b in enumerate(bits):
            k = off + (len(bits) - 1 - i if upto else i)
            names.setdefault(f"{n}[{k}]", b)
    inputs = {b for p in ports.values() if p.get("direction") == "input" for b in p["bits"]}
    cells = []
    for inst, c in raw_cells.items():
        conns = {}
        for pin, bits in c.get("connections", {}).items():
            if len(bits) != 1:
                raise InputError(f"netlist: {inst}.{pin} is not a single bit (not mapped to cells?)")
            conns[pin] = bits[0]
        typ = c.get("type", "")
        if typ.startswith("$"):
            raise InputError(f"netlist: {inst} is an unmapped yosys cell {typ}")
        cells.append((inst, typ, conns))
    return Netlist(cells, names, inputs)


# --------------------------------------------------------------- toggles

@dataclass
class Toggles:
    time_s: float
    edges: dict[str, tuple[int, int]]     # net -> (rises, falls)
    q_toggles: int


def read_toggles(path: str) -> Toggles:
    """Read a toggle record written by the d_cosim wrapper."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise InputError(f"cannot read toggle record {path}: {e.strerror}") from None
    time_s = None
    q = None
    edges: dict[str, tuple[int, int]] = {}
    ended = False
    for n, line in enumerate(lines, 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        if s == "end":
            ended = True
            break
        f = s.split()
        try:
            if f[0] == "time_s" and len(f) == 2:
                time_s = float(f[1])
            elif f[0] == "q_toggles" and len(f) == 2:
                q = int(f[1])
            elif len(f) == 3:
                r, fa = int(f[1]), int(f[2])
                if r < 0 or fa < 0:
                    raise ValueError
                edges[f[0]] = (r, fa)
            else:
                raise ValueError
        except ValueError:
            raise InputError(f"{path}:{n}: garbled line {s!r}") from None
    if not ended:
        raise InputError(f"{path}: no 'end' line (record truncated or not written)")
    if time_s is None or not math.isfinite(time_s) or time_s <= 0:
        raise InputError(f"{path}: no positive time_s")
    if q is None or q < 0:
        raise InputError(f"{path}: no q_toggles")
    if not edges:
        raise InputError(f"{path}: no net edges")
    return Toggles(time_s, edges, q)


# --------------------------------------------------------------- estimate

@dataclass
class Estimate:
    leakage_nw: float
    clock_nw: float
    drive_nw: float
    data_nw: float

    @property
    def dynamic_nw(self) -> float:
        return self.clock_nw + self.drive_nw + self.data_nw

    @property
    def total_nw(self) -> float:
        return self.leakage_nw + self.dynamic_nw


OUTPUT_PINS = ("Q", "Q_N", "X", "Y", "GCLK", "COUT", "SUM")


def estimate(lib: Liberty, net: Netlist, tog: Toggles, *, vdd: float | None = None,
             slew_ns: float = 0.1, load_pf: float = 0.003, wire_pf: float = 0.001,
             exclude: tuple[str, ...] = ()) -> Estimate:
    """Logic power in nW (Liberty energies in pJ: E/T * 1e-3 is nW with T in s)."""
    v = vdd if vdd is not None else lib.nom_voltage
    if v is None or v <= 0:
        raise InputError("no supply voltage (Liberty has no nom_voltage; give vdd)")
    for typ in {t for _, t, _ in net.cells}:
        if typ not in lib.cells:
            raise InputError(f"cell {typ} of the netlist is not in the Liberty")

    counted: dict[int, tuple[str, int, int]] = {}
    for name, (r, f) in tog.edges.items():
        if name not in net.names:
            raise InputError(f"net {name} of the toggle record is not in the netlist")
        counted[net.names[name]] = (name, r, f)
    excluded = set()
    for name in exclude:
        if name not in net.names:
            raise InputError(f"excluded net {name} is not in the netlist")
        excluded.add(net.names[name])

    leak = sum(lib.cells[t].leakage_nw for _, t, _ in net.cells)

    e_clock = 0.0
    e_drive = 0.0
    cap: dict[int, float] = {}
    for _, typ, conns in net.cells:
        cell = lib.cells[typ]
        for pin, bit in conns.items():
            p = cell.pins.get(pin)
            if p is None:
                raise InputError(f"cell {typ} has no pin {pin}")
            if bit not in counted:
                continue
            _, r, f = counted[bit]
            if p.direction == "input":
                cap[bit] = cap.get(bit, 0.0) + p.capacitance
                if bit in excluded:
                    continue
                er, ef = cell.input_energy(pin, slew_ns)
                e_clock += r * er + f * ef
            elif p.direction == "output" and not cell.sequential:
                er, ef = cell.output_energy(pin, slew_ns, load_pf)
                e_drive += r * er + f * ef
    for bit, (_, r, _) in counted.items():
        if bit in net.inputs:
            continue                       # charged by the outside driver
        e_drive += r * (cap.get(bit, 0.0) + wire_pf) * v * v

    seq = [(typ, pin) for _, typ, conns in net.cells if lib.cells[typ].sequential
           for pin in conns if pin in OUTPUT_PINS and lib.cells[typ].pins.get(pin)
           and lib.cells[typ].pins[pin].direction == "output"]
    if seq:
        eq = sum(sum(lib.cells[t].output_energy(p, slew_ns, load_pf)) / 2 for t, p in seq) / len(seq)
    else:
        eq = 0.0
    e_data = tog.q_toggles * (eq + 0.5 * load_pf * v * v)

    k = 1e-3 / tog.time_s                  # pJ over T seconds -> nW
    return Estimate(leak, e_clock * k, e_drive * k, e_data * k)


# --------------------------------------------------------------- synthesis

def synthesise(rtl: str, liberty: str, out_json: str, top: str = "celsius_logic") -> None:
    """Map the RTL to the kit's cells with yosys and write a JSON netlist."""
    if not os.path.isfile(rtl):
        raise InputError(f"cannot read RTL {rtl}")
    script = (f"read_slang {rtl} --top {top}; synth -top {top} -flatten; "
              f"dfflibmap -dont_use *lpflow* -liberty {liberty}; "
              f"abc -dont_use *lpflow* -liberty {liberty}; opt_clean; "
              f"write_json {out_json}")
    os.makedirs(os.path.dirname(os.path.abspath(out_json)), exist_ok=True)
    try:
        r = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    except FileNotFoundError:
        raise InputError("yosys not found") from None
    if r.returncode != 0:
        raise InputError("yosys failed:\n" + (r.stderr or r.stdout)[-2000:])


# --------------------------------------------------------------- command

def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m celsius.logic_power",
                                 description="Logic power from d_cosim toggles and Liberty energies")
    ap.add_argument("--netlist", required=True, help="yosys JSON netlist of celsius_logic")
    ap.add_argument("--toggles", required=True, help="toggle record of the d_cosim run")
    ap.add_argument("--liberty", default=DEFAULT_LIBERTY)
    ap.add_argument("--top", default="celsius_logic")
    ap.add_argument("--synth", metavar="RTL", help="synthesise RTL into --netlist first")
    ap.add_argument("--exclude", action="append", default=[],
                    help="net whose load pins are simulated as transistors (repeatable)")
    ap.add_argument("--vdd", type=float, default=None)
    ap.add_argument("--slew-ns", type=float, default=0.1)
    ap.add_argument("--load-pf", type=float, default=0.003)
    ap.add_argument("--wire-pf", type=float, default=0.001)
    a = ap.parse_args(argv)
    try:
        if a.synth:
            synthesise(a.synth, a.liberty, a.netlist, a.top)
        net = read_netlist(a.netlist, a.top)
        tog = read_toggles(a.toggles)
        lib = read_liberty(a.liberty, {t for _, t, _ in net.cells})
        est = estimate(lib, net, tog, vdd=a.vdd, slew_ns=a.slew_ns, load_pf=a.load_pf,
                       wire_pf=a.wire_pf, exclude=tuple(a.exclude))
    except InputError as e:
        print(f"logic_power: error: {e}", file=sys.stderr)
        return 2
    print(f"logic_leakage_nw = {est.leakage_nw:.4g}")
    print(f"logic_clock_nw = {est.clock_nw:.4g}")
    print(f"logic_drive_nw = {est.drive_nw:.4g}")
    print(f"logic_data_nw = {est.data_nw:.4g}")
    print(f"logic_power_nw = {est.total_nw:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
