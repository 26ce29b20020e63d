* tapbuf: symmetric differential-to-CMOS tap buffer of the CSA ring (Alaquad).
*
* Two identical single-ended paths, INP -> OUTP and INN -> OUTN, each:
*   INP -[MIM]- AP (AC coupled; any ring common mode 0.5..1.0 V is accepted)
*   AP -> i1 -> BP -> i2 -> CP (trim node) -> i3 -> DP -> i4 -> OUTP (4 inversions, in phase)
* Duty-cycle corrector, one loop a path: OUTP is averaged by a res_high_po/MOS-cap low-pass
* (MP); an OTA compares MP with VREF = VDD/2 (res_high_po divider) and sets VBP, the DC level
* of AP through a 100 kohm res_high_po. A high duty lowers AP against i1's threshold, so each
* output is held at 50 % whatever the input's swing and the stages' rise/fall asymmetry; with
* both paths at 50 % and the paths alike, the OUTP-rise / OUTN-fall skew is nulled too.
* Trim: TRIM4..TRIM0 (MSB first) switch 16/8/4/2/1 unit PMOS-gate caps onto CP and CN alike
* through NMOS switches; a unit moves the delay of both outputs by about 1.1 ps at 750 MHz.
* Any rise/fall asymmetry of the switched load is taken out by the duty loops.
* Levels: TRIM bits are CMOS (0 / VDD). OUTP, OUTN: full CMOS, sized for 150 fF each.

.subckt tapbuf INP INN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUTP OUTN VDD VSS

* ---------------- shared: VDD/2 reference and OTA bias ----------------
* VREF divider: two equal res_high_po (w=1 for matching), about 2 x 100 kohm, 9 uA.
xrr1 VDD VREF VSS sky130_fd_pr__res_high_po w=1 l=101
xrr2 VREF VSS VSS sky130_fd_pr__res_high_po w=1 l=100
* VREF filter: 0.4 pF MOS cap keeps switching noise off the reference (tau ~ 20 ns).
xcr VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* OTA bias: res_high_po 120 kohm into an NMOS diode: about 8 uA at tt.
xrb VDD NBO VSS sky130_fd_pr__res_high_po w=0.35 l=120
xmb0 NBO NBO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------- P path ----------------
* input coupling 3x3 um MIM (~20 fF): 3-4x the AP node, so i1 sees ~80 % of the ring swing
* while INP sees ~6 fF.
xccp INN AP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
cwap AP VSS 1f
* est. wire load
* bias resistor 100 kohm: high-pass corner ~60 MHz, far below the 400 MHz lowest band.
xrbp VBP AP VSS sky130_fd_pr__res_high_po w=0.35 l=100
* i1: small (low input load, ~80 uA crowbar at its bias point); 2:1 p/n for a mid-rail trip.
xm1np BP AP VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm1pp BP AP VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
cwbp BP VSS 1f
* est. wire load
xm5np EP BP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5pp EP BP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwep EP VSS 1f
* est. wire load
* i2: drives the trim node; its strength sets ~1 ps/fF at CP.
xm2np CP EP VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm2pp CP EP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
cwcp CP VSS 2f
* est. wire load
* i3: fan-out ~4 into i4.
xm3np DP CP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3pp DP CP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwdp DP VSS 2f
* est. wire load
* i4: 150 fF spine at 1.3 GHz (ff): ~40 ps edges; n 8 um, p 16 um, two fingers each.
xm4np OUTP DP VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
xm4pp OUTP DP VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
cwop OUTP VSS 3f
* est. wire load
* duty sensor: 100 kohm res_high_po into 0.2 pF MOS cap: tau 20 ns, ripple ~30 mV p-p.
xrap OUTP MP VSS sky130_fd_pr__res_high_po w=0.35 l=100
xcap VSS MP VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* OTA: NMOS pair (inputs near VDD/2), PMOS mirror; + input VREF, - input MP, out VBP.
xmop1 OXP MP OTP VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmop2 VBP VREF OTP VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmop3 OXP OXP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmop4 VBP OXP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmop5 OTP NBO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcop VSS VBP VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* ---------------- N path (identical) ----------------
xccn INP AN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
cwan AN VSS 1f
* est. wire load
xrbn VBN AN VSS sky130_fd_pr__res_high_po w=0.35 l=100
xm1nn BN AN VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm1pn BN AN VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
cwbn BN VSS 1f
* est. wire load
xm5nn EN BN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5pn EN BN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwen EN VSS 1f
* est. wire load
xm2nn CN EN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm2pn CN EN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
cwcn CN VSS 2f
* est. wire load
xm3nn DN CN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3pn DN CN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwdn DN VSS 2f
* est. wire load
xm4nn OUTN DN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
xm4pn OUTN DN VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
cwon OUTN VSS 3f
* est. wire load
xran OUTN MN VSS sky130_fd_pr__res_high_po w=0.35 l=100
xcan VSS MN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmon1 OXN MN OTN VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmon2 VBN VREF OTN VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmon3 OXN OXN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmon4 VBN OXN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmon5 OTN NBO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcon VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* ---------------- trim: binary switched loads on CP and CN ----------------
* unit: NMOS switch w=0.42 into a PMOS gate cap w=0.5 l=0.5 (S/D/well at VDD), ~1 fF.
* bit k repeats the unit 2^k times on each side (TRIM4 = 16 units).
xts0p CP TRIM0 TU0p VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtc0p VDD TU0p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts1p CP TRIM1 TU1p VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtc1p VDD TU1p VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xts2p CP TRIM2 TU2p VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtc2p VDD TU2p VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xts3p CP TRIM3 TU3p VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88
xtc3p VDD TU3p VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88
xts4p CP TRIM4 TU4p VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=4 ad=0.9744 as=1.462 pd=7.88 ps=11.82
xtc4p VDD TU4p VDD VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=4 ad=0.9744 as=1.462 pd=7.88 ps=11.82
xts0n CN TRIM0 TU0n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtc0n VDD TU0n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts1n CN TRIM1 TU1n VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtc1n VDD TU1n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xts2n CN TRIM2 TU2n VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtc2n VDD TU2n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xts3n CN TRIM3 TU3n VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88
xtc3n VDD TU3n VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88
xts4n CN TRIM4 TU4n VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=4 ad=0.9744 as=1.462 pd=7.88 ps=11.82
xtc4n VDD TU4n VDD VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=4 ad=0.9744 as=1.462 pd=7.88 ps=11.82
.ends tapbuf
