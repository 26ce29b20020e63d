* div: programmable TSPC feedback divider, N = 12..16 (N[4:0] binary), 82 transistors.
* 3/4 dual-modulus prescaler (two TSPC flops at full rate), 2-bit Johnson counter, static mode
* decode M4 = N4 | N1 & d | N0 & c & db, and one retiming flop: FB = d retimed by CKI.
* Node names are the TSPC flops' inverting state nodes. Notes: the datasheet, section Divider.
* PD = 1 (off): the first clock stage holds CKI low whatever CK does, which makes every flop's
* stages 1 and 2 static, and one minimum device a state node holds the five floating stage-3
* nodes at a rail (b, fbz high; a, c, d low: b high holds bb, the counter's clock, low too).
.subckt div CK PD N0 N1 N2 N3 N4 FB VDD VSS

* ---- power-down: PDB = not PD (static; the small inverter below)
xpdi PD pdb VDD VSS div_inv_s

* ---- clock input buffer: ~2.5 fF on CK (the S2 tap buffer also drives a
* 150 fF spine); the second stage drives three full-rate flops (~12 fF)
* first stage: NAND(CK, PDB), CKB high in PD, hence CKI low; CK sees the gates of div_inv_s,
* the top's dummy on CKB, CK4 and CK4B
xck1 CK pdb ckb VDD VSS div_ck1
xck2 ckb  cki  VDD VSS div_inv_l

* ---- 3/4 prescaler ----
xfa  bb a m4 cki a VDD VSS div_tspc_pre
xfb  a  cki  b     VDD VSS div_tspc
* bb: clocks the two counter flops and gates the a flop's stage 1 (~8 fF)
xpbb bb b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbb bb b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- 2-bit Johnson counter, one step per prescaler cycle ----
xfc  db bb c VDD VSS div_tspc
xfd  c  bb d VDD VSS div_tspc
* db = not d: minimum size, it has a prescaler cycle to switch
xpdb db d VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xndb db d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- mode decode: m4b = not(N4 | N1 d | N0 c db), m4 = not m4b ----
* minimum sizes: the decode has two CK periods, and N0, N1, N4 are static
xnm1 m4b N4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnm2 m4b N1 sm1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnm3 sm1 d  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnm4 m4b N0 sm2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnm5 sm2 c  sm3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnm6 sm3 db VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* p network: N4 in series with (N1 || d) in series with (N0 || c || db)
xpm1 sp1 N4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpm2 sp2 N1 sp1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpm3 sp2 d  sp1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpm4 m4b N0 sp2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpm5 m4b c  sp2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpm6 m4b db sp2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpm7 m4 m4b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnm7 m4 m4b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- retiming flop and output driver: FB = d, edge set by CKI ----
xfr  d cki fbz VDD VSS div_tspc
* FB driver: 20 fF of PFD input and wire, ~60 ps edges at ss
xpfb FB fbz VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnfb FB fbz VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- PD holds of the stage-3 state nodes (CKI and bb low in PD: every stage 3 floats there);
* minimum devices, ~0.5 fF of drain on each node (a, b carry full-rate edges)
xhda a   PD  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhub b   pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhdc c   PD  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhdd d   PD  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* fbz high: FB rests low in PD
xhuf fbz pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* est. wire load
cw1 cki VSS 4f
* est. wire load
cw2 bb VSS 3f
* est. wire load
cw3 a VSS 2f
* est. wire load
cw4 b VSS 1f
* est. wire load
cw5 d VSS 2f
* est. wire load
cw6 m4 VSS 1f
.ends div

* Positive-edge TSPC flip-flop, 9 devices, inverting: Q = not D sampled at the
* rising CK edge. X = not D while CK is low (p-latch); Y is precharged while
* CK is low and evaluates to D when CK rises; Q = not Y while CK is high and
* holds (dynamic) while CK is low.
.subckt div_tspc D CK Q VDD VSS
* stage 1, p-latch: the two series p at 1.0 charge X in a half period at ss
xp1 s1 D  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 x  CK s1  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 x  D  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* stage 2, precharged n-stage: stack of two 1.0 n discharges Y fast, before
* stage 3 can pull Q down (limits the known stage-3 glitch)
xp3 y  CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xn2 y  x  s2  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 s2 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 3, n-latch: drives ~4 fF of stage-1 gates; 0.6 n stack is weaker
* than stage 2, so the glitch on Q stays small
xp4 Q  y  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 Q  y  s3  VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xn5 s3 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends div_tspc

* Prescaler flop: the TSPC flop above with the gate folded into stage 1,
* 13 devices: Q = not(BB & (A | M4)) sampled at the rising CK edge.
.subckt div_tspc_pre BB A M4 CK Q VDD VSS
* stage 1 pull-up: CK, then BB || (A - M4). The three-high stack only charges
* X for the divide-by-3 step (state 00, M4 = 0), in a half period: 1.5 each
xp1 x  CK s1  VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp2 s1 BB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 s1 A  s4  VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp4 s4 M4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* stage 1 pull-down: BB in series with (A || M4), 2x the plain flop's n
xn1 x  BB s5  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn6 s5 A  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn7 s5 M4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* stages 2 and 3 as in div_tspc
xp5 y  CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xn2 y  x  s2  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 s2 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp6 Q  y  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 Q  y  s3  VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xn5 s3 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends div_tspc_pre

* first clock stage: NAND(A, PDB), p/n 2 for equal edges, A's gates as div_inv_s's
.subckt div_ck1 A PDB Y VDD VSS
xp Y A   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn Y A   f   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* foot: 8x the A device: with it the PD path adds 7.5 ps to CK to FB at tt (10.8 at w = 2,
* 5.9 at w = 8), the holds on CKB and fbz about 2 and 2.5 of it; it opens the
* stage in PD, so that a CK left at mid-rail draws no current here
xf f PDB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* hold: Y high in PD (minimum: it only holds a node)
xh Y PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends div_ck1

* small inverter, p/n 2 for equal edges: PDB here; in the top, the dummy of the first clock
* stage on CKB, CK4 and CK4B (the same gates as div_ck1's on CK). The sign-off netlist keeps a
* subcircuit only where div uses it, hence PDB's inverter is this one.
.subckt div_inv_s A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends div_inv_s

* large inverter: clock driver for three flops (~12 fF of clock gates + wire)
.subckt div_inv_l A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends div_inv_l
