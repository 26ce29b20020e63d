* tapbuf: differential-to-CMOS tap buffer whose corrector nulls the pair's rising-edge error
.subckt tapbuf INP INN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 HALF PD SETTLE OUTP OUTN VDD VSS
* Two chains, INN -> OUTP and INP -> OUTN (tapbuf_half), cross-coupled at the trim node C, at D
* and (weakly) at the outputs, so that the pair leaves complementary and with like edges. An SR
* latch set by OUTP rising and reset by OUTN rising (tapbuf_sense) gives
* avg(Q) - avg(QB) = 2e VDD/T, e = t(OUTN rise) - t(OUTP rise) - T/2 (0.37 ps a mV at 750 MHz);
* one integrating OTA (tapbuf_cor) on those averages steers a differential current into the two
* chains' AC-coupled input nodes, so e is nulled whatever its source (the ring's halves, the
* chains). No common-mode duty loop: the output stage is centred for the 48..52 % rows.
* PD parks both chains low with every node at a rail; SETTLE doubles the corrector's tail.
* tapbuf_tap (below) is the same buffer without the sensor and corrector, for S2 and S4.

* ---------------- PD inverter and the corrector's bias ----------------
xbias PD PDB NBO VDD VSS tapbuf_bias

* ---------------- the two chains ----------------
xhp INN AP CP DP OUTP PD PDB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 HALF VDD VSS tapbuf_half $ OUTP follows INP
xhn INP AN CN DN OUTN PD PDB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 HALF VDD VSS tapbuf_half $ OUTN follows INN
* cross inverters: strong at C (0.75 of i2) and D (1.0 of i3), where they merge the two chains'
* timing, weak at the outputs (0.06 of i4), so that the output edges are shaped by i4 alone and
* e does not depend on the level it is read at (with 0.5 there it moved 1.3 ps from 0.5 to 1.3 V
* with mismatch). C and OUT pairs on a header (both ends sit low in PD), the D pair on a footer.
xkh VDK PD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ header
xkhd VDK PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PD: VDK low, at a rail
xkcnp CN CP VSS VSS sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ at the trim node
xkcpp CN CP VDK VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xkcnn CP CN VSS VSS sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xkcpn CP CN VDK VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xkf VSK PDB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ footer of the D pair: both D nodes sit high in PD
xkfu VSK PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PD: VSK high, at a rail
xkdnp DN DP VSK VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ at D
xkdpp DN DP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkdnn DP DN VSK VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkdpn DP DN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkonp OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ at the outputs
xkopp OUTN OUTP VDK VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xkonn OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkopn OUTP OUTN VDK VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84

* ---------------- e sensor: SR latch set by OUTP rising, reset by OUTN rising ----------------
xse OUTP OUTN VQ VQB PD PDB VDD VSS tapbuf_sense $ VQ high from OUTP rising to OUTN rising, VQB the rest
* averages: 10 kohm, 0.13 pF, 10 kohm into the OTA pair's gate (~0.55 pF); slowest pole
* R1 (C1 + C2) + R2 C2 ~ 12 ns, differential ripple a few mV; 81 uW a side in the first resistor
xraq VQ MQ1 VSS sky130_fd_pr__res_high_po w=0.35 l=10 $ 10 kohm
xcaq VSS MQ1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ MOS cap, inverted at ~0.83 V
xrbq MQ1 MQ VSS sky130_fd_pr__res_high_po w=0.35 l=10
xrab VQB MQB1 VSS sky130_fd_pr__res_high_po w=0.35 l=10
xcab VSS MQB1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbb MQB1 MQB VSS sky130_fd_pr__res_high_po w=0.35 l=10

* ---------------- corrector: integrating OTA on the averages ----------------
xcor MQ MQB VC OX NBO SETTLE PDB VDD VSS tapbuf_cor

* ---------------- steering: VC against OX, a differential current into AP and AN ----------------
* VC and OX are ~0.83 V at balance; OX carries the OTA's proportional signal, which with an
* integrator cap equal to the mirror's cancels the mirror pole. Range about +-30 ps of e, about
* 180 ps a volt of VC - OX at tt.
xms1 AP OX ST VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ VC up (OUTN rises late): AN down, AP up; lvt for headroom at OX ~0.8 V, W/L 1/8 for a +-0.25 V linear range
xms2 AN VC ST VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms3 ST NBO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail: a quarter unit, ~1.1 uA
xmst ST PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PD: ST high, the pair off (its gates and drains sit high)
xms4 PBS PBS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode of a quarter unit, twice a source
xms5 PBS NBO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsd PBS PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PD: sources off
xms6 AP PBS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the tail into each input node: no common current
xms7 AN PBS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends tapbuf

