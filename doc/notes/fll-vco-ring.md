# vco: a current-starved ring gave neither full swings nor clean output edges

**Seen.** A 3-stage ring starved on both sides, with a threshold-based
break-before-make output stage, then a NAND/NOR (ring-phase) output stage:
intermediate CK levels, both output devices on together (100-150 µA spikes),
CK stuck for whole periods.

**Cause.** In a starved inverter both input devices conduct over most of the
input swing and the output goes to whichever starver is stronger: the switching
point sits at one end (VGS(I_s) or VDD - VSG(I_s)), the nodes of a 3-stage ring
never reach both rails (X2 stayed above 0.2-0.5 V), and any output logic that
needs thresholds or overlap windows on those nodes races.

**Fix.** Replaced the ring by a two-ramp relaxation core: each half-period a
starved NMOS discharges a ramp node from VDD; a PMOS/NMOS thyristor pair fires
in ns when the PMOS current passes a starved holder (swing = VSG(I_h), no VDD
in it); the ramp node, inverted, flips a NOR latch; the latch resets the pair.
Only the latch-input inverters see a slow edge, and only down to ~VDD - 0.6 V
(sub-threshold current). CK leaves the latch through two inverters (ns edges).
