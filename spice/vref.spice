* vref: sub-1 V bandgap reference (Banba) for the V-to-I.
.subckt vref PD VBG VDD VSS
* ---- core: equal PMOS currents into A (Q1 || R2a) and B (R1 + 8 x Q2 || R2b); the OTA holds A = B ----
xpa  A   PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74     $ ~10 uA unit; regular Vt keeps PG in the OTA's range (ff, hot)
xpb  B   PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74     $ same unit as xpa
xpo  VBG PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74     $ output copy into R3
xq1  VSS VSS A  sky130_fd_pr__pnp_05v5_W0p68L0p68                                             $ 1 unit, ~3.6 uA (ikf 33 uA)
xr1  B  E2  VSS sky130_fd_pr__res_high_po w=1 l=55                                            $ R1 ~18 k: dVBE/R1, PTAT
xq2a VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68                                             $ 8 units: dVBE = VT ln 8
xq2b VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2c VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2d VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2e VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2f VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2g VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2h VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xr2a A  VSS VSS sky130_fd_pr__res_high_po w=1 l=374                                           $ R2 ~123 k: VBE/R2, CTAT; R2/R1 ~6.8 nulls the slope
xr2b B  VSS VSS sky130_fd_pr__res_high_po w=1 l=374                                           $ same as xr2a
xr3  VBG VSS VSS sky130_fd_pr__res_high_po w=1 l=266                                          $ R3 ~88 k: VBG = R3 (VBE/R2 + dVBE/R1) ~0.82 V
xcb  VBG VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                             $ ~0.8 pF: output filter
* ---- OTA: lvt PMOS pair in weak inversion (A, B at 0.6..0.9 V leave the tail room at 1.71 V, cold) ----
xpt  T   PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74     $ tail: one unit, 10 uA, self-biased
xpi1 P1  A  T  VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ l=4 for gain (supply rejection); A side drives PG: B up -> PG up
xpi2 M2  B  T  VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ same as xpi1
xsw1 PG  PDB P1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ PD series switch: opens the pair's path from PG
xsw2 M   PDB M2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ same as xsw1, keeps the OTA symmetric
xnm  M   M  VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16        $ mirror diode, l=8 for gain and offset
xno  PG  M  VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16        $ mirror output
xcc  VDD PG sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                              $ ~0.8 pF: dominant pole at PG
* ---- start-up: while VBG is low, ST is high and xms pulls PG down ----
xmsp ST  PD  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak pull-up, ~1 uA; off in PD
xmsk ST  VBG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ sense: VBG > Vth pulls ST low
xms  PG  ST  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ kick
* ---- power-down: PG to VDD (every branch off), the OTA's pair opened, its mirror and the start-up held off ----
xipp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ PD inverter
xipn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdp PG  PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ PG to VDD in PD
xpdm M   PD  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror off in PD
xpds ST  PD  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ start-up held off in PD
cw1 PG VSS 3f   $ est. wire load
cw2 A  VSS 2f   $ est. wire load
cw3 B  VSS 2f   $ est. wire load
cw4 ST VSS 2f   $ est. wire load
.ends vref
