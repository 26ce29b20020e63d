* qdet: quadrature detector for Alaquad.
* VX is the average of XOR(I,Q), VXB the average of XNOR(I,Q). With Q lagging I by phi
* (0..180 deg) the XOR is high phi/180 of the time, so
*     VX - VXB = VDD * (2*phi/180 - 1) = (2*VDD/180) * (phi - 90)   ~ 20 mV/deg at 1.8 V.
* Sign: VX - VXB > 0 when Q lags I by more than 90 deg (Q late); < 0 when Q is early.
*
* Gates: two static complementary XOR/XNOR gates on true and complement inputs,
*   g1 = XOR(I,Q)  : PDN I.Q + IB.QB,  PUN (IB,Q) | (I,QB)
*   g2 = XNOR(I,Q) : PDN I.QB + IB.Q,  PUN (I,Q) | (IB,QB)
* each followed by an identical inverter: VX's path is inv(g2), VXB's is inv(g1).
* Every input drives one top and one bottom NMOS and one top and one bottom PMOS, so I, IB,
* Q and QB see the same gate load (~6 fF each against the tap buffers' 150 fF). Near 90 deg
* every output edge is made by the later input through the device next to the output (the
* other device of the stack is already on), and an I edge moves g1 and g2 the opposite way
* to a Q edge; so the XOR and XNOR pulse-width errors are equal and cancel in VX - VXB.
*
* Filter, each side: buffer -> R1 -> C1 -> R2 -> C2 (= VX / VXB), kit res_high_po and MIM units
* (resistor 0.35 x 19.2 um ~ 20.9 k, MIM 9.35 x 9.35 um ~ 180 fF at tt; ss R +17 % C +14 %,
* ff R -14 % C -13 %).
*   R1 = 2 units in parallel (~10.5 k), C1 = 7 units (~1.26 p): tau1 ~ 13 ns
*   R2 = 3 units in series   (~63 k),   C2 = 1 unit + comparator gate (~0.23 p): tau2 ~ 14 ns
* Differential ripple at 1.5 GHz ~ (4/pi)*VDD / (w^2 tau1 tau2): it goes as 1/(tau1 tau2),
* 0.56x that of tt at ff, so tau1*tau2 ~ 190 ns^2 keeps ff under 0.5 mV. The settling after a
* trim step is set by the slower pole (~22 ns at tt, ~29 ns at ss); R2/R1 = 6 and the large C1
* keep the sections from loading each other (equal sections would give 2.6 tau). C2 and R2
* isolate the first section from the comparator's kickback (~0.1 V common mode, see
* benches/qcmp.sp).
* Power: ~20 fF switched a side at 1.5 GHz (~0.12 mW both) plus VDD^2/4/R1 in each R1 (0.16 mW).
.subckt qdet I IB Q QB VX VXB VDD VSS
* ---- g1 = XOR(I,Q) on node x1 ------------------------------------------------------------
* NMOS 0.64/0.15 in stacks of two: pull-down ~1.3 k on ~10 fF, ~15 ps; small for input load
xn1a x1  Q   n1a VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86
xn1b n1a I   VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86
xn1c x1  QB  n1c VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86
xn1d n1c IB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86
* PMOS 1.28/0.15 (2x NMOS for the hole mobility) in stacks of two
xp1a x1  IB  p1a VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 nf=1 ad=0.371 as=0.371 pd=3.14 ps=3.14
xp1b p1a Q   VDD VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 nf=1 ad=0.371 as=0.371 pd=3.14 ps=3.14
xp1c x1  I   p1c VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 nf=1 ad=0.371 as=0.371 pd=3.14 ps=3.14
xp1d p1c QB  VDD VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 nf=1 ad=0.371 as=0.371 pd=3.14 ps=3.14
* ---- g2 = XNOR(I,Q) on node x2 (same sizes; tops I, IB, Q, QB where g1 has them at the bottom)
xn2a x2  I   n2a VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86
xn2b n2a QB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86
xn2c x2  IB  n2c VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86
xn2d n2c Q   VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86
xp2a x2  Q   p2a VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 nf=1 ad=0.371 as=0.371 pd=3.14 ps=3.14
xp2b p2a I   VDD VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 nf=1 ad=0.371 as=0.371 pd=3.14 ps=3.14
xp2c x2  QB  p2c VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 nf=1 ad=0.371 as=0.371 pd=3.14 ps=3.14
xp2d p2c IB  VDD VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 nf=1 ad=0.371 as=0.371 pd=3.14 ps=3.14
* ---- output buffers, identical: ~0.5 k / 0.8 k on against R1 = 10.5 k (gain loss ~6 %, equal
* on both sides), ~5 fF input on g1/g2
xpbx bx  x2  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbx bx  x2  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbb bxb x1  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbb bxb x1  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
cwbx bx  VSS 2f
* est. wire load
cwbb bxb VSS 2f
* est. wire load
cwfx fx  VSS 2f
* est. wire load
cwfb fxb VSS 2f
.ends qdet
