# cgen: the follower servo ran out of headroom at ss, 0 C, 1.62 V

**Seen.** Bench cgen_dc at ss_cold (schematic, no mismatch): VD1 8.35 mV at
0 C against 7.95 mV at 70 C, a TC of 709 ppm/C and cal_error_c -7.7 C at
0 C. The replica follower's source VR sat 1.4 mV above G1.

**Cause.** The servo OTA took the main OTA's level shift (pfet_01v8
followers, ~0.76 V at ss and 0 C) on inputs that already sit at ~0.42 V: its
pair's drain was only 0.07 V above its source, so the pair left saturation
and the servo lost its gain.

**Fix.** The servo uses cgen_otal, the same OTA with lvt level-shift
followers (~0.3 V less shift). At ss_cold VR - G1 is now +0.29 mV at 0 C and
cal_error_c -0.32 to +0.21 C. The TC at ss_cold is still 236 ppm/C (row
150), from the remaining systematic servo offset and its drift; this stands
in signoff/pending.
