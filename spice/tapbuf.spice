* tapbuf: tap buffer, differential to CMOS, with duty correctors (Alaquad)
*
* INP, INN (ring stage, ~0.1..0.95 V, common mode ~0.6 V) DC coupled into a PMOS pair (stage A)
* with diode and cross-coupled NMOS loads (cross/diode 0.7: common-mode and DC loop gain below 1,
* so the operating point is unique), then a pseudo-differential NMOS stage (B) with diode and
* cross-coupled PMOS loads (0.7 again), then an inverter chain a side: B -> C (trim node) -> D -> OUT.
*   INP: AN -> BP -> CN -> DP -> OUTN      INN: AP -> BN -> CP -> DN -> OUTP
* Duty correctors, both from the averages MP, MN of OUTP, OUTN (100 kohm into 0.1 pF):
*   differential: 5T OTA, MP - MN -> VC, steers a small PMOS pair into the A nodes (balance);
*   common mode: 5T OTA, (MP + MN)/2 - VREF -> VCC, steers current into both B nodes, which moves
*   the B crossing against the C inverters' trip: rise against fall, for both outputs alike.
* Each OTA's steering pair takes the OTA's own mirror node (OX, QX) as its reference.
* Trim: TRIM4..TRIM0 put 16/8/4/2/1 units on CP and CN alike, HALF half a unit (mid code 10000).
* PD = 1: bias, OTAs, VREF divider and both stages off; B pulled to VDD, so C low, D high, OUT low.
.subckt tapbuf INP INN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 HALF PD OUTP OUTN VDD VSS

* ---------------- bias, reference and power-down ----------------
xpdi PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PD inverter, minimum
xpdn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp PBO PBO VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias diode, ~14 uA at tt
xrb PBO RBX VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ ~40 kohm sets the bias current
xbs RBX PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PD: bias resistor off
xbpu PBO PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PD: PMOS mirrors off
xbn1 NBO PBO VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1/4 of the bias into the NMOS diode
xbn2 NBO NBO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ OTA tail diode
xbnd NBO PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PD: OTA tails off
xrr1 RR VREF VSS sky130_fd_pr__res_high_po w=0.35 l=204.9 $ VREF ~0.494 vdd: at 0.498 the loop settled 0.36 % above 50 % crossing duty (tt)
xrr2 VREF VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrrs RR PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ PD switch, ~0.25 % of the top leg
xcr VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.2 pF: edges' kick off VREF

* ---------------- stage A: PMOS pair, diode and cross-coupled NMOS loads ----------------
xt1 T1 PBO VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ tail, 4x the bias: ~55 uA
xi1 AN INP T1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ lvt pair: headroom at 1.71 V; ~6 fF on a ring node
xi2 AP INN T1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd1 AN AN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode load: A high ~0.85 V, enough for stage B
xd2 AP AP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xx1 AN AP VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.3 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ cross pair 0.7 of the diode: gain ~3, no latch
xx2 AP AN VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.3 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
cwan AN VSS 1f $ est. wire load
cwap AP VSS 1f $ est. wire load
* differential corrector's steering pair: VC against OX moves up to ~14 uA between AP and AN
xts TS PBO VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ steering tail, 1/2 of stage A's
xs1 AP VC TS VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2 AN OX TS VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------- stage B: NMOS pair, diode and cross-coupled PMOS loads ----------------
xn1 BN AP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt: A's 0.85 V high turns it well on
xn2 BP AN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd1 BN BN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode load: B low ~0.5 V
xpd2 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpx1 BN BP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ cross pair 0.7 of the diode: no latch
xpx2 BP BN VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbpu1 BN PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PD: B to VDD, the C inverters off
xbpu2 BP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwbn BN VSS 1f $ est. wire load
cwbp BP VSS 1f $ est. wire load
* common-mode corrector's steering: VCC against QX sends part of ~270 uA into both B nodes
xtq TQ PBO VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ CM steering tail: range for ss..ff
xcc1 BN VCC TQ VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcc2 BP VCC TQ VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcc3 VSS QX TQ VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the rest to VSS

