# logic bench: the tester check compared unsigned

**Seen.** With test mode run at the cgen frequencies of 0, 27 and 70 C for
every window setting (the logic bench, development run), 23 of 48 tester
checks failed with the tester's count one away from the code, e.g. "tester
count 995 against code 994 within 1 LSB".

**Cause.** The check `n2 - code <= 1 && code - n2 <= 1` mixed the signed
count with the unsigned 16-bit code, so SystemVerilog evaluated both
differences unsigned and a difference of -1 wrapped to 2^32 - 1: the check
passed only on equal counts, stricter than its stated +-1 LSB. The single
test-mode point the bench had before (20 and 75.3 kHz, W = 6) happened to
give equal counts.

**Fix.** Both differences on `int'(code)`. The bench: 686 checks, 0
failures (the 48 new test-mode checks included).
