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

Every transient bench that runs the vco sets ngspice's `trtol=0.03`. With
the default the solver placed the vco's fire anywhere inside a long step,
and the CK periods varied by 1-4 % from one period to the next; with 0.03
they vary by less than 0.1 % (doc/notes, fll-solver-trtol). It costs about
eight times the CPU time per simulated millisecond of the analog core; a
conversion at tt now takes 47 CPU minutes, against 32.5 before, when the run
went on to 8 ms with nine kit cells on the clocks.

## Results

All figures below are from one sign-off run (`signoff run
signoff/celsius.toml`, inside `.ci/run` on a clean clone of commit f182f90,
8 cores) on the **schematics** of every block: nothing is drawn or extracted
yet. The table is signoff's own `spec/table.md` of that run, copied here.
"Worst" is the worst value over the corners (tt: 1.8 V, 27 C; ss_cold:
ss, 1.62 V, 0 C, high R and C; ff_hot: ff, 1.98 V, 70 C, low R and C).
The final commit differs from f182f90 in comments, notes, this README and
the reasons in `signoff/pending` only.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sensing drain voltage at the corner | at least 7, at most 9 | 7.7206 | mV | ff_hot | 7.7206 | 8.077 | met on the schematic |
| Sensing drain voltage over mismatch, every corner | at least 7, at most 9 | -304.12 | mV | ss_cold sample 20 | -304.12 | 11.555 | missed on the schematic |
| Temperature coefficient of the sensing drain voltage, 0 to 70 C, box method | at most 150 | 236.03 | ppm/C | ss_cold | 29.201 | 236.03 | missed on the schematic |
| I2/I1 error over 0 to 70 C after a line through the 10 and 60 C points | at least -2, at most 2 | -0.31622 | C | ss_cold | -0.31622 | 0.26348 | met on the schematic |
| Phase margin of the drain-voltage regulation loop (OTA, pass device, stack) | at least 45 | 92.383 | deg | ss_cold | 92.383 | 105.32 | met on the schematic |
| Current generator and its bias settled after the supply ramps with the block enabled | at most 1 | 1.0718 | ms | tt | 0.45229 | 1.0718 | missed on the schematic |
| Both frequency-locked loops locked after enable | at most 2 |  | ms |  |  |  | not measured |
| Code over 64 periods of f1 against 64*I2/I1, typical corner alone | at least -2, at most 2 | -0.090507 | counts | tt | -0.090507 | -0.090507 | met on the schematic |
| Code over 64 periods of f1 against 64*I2/I1, every corner | at least -2, at most 2 |  | counts |  |  |  | not measured |
| Count gated by the tester in test mode against the normal code | at least -1, at most 1 |  | LSB |  |  |  | not measured |
| Power from the supply and VREF, typical, 27 C, 1.8 V | at most 350 | 287.08 | nW | tt | 287.08 | 287.08 | met on the schematic |
| Change of the calibrated temperature per volt of supply, 1.62 to 1.98 V | at most 2 | 5.0127 | C/V | tt | 5.0127 | 5.0127 | missed on the schematic |
| Phase margin of each frequency-locked loop, linearised from block simulations at the corner | at least 45 | 55.78 | deg | ss_cold | 55.78 | 96.08 | met on the schematic |
| Model against transistors on f2/f1 | at least -0.3, at most 0.3 |  | % |  |  |  | not measured |
| RMS resolution with a window of 2^11 periods of f1, model, noise estimated from .noise | at most 100 |  | mK |  |  |  | not measured (stretch) |
| Error over 0 to 70 C after calibration at 10 and 60 C, model | at least -1, at most 1 |  | C |  |  |  | not measured (stretch) |
| Failed checks of the self-checking logic bench around the model | at most 0 | 0 | checks | tt | 0 | 0 | met |
| Checks made by the logic bench | at least 100 | 350 | checks | tt | 350 | 350 | met |
| Outputs still unknown after reset, in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Violations left by the stock OpenROAD flow's detailed router | at most 0 |  | violations |  |  |  | not measured |
| On-chip variation derate used in the flow's timing | at least 5 |  | % |  |  |  | not measured |
| flow_setup_slow | at least 0 |  | ns |  |  |  | not measured |
| flow_hold_slow | at least 0 |  | ns |  |  |  | not measured |
| flow_setup_fast | at least 0 |  | ns |  |  |  | not measured |
| flow_hold_fast | at least 0 |  | ns |  |  |  | not measured |

