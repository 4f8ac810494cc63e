# cgen: the hold missed a supply ramp at ss, 0 C

**Seen.** Bench startup at ss_cold, supply ramp with EN high: I1 never
settled (27 pA after 2 ms); the stack sat at VDD with every follower output
capped at VDD.

**Cause.** The hold (stack at VREF, presets at VDD) is released by BOK, which
rises once nbias pulls IBC down. During the ramp the detector PMOS (W=4 L=8)
coupled BOK up with VDD through its gate and well capacitance, BOK read high
after 12 us, no hold was ever applied, and the deep n-well lifted the stack
into its stuck-high state.

**Fix.** The detector PMOS is W=1 L=2 and BOK has 50 fF of MIM to VSS. The
start-up bench then settled at ss_cold (0.81 ms) and ff_hot (0.97 ms); at tt
the supply-ramp case takes 1.07 ms (row 1 ms), open in signoff/pending.
