* vco: current-starved relaxation oscillator, 10-75 kHz at VC ~0.3-0.45 V.
* Two ramp nodes A1, A2 take turns. While Qk is high, Ak (held at VDD while
* Qk was low) is discharged by a starved NMOS (gate VC, width ws) at I_s. A thyristor pair
* watches it: PMOS Pk (gate Ak) against a starved holder on Bk (gate VC).
* When Pk's current passes I_s (Ak ~ VDD - VSG(I_s), a swing of ~0.6 V that
* does not depend on VDD), Bk rises, Nk (gate Bk) pulls Ak down, Pk turns on
* harder: the pair fires in ns. Ak, inverted, flips the NOR latch (Q1, Q2), which resets
* detector k (Ak to VDD, Bk to VSS) and starts the other ramp.
* f ~ I_s / (2 C_A VSG(I_s)) ~ exp(VC / n UT): K = df/dVC ~ f / (n UT).
* No slow edge reaches a static gate except the latch-input inverters' PMOS,
* which sees Ak's ramp only down to ~VDD - 0.6 V (sub-threshold, ~I_s); every other edge is the thyristor's or the latch's
* (ns), so nothing draws crowbar current (architecture rev. B, R7). CK leaves
* through two inverters with ns edges.
* Parameter ws: ramp starver width. Ring 2 uses 3.75x ring 1's
* width so that both loops lock at nearly the same VC (review R6).
* EN low: VC is cut from the starvers (VCI to VSS), Q1 forced low (CK low),
* detector 1 held reset, detector 2 armed (A2 high, B2 low) with no ramp
* current: no current.
* Junctions: ad=as=W*0.29, pd=ps=2*(W+0.29) (um).
.subckt vco VDD VSS VC EN CK ws=1.68
* starvers: fingers of 0.42 um (the kit's VT depends on finger width, so a
* width ratio holds only with equal fingers): ring 1 ws=1.68 (4 fingers),
* ring 2 ws=6.3 (15 fingers): 3.75x
.param ls=8 nfs={ws/0.42}
* enable inverter (EN has fast edges from the logic)
XMEP enb EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN enb EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* VC pass switch and clamp (VCI feeds gates only; VGS 1.3 V when on)
XMSW VCI EN VC VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCL VCI enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- detector 1 (active while Q1 high) ----
* ramp: starver (VC, L=8 for matching and output R), always conducting; while
* detector 1 rests, S1 holds A1 at VDD against it (I_s, ~0.1-0.5 nA). A switch
* in series with the starver left a node with a history (charge sharing or a
* floating source) and made the period vary by 2 % cycle to cycle (notes).
XR1S A1 VCI VSS VSS sky130_fd_pr__nfet_01v8 L={ls} W={ws} nf={nfs} ad={ws*0.29} as={ws*0.29} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
* ramp capacitor: MIM 2x2 um (~9 fF) plus ~4 fF of device and wire
XCA1 A1 VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
* thyristor pair
XP1 B1 A1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 A1 B1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holder: starved like the ramp but of fixed width (0.42), so the fire point
* (Ip1 = I_h) and the ramp swing do not move with ws: f scales with ws
XH1 B1 VCI VSS VSS sky130_fd_pr__nfet_01v8 L={ls} W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* reset while Q1 low: B1 to VSS by T1 once Q2 is high (the latch has settled),
* A1 to VDD by S1, which is ~10x weaker than N1: A1 stays low, and a1n high,
* until T1 has released N1, so the latch is not left on a runt pulse (a
* strong S1 reset A1 within ~0.1 ns and left the latch metastable: notes).
XS1 A1 Q1 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1 B1 Q2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---- detector 2 (active while Q2 high), same as detector 1 ----
XR2S A2 VCI VSS VSS sky130_fd_pr__nfet_01v8 L={ls} W={ws} nf={nfs} ad={ws*0.29} as={ws*0.29} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XCA2 A2 VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XP2 B2 A2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 A2 B2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH2 B2 VCI VSS VSS sky130_fd_pr__nfet_01v8 L={ls} W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2 A2 Q2 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2 B2 Q1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* detector 1 dummies of XE2A/XE2B (gates tied off), for equal half-periods
XE1A A1 VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE1B B1 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* EN low: A2 held high and B2 low, so detector 2 waits armed and cannot latch
* (both thyristors fired with Q1 = Q2 = 0 is a dead state: found in the first
* run, see the design notes)
XE2A A2 EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE2B B2 enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- latch inputs: inverters on A1, A2. Their threshold (~0.8 V) lies far
* below the fire point (~1.2 V), so the latch moves only once a thyristor has
* fired (A crashes in ns); driven from Bk, whose slow pre-fire rise meets the
* latch's threshold, it reset a half-fired pair (first run, design notes).
XI1P a1n A1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1N a1n A1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P a2n A2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2N a2n A2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- NOR latch: Q1 = NOR(a1n, Q2, enb), Q2 = NOR(a2n, Q1, VSS) ----
* CK's duty is the ratio of the two half-periods, and the loop's f depends on
* it (famp regulates the mean of V(IIN), the scr takes the sampled value: the
* mean moves by ~0.5 x a duty change with C_SC/C_IN- = 0.63). A 52.4 %/48.9 %
* duty pair put f2/f1 1.6 % high (design notes), so the two halves carry
* equal devices and loads: a third NOR input tied off, dummy EN devices on
* detector 1, a dummy buffer on Q2.
XQ1P1 q1a a1n VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQ1P2 q1b Q2 q1a VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQ1P3 Q1 enb q1b VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQ1N1 Q1 a1n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQ1N2 Q1 Q2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQ1N3 Q1 enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQ2P1 q2a a2n VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQ2P2 q2b Q1 q2a VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQ2P3 Q2 VSS q2b VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQ2N1 Q2 a2n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQ2N2 Q2 Q1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQ2N3 Q2 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- output buffer: two inverters, the second sized for ~20 fF of load ----
XO1P ckn Q1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO1N ckn Q1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO2P CK ckn VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XO2N CK ckn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* dead-state breaker: if both pairs have fired (a1n and a2n high, Q1 = Q2 = 0,
* each pair held by its own thyristor, no reset active; seen once in a pair run
* and moving with the time step), B2 is pulled to VSS: pair 2 resets, Q2 rises
* and resets pair 1 in the normal way. In normal operation one of a1n, a2n is
* always low, so the pair never conducts. A dummy on B1 keeps the halves equal.
XDL1 B2 a1n dl2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDL2 dl2 a2n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDM1 B1 VSS dl1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDM2 dl1 a2n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDM3 VSS a1n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* dummy buffer on Q2 (same load as XO1 on Q1; its output sees one XO2 gate)
XD1P q2n Q2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1N q2n Q2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2P q2x q2n VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD2N q2x q2n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated wire loads on the thyristor outputs (plain C: wire estimate)
CW1 B1 VSS 1f
CW2 B2 VSS 1f
.ends vco