The rows lock, code and tester_count read "not measured" because the ff_hot
conversion gave no value: there the loops do not lock and the run ends at
its limit (doc/notes, fll-vco-ff-floor). At the other corners the same run
gave, for the whole conversion (bench convert, schematic):

| figure | tt | ss_cold |
|---|---|---|
| lock_ms (both loops within 0.1 % over 16 periods) | 1.215 | 1.239 |
| code (64 x I(MB1)/I(MA1)) | 250 (250.09) | 233 (232.85) |
| code_error, counts | -0.09 | +0.15 |
| tester_diff, LSB | 0 | 0 |
| f1, f2 | 19.03 kHz, 74.36 kHz | 16.21 kHz, 58.97 kHz |
| power_nw (transistors + logic) | 287.1 (252.9 + 34.2) | 198.5 (168.3 + 30.1) |

Power counts the supply and VREF currents of the transistors, the kit's
clock-pin cells included, and the logic's estimate from its d_cosim toggles
and the kit's typical Liberty; the row judges it at tt only. The line bench
at tt gave f2/f1 = 3.9135 at 1.62 V and 3.9002 at 1.98 V, so 5.01 C/V
against the row's 2 C/V; the current generator's own I2/I1 falls by the same
0.34 % (doc/notes, line-cgen-supply).

## Sign-off

The project needs `signoff`, its sign-off tool (`signoff help` explains it).
`signoff run signoff/celsius.toml` runs every bench at the specification's
corners and judges each figure against the locked limits
(`signoff/celsius.limits.toml`). Its last line is the verdict: only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that fails
is listed in `signoff/pending`.

## Two commands on a fresh machine

    make convert    # one whole conversion on transistors at tt (~50 min): prints code, f1_hz, f2_hz, i2_i1, power_nw
    make test       # the test command: build, unit tests, logic tests, then signoff run (CI runs this)

`.ci/run` installs what these use (apt: make; PyPI: numpy, scipy,
matplotlib, pytest into `build/venv`) and runs `make test`. The tools it
takes from the machine: ngspice 45 with d_cosim, Icarus Verilog 13, Yosys,
`signoff`, and the SKY130 kit under `PDK_ROOT`.

## CPU time of the benches

Wall time of each run in that sign-off run on 8 cores, with up to eight runs
at once; each ngspice run is single-threaded, so this is about the CPU time
of the run. Schematic netlists.

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| cgen_dc (one run; 30 mismatch samples at each corner, about as long each) | 0.1 min | 0.1 min | 0.1 min |
| cgen_loop | 0.05 min | 0.02 min | 0.03 min |
| startup | 1.0 min | 0.5 min | 0.5 min |
| fll_loop | 4.8 min | 1.8 min | 4.7 min |
| convert | 47 min (DONE at 6.07 ms: 7.7 min per simulated ms) | 41 min (DONE at 6.56 ms: 6.3 min per ms) | stopped at its 60 min limit (the loops do not lock) |
| line (tt only: three runs side by side, 1.62 V, 1.98 V, calibration) | 21.6 min wall, 43 CPU min | | |
| logic, reset (no corner) | 0.1 min | | |

`.ci/run` took 62 minutes in all, most of it the ff_hot conversion running
to its limit; the planted faults took 6 s. CI aims at 30 minutes: the whole-circuit runs are the
open item `ci-time` in `signoff/pending`. `make convert` alone takes about
50 minutes.

## Documents

- `doc/design_review.rst`: the design review of the plan, each failing case
  with its fix and the bench and row that cover it.
- `doc/notes/`: each design failure met, with its cause and fix.
- `signoff/pending`: what is not met or not built yet.
