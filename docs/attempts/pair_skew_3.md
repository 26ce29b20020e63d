# pair_skew, attempt 3: cross-coupled chains with a differential and a common duty loop

Row: `pair_skew` (design review L3): `duty.skew_ps`, the largest crossing skew between a tap
buffer's OUTP and OUTN (OUTP rise against OUTN fall and the reverse) of the four buffers,
untrimmed, at 750 MHz, at most 1.3 ps with ten mismatch samples at every corner.

## What was tried

A buffer of the brief's direction (schematic, 2026-12-21; not committed: the netlist of the last
candidate is the appendix below). The first cut's input network is kept (INN and INP through
20 fF of MIM into a small first inverter, the same ring load at every band and corner). Per side:
the first inverter i1 self-biased through 150 kΩ (its own trip sets its input), then i1b, i2 on
the trim node, i3 and the output inverter i4 with 150 fF. Cross inverters, 0.4 of the stage that
drives them, between the chains at the trim node, the next node and the outputs; their inputs
AC coupled through MIM and biased through 500 kΩ, their rails switched in PD. One differential
duty loop: an integrating OTA on avg(OUTP) − avg(OUTN) (lvt pair WL 20 µm², shared tail, no
source resistor) steering ±1 µA into the two i1 inputs against their self-bias resistors. One
common duty loop: avg(OUTP) + avg(OUTN) against VREF = 199/400 vdd, steering starved pull-up and
pull-down legs beside each i4 (and, in one variant, a common current into both i1 inputs). The
trim unit is an NMOS switch into two minimum PMOS gate caps, so HALF switches one. PD: every
bias, OTA and replica off, both chains parked low, every node at a rail.

## What was learned

Design bench: the buffer alone, a 1 V p-p ring-like sine through 2 kΩ, 150 fF loads (private
runs, nominal). Duty bench: `signoff sim signoff/alaquad.toml duty --corner C -j 1 --samples 0`
(or `--samples 2`), from a private tree holding this buffer, the top's S2/S4 dummies of item 5,
`benches/duty.py` starting VC and VCM from per-corner values, and a `duty` [[bench]] block (cells
bias, vref, v2i, csa_ring, tapbuf; 20 minutes); none of these is in the repository. Top operating
point: the loop bench's band deck (`.ic` on the ring, `klu gmin=1e-11`) with `tran` only.

1. Cross coupling does not take out a common duty error made by the output inverter: its
   pull-up against pull-down strength sets the level at which P and N cross, and the cross
   inverters share that ratio. With i4 fixed (p 16 / n 7 µm), the common error was −0.37 / +0.44
   / −0.68 % at tt / ss / ff (5 to 9 ps of skew); 4 µm more PMOS moves it by 1 %. A loop must
   set it.
2. The averages' duty and the crossing duty differ by a near-constant offset on the design bench
   (0.23 to 0.27 % over tt, ss, ff and three i4 sizings), so a common loop against a fixed VREF
   can centre the crossings there: with DC-coupled cross pairs and the loop settled, 0.4 / 1.6 /
   1.9 ps nominal at tt / ss / ff. On the ring the offset differed by about 0.4 % from the sine
   drive (tt), so VREF has to be set on the duty bench, not on a sine.
3. The whole top's operating point decided the design, and was not reached at every corner:
   - three DC-coupled cross pairs: no operating point for the buffer alone at ff (any two
     converge); AC-coupled cross inverters fix it;
   - both loops act at DC through the linear chain, so the buffers' outputs sit at VREF
     (0.896 V at tt) at DC; the divider then has no operating point at tt: with its clock from
     an ideal source, CK = 0, 0.70 or 0.85 V converges and 0.90, 0.95 or 1.8 V does not (the
     rest of the top with this buffer converges with CK held at 0 V);
   - a divider clock at DC below mid-rail through 2 kΩ in series and 20 kΩ to VSS in the top
     made tt converge but not ss or ff;
   - outputs low at DC need the chains' DC state fixed without a loop: i1b of p/n 3.5 trips 25
     to 35 mV above i1, and the common loop then acts only at the outputs (no DC authority).
     The top then converges at tt (dynamic gmin) and ss (true gmin) but not at ff, where the
     first cut converges; with the divider's clock held at 0 V it converges at ff too;
   - a differential OTA whose inputs both sit at 0 V at DC leaves VC undefined: 1 MΩ from VC
     to the mirror node and 0.3 µA keepers on both mirror nodes define it.
