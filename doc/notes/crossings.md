# Crossings of the ranges: the shortest benches of each block

`make crossings` (development run on commit 627924a, cgen extracted, no
mismatch samples): benches cgen_dc, cgen_loop, startup and fll_loop of
signoff/celsius.toml at four corners of benches/extra.toml. The table gives
each bench's figures; the rows' limits are those of the specification.

| corner | vd1 (mV) | vd1_tc (ppm/C) | cal_error (C) | cgen loops (deg) | startup (ms) | FLL (deg) |
|---|---|---|---|---|---|---|
| ss, 1.62 V, 0 C, typical R and C | 7.956-8.034 | 140.5 | -0.59 to 0.43 | 64.4, 68.0 | not settled | 54.74, 92.60 |
| ff, 1.62 V, 70 C, low R and C | 7.915-7.920 | 8.5 | -0.14 to 0.27 | 67.0, 94.1 | I1 1.98, then not settled (EN case) | 60.63, 97.68 |
| ss, 1.8 V, 27 C, low R and C | 7.963-8.062 | **177.7** | -0.70 to 0.50 | 62.2, 74.9 | not settled | 56.52, 94.39 |
| ff, 1.8 V, 27 C, high R and C | 7.917-7.923 | 10.2 | -0.13 to 0.26 | 71.7, 96.8 | 2.08, 1.98 | 55.39, 93.28 (after the mend) |

**Misses.**
1. vd1_tc 177.7 ppm/C at ss, 1.8 V (row: at most 150; 140.5 at ss_cold,
   1.62 V). **Mended** with the hold-switch copies on VR (doc/notes
   cgen-hold-switch-leak). Bench cgen_dc alone, rerun at the four
   crossings in the order of the table (development run, `signoff sim
   benches/extra.toml cgen_dc --samples 0`): vd1_tc 67.2, 12.4, 65.3 and
   9.7 ppm/C, VD1 7.883 to 7.920 mV, cal_error -0.16 to +0.29 C.
2. startup: as at the sign-off corners, not within 1 ms anywhere.
3. fll_loop at ff, 27 C gave no value: the bench picked its VC test points
   by process only (ff: 0.18 and 0.24 V for 70 C), and ring 1 at 0.18 V,
   27 C gave fewer than two edges in its 0.5 ms run. **Mended:** ff below
   50 C takes the typical points; rerun at that crossing 55.39 and 93.28
   deg, and at ff_hot unchanged (59.35, 96.58; development run, signoff
   sim of benches/extra.toml).

The second stands in `signoff/pending` under the key crossings.
