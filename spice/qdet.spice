* qdet: quadrature detector, XOR and XNOR of I and Q, each averaged by two RC sections.
* VX - VXB = (2 VDD/180)(phi - 90 deg), ~20 mV/deg; > 0 when Q lags by more than 90 deg.
* R1 ~10.5 k, C1 ~1.26 p (tau1 ~13 ns); R2 ~63 k, C2 ~0.23 p (tau2 ~14 ns): ripple <= 0.5 mV at ff.
* Notes: the datasheet, section Quadrature detector.
.subckt qdet I IB Q QB VX VXB VDD VSS
* ---- g1 = XOR(I,Q) on node x1 ------------------------------------------------------------
* Gate sizes are set by mismatch: every edge's delay mismatch moves a pulse's width, and 1 deg
* is 3.7 ps. At 0.84 / 2.5 um the detector's zero spread -32..+20 mV (-1.5..+1.0 deg) over ten
* samples at tt; four times the width of every XOR device and first inverter gives -3.9..+4.5 mV
* (qdet bench, ten samples, 2026-12-22), inside the 0.5 deg of design review C1 with the comparator.
* The cost: about 23 fF of input charge a phase (6 fF before) and 0.79 mW (0.43 mW before).
* NMOS 3.36/0.15 in stacks of two
xn1a x1  Q   n1a VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xn1b n1a I   VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xn1c x1  QB  n1c VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xn1d n1c IB  VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* PMOS 10/0.15 in stacks of two (3x NMOS: holes, and the weak pfet at ss and cold).
* Edges must settle well inside the 333 ps XOR pulse, else a pulse's width depends on the last.
xp1a x1  IB  p1a VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp1b p1a Q   VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp1c x1  I   p1c VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp1d p1c QB  VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ---- g2 = XNOR(I,Q) on node x2 (same sizes; tops I, IB, Q, QB where g1 has them at the bottom)
xn2a x2  I   n2a VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xn2b n2a QB  VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xn2c x2  IB  n2c VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xn2d n2c Q   VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xp2a x2  Q   p2a VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp2b p2a I   VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp2c x2  QB  p2c VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp2d p2c IB  VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ---- output buffers, identical, two inverters each (g1 -> VX path, g2 -> VXB path):
* the first inverter (2.4/6, four times its first size with the gates, for mismatch); the second
* (2/5) pulls the R1 current (up to ~0.1 mA) with ~0.2 k on, so the pulses are square and rail to
* rail (at four times it gave no less offset and 0.38 mW more)
xpax ax  x1  VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnax ax  x1  VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpbx bx  ax  VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnbx bx  ax  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpab axb x2  VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnab axb x2  VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpbb bxb axb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnbb bxb axb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- first RC section: R1 = 2 units res_high_po 0.35 x 19.2 (~20.9 k each) in parallel,
* ~10.5 k; C1 = 7 unit MIMs (9.35 x 9.35, ~180 fF each), ~1.26 pF: tau1 ~ 13 ns.
* The low R1 keeps R1*C2 small (the second section barely loads the first) for settling;
* it costs VDD^2/4/R1 ~ 80 uW a side.
xr1xa bx  fx  VSS sky130_fd_pr__res_high_po w=0.35 l=19.2
xr1xb bx  fx  VSS sky130_fd_pr__res_high_po w=0.35 l=19.2
xc1xa fx VSS sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35
xc1xb fx VSS sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35
xc1xc fx VSS sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35
xc1xd fx VSS sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35
xc1xe fx VSS sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35
xc1xf fx VSS sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35
xc1xg fx VSS sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35
xr1ba bxb fxb VSS sky130_fd_pr__res_high_po w=0.35 l=19.2
xr1bb bxb fxb VSS sky130_fd_pr__res_high_po w=0.35 l=19.2
xc1ba fxb VSS sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35
xc1bb fxb VSS sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35
xc1bc fxb VSS sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35
xc1bd fxb VSS sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35
xc1be fxb VSS sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35
xc1bf fxb VSS sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35
xc1bg fxb VSS sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35
* ---- second RC section: R2 = 3 units in series (~63 k), C2 = 1 unit (~180 fF) plus the
* comparator's gate (~50 fF): tau2 ~ 14 ns
xr2xa fx  r2x1 VSS sky130_fd_pr__res_high_po w=0.35 l=19.2
xr2xb r2x1 r2x2 VSS sky130_fd_pr__res_high_po w=0.35 l=19.2
xr2xc r2x2 VX   VSS sky130_fd_pr__res_high_po w=0.35 l=19.2
xc2x  VX  VSS sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35
xr2ba fxb r2b1 VSS sky130_fd_pr__res_high_po w=0.35 l=19.2
xr2bb r2b1 r2b2 VSS sky130_fd_pr__res_high_po w=0.35 l=19.2
xr2bc r2b2 VXB  VSS sky130_fd_pr__res_high_po w=0.35 l=19.2
xc2b  VXB VSS sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35
* est. wire load
cwx1 x1  VSS 1f
* est. wire load
cwx2 x2  VSS 1f
* est. wire load
cwax ax  VSS 1f
* est. wire load
cwab axb VSS 1f
* est. wire load
cwbx bx  VSS 2f
* est. wire load
cwbb bxb VSS 2f
* est. wire load
cwfx fx  VSS 2f
* est. wire load
cwfb fxb VSS 2f
.ends qdet