4. The i1b offset costs a common duty error: i1's output is slow (about 3 mV/ps), so 30 mV is
   about 1.6 % of duty before the loop, and its spread over corners adds to the output stage's.
   Output-side legs of 28/14 µm (about 110 mV of the sensed average a volt) covered tt and ss
   but not ff on the ring.
5. S2 and S4 drive 10 fF in the top: a common loop acting on the output stage's strength has no
   hold on a light load, so those two buffers showed the upstream common error whole (23 ps of
   skew at tt) until a 140 fF MIM dummy was put on CK, CKB, CK4 and CK4B.
6. PD: with every node at a rail and no resistor across two levels, the four buffers drew
   0.016 / 0.066 / 1.09 µA at ff / tt / ss; the whole IP 0.126 µA at tt and 1.43 µA at ss, but
   157 µA at ff, all in the divider, whose dynamic nodes sit mid-rail with CK parked low (82 µA
   with CK parked high, an earlier variant).

## What it gave (the last candidate, outputs low at DC; schematic, 2026-12-21)

| run | corner | figures |
|---|---|---|
| duty bench, nominal | tt | duty 49.77 .. 49.82 %, skew 3.29 ps (S4), I 2.58 / −2.72 ps, dQ − dI −0.005 %, 9,797 steps, 7.2 min wall |
| duty bench, nominal | ff | duty 46.96 .. 46.97 %, skew 44.1 ps, 12,182 steps (over the 12,000 budget), 10.2 min wall: the common loop at its end |
| duty bench, nominal | ss | duty 51.16 .. 51.17 %, skew 16.7 ps (common error, all four alike), dQ − dI +0.014 %, 11,305 steps, 8.5 min wall |
| duty bench, 2 mismatch samples | tt | duty 49.22 .. 49.93 %, skew 33.7 and 37.3 ps (S2 and S4 fall-rise; the bench then printed 10.7 ps for the first sample, see below), dQ − dI +0.71 / −0.21 %, 9,582 / 9,801 steps, about 6 min each |
| pd bench | tt / ss / ff | whole IP 0.126 / 1.43 / 156.9 µA (divider 0.047 / 0.066 / 156.9 µA) |
| tune bench | tt | tune_low 428.9 MHz, tune_high 1337.2 MHz, overlap 43.8 % (met; the ring's load is the first cut's), 12.2 min wall |
| top operating point (loop bench's first deck, `tran` with its `.ic`) | tt / ss / ff | converges / converges / no (gmin, source stepping and the transient operating point fail) |
| power, design bench | tt / ss / ff | 2.26 / 2.08 / 2.53 mW a buffer with 150 fF loads (the architecture's budget is 1.5 mW) |

The variant of item 3 with both loops acting at the input (outputs at mid-rail at DC, i1b p/n 2,
i4 15.5/7 µm, output legs 10/5 µm, a common current into both i1 inputs set by VCM; the divider's
clock question aside) gave on the ring, nominal: duty 49.42 .. 49.46 / 49.86 .. 49.87 / 49.75 ..
49.77 % and skew 7.6 / 2.1 / 3.3 ps at tt / ss / ff, 10,872 / 11,569 / 10,847 steps; all four
buffers alike, so the skew is the common error left by a VREF set on the sine bench (0.14 to
0.57 % low on the ring), and no mismatch sample was run on it.

The first cut stays in the top: this buffer leaves the whole loop without an operating point at
ff and misses duty_low at ff. With mismatch the common loop does not hold (each buffer's common
duty moves with its OTA's offset, VREF's divider and its output stage), so dQ − dI reaches 0.7 %
and the skew tens of ps. The duty bench's worst skew compared (rise-fall, fall-rise) pairs by
their first element and could miss a larger fall-rise skew in another buffer; it now takes the
largest magnitude of all eight with `worst_abs`.

## What would be next

1. Make the divider's operating point independent of its clock's DC level (its TSPC nodes with
   CK at mid-rail), so that a buffer may sit at mid-rail at DC; then both duty loops may act at
   the input and the i1b offset goes: that variant gave the best figures here (design bench,
   tt: duty 50.21 %, skew −2.4 / +3.2 ps before setting VREF on the ring).
2. Set VREF on the duty bench (ring drive), and give the common loop's OTA more gain (cascode):
   its systematic offset was 2 to 6 mV with VCM far from its mirror node.
3. The power: the output legs and the cross inverters take the buffer to about 2.3 mW.

## Appendix: the last candidate's netlist (outputs low at DC)

```
* tapbuf: tap buffer, two cross-coupled inverter chains with one differential duty corrector
.subckt tapbuf INP INN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 HALF PD OUTP OUTN VDD VSS
* P chain INN -> OUTP, N chain INP -> OUTN. PD parks both chains alike, OUTP and OUTN low, every
* node at a rail and no resistor across two levels.

* ---------------- bias of the corrector (off in PD) ----------------
xmbs PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PDB = not PD
xmbt PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbh NBR PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ header: no resistor across the rails in PD
xrb NBR NBO VSS sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kohm into the diode, about 7 uA at tt
xmb0 NBO NBO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, 4x a unit tail
xmbd NBO PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tails off in PD

* ---------------- P chain: INN -> OUTP ----------------
xccp INN AP sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ ~20 fF, 3-4x the A node: ~75 % of the swing reaches i1, INN sees ~5 fF
cwap AP VSS 1f $ est. wire load
xrfp BP AP VSS sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kohm self-bias: AP at i1's own trip, high-pass ~40 MHz
xm1hp HP PD VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.58 ps=5.58 $ header and footer, 2x i1's devices: off in PD
xm1fp FP PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm1np BP AP FP VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ i1 small: input load and its crowbar
xm1pp BP AP HP VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 2:1 p/n: trip near mid-rail
xm1dp BP PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PD: BP and AP low, OUTP low
cwbp BP VSS 1f $ est. wire load
xm5np EP BP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ i1b: sharpens i1's edge; p/n 3.5 puts its trip 25..35 mV above i1's: at DC both outputs sit low
xm5pp EP BP VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
cwep EP VSS 1f $ est. wire load
xm2np CP EP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ i2 drives the trim node: sets the ~1.1 ps LSB
xm2pp CP EP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
cwcp CP VSS 2f $ est. wire load
xm3np DP CP VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ i3: fan-out ~6 into i4 and its aux legs
xm3pp DP CP VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
cwdp DP VSS 2f $ est. wire load
xm4np OUTP DP VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ i4 with its aux legs: 150 fF at 1.3 GHz (ff)
xm4pp OUTP DP VDD VDD sky130_fd_pr__pfet_01v8 w=21 l=0.15 nf=2 ad=3.045 as=6.09 pd=21.58 ps=43.16 $ p/n 3.5 with the aux legs: VCM 0.35..1.1 V centres the crossings
xm6pp OUTP DP GPP VDD sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ aux leg: VCM moves pull-up against pull-down, ~6 % of duty a volt
xm7pp GPP VCM VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xm6np OUTP DP GNP VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xm7np GNP VCM VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
cwop OUTP VSS 3f $ est. wire load

* ---------------- N chain: INP -> OUTN ----------------
xccn INP AN sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ ~20 fF, as the P chain
cwan AN VSS 1f $ est. wire load
xrfn BN AN VSS sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kohm self-bias, as the P chain
xm1hn HN PD VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.58 ps=5.58 $ header and footer as the P chain's
xm1fn FN PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm1nn BN AN FN VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ i1 small: input load and its crowbar
xm1pn BN AN HN VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 2:1 p/n: trip near mid-rail
xm1un BN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PD: BN and AN low, OUTN low
cwbn BN VSS 1f $ est. wire load
xm5nn EN BN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ i1b: sharpens i1's edge; p/n 3.5 puts its trip 25..35 mV above i1's: at DC both outputs sit low
xm5pn EN BN VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
cwen EN VSS 1f $ est. wire load
xm2nn CN EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ i2 drives the trim node: sets the ~1.1 ps LSB
xm2pn CN EN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
cwcn CN VSS 2f $ est. wire load
xm3nn DN CN VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ i3: fan-out ~6 into i4 and its aux legs
xm3pn DN CN VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
cwdn DN VSS 2f $ est. wire load
xm4nn OUTN DN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ i4 with its aux legs: 150 fF at 1.3 GHz (ff)
xm4pn OUTN DN VDD VDD sky130_fd_pr__pfet_01v8 w=21 l=0.15 nf=2 ad=3.045 as=6.09 pd=21.58 ps=43.16 $ p/n 3.5 with the aux legs: VCM 0.35..1.1 V centres the crossings
xm6pn OUTN DN GPN VDD sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ aux leg, as OUTP's
xm7pn GPN VCM VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xm6nn OUTN DN GNN VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xm7nn GNN VCM VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
cwon OUTN VSS 3f $ est. wire load

* ---------------- cross-coupled inverters: each about 0.4 of the stage that drives it ----------------
* They pull the two chains' edges together, so a delay difference of the chains shrinks at each
* stage. Each input is AC coupled (MIM about 2.5x its gate) and biased at VKH or VKL through 500 kohm,
* so the operating point has no loop between the chains (three DC-coupled pairs left the whole
* top without one at ss and ff). Their rails VDK, VSK are switched off in PD.
xkh VDK PD VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ header, 2x the cross PMOS: ~0.1 V droop at an edge
xkf VSK PDB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ footer, 2x the cross NMOS
* VKH, VKL: the cross inverters' bias, VREF through a pass switch; in PD the switches open, VKH goes
* high and VKL low, so that every cross inverter agrees with its node (no path through VDK, VSK).
xkhs VKH PDB VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass
xkhu VKH PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PD: VKH high (CP, CN, outputs low)
xkhc VSS VKH VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ~0.13 pF: the bias resistors' ripple
xkls VKL PDB VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass
xkld VKL PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PD: VKL low (DP, DN high)
xklc VSS VKL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ~0.13 pF
xk1cp CN G1P sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ ~20 fF against ~8 fF of gate
xk1cn CP G1N sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk1rp VKH G1P VSS sky130_fd_pr__res_high_po w=0.35 l=500 $ 500 kohm: high-pass ~30 MHz
xk1rn VKH G1N VSS sky130_fd_pr__res_high_po w=0.35 l=500
xk1np CP G1P VSK VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 0.4 of i2
xk1pp CP G1P VDK VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xk1nn CN G1N VSK VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
xk1pn CN G1N VDK VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xk2cp DN G2P sky130_fd_pr__cap_mim_m3_1 w=2 l=2.5 $ ~10 fF against ~4 fF of gate
xk2cn DP G2N sky130_fd_pr__cap_mim_m3_1 w=2 l=2.5
xk2rp VKL G2P VSS sky130_fd_pr__res_high_po w=0.35 l=500 $ 500 kohm
xk2rn VKL G2N VSS sky130_fd_pr__res_high_po w=0.35 l=500
xk2np DP G2P VSK VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 0.4 of i3
xk2pp DP G2P VDK VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
xk2nn DN G2N VSK VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xk2pn DN G2N VDK VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
xk3cp OUTN G3P sky130_fd_pr__cap_mim_m3_1 w=4 l=5 $ ~40 fF against ~15 fF of gate
xk3cn OUTP G3N sky130_fd_pr__cap_mim_m3_1 w=4 l=5
xk3rp VKH G3P VSS sky130_fd_pr__res_high_po w=0.35 l=500 $ 500 kohm
xk3rn VKH G3N VSS sky130_fd_pr__res_high_po w=0.35 l=500
xk3np OUTP G3P VSK VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 0.4 of i4
xk3pp OUTP G3P VDK VDD sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96
xk3nn OUTN G3N VSK VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
xk3pn OUTN G3N VDK VDD sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96

* ---------------- differential duty loop: one integrating OTA on avg(OUTP) - avg(OUTN) ----------------
xrap OUTP MP VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm into 0.1 pF: tau 10 ns, ripple ~60 mV p-p
xcap VSS MP VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ~0.1 pF MOS cap
xran OUTN MN VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ as OUTP's
xcan VSS MN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmo1 OX MP OT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair WL 20 um2: offset ~0.8 mV sigma
xmo2 VC MN OT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo3 OX OX VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regular-Vt mirror: OX ~0.9 V, low enough for the steering pair
xmo4 VC OX VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo5 OT NBO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shared tail ~2 uA, no source resistor
xco VDD VC VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ ~0.3 pF integrator: crossover a few MHz, under the 16 MHz sensor
xrlk VC OX VSS sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 Mohm: OTA gain ~30, loop gain ~30; defines VC at DC
xmok1 OX NBO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keepers, 0.3 uA a side: OX and VC defined with the pair off at DC
xmok2 VC NBO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoc VC PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PD: VC and OX high: mirror off, xms1 and xms2 hold AP, AN low with ST
xmox OX PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* steering transconductor: VC against OX (where VC sits with no correction), +-1 uA into AN and AP
xms1 AP OX ST VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VC up (OUTP high too long): AP up
xms2 AN VC ST VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms3 ST NBO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail 2 uA
xmst ST PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PD: ST low, AP and AN low with BP and BN
xms4 PBS PBS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode: half the tail a side
xms5 PBS NBO VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsd PBS PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PD: sources off
xms6 AP PBS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA into each A node: no common current
xms7 AN PBS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------- common duty loop: avg(OUTP) + avg(OUTN) against VREF, steering the aux legs ----------------
* The crossings at vdd/2 sit 0.25 % of duty above the averages' duty at tt, ss and ff (design runs),
* so VREF = 0.4975 vdd puts the common duty error at the crossings near zero.
xrm1 MP MC VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ 300 kohm each: MC = (MP + MN)/2, 0.75 of MP - MN kept
xrm2 MN MC VSS sky130_fd_pr__res_high_po w=0.35 l=300
xmrh VRT PD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ PD switches, both ends: their on-resistances cancel in the ratio
xrr1 VRT VREF VSS sky130_fd_pr__res_high_po w=1 l=201 $ VREF = 199/400 vdd; w=1 pieces match to ~0.1 %
xrr2 VREF VRB VSS sky130_fd_pr__res_high_po w=1 l=199
xmrf VRB PDB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcr VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.2 pF: keeps edges' kick off VREF
xmc1 OY MC OU VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS pair WL 20 um2: VCM can reach 0.1 V (ff settles near 0.4 V)
xmc2 VCM VREF OU VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc3 OY OY VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror
xmc4 VCM OY VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc5 OU PBS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shared tail ~4 uA, off with PBS in PD
xccm VSS VCM VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ ~0.3 pF integrator: crossover ~2 MHz, under the 16 MHz sensor
xmcd VCM PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PD: VCM low

* ---------------- trim: binary switched loads on CP and CN ----------------
* unit: an NMOS switch w=0.42 (gate TRIMk) into two minimum PMOS gate caps (w=0.42 l=0.15, S/D
* and well at VDD, inverted over the 0..1.1 V the switch passes), about 1.2 fF; bit k is 2^k units
* (switch and caps as fingers); HALF switches one minimum cap, half a unit.
xts0p CP TRIM0 TU0p VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 unit
xtc0p VDD TU0p VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xts1p CP TRIM1 TU1p VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ 2 units
xtc1p VDD TU1p VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
xts2p CP TRIM2 TU2p VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 $ 4 units
xtc2p VDD TU2p VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=8 ad=0.4872 as=0.6090 pd=5.68 ps=7.10
xts3p CP TRIM3 TU3p VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.4872 as=0.6090 pd=5.68 ps=7.10 $ 8 units
xtc3p VDD TU3p VDD VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78
xts4p CP TRIM4 TU4p VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 $ 16 units
xtc4p VDD TU4p VDD VDD sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 nf=32 ad=1.9488 as=2.0706 pd=22.72 ps=24.14
xtshp CP HALF THp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half unit
xtchp VDD THp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts0n CN TRIM0 TU0n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 unit
xtc0n VDD TU0n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xts1n CN TRIM1 TU1n VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ 2 units
xtc1n VDD TU1n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
xts2n CN TRIM2 TU2n VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 $ 4 units
xtc2n VDD TU2n VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=8 ad=0.4872 as=0.6090 pd=5.68 ps=7.10
xts3n CN TRIM3 TU3n VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.4872 as=0.6090 pd=5.68 ps=7.10 $ 8 units
xtc3n VDD TU3n VDD VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78
xts4n CN TRIM4 TU4n VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 $ 16 units
xtc4n VDD TU4n VDD VDD sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 nf=32 ad=1.9488 as=2.0706 pd=22.72 ps=24.14
xtshn CN HALF THn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half unit
xtchn VDD THn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tapbuf
```