* tapbuf_tap: S2's and S4's buffer (design review B2). tapbuf's two chains, their trim loads (tied
* at mid code in the top) and cross inverters, without the e sensor, its averages, the corrector
* and the steering: no row reads S2's or S4's e, and each would cost about 0.9 mW. The ring sees
* the same input network at every tap (the steering's ~0.5 fF on AP and AN aside). Its outputs
* carry no sensor stacks (about 30 fF a side in tapbuf), so its edges are faster at 10 fF.
.subckt tapbuf_tap INP INN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 HALF PD OUTP OUTN VDD VSS
xmpi PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ PDB = not PD
xmpn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp INN AP CP DP OUTP PD PDB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 HALF VDD VSS tapbuf_half $ OUTP follows INP
xhn INP AN CN DN OUTN PD PDB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 HALF VDD VSS tapbuf_half $ OUTN follows INN
* cross inverters: strong at C (0.75 of i2) and D (1.0 of i3), where they merge the two chains'
* timing, weak at the outputs (0.06 of i4), so that the output edges are shaped by i4 alone and
* e does not depend on the level it is read at (with 0.5 there it moved 1.3 ps from 0.5 to 1.3 V
* with mismatch). C and OUT pairs on a header (both ends sit low in PD), the D pair on a footer.
xkh VDK PD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ header
xkhd VDK PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PD: VDK low, at a rail
xkcnp CN CP VSS VSS sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ at the trim node
xkcpp CN CP VDK VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xkcnn CP CN VSS VSS sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xkcpn CP CN VDK VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xkf VSK PDB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ footer of the D pair: both D nodes sit high in PD
xkfu VSK PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PD: VSK high, at a rail
xkdnp DN DP VSK VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ at D
xkdpp DN DP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkdnn DP DN VSK VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkdpn DP DN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkonp OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ at the outputs
xkopp OUTN OUTP VDK VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xkonn OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkopn OUTP OUTN VDK VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
.ends tapbuf_tap

* One chain: the AC-coupled input (the first cut's ring load: 20 fF into the same small i1), i1
* self-biased at its own trip through 150 kohm (so i1's threshold mismatch does not enter), and
* four inverters to the 150 fF output; the 5-bit load trim on the trim node C.
.subckt tapbuf_half IN A C D OUT PD PDB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 HALF VDD VSS
xcc IN A sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ ~20 fF
cwa A VSS 1f $ est. wire load
xrf BS A VSS sky130_fd_pr__res_high_po w=0.35 l=150 $ self-bias: A at i1's own trip; high-pass ~40 MHz
xm1s BS PDB B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ transmission gate: the self-bias opens in PD (A high, B low)
xm1t BS PD B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1u A PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PD: A high, so B low and OUT low
xm1n B A VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ i1: the first cut's, so the ring's load is unchanged
xm1p B A VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
cwb B VSS 1f $ est. wire load
xm5n E B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ i1b: 2:1 like i1, so it trips where i1 sits
xm5p E B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwe E VSS 1f $ est. wire load
xm2n C E VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ i2 drives the trim node: its strength sets the LSB, 1.2 ps at tt (0.32 degree)
xm2p C E VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
cwc C VSS 2f $ est. wire load
xm3n D C VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ i3: fan-out ~5 into i4
xm3p D C VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwd D VSS 2f $ est. wire load
xm4n OUT D VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ i4: 150 fF of spine and ~40 fF of sensor
xm4p OUT D VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ p/n 2.3 centres the duty on the ring (-0.25 % a um of p)
cwo OUT VSS 3f $ est. wire load
* trim: the half unit is a minimum NMOS switch into a PMOS gate cap 0.68 um wide (S/D/well at
* VDD, inverted over the 0..1.1 V the switch passes); the unit is two of them, bit k 2^k units.
* The unit is 1.25 times the first one's (design review B3: with the I bank as the trim's other
* half the range must hold the code's mean and 4 sigma), so HALF is still exactly half. The
* switch itself carries about 0.7 ps of the first unit's 1.22 ps at tt, so the cap grows 1.62
* times (0.42 to 0.68 um) for 1.25: 0.525 um gave 1.09 (buffer bench at tt: LSB 1.216 / 1.321 /
* 1.563 / 1.628 ps and range 35.5 / 39.2 / 45.8 / 47.9 ps at 0.42 / 0.525 / 0.72 / 0.78 um).
xts0 C TRIM0 TU0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ 1 unit: two half units
xtc0 VDD TU0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.36 l=0.15 nf=2 ad=0.1972 as=0.3944 pd=1.94 ps=3.88
xts1 C TRIM1 TU1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 $ 2 unit(s)
xtc1 VDD TU1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.72 l=0.15 nf=4 ad=0.3944 as=0.5916 pd=3.88 ps=5.82
xts2 C TRIM2 TU2 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1 $ 4 unit(s)
xtc2 VDD TU2 VDD VDD sky130_fd_pr__pfet_01v8 w=5.44 l=0.15 nf=8 ad=0.7888 as=0.986 pd=7.76 ps=9.7
xts3 C TRIM3 TU3 VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 $ 8 unit(s)
xtc3 VDD TU3 VDD VDD sky130_fd_pr__pfet_01v8 w=10.88 l=0.15 nf=16 ad=1.578 as=1.775 pd=15.52 ps=17.46
xts4 C TRIM4 TU4 VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=1.9488 as=2.0706 pd=22.72 ps=24.14 $ 16 unit(s)
xtc4 VDD TU4 VDD VDD sky130_fd_pr__pfet_01v8 w=21.76 l=0.15 nf=32 ad=3.155 as=3.352 pd=31.04 ps=32.98
xtsh C HALF TH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half unit
xtch VDD TH VDD VDD sky130_fd_pr__pfet_01v8 w=0.68 l=0.15 nf=1 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
.ends tapbuf_half

* e sensor: an SR latch whose nodes are pulled low directly by NMOS stacks, QB at OUTP rising and Q
* at OUTN rising, each stack on for three inverter delays (the chain's end turns it off). Both
* nodes fall directly and rise through the cross-coupled pair, the same on each side, so
* avg(Q) - avg(QB) = 2e VDD/T; the latch nodes drive the averages themselves, since each gate
* after the latch adds its own mismatch (a NAND latch with pulse NANDs and drivers: 1.8 ps sigma).
* Mismatch (sensitivities to each device's threshold, tt): the latch PMOS ~44 fs a mV, the stack's
* input device ~50 fs a mV, the rest under 25 fs: about 0.33 ps sigma with ideal edges.
.subckt tapbuf_sense OUTP OUTN Q QB PD PDB VDD VSS
xd1nP X1P OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulse: three graded inverters, l=0.3, ~150 ps
xd1pP X1P OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2nP X2P X1P VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.3 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xd2pP X2P X1P VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.3 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xd3nP X3P X2P VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xd3pP X3P X2P VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.3 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xs1P QB OUTP SP VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ stack: its threshold on OUTP's edge sets the time; 20 um, twice the latch PMOS, ~30 fF on OUTP
xs2P SP X3P VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xd1nN X1N OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1pN X1N OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2nN X2N X1N VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.3 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xd2pN X2N X1N VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.3 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xd3nN X3N X2N VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xd3pN X3N X2N VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.3 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xs1N Q OUTN SN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xs2N SN X3N VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xkqn Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ latch: small NMOS (only holds), PMOS 10 um: ~200 ohm against the 10 kohm
xkqp Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xkbn QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xkbp QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xkpd Q PD VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ PD: Q forced low against the latch's PMOS, so QB high and no current
xkdd QB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ its dummy: both nodes loaded alike
cwq Q VSS 2f $ est. wire load
cwqb QB VSS 2f $ est. wire load
.ends tapbuf_sense

* The corrector: a 5-transistor OTA whose output VC is the integrator; its mirror node OX is
* the steering's reference (see tapbuf). Offset 0.50 mV sigma over 30 samples at tt (0.19 ps of
* e; block bench tapbuf_offset): the pair 96 um2 of nfet_01v8 (3.36 mV um: 0.49 mV), the mirror
* 140 um2 of pfet_01v8_lvt in moderate inversion (gm about 0.25 of the pair's).
.subckt tapbuf_cor MQ MQB VC OX NBO SETTLE PDB VDD VSS
xmo1 OX MQ OT VSS sky130_fd_pr__nfet_01v8 w=16 l=6 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pair, near weak inversion at 4.6 uA; its gate is the averages' last cap
xmo2 VC MQB OT VSS sky130_fd_pr__nfet_01v8 w=16 l=6 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmo3 OX OX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=14 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror: lvt, since the regular pfet's |Vt| (1.1..1.4 V at this length) leaves OX at 0.5 V
xmo4 VC OX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=14 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmo5 OT NBO VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ tail, two units (~9 uA): loop crossover ~4 MHz at tt
xmo6 OT NBO OTS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two more while SETTLE is high: twice the slew from the PD rail
xmo7 OTS SETTLE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmox OX PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PD: mirror off, VC high
xmoc VC PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xco VSS VC VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ integrator ~1.6 pF, as the mirror node's cap (see steering)
.ends tapbuf_cor

* PDB = not PD, and NBO, the gate of the corrector's and the steering's NMOS current units.
.subckt tapbuf_bias PD PDB NBO VDD VSS
xmpi PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ PDB = not PD
xmpn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbh NBR PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ header: no current in PD
xrb NBR NBO VSS sky130_fd_pr__res_high_po w=0.35 l=240 $ 240 kohm into the diode: a unit of ~4.6 uA at tt
xmb0 NBO NBO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, one tail unit
xmbd NBO PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tails off in PD
.ends tapbuf_bias
