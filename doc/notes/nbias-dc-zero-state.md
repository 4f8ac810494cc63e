# nbias: the DC operating point found the zero-current state at ss

**Seen.** In a development deck of nbias (two copies, outputs on PMOS diodes; since removed) at ss, 1.62 V, 0 C the `op` and the
supply sweep gave I_R = 0.07 nA and a line regulation of 548 %/V, after
"gmin stepping failed" and "source stepping failed".

**Cause.** A self-biased reference has a second DC solution with no
current. The start-up works through node S and a capacitor, that is, only
in a transient; in a DC analysis S is undefined and the solver may land on
either state.

**Fix.** The development decks carry `.nodeset` hints on G, H, X, VP, CP
and S of the running state. The transient start-up is measured without
them mattering (both instances start from power-down). The tran's initial
operating point still logs "Dynamic gmin stepping failed" at ss (the hints
do not fit the powered-down instance) and then converges by true gmin
stepping.
