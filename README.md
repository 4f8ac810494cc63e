# Celsius-Ladder

Celsius-Ladder is a nanowatt temperature-to-digital converter, a hard IP
block for a low-power SKY130 microcontroller. It senses temperature as the
ratio of two subthreshold currents: I1 through an NMOS held at a sub-thermal
drain voltage of 8 mV (the foot of a 16-high stack whose top is regulated to
VREF, so the regulator's offset reaches the sensing device divided by 16),
and I2 through an identical NMOS at the same gate drive above 3 UT. I2/I1 ~
UT/VD1 + 0.5 rises linearly with temperature: 3.36 to 3.89 over 0 to 70 C at
tt on the extracted cgen (bench cgen_dc, CI run of bafa0cc). Each current
drives a frequency-locked loop; the logic counts f2 over 2^W periods of f1,
so the code is 2^W x I2/I1. Supply 1.62 to 1.98 V; VREF (128 mV) and the
clock come from the SoC.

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

The first whole circuit, on first-cut transistors. The core, the current
generator `cgen`, is drawn (`layout/cgen.tcl`, a Magic Tcl script; `make
layout`) and passes DRC, LVS and capacitance extraction in its own sign-off
(`signoff run signoff/cgen.toml`); every row on cgen simulates the extracted
cell. The other blocks are simulated as schematics with junction areas and
estimated wire loads. The logic goes through the kit's stock OpenROAD flow
(bench flow, `make flow`). The error and noise model (`celsius/model.py`,
bench model) takes its terms from block simulations at each corner and is
compared with the transistor core started at lock. See "Results" for what is met and
`signoff/pending` for every row, cell and fault that is not, each with its
reason.

Every transient bench that runs the vco sets ngspice's `trtol=0.03`. With
the default the solver placed the vco's fire anywhere inside a long step,
and the CK periods varied by 1-4 % from one period to the next; with 0.03
they vary by less than 0.1 % (doc/notes, fll-solver-trtol). It costs about
eight times the CPU time per simulated millisecond of the analog core. Both
vcos alone at tt, ss_cold and ff_hot (development runs) show 0.03 is the
loosest value that holds the spread at every corner: at 0.05 ring 1's
spread is 0.15-1.1 % (doc/notes fll-vco-trtol-corners).

The specification's current-starved ring was built and run in development
(commit e9d835b; doc/notes fll-vco-ring-second) with a switched capacitor of
two halves that take turns at each CK edge, so that CK's duty reaches f2/f1
only in second order. Neither is adopted. At the loosest truncation control
that keeps f2/f1 within 0.02 % of trtol 0.03 (0.05), a conversion with the
ring still took 77.8 CPU minutes at tt (doc/notes fll-ring-trtol, convert-
cpu-ring). With the two-ramp core the two halves put the 30 seeds' duties at
-0.00092 to +0.00016 % on f2/f1 (by their charge law, from the simulated
duties), but their second sharing transient a period made the transistor
core about 15 % slower a simulated ms, past the model bench's CPU bound
(doc/notes scr-two-halves-cpu), and CI has no time to spare.

The loops' ratio term of +0.27 to +0.36 % (design review R29) comes from
loop 1's IIN, which carries cgen's extracted dummy wells and wiring on
I1OUT, 1.08 pF against 0.04 pF on I2OUT (doc/notes fll-loop-ratio-terms). A
drawn MIM on I2OUT that matches it (C_M, development commit 6bb39b9) cured
it: the model agreed with the transistor core within -0.073 and -0.079 % at
tt and ss_cold (CI run of 887ca9e) and -0.172 % at ff_hot (CI run of
6bb39b9, stopped after its model bench), and the code at tt missed by -0.38
counts. It is not adopted, because every whole-circuit run took 20-40 %
longer with it: `.ci/run` of 887ca9e took 130.3 minutes, past CI's 120, and
ended SIGNOFF FAIL when the model's core at ff_hot passed its CPU bound
(doc/notes cgen-cm-cpu). The extracted C_M couples I2OUT's sawtooth into
cgen's bias node IBC and into I1OUT. In its place the model now carries the
term: bench model measures each pin's capacitance on the extracted cell
(1.087 and 0.040 pF at ss_cold) and adds it to that loop's C_IN-, which puts
the loop term at +0.28 % at tt and +0.26 % at ss_cold, and the model within
-0.046 and -0.088 % of the transistor core there (CI run of a9d5530; -0.351
and -0.386 % before). At ff_hot the core's run passed its 840 s CPU bound in
that run and gave no figure, so row model_agreement stays open.

The cells are those of 6bbd878, whose CI run passed (SIGNOFF OPEN for
celsius, PASS for cgen), but for twelve off copies of the hold switch on
cgen's VR (083413e), which give the servo's replica the same leak from VDD
as the upper gates (doc/notes cgen-hold-switch-leak), and for BOK's reset
and latch (e058b66), which end a 10 MHz relaxation of the hold after EN
(doc/notes cgen-hold-oscillation). Since 6bbd878 the convert bench's clock
loads and the model have changed too. The CI run of bafa0cc (`.ci/run` on a
clean clone, 8 cores, 87 minutes, exit 0, SIGNOFF OPEN for celsius and PASS
for cgen) gives the table below.

## Results

The figures below are from the CI run of bafa0cc (`.ci/run` on a clean
clone, 8 cores, SIGNOFF OPEN) unless a row says otherwise. cgen is the
extracted cell (Magic, capacitance only) in every row on it; nbias, famp,
scr, vco and the logic's clock-pin cells are schematics. The table follows
signoff's own `spec/table.md` of that run; its "met on the schematic" reads
"met" here, with the netlist named in the last column. "Worst" is the worst
value over the corners (tt: 1.8 V, 27 C; ss_cold: ss, 1.62 V, 0 C, high R
and C; ff_hot: ff, 1.98 V, 70 C, low R and C).

| Row | Limit | Worst | Unit | Where | Status | cgen |
|---|---|---|---|---|---|---|
| VD1 at the corner | 7 to 9 | 7.8833 (7.8833 to 7.9205) | mV | ss_cold | met | extracted |
| VD1 over 30 mismatch seeds, every corner | 7 to 9 | no figure: 12 of 90 runs refused as not started (seeds 8 and 18 at every corner, tt 23, ss_cold 5, 14, 15, 25, ff_hot 25); the other 78 within 7.633 to 8.267 | mV | | missed | extracted |
| TC of VD1, 0 to 70 C | at most 150 | 67.19 (tt 20.96, ff_hot 9.41) | ppm/C | ss_cold | met | extracted |
| TC of VD1 at 1.62 and 1.98 V, each corner's process (row vd1_tc_supply) | at most 150 | 75.97 | ppm/C | ss, 1.98 V | met | extracted |
| I2/I1 error after a line through 10 and 60 C | -2 to 2 | +0.279 (-0.159 to +0.279) | C | ff_hot | met | extracted |
| Phase margin of cgen's loops (regulation, servo) | at least 45 | 64.71 | deg | tt | met | extracted |
| Start-up from the supply ramp and from EN | at most 1 | I1 settled 7.5 ms after EN (tt 4.7, ff_hot 3.9; development runs of the EN case to 8 ms on 0993bf7) | ms | ss_cold | missed at every corner | extracted |
| Lock of both loops after EN | at most 2 | loop 1 not locked (loop 2 at 1.27, 1.84 and 0.89 ms) | ms | every corner | missed | extracted |
| Code against 64 x I2/I1, tt | -2 to 2 | +0.706 (code 223 against 222.29) | counts | tt | met | extracted |
| Code against 64 x I2/I1, every corner | -2 to 2 | -12.96 (code 116 against 128.96; ff_hot +1.37) | counts | ss_cold | missed | extracted |
| Tester's count against the code | -1 to 1 | -4 (tt 0, ff_hot 0) | LSB | ss_cold | missed | extracted |
| Power, tt | at most 350 | 284.90 (242.27 transistors + 42.63 logic) | nW | tt | met | extracted |
| Line sensitivity, tt | at most 2 | refused: loops not settled by 4.05 ms (f2/f1 drifting by 166 and 184 C/V) | C/V | tt | missed | extracted |
| Phase margin of each FLL (block figures) | at least 45 | 54.74 | deg | ss_cold | met | not used |
| Model against transistors on f2/f1 | -0.3 to 0.3 | -0.086 at ss_cold, -0.054 at tt; at ff_hot the core passed its 840 s CPU bound | % | ss_cold | missed | extracted |
| Resolution, 2^11 periods, model (stretch) | at most 100 | 180.4 at tt, 177.0 at ss_cold (an estimate from .noise; ff_hot refused with the core) | mK | tt | missed | extracted |
| Error after calibration, model (stretch) | -1 to 1 | -0.127 to +0.127 at ss_cold, -0.065 to +0.065 at tt | C | ss_cold | met at ss_cold and tt (ff_hot refused) | extracted |
| Logic bench: failed checks / checks made | 0 / at least 100 | 0 / 686 | checks | | met | not used |
| Outputs unknown after reset | 0 | 0 | outputs | | met | not used |
| Route violations after the stock flow's router | 0 | 0 | violations | | met | not used |
| Derate in the flow's timing | at least 5 | 5 | % | | met | not used |
| Setup / hold slack, slow Liberty (ss, -40 C, 1.60 V) | at least 0 | 996.41 / 0.5966 | ns | | met | not used |
| Setup / hold slack, fast Liberty (ff, -40 C, 1.95 V) | at least 0 | 998.68 / 0.1855 | ns | | met | not used |

The conversion at ss_cold ran to DONE: code 116 against 64 x I2/I1 = 129.0,
f1 31.2 kHz and f2 59.0 kHz with I1 still falling towards its settled value,
loop 2 locked at 1.84 ms, power 207.7 nW. At tt: f1 21.43 kHz and f2 74.37
kHz, loop 2 locked at 1.27 ms while loop 1 never stayed within 0.1 % over 16
periods. At ff_hot: code 255 against 253.63, the tester's count equal to the
code, loop 2 locked at 0.89 ms, 1083 nW (not a row: power is judged at tt).
The start-up of the drawn cell is the open problem behind lock, code,
tester_count and line: the servo runs each lvt follower at 39 pA at ss_cold
and 2.2 nA at ff_hot, and the gates' nodes settle in ~1 ms at ss_cold
(doc/notes/cgen-follower-current.md). The refused mismatch seeds are
start-up failures: nbias in a low-current state on seeds 8 and 18
(doc/notes/nbias-mismatch-low-state.md), and on the other six a DC point
outside the working state whose start-up transient has not settled within
the bench's 3 ms. The latch's devices reorder cgen's extracted devices, so
each seed draws cgen's mismatch afresh against ba435e1's run (doc/notes
cgen-hold-oscillation).

Both rings' duty over 30 mismatch seeds at tt (`make duty`, schematic vco,
development run): sigma 0.98 % (ring 1) and 0.49 % (ring 2), moving f2/f1 by
-0.97 to +0.85 % through C_SC/C_IN-, against 0.05 % (open item vco-duty).