* ---------------- inverters: B -> C (trim node) -> D -> OUT ----------------
xc1n CP BN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trip ~1 V, near where BN and BP cross
xc1p CP BN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xc2n CN BP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2p CN BP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
cwcp CP VSS 2f $ est. wire load
cwcn CN VSS 2f $ est. wire load
xd1n DN CP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fan-out ~4 into the output stage
xd1p DN CP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xd2n DP CN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2p DP CN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
cwdn DN VSS 2f $ est. wire load
cwdp DP VSS 2f $ est. wire load
xo1n OUTP DN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ 150 fF at 750 MHz
xo1p OUTP DN VDD VDD sky130_fd_pr__pfet_01v8 w=21 l=0.15 nf=2 ad=3.045 as=6.09 pd=21.58 ps=43.16 $ p/n 3: rise and fall alike
xo2n OUTN DP VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
xo2p OUTN DP VDD VDD sky130_fd_pr__pfet_01v8 w=21 l=0.15 nf=2 ad=3.045 as=6.09 pd=21.58 ps=43.16
cwop OUTP VSS 3f $ est. wire load
cwon OUTN VSS 3f $ est. wire load

* ---------------- duty correctors ----------------
xrap OUTP MP VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm into 0.1 pF: tau 10 ns
xran OUTN MN VSS sky130_fd_pr__res_high_po w=0.35 l=100
xcap VSS MP VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ~0.1 pF MOS cap
xcan VSS MN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* differential: MP - MN -> VC (MP high: VC up, less current into AP, OUTP high for less)
xop1 OX MP OT VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ WL 32 um2, shared tail, no degeneration
xop2 VC MN OT VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xop3 OX OX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt mirror: OX ~1.05 V keeps the pair saturated
xop4 VC OX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xop5 OT NBO VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail ~7 uA
xcvc VSS VC VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ~0.8 pF integrator
* common mode: (MP + MN)/2 - VREF -> VCC (duty high: VCC down, more current into B, duty down)
xoq1 QX VREF QT VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the differential pair
xoq2 VCC MP QT VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ MP and MN halves: their mean
xoq3 VCC MN QT VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoq4 QX QX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoq5 VCC QX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoq6 QT NBO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail ~14 uA: the slower loop
xcvcc VSS VCC VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ ~0.4 pF integrator

* ---------------- trim: binary loads on CP and CN ----------------
* A unit is an NMOS gate cap (S/D on the bit's local complement TB) and a PMOS gate cap (S/D on the
* bit), each two minimum widths (0.84/0.15): bit on, the NMOS is inverted above ~0.5 V and the
* PMOS below ~1.2 V, so the load is alike for rising and falling edges about mid-rail and moves
* both edges alike; bit off, neither inverts. HALF is the same pair at one minimum width.
xti0p TB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local complement, minimum
xti0n TB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xti1p TB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local complement, minimum
xti1n TB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xti2p TB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local complement, minimum
xti2n TB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xti3p TB3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local complement, minimum
xti3n TB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xti4p TB4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local complement, minimum
xti4n TB4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtihp TBH HALF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local complement, minimum
xtihn TBH HALF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn0p TB0 CP TB0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 1 unit(s)
xtp0p TRIM0 CP TRIM0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtn1p TB1 CP TB1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2 unit(s)
xtp1p TRIM1 CP TRIM1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtn2p TB2 CP TB2 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88 $ 4 unit(s)
xtp2p TRIM2 CP TRIM2 VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88
xtn3p TB3 CP TB3 VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=4 ad=0.9744 as=1.4616 pd=7.88 ps=11.82 $ 8 unit(s)
xtp3p TRIM3 CP TRIM3 VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=4 ad=0.9744 as=1.4616 pd=7.88 ps=11.82
xtn4p TB4 CP TB4 VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=8 ad=1.9488 as=2.436 pd=15.76 ps=19.7 $ 16 unit(s)
xtp4p TRIM4 CP TRIM4 VDD sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 nf=8 ad=1.9488 as=2.436 pd=15.76 ps=19.7
xtnhp TBH CP TBH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half unit(s)
xtphp HALF CP HALF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn0n TB0 CN TB0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 1 unit(s)
xtp0n TRIM0 CN TRIM0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtn1n TB1 CN TB1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2 unit(s)
xtp1n TRIM1 CN TRIM1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtn2n TB2 CN TB2 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88 $ 4 unit(s)
xtp2n TRIM2 CN TRIM2 VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88
xtn3n TB3 CN TB3 VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=4 ad=0.9744 as=1.4616 pd=7.88 ps=11.82 $ 8 unit(s)
xtp3n TRIM3 CN TRIM3 VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=4 ad=0.9744 as=1.4616 pd=7.88 ps=11.82
xtn4n TB4 CN TB4 VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=8 ad=1.9488 as=2.436 pd=15.76 ps=19.7 $ 16 unit(s)
xtp4n TRIM4 CN TRIM4 VDD sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 nf=8 ad=1.9488 as=2.436 pd=15.76 ps=19.7
xtnhn TBH CN TBH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half unit(s)
xtphn HALF CN HALF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tapbuf
