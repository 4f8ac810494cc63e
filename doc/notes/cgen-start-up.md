# cgen: start-up from EN and from a supply ramp

**Seen (first cut, timed preset of architecture rev. B).** A timer (1 nA into
0.2 pF) held a preset signal for ~180 us after EN, tying the pass gate to a
diode-connected replica of the pass device. From a supply ramp with ideal bias
currents it settled I1 to 0.1 % in 0.95 ms. From EN with nbias it never
started: I1 stayed at 27 pA after 1 ms.

**Causes.**
1. nbias's start-up kick (microamperes for ~10 us) charged the timer in 10 us,
   so the preset ended before the bias had settled.
2. The replica at ~3 nA could not pull the 4.2 pF compensation capacitor
   down: the preset was as slow as the OTA it was meant to help.
3. While EN was low nothing held the stack: the deep n-well (gmin and
   coupling) lifted the stack nodes to VDD, the lvt followers capped at VDD
   then held the upper devices off, and the stack stayed high until MA1
   alone drained it (~0.6 ms).

**Fix.** The timer, preset switch and slew boost are gone. C_C returns to the
replica's gate PREP instead of VDD; PG and PREP are both held at VDD while EN
is low, so at EN PREP falls by the pass device's VSG and C_C carries PG to
within ~10 mV of its working point. While EN is low VN is pulled to VSS and
every follower output to VDD, so every stack device is on and the stack sits
at VSS. From EN, cgen now reaches VN = 125 mV ~100 us after EN at tt; what
settles more slowly is nbias's output current, tracked in the start-up row.
