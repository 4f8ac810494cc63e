# cgen: the followers' current spans 57x over the corners

**Seen.** Start-up of nbias + cgen from EN (case B of bench startup) on the
extracted cell at ss_cold, development runs of that case alone with the
inner nodes saved: the hold lets go 0.6 ms after EN; at that moment VN is
kicked to -0.11 V and V1 to -0.10 V, I1OUT spikes, and 0.5 ms later VN is
still 5 mV with I1 at 3.6 nA against 2.7 nA settled. The bench's three
corners never settle within 2.1 ms (sign-off run of 5b1efcd).

**Cause.** The servo sets the follower current so that an lvt follower's
VSG equals MB1's VGS. Operating points (development, extracted cell,
bench cgen_loop's bias): 39 pA a unit at ss_cold (PB 0.877 V, IBC 0.720
V), 0.36 nA at tt, 2.2 nA at ff_hot, against the 1 nA the sizes assumed.
At ss_cold: (1) IBC, loaded by PB through the preset switch, falls from
VDD for 0.6 ms before BOK rises, so the hold lasts as long; (2) the preset
PB = IBC is 0.16 V below the working PB; (3) VR, with ~10 pF of MA1's gate
and the followers' wells, charges on 24 x 39 pA and lags, the servo drives
PB down, VR overshoots to 0.45 V, every follower's VSG rises ~0.1 V, the
stack becomes ~30x too conductive and VN collapses; the main OTA then
slews PG on C_C with its 2 nA tail. The drop of the 15 gates from VDD
(held) to their working level at release couples the negative kick.

**Attempt (third of row startup).** Release without the gate pull-ups
XH2..XH16, so that the gates are not at VDD when the hold lets go
(development run, extracted netlist with those devices removed, ss_cold,
case B): VN -0.109 V at 0.8 ms, I1 3.70 nA at 1.19 ms, as with them
(-0.111 V, 3.62 nA): the followers hold the gates near VDD anyway while
their sources are off. Not kept. The first two attempts are in
doc/notes cgen-follower-bias-start and cgen-hold-until-g1.

**Further trials (development runs of case B alone on the extracted
netlist of 0993bf7, to 2.1 ms or 8 ms; devices added to a copy of it).**
Settled values there: I1 3.25, 3.32, 3.47 nA and I2 10.53, 11.82, 13.68 nA
(ss_cold, tt, ff_hot); I1 settles 7.5, 4.7 and 3.9 ms after EN, I2 0.90,
0.56, 0.67 ms. None of the following brought I1 within 1 ms anywhere:
- followers live while held (pull-ups removed, their drain switch on): VN
  rose to 1.55 V after release at ss_cold;
- an IBC kicker while held and EN is high (three nfet_01v8: W=10 L=1 on
  G1, gated by HOLD and EN, W=0.42 L=2): I2 settles in 0.43 ms instead of
  0.90 at ss_cold and the steady state is unchanged at tt and ff_hot
  (within 0.002 %), but I1 is not helped (4.46 ms at tt);
- a split hold (stack released after a delay), a servo tail boosted while
  held, VR tied to G1 while held (it latched with the kicker while EN was
  low), kicks on NB and on the level shifts: I1 2-119 % off at 2.1 ms.
With PB forced to its final value by an ideal source (a diagnostic, not a
design), I1 settles in 0.78 ms at ff_hot and 1.18 ms at tt, and is still
0.43 % off at 2.1 ms at ss_cold, where VR (24 x 39 pA) and each G(k)
(2 x 39 pA) have time constants of ~0.35 and ~0.8 ms. 0.1 % of I1 is
25-30 uV of common follower VSG.
Sign-off run of 0993bf7 (development, with C_C 68 x 68 and C_PB): bench
startup 1.97 ms at ff_hot, not settled at tt and ss_cold.

**Next.** The follower current has to track over the corners: a follower
whose VSG tracks MB1's VGS at a fixed current (not the lvt pfet against an
nfet), or a servo that trims something other than the followers' current.
Row startup stays open with its best figure.