## Sign-off

The project needs `signoff`, its sign-off tool (`signoff help` explains it).
`signoff run signoff/celsius.toml` runs every bench at the specification's
corners and judges each figure against the locked limits
(`signoff/celsius.limits.toml`). Its last line is the verdict: only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that fails
is listed in `signoff/pending`.

## Two commands on a fresh machine

    make convert    # one whole conversion on transistors at tt (~1 hour): prints code, f1_hz, f2_hz, i2_i1, power_nw
    make test       # the test command: build, unit tests, logic tests, then signoff run (CI runs this)

`.ci/run` installs what these use (apt: make; PyPI: numpy, scipy,
matplotlib, pytest into `build/venv`) and runs `make test`. The tools it
takes from the machine: ngspice 45 with d_cosim, Icarus Verilog 13, Yosys,
`signoff`, and the SKY130 kit under `PDK_ROOT`.

## CPU time of the benches

Wall time of each run in the CI run of bafa0cc on 8 cores, with up to ten
runs at once (each ngspice run is single-threaded; from the run folders'
file times), cgen extracted. The convert runs' CPU time is ngspice's own
transient time.

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| cgen_dc, nominal, and at 1.62 and 1.98 V | under 1 min | under 1 min | under 1 min |
| cgen_dc, 30 mismatch samples | under 1 min each | under 1 min each | under 1 min each |
| cgen_loop | under 1 min | under 1 min | under 1 min |
| startup | 2.5 min | 1.5 min | 1.5 min |
| fll_loop (schematics only) | 4.6 min | 3.3 min | 1.5 min |
| model (blocks and the core at lock) | 16.2 min | 14.0 min | 16.7 min (core stopped at its CPU bound) |
| convert | 68.6 CPU min | 50.9 CPU min | 82.2 CPU min |
| line (tt only: three runs side by side, 1.62 V, 1.98 V, calibration) | 44.8 min | | |
| flow (no corner) | 2.8 min | | |
| logic, reset (no corner) | under 1 min | | |

