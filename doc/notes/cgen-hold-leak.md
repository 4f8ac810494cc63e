# cgen: the stack hold switch leaked into VN at ff, 70 C

**Seen.** Bench cgen_dc at ff_hot (schematic, no mismatch): cal_error_c
-8.38 C at 70 C, every other temperature within 0.3 C. I1OUT rose 3.7 %
from 60 to 70 C against ~2 % per 10 C below.

**Cause.** The hold switch XHN tied VN to VSS. Off (VGS = 0), with 128 mV
across it, a W=0.42 L=4 nfet_01v8 at the fast corner and 70 C leaks ~0.1 nA
out of VN. The pass device supplies it, so I1OUT (a copy of the pass current)
exceeded I(MA1) by ~3 %.

**Fix.** XHN ties VN to VREF instead. Running, VN sits within the OTA's
offset of VREF, so the off switch has almost no voltage across it. Held, the
stack sits at or below VREF, which is as good as VSS for the hold. cgen_dc at
ff_hot then gave cal_error_c from -0.18 to +0.27 C.
