# cgen: both loops lose phase margin on the extracted cell

**Seen.** Bench cgen_loop on the extracted cgen (sign-off run of 5b1efcd,
development), pm_deg of the regulation and the servo loop: 38.1 and 53.5
(tt), 42.6 and 20.2 (ss_cold), 35.5 and 68.7 (ff_hot); the regulation
loop's unity gain at 1.84-1.96 kHz. The schematic with its estimated wire
loads gave 72, 80, 62 deg for the regulation loop; the servo's 20 deg at
ss_cold is the schematic's too.

**Cause.** Regulation loop: each stack level is a p-well of ~0.4 pF to the
deep n-well on a level of ~2.7 Mohm (8 mV at 3 nA); the ladder of 15 puts
a pole near 1.5 kHz, at the loop's crossover. Servo loop: its second pole
is the lvt followers' own channel (two W=2 L=20 in series); at ss_cold the
servo sets each follower to 39 pA (doc/notes cgen-follower-current), and
0.3 pF on each of the 24 replica followers' middle nodes moved the loop's
phase at 400 Hz by 8 deg (development runs on the extracted netlist, with
capacitors added by hand; a search over every other node of the cell moved
it by less than 1 deg, except the servo level shift's output).

**Fix.** C_C from 45 x 45 to 68 x 68 um (4.2 to ~9.6 pF) puts the
regulation loop's crossover at 1.1-1.2 kHz; a new MIM C_PB of 66 x 66 um
(~9 pF) from PB to IBC makes PB the servo's dominant pole, crossing at
0.31-0.37 kHz. To IBC and not to VDD: the preset switch shorts it while
held, so nbias does not charge it at start-up (to VDD, 9 pF gave 55.5 deg
at ss_cold; a wider servo tail and smaller mirror or level-shift devices
did not help). Bench cgen_loop on the extracted cell after the change
(development run, signoff sim at the three corners): regulation 65.0,
67.7, 66.6 deg, servo 93.0, 70.7, 94.1 deg (tt, ss_cold, ff_hot). The cell
passes DRC and LVS with both MIMs (signoff run signoff/cgen.toml).