`.ci/run` took 87 minutes, against 112 for ba435e1, and about 380 CPU
minutes of runs against about 560. Two changes made the cut. The hold's
relaxation after EN (doc/notes cgen-hold-oscillation) had taken ~11 % of
the ff_hot conversion's time points and most of the start-up transients'
time; and bench cgen_dc now stops a sweep's start-up transients at the
first refused temperature, where the seeds that do not start had run up to
eight 3 ms transients each (5-30 minutes a run). The ff_hot conversion, which
started 5 minutes into the run, still sets its length. The convert bench's
time-out of 120 minutes is a backstop against a hung run rather than a
budget: a run that stops there gives no figure at all. CI aims at 30
minutes (45 at most) and 200 CPU minutes: the whole-circuit runs' cost is
the open item `ci-time` in `signoff/pending`
(doc/notes/convert-cpu-trials.md); a machine of 2 cores cannot finish the
run within CI's 120 minutes. `make convert` alone takes about an hour.

## Documents

- `doc/datasheet.rst`: the datasheet, its figures from the CI run of
  627924a; its plots (`doc/img/`) made by `make datasheet` (doc/plots.py)
  from that run (its ff_hot conversion record was lost afterwards, so that
  run no longer makes the lock plot).
- `doc/circuits.rst`: how each block works.
- `doc/benches.rst`: what each bench simulates and how it takes its figures.
- `doc/design_review.rst`: the design review of the plan, each failing case
  with its fix and the bench and row that cover it.
- `doc/notes/`: each design failure met, with its cause and fix.
- `signoff/pending`: what is not met or not built yet.

Outside CI: `make layout` (the drawn cgen to build/layout, with
`make layout-png` for its picture), `make signoff-cgen` (its own sign-off),
`make flow` (the logic's flow alone, into build/flow), `make datasheet`
(the datasheet's plots from a sign-off run: `RUN=` its folder, `RUN_NAME=`
its name), `make loops` (both loops' spread at tt, and the scr's charge
per period at both lock frequencies), `make duty` (both rings' duty over
30 mismatch seeds) and `make crossings` (each block's shortest bench at the
crossings of the ranges), all on `benches/extra.toml` or `signoff/cgen.toml`.
