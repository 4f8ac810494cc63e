# famp: DC gain short of 55 dB with a plain self-cascode

**Seen.** First cut of famp (PMOS pair W/L 2/4 + 4/1 self-cascoded, NMOS mirror
0.5/4 + 2/2) gave 56.5 dB at tt with 2.3 nA in the tail and 54.8 dB at ff 70 °C
1.98 V once the tail was brought to 1 nA. The tail also came out 2.29 nA from a
mirror meant to give half of 2 nA.

**Cause.** The NMOS load dominated the output conductance (8x self-cascode ratio
only); and the tail device (W=1) and the bias diode (W=2) had different
threshold voltages: the kit's VT depends on device width, so a W ratio is not a
current ratio.

**Fix.** Every mirror ratio is made of equal units (bias diode = two W=1 L=4
units, tail = one). Load self-cascode raised to 64x (bottom 0.5/8, top 4/1) and
the pair's drain device to 8/0.5: 64.7 / 64.5 / 62.7 dB at tt 27 °C 1.8 V,
ss 0 °C 1.62 V, ff 70 °C 1.98 V (benches: famp open loop with a slow bench servo
holding OUT at 0.4 V; gm 11 nS at 1 nA tail).
