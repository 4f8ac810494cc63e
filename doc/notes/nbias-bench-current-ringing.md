# nbias: start-up times read from a ringing current

**Seen.** A trial cell "settled" at 1.95 ms with a final I_R that jumped
from 7.9 nA to 14.3 nA between 1.5 ms and 2 ms while every node voltage
stood still.

**Cause.** The current through the load's ammeter includes the load's
capacitive current; the trapezoidal rule rings on it at nA levels, so the
1 % band was crossed by numerical noise.

**Fix.** The decks use `.options method=gear`; the settled values then
agree with the operating point to 0.1 %.
