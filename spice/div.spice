* div: programmable feedback divider for Alaquad, N = 12..16 (N[4:0] binary).
* Built from TSPC flip-flops (true single-phase clock) and static gates.
*
*   CK --buffer--> CKI: full rate, clocks only three flops:
*     A' = NOR(A, B),  B' = A & MOD        2/3 prescaler; A rises once per 2 or 3
*                                          CK cycles; states 11 and 01 fall into the
*                                          loop, so there is no lock-up state
*     FB' = C2                             retiming flop: FB's edge is one clk-q
*                                          after a CK edge, not after the counter
*   A --buffer--> AC: half rate, clocks the 3-bit counter C and the flags T, MOD:
*     C' = T ? L : C + 1,   T' = (C' == 7),   MOD' = N0 & (C' == 7)
*     L = (-M) mod 8 with M = N >> 1 = 6..8; only N3..N1 are needed (M = 8 is
*     code 000), so N4 enters no gate. The counter runs L..7: M prescaler
*     cycles, one of them (C = 7) a divide-by-3 when N0 = 1: ratio 2M + N0.
*     Every counter state reaches the loop within one cycle (T is recomputed
*     from C' each cycle), so the divider starts from any state.
*   FB = C2 retimed: high for 4 of the M prescaler cycles (8 of 16, 9 of 15,
*     8 of 12 CK cycles), one rising edge every N CK cycles.
*
* Timing at the fast band: the only full-rate paths are A -> NOR -> A (one
* clk-q and a gate) and A -> AC -> MOD -> NAND -> B and A -> AC -> C2 -> FB,
* each within one CK period (two clk-q and three gates).
.subckt div CK N0 N1 N2 N3 N4 FB VDD VSS

* ---- clock input buffer: keeps the load on CK to ~3 fF (S2 tap buffer also
* drives a 150 fF spine); the second stage drives the three full-rate flops
xck1 CK   ckb  VDD VSS div_inv_s
xck2 ckb  cki  VDD VSS div_inv_l

* ---- 2/3 prescaler ----
xna   a b  na  VDD VSS div_nor2
xfa   na cki a VDD VSS div_tspc
xmb   a mod mb VDD VSS div_nand2
xmb2  mb  nb   VDD VSS div_inv_s
xfb   nb cki b VDD VSS div_tspc

* ---- half-rate clock: A buffered for five counter flops (~30 fF)
xac1  a   ab  VDD VSS div_inv_s
xac2  ab  ac  VDD VSS div_inv_l

* ---- reload value L = -M mod 8 (static, from the register bits) ----
* L0 = N1, L1 = N2 xor N1, L2 = N3 xor (N2 or N1); the muxes take the complements
xl0   N1  l0b  VDD VSS div_inv_s
xn2i  N2  n2b  VDD VSS div_inv_s
xn3i  N3  n3b  VDD VSS div_inv_s
xl1   N2 l0b n2b N1 l1b VDD VSS div_aoi22
xo21  N2 N1 nor21 VDD VSS div_nor2
xo21b nor21 or21 VDD VSS div_inv_s
xl2   N3 nor21 n3b or21 l2b VDD VSS div_aoi22

* ---- counter next state (flops are non-inverting: D = next C) ----
xc0i  c0 c0b VDD VSS div_inv_s
xc1i  c1 c1b VDD VSS div_inv_s
xc2i  c2 c2b VDD VSS div_inv_s
xti   t  tb  VDD VSS div_inv_s
* bit 0: C0' = T ? L0 : not C0
xm0   l0b c0 t tb d0b VDD VSS div_mux
xd0   d0b d0 VDD VSS div_inv_s
* bit 1: C1' = T ? L1 : C1 xor C0 ; x1n = xnor(C1, C0)
xx1   c1 c0b c1b c0 x1n VDD VSS div_aoi22
xm1   l1b x1n t tb d1b VDD VSS div_mux
xd1   d1b d1 VDD VSS div_inv_s
* bit 2: C2' = T ? L2 : C2 xor (C1 & C0) ; x2n = xnor(C2, C1 C0)
xc10  c1 c0 c10b VDD VSS div_nand2
xc10i c10b c10 VDD VSS div_inv_s
xx2   c2 c10b c2b c10 x2n VDD VSS div_aoi22
xm2   l2b x2n t tb d2b VDD VSS div_mux
xd2   d2b d2 VDD VSS div_inv_s
* T' = (C' == 7), MOD' = N0 & (C' == 7)
xt7   d0 d1 d2 t7b VDD VSS div_nand3
xt7i  t7b t7 VDD VSS div_inv_s
xmd   t7 N0 dmodb VDD VSS div_nand2
xmdi  dmodb dmod VDD VSS div_inv_s
xf0   d0 ac c0 VDD VSS div_tspc
xf1   d1 ac c1 VDD VSS div_tspc
xf2   d2 ac c2 VDD VSS div_tspc
xft   t7 ac t  VDD VSS div_tspc
xfm   dmod ac mod VDD VSS div_tspc

* ---- retiming flop and output driver ----
xfr   c2 cki fbq VDD VSS div_tspc
xo1   fbq fbb VDD VSS div_inv_s
xo2   fbb FB  VDD VSS div_inv_l

* est. wire load
cw1 cki VSS 4f
* est. wire load
cw2 ac VSS 4f
* est. wire load
cw3 a VSS 2f
* est. wire load
cw4 mod VSS 1f
* est. wire load
cw5 c2 VSS 2f
.ends div

* Positive-edge TSPC flip-flop (Yuan-Svensson, 9 devices) with a static output
* inverter, so Q is non-inverting and the dynamic stage-3 node sees only one
* gate. X = not D while CK is low; Y evaluates to D when CK rises; Z = not D
* held while CK is low.
.subckt div_tspc D CK Q VDD VSS
* stage 1, p-latch: the two series p at 1.0 charge X in a half period at ss
xp1 s1 D  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 x  CK s1  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 x  D  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* stage 2, precharged n-stage: stack of two 1.0 n discharges Y fast, before
* stage 3 can pull Z down (limits the known stage-3 glitch)
xp3 y  CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xn2 y  x  s2  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 s2 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 3, n-latch: weaker than stage 2 (0.6 n stack) so the glitch on Z stays small
xp4 z  y  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 z  y  s3  VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xn5 s3 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* output inverter: drives a few gates; trip near mid-rail
xp6 Q  z  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn6 Q  z  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends div_tspc

* small inverter: logic and first clock stage, p/n 2 for equal edges
.subckt div_inv_s A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends div_inv_s

* large inverter: clock drivers (~20..30 fF of flop clock gates), FB output
.subckt div_inv_l A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends div_inv_l

* NAND2: n stack at 2x the inverter n
.subckt div_nand2 A B Y VDD VSS
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna Y A s   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb s B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends div_nand2

* NAND3: n stack at 3x the inverter n
.subckt div_nand3 A B C Y VDD VSS
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc Y C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna Y A s1  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnb s1 B s2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnc s2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends div_nand3

* NOR2: p stack at 2x; it sits in the prescaler's one-cycle loop (A -> A'),
* so p 2.0 keeps its rise near the inverter's
.subckt div_nor2 A B Y VDD VSS
xpa s A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb Y B s   VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends div_nor2

* AOI22: Y = not(A B + C D); stacks at 2x
.subckt div_aoi22 A B C D Y VDD VSS
xpa s A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb s B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc Y C s   VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd Y D s   VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna Y A s1  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb s1 B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc Y C s2  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd s2 D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends div_aoi22

* 2:1 transmission-gate mux: Y = S ? A : B (SB = not S); drives one gate
.subckt div_mux A B S SB Y VDD VSS
xna A S  Y VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpa A SB Y VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb B SB Y VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb B S  Y VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends div_mux
