# cgen: holding until G1 is up does not shorten start-up

**Seen.** Bench startup (supply ramp with EN high, then EN rising) at tt,
schematic, development run: 1.93 and 1.37 ms with the hold below, against
1.96 and 1.43 ms without it (row <= 1.0 ms). The same bench on the extracted
cell as it stands (development run, no G1 detector): I1 or I2 still outside
its 0.1 % band at 2.1 ms at tt, ss_cold and ff_hot.

**Attempt.** A G1 detector as the third input of the hold's NAND: an NMOS
copy of one MB1 finger (W=10 L=6, I_R/6 = 2 nA) on G1 against one 1 nA
bias unit from IBC, pulled up while BOK is low, and an inverter; the hold
then lets go only once G1 is within ~25 mV of its level. Drawn as seven
more devices in the logic row (the layout built; not taken through LVS).

**Cause.** The hold's release was not what limits the settling: most of
the time is spent after release, while the servo slews PB (~2 pF on a 2 nA
tail) and the main loop recovers from the stack's excursion
(cgen-follower-bias-start). Moving the release by ~0.2 ms moves the end by
less than 0.1 ms.

**Fix.** None yet; the detector is not in cells/cgen.spice. Next attempts:
hold MA1's gate at G1 until VR reaches it, and a servo tail that slews PB
faster at start-up only. Row startup: this is its first recorded attempt
after the PB preset of cgen-follower-bias-start.
