# nbias: line regulation of 8.8 %/V, and 53 %/V with M4 uncascoded

**Seen.** With an uncascoded PMOS mirror (L=20) I_R rose 3.2 % from 1.62 V
to 1.98 V (8.8 %/V). In a later trial without M4's cascode (to speed the
loop) it rose 21 % (53 %/V).

**Cause.** The three mirror branches end at G (~0.63 V), H (~0.42 V) and
the diode VP (VDD - 0.86 V): only the diode's VSD is fixed, so the branch
ratio moves with VDD through the PMOS output conductance (~1.4 %/V at
L=20), and the loop multiplies a ratio error by ~4.5. Without its cascode,
M4's drain sits at VP and follows VDD; the kit's nfet loses ~13 % of
current per volt of VDS even at L=20 (DIBL-like), which moves X.

**Fix.** Cascoded PMOS mirror (MQA/MQC/MQD at CP, MPD's gate below its
cascode) and M4 cascoded by a wide device at gate G. Line regulation is now
2.3-2.8 %/V at every corner (the consumers' PMOS diodes load the outputs).
The remaining part follows X, which drifts 0.07 mV over the supply range.
