# nbias: ngspice stopped at ss on a W=0.42 L=20 nfet

**Seen.** `Fatal: Pclm = -0.00432268 is not positive` for the SCM stack
devices (nfet_01v8 W=0.42 L=20) at the ss corner; the operating point was
aborted. The same device passed at tt and ff.

**Cause.** The kit's nfet_01v8 model card for that width and length bin
(nshort_model.41, W 0.42-0.55 um, L 8-20 um) gets a negative Pclm once the
ss corner parameters are applied. W=0.5 and W=0.55 at L=20 pass.

**Fix.** The long devices use W >= 0.6 (units) or W=0.67 (SCM stacks); no
nfet of W=0.42 is used at L=20. Any device added later at that size must be
run at ss before it is kept.
