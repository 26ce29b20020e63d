* tapbuf: tap buffer, first cut (two AC-coupled inverter chains with duty correctors, 5-bit trim)
.subckt tapbuf INP INN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 HALF PD SETTLE OUTP OUTN VDD VSS
* HALF (half-LSB load), PD and SETTLE are ports of the architecture that this first-cut buffer does not
* use yet: it has no half unit and draws its dividers' and correctors' current in power-down.

* ---------------- shared: duty reference and OTA bias ----------------
* VREF = 100/201 vdd (the 150 fF edges read ~0.25 % low in the average); w=1 l=100 pieces match to ~0.1 %, 9 uA.
xrr1 VDD VREF VSS sky130_fd_pr__res_high_po w=1 l=101
xrr2 VREF VSS VSS sky130_fd_pr__res_high_po w=1 l=100
xcr VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.2 pF: keeps edges' kick off VREF
* OTA bias: 120 kohm res_high_po into an NMOS diode, about 8 uA at tt.
xrb VDD NBO VSS sky130_fd_pr__res_high_po w=0.35 l=120
xmb0 NBO NBO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, 4x the OTA tails

* ---------------- P path: INN -> OUTP ----------------
xccp INN AP sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ ~20 fF, 3-4x the A node: ~75 % of the swing reaches i1, INN sees ~5 fF
cwap AP VSS 1f $ est. wire load
xrbp VBP AP VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm: high-pass at ~60 MHz, below the 400 MHz lowest band
xm1np BP AP VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ i1 small: input load and its crowbar (biased at its trip)
xm1pp BP AP VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 2:1 p/n: trip near mid-rail
cwbp BP VSS 1f $ est. wire load
xm5np EP BP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ i1b: gain stage, sharpens the slow edge of i1
xm5pp EP BP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwep EP VSS 1f $ est. wire load
xm2np CP EP VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ i2 drives the trim node: its strength sets the 1.2 ps LSB
xm2pp CP EP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
cwcp CP VSS 2f $ est. wire load
xm3np DP CP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ i3: fan-out ~5 into i4
xm3pp DP CP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwdp DP VSS 2f $ est. wire load
xm4np OUTP DP VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ i4: 150 fF at 1.3 GHz (ff), ~95 ps 10-90 edges at tt
xm4pp OUTP DP VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ p/n 3.4: rise and fall tails alike
cwop OUTP VSS 3f $ est. wire load
* duty sensor and loop
xrap OUTP MP VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm into 0.1 pF: tau 10 ns (pole 16 MHz), ripple ~60 mV p-p
xcap VSS MP VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ~0.1 pF MOS cap, inverted at ~0.9 V
xmop1 OXP MP OTP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt pair l=4: keeps the tails saturated with 0.85 V inputs at ss, -40 C
xmop2 VBP VREF OUP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmop3 OXP OXP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regular-Vt mirror l=4: its diode (Vsg ~0.9 V) sits near VBP, so the finite gain leaves little systematic offset
xmop4 VBP OXP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmop5 OTP NBO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one tail a side, ~2 uA: no DC in the degeneration
xmop6 OUP NBO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdp OTP OUP VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ 300 kohm between the sources: Gm ~ 1/(1/gm + R/2) ~ 5 uS, set by R at every corner
xcop VSS VBP VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 1.7 pF: dominant pole; Gm/C x loop gain (2..8) puts the crossover at 1..6 MHz, under the sensor's 16 MHz

* ---------------- N path: INP -> OUTN ----------------
xccn INP AN sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ ~20 fF, 3-4x the A node: ~75 % of the swing reaches i1, INP sees ~5 fF
cwan AN VSS 1f $ est. wire load
xrbn VBN AN VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm: high-pass at ~60 MHz, below the 400 MHz lowest band
xm1nn BN AN VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ i1 small: input load and its crowbar (biased at its trip)
xm1pn BN AN VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 2:1 p/n: trip near mid-rail
cwbn BN VSS 1f $ est. wire load
xm5nn EN BN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ i1b: gain stage, sharpens the slow edge of i1
xm5pn EN BN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwen EN VSS 1f $ est. wire load
xm2nn CN EN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ i2 drives the trim node: its strength sets the 1.2 ps LSB
xm2pn CN EN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
cwcn CN VSS 2f $ est. wire load
xm3nn DN CN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ i3: fan-out ~5 into i4
xm3pn DN CN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwdn DN VSS 2f $ est. wire load
xm4nn OUTN DN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ i4: 150 fF at 1.3 GHz (ff), ~95 ps 10-90 edges at tt
xm4pn OUTN DN VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ p/n 3.4: rise and fall tails alike
cwon OUTN VSS 3f $ est. wire load
* duty sensor and loop
xran OUTN MN VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm into 0.1 pF: tau 10 ns (pole 16 MHz), ripple ~60 mV p-p
xcan VSS MN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ~0.1 pF MOS cap, inverted at ~0.9 V
xmon1 OXN MN OTN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt pair l=4: keeps the tails saturated with 0.85 V inputs at ss, -40 C
xmon2 VBN VREF OUN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmon3 OXN OXN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regular-Vt mirror l=4: its diode (Vsg ~0.9 V) sits near VBP, so the finite gain leaves little systematic offset
xmon4 VBN OXN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmon5 OTN NBO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one tail a side, ~2 uA: no DC in the degeneration
xmon6 OUN NBO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdn OTN OUN VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ 300 kohm between the sources: Gm ~ 1/(1/gm + R/2) ~ 5 uS, set by R at every corner
xcon VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 1.7 pF: dominant pole; Gm/C x loop gain (2..8) puts the crossover at 1..6 MHz, under the sensor's 16 MHz

* ---------------- trim: binary switched loads on CP and CN ----------------
* unit: NMOS switch w=0.42 (gate TRIMk) into a PMOS gate cap w=0.42 l=0.15 with S/D/well at
* VDD (inverted over the 0..1.1 V that the switch passes), about 0.6 fF switched; bit k
* scales both by 2^k (TRIM3: 2 fingers, TRIM4: 4 fingers).
xts0p CP TRIM0 TU0p VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 unit(s)
xtc0p VDD TU0p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts1p CP TRIM1 TU1p VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 unit(s)
xtc1p VDD TU1p VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xts2p CP TRIM2 TU2p VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 unit(s)
xtc2p VDD TU2p VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xts3p CP TRIM3 TU3p VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88 $ 8 unit(s)
xtc3p VDD TU3p VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88
xts4p CP TRIM4 TU4p VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=4 ad=0.9744 as=1.462 pd=7.88 ps=11.82 $ 16 unit(s)
xtc4p VDD TU4p VDD VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=4 ad=0.9744 as=1.462 pd=7.88 ps=11.82
xts0n CN TRIM0 TU0n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 unit(s)
xtc0n VDD TU0n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts1n CN TRIM1 TU1n VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 unit(s)
xtc1n VDD TU1n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xts2n CN TRIM2 TU2n VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 unit(s)
xtc2n VDD TU2n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xts3n CN TRIM3 TU3n VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88 $ 8 unit(s)
xtc3n VDD TU3n VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88
xts4n CN TRIM4 TU4n VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=4 ad=0.9744 as=1.462 pd=7.88 ps=11.82 $ 16 unit(s)
xtc4n VDD TU4n VDD VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=4 ad=0.9744 as=1.462 pd=7.88 ps=11.82
.ends tapbuf
