# Celsius-Ladder

Celsius-Ladder is a nanowatt temperature-to-digital converter, a hard IP block
for a low-power SKY130 microcontroller. It senses temperature as the ratio of
two subthreshold currents: I1 through an NMOS held at a sub-thermal drain
voltage of 8 mV (the foot of a 16-high stack whose top is regulated to VREF,
so the regulator's offset reaches the sensing device divided by 16), and I2
through an identical NMOS at the same gate drive above 3 UT. I2/I1 ~ UT/VD1 +
0.5 rises linearly from about 3.5 to 4.2 over 0 to 70 C. Each current drives
a frequency-locked loop; the logic counts f2 over 2^W periods of f1, so the
code is 2^W x I2/I1. Supply 1.62 to 1.98 V; VREF (128 mV) and the clock come
from the SoC.

```
            VREF (128 mV)                                   CLK (32.768 kHz)
              |                                                    |
 EN ---> +----+-----------------------------+     +-------------+  |
         | nbias: nA reference, start-up    | I1  | cfc (FLL 1) | CK1   +-----------+
         | cgen: MB1 at I_R sets VG;        |---->| famp+scr+vco|------>|           |--> CODE[15:0]
         |  16-high NMOS stack, VD1 = 8 mV; |     +-------------+       | logic     |--> DONE, ERR, BUSY
         |  OTA + PMOS pass regulate V_N    | I2  +-------------+ CK2   | (RTL)     |--> TCLK1, TCLK2
         |  = VREF; copies to the loops     |---->| cfc (FLL 2) |------>|           |<-- EN, START,
         +----------------------------------+     +-------------+       +-----------+    WIN[3:0], TEST, RST_N
```

Blocks, one a file in `cells/` (hand-written SPICE on the kit's 1.8 V
devices): `nbias`, `cgen`, `famp`, `scr`, `vco` (the leaves that sign-off
judges) and the parents `cfc` and `celsius`. The logic is
`rtl/celsius_logic.sv`; in the transistor runs it runs as RTL in ngspice's
d_cosim (Icarus). Measurement code is in `celsius/`, with tests in `tests/`.

## Status

This is the first whole circuit, on first-cut transistors, simulated as
schematics (with junction areas and estimated wire loads); nothing is drawn
or extracted yet. See "Results" for what is met and `signoff/pending` for
every row, cell and fault that is not, each with its reason.

RESULTS_TABLE

## Sign-off

The project needs `signoff`, its sign-off tool (`signoff help` explains it).
`signoff run signoff/celsius.toml` runs every bench at the specification's
corners and judges each figure against the locked limits
(`signoff/celsius.limits.toml`). Its last line is the verdict: only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that fails
is listed in `signoff/pending`.

## Two commands on a fresh machine

    make convert    # one whole conversion on transistors at tt: prints code, f1_hz, f2_hz, i2_i1, power_nw
    make test       # the test command: build, unit tests, logic tests, then signoff run (CI runs this)

`.ci/run` installs what these use (apt: make; PyPI: numpy, scipy,
matplotlib, pytest into `build/venv`) and runs `make test`. The tools it
takes from the machine: ngspice 45 with d_cosim, Icarus Verilog 13, Yosys,
`signoff`, and the SKY130 kit under `PDK_ROOT`.

## CPU time of the benches

CPU_TABLE

## Documents

- `doc/design_review.rst`: the design review of the plan, each failing case
  with its fix and the bench and row that cover it.
- `doc/notes/`: each design failure met, with its cause and fix.
- `signoff/pending`: what is not met or not built yet.
