# vco: ring 2 with 3.76x starver width ran only 1.9-2.6x faster

**Seen.** At equal VC, ws = 1.58 (one device) gave 1.9x the frequency of
ws = 0.42; with a fixed-width holder 2.1x; with 4 and 15 fingers of 0.42 um,
2.4-2.6x.

**Cause.** The kit's threshold voltage depends on the finger width (narrow
devices carry more current per um), and the ramp node's capacitance grows with
the starver (drain junction, overlap), so neither current nor dV/dt scales
with the drawn width.

**Fix.** Starvers are now made of equal fingers (0.42/8; ring 1 4 fingers,
ring 2 15: 3.75x) and the holder has a fixed width so the swing does not move
with ws. The remaining gap puts ring 2's lock VC ~20-30 mV above ring 1's; with
famp at >= 62 dB that is <= 0.02 % on f2/f1 (review R6 needs "nearly the same
VC", not a precise ratio).
