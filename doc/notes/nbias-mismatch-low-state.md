# nbias: a low-current state under mismatch, taken for the working one

**Seen.** In the CI run of 627924a, mismatch seeds 8 and 18 of bench
cgen_dc printed VD1 within or near its row (ss_cold seed 8 up to 10.29 mV,
the rest 7.9-8.8 mV) at every corner with I1 at 0.11-0.49 nA, against
3.1-3.6 nA for the corner without mismatch. The bench accepted them: its
start criterion (BOK high, HOLD low, G1 above 0.1 V, VN at VREF, VD1
between 1 and 30 mV) is met by nbias at any current, because the bias
detector compares two copies of nbias's own current.

**Which state.** Seed 8 at ss_cold taken again as a start-up transient from
the supply ramp (development run, the run folder's deck with nbias's nodes
saved, 3 ms at 0 C): nbias does not start. After the kick H falls from 0.44
V to 0.30 V in 3 ms and is still falling, X sits at 47 mV (58 mV without
mismatch), VP at 0.94 V against 0.80 V, BOK at 0.08 V, HOLD high; I1 is
~0. At every temperature of the sweep the transient ends not started. So
the DC sweep's low state is one that the circuit does not reach from a
supply ramp, and the seed is a start-up failure of nbias: a fault of the
circuit (design review R12), not of the bench.

**Bench fix.** cgen_dc also asks I1 above 1 nA (a third of the lowest
typical I1) before it calls a point started, in the DC sweep and after the
start-up transient; the refusal message prints I1. ss_cold and tt with 8
seeds (development runs): seed 8 refused at both corners (not started
after the transient at every temperature), ss_cold seed 3 refused as before,
the others unchanged.

**Attempt (not kept).** A larger PTAT ratio, K = 16 (M4 48 units), for
~20 mV more margin against the pair's offset, with the self-cascode
lengthened to 7 and 14 devices in series to keep I_R (I2 10.9-13.9 nA over
0-70 C at the three corners, against 10.1-14.4 before; vd1_tc 135.6
ppm/C at ss_cold): seed 8's own deck then started, but over 30 seeds at
ss_cold three seeds still refused, and the corner without mismatch no longer
started from the supply ramp (ss_cold, 0 C: the kick lifted H to 0.64 V in
10 us, MSD emptied S, and nbias decayed to BOK 0.07 V by 3 ms). Development
runs on a scratch copy; cells/nbias.spice is unchanged. The kick has to
last until the loop holds itself, not until H first rises.

**Open.** Seven of the 30 seeds (3, 8, 9, 15, 18, 21 at ss_cold; 8, 18, 25
at tt; 8, 18 at ff_hot) do not reach the working state. The nbias start-up
and its mismatch (the PTAT pair's units are W=0.6 L=1, 0.6 um2) are not yet
mended; row vd1_mismatch stays open with this cause.
