# cgen: the hold ran a 10 MHz relaxation after EN at ff_hot

**Seen.** In the CI run of ba435e1 the conversion at ff_hot put 78 000 of
its first 84 000 accepted time points between 20 and 56 us, right after EN
(a development rerun of that run's deck to 0.12 ms: 737 CPU seconds, 11 %
of the whole conversion's time points). I1OUT's current swung by +-1.2 uA
at ~10 MHz, and the supply current reached 0.67 mA. The start-up bench
showed the same at ff_hot alone: 24 180 time points in the 40 us after EN
rose (case B), against 224 at tt and 206 at ss_cold. nbias with the
extracted cgen at ff, 70 C, 1.98 V, EN at 10 us (development run on the
netlist of that CI run): BOK stood at 0.586 V before EN, and HOLD then sat
between 0.3 and 1.6 V from 10 to 48.5 us, swinging rail to rail with FD,
VN (-0.34 to +0.41 V) and every stack gate.

**Cause.** BOK had no defined level while EN was low: nbias is off, so
XBK1 (gate IBC) and XBK2 (gate NB) are both off and leakage sets BOK, here
just below the NAND's threshold. After EN it crossed that threshold slowly,
on a net current of a fraction of a nA into C_BOK, so HOLD stood half way.
The half-shut holds moved VN, the gates, PG, PB and IBC (XPS ties PB to
IBC, and C_PB couples PB into IBC), and XBK1 and XBK2 turned IBC's and NB's
swings back into BOK: a relaxation through the hold. At tt and ss_cold BOK
crossed quickly enough that none was seen.

**Fix.** BOK is cleared while EN is low (XBKR, gate ENB from the inverter
XENP, XENN) and latched once HOLD falls (XBKL, a PMOS from VDD with HOLD on
its gate), so HOLD goes from held to released in one step. EN low sets
HOLD high, which opens the latch, and clears BOK. The same run with the four
devices: 1 771 time points to 150 us against 25 247, HOLD held until
112 us and then released at once, with G1 at 0.2497 V (before, the hold let
go during the relaxation with G1 at 0.03-0.18 V).

Development runs of the drawn cell with the four devices (`signoff sim
signoff/celsius.toml startup cgen_loop cgen_dc`, extracted, every corner,
30 mismatch seeds): cgen sign-off passes (DRC, LVS, the layout fault); VD1,
its TC at both supplies, the calibrated error and cgen's phase margins
agree with the CI run of ba435e1 within 0.02 ppm/C and 0.01 deg. The
start-up bench gives the same verdicts (tt and ss_cold not settled within
its 2.1 ms record, ff_hot 1.99 and 1.97 ms against its record's end) in
130, 60 and 75 s against 551, 224 and 1054 s: the relaxation had run at
every corner in one of its two cases. The start-up transients of the
mismatch seeds that do not start take 20-53 s each against 5-30 minutes,
and cgen_dc 26 CPU minutes in all against 141.

Over mismatch, 78 of 90 seeds start (VD1 7.633 to 8.267 mV) against 80.
The four devices change the order of cgen's extracted devices, so each seed
now draws cgen's mismatch afresh (nbias's draws come first in the deck and
are unchanged): VD1 of tt seed 1 moved from 7.912 to 7.889 mV. Seeds 8 and
18, nbias's low-current state, are refused at every corner as before; the
DC sweep lands outside the working state on tt seed 23, ss_cold seeds 5,
14, 15 and 25 and ff_hot seed 25, whose start-up transients do not settle
within the bench's 3 ms. On the cell of ba435e1, whose sweeps had landed in
the working state on those seed numbers, start-up transients forced at the
same temperatures (its CI run's decks, development reruns) end in the same
kind of state on all four seeds tried (ss_cold 5 and 15, tt 23, ff_hot 25:
I1 0.44-4.7 nA), so the bench's 3 ms start-up is short of them there too.

**Left.** At release VN still falls to about -0.43 V and recovers over
milliseconds with PG: that is the release itself (design review R30), not
this relaxation, and stays with the open item startup.
