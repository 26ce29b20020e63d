* tapbuf: tap buffer of the CSA ring, differential to CMOS, with duty correction (Alaquad).
*
* INP and INN are AC coupled onto AP and AN (ring common mode 0.7..0.9 V and swing ~1 V p-p
* at 750 MHz pass alike), biased at VBP and VBN through 100 kohm. Each side is a chain of four
* inverters, A -> B -> C (trim) -> D -> OUT, four inversions, so OUTP is in phase with INP:
*   INP -[MIM]- AP -> BP -> CP -> DP -> OUTP,   INN -[MIM]- AN -> BN -> CN -> DN -> OUTN
* The chains are tied by cross-coupled inverter latches on C and on the outputs: a latch flips
* both of its nodes at once, so a delay difference between the chains' first stages comes out
* of the pair as a common shift, not as skew.
* Duty corrector, one per buffer, two integrating 5T OTAs on the averages of OUTP and OUTN
* (100 kohm into 0.1 pF each, MP and MN):
*   differential: MP - MN -> VBP, the balance of the input stage (avg(OUTP) = avg(OUTN));
*   common mode: (MP + MN)/2 - VREF -> VBN, which the differential loop follows, so both
*   outputs cross vdd/2 at 50 % (a common duty error is a crossing skew of the pair).
* Trim: TRIM4..TRIM0 put 16/8/4/2/1 units on CP and CN alike, HALF half a unit (mid code 10000).
* PD = 1: OTA bias and VREF divider off, VBP to VSS and VBN to VDD: the chains rest
* complementary, so no inverter or latch draws current.
* Start: the operating point is the symmetric one (every inverter at its trip), so the loops
* start near their settled state; from PD they settle in about 1 us.
.subckt tapbuf INP INN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 HALF PD OUTP OUTN VDD VSS

* ---------------- power-down ----------------
xpdp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PD inverter, minimum
xpdn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpvp VBP PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PD: AP low, AN high: the chains
xpvn VBN PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ complementary, so no latch fights

* ---------------- input coupling and bias ----------------
xccp INP AP sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ ~25 fF, 4x the A node: 0.75 of the ring's swing reaches A, INP sees ~5 fF
xccn INN AN sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xrbp VBP AP VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm: high-pass ~60 MHz, under the lowest band
xrbn VBN AN VSS sky130_fd_pr__res_high_po w=0.35 l=100
cwap AP VSS 1f $ est. wire load
cwan AN VSS 1f $ est. wire load

* ---------------- signal chains ----------------
* A stage: gain from the ~0.75 V p-p at A to near rail at B
xapn BP AP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ A stage: A-node load ~5 fF
xapp BP AP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ p/n 3: rise and fall alike
xann BN AN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xanp BN AN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwbp BP VSS 1f $ est. wire load
cwbn BN VSS 1f $ est. wire load
* B stage drives the trim node: its strength sets the LSB
xbpn CP BP VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16 $ B stage: its strength sets the LSB, ~1.1 ps a unit
xbpp CP BP VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=2 ad=1.0875 as=2.175 pd=8.08 ps=16.16 
xbnn CN BN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16 
xbnp CN BN VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=2 ad=1.0875 as=2.175 pd=8.08 ps=16.16 
cwcp CP VSS 2f $ est. wire load
cwcn CN VSS 2f $ est. wire load
xlcpn CP CN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch on C: 0.8 of the B stage
xlcpp CP CN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xlcnn CN CP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcnp CN CP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* C stage: fan-out ~4 into the output stage
xcpn DP CP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fan-out ~4
xcpp DP CP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 
xcnn DN CN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcnp DN CN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 
cwdp DP VSS 2f $ est. wire load
cwdn DN VSS 2f $ est. wire load
* D stage: the outputs, 150 fF each
xdpn OUTP DP VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ 150 fF at 1.9 GHz (ff)
xdpp OUTP DP VDD VDD sky130_fd_pr__pfet_01v8 w=21 l=0.15 nf=2 ad=3.045 as=6.09 pd=21.58 ps=43.16 $ p/n 3: rise and fall alike
xdnn OUTN DN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
xdnp OUTN DN VDD VDD sky130_fd_pr__pfet_01v8 w=21 l=0.15 nf=2 ad=3.045 as=6.09 pd=21.58 ps=43.16 
cwop OUTP VSS 3f $ est. wire load
cwon OUTN VSS 3f $ est. wire load
xlopn OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ latch on the outputs: 0.5 of the D stage
xlopp OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xlonn OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xlonp OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---------------- duty corrector ----------------
xrap OUTP MP VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm into 0.1 pF: tau 10 ns, ripple ~60 mV p-p
xran OUTN MN VSS sky130_fd_pr__res_high_po w=0.35 l=100
xcap VSS MP VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ~0.1 pF MOS cap
xcan VSS MN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Corrector, differential: a 5T OTA on MP - MN integrates onto VBP. OUTP's duty high -> MP up ->
* xop2 draws more -> VBP falls -> AP above the A stage's trip for less of the cycle -> OUTP high less.
xop1 OX MN OT VSS sky130_fd_pr__nfet_01v8 w=10 l=6 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ WL 60 um2, weak inversion: 0.6 mV sigma
xop2 VBP MP OT VSS sky130_fd_pr__nfet_01v8 w=10 l=6 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xop3 OX OX VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror in strong inversion: gm 0.25 of the pair's
xop4 VBP OX VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xop5 OT NBO VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, 2/3 of the bias
xrzp VBP VIP VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ zero under the mirror's pole
xcbp VSS VIP VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ ~2 pF integrator
xcfp VSS VBP VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=7.58 ps=7.58 $ 0.08 pF: ripple off VBP
* Common mode: (MP + MN)/2 against VREF in a second 5T OTA integrates onto VBN (the differential
* loop then moves VBP with it), so the outputs' crossings sit at 50 % and not only alike.
xoq1 QX VREF QT VSS sky130_fd_pr__nfet_01v8 w=10 l=6 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as the differential pair
xoq2 VBN MP QT VSS sky130_fd_pr__nfet_01v8 w=5 l=6 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ MP and MN halves: their mean
xoq3 VBN MN QT VSS sky130_fd_pr__nfet_01v8 w=5 l=6 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xoq4 QX QX VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoq5 VBN QX VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoq6 QT NBO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail, 1/3 of the bias
xrzn VBN VIN VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ zero under the mirror's pole
xcbn VSS VIN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ~0.9 pF integrator
xcfn VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=7.58 ps=7.58 $ 0.08 pF: ripple off VBN
xrb RB NBO VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ bias into the diode
xrbs RB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PD switch
xmb0 NBO NBO VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=7.58 ps=7.58 $ diode
* VREF ~ 0.497 vdd: the 150 fF edges are not mirror images (PMOS and NMOS linear-region tails),
* so an average reads about 0.2 % under the crossing duty.
xrr1 RR VREF VSS sky130_fd_pr__res_high_po w=0.35 l=201.6 $ ~200 kohm: 4.5 uA
xrr2 VREF VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrrs RR PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ PD switch, ~0.25 % of the top leg
xcr VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.2 pF: edges' kick off VREF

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
