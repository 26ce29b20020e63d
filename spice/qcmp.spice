* qcmp: clocked comparator, StrongARM latch and NOR SR latch.
* OUT = 1 when INP > INN at the rising edge of CLK, held for the cycle; input common mode ~vdd/2.
* Offset estimate ~2.2 mV sigma (input pair 8 x 1 um). Notes: the datasheet, section Quadrature comparator.
.subckt qcmp INP INN CLK OUT VDD VSS
* ---- clock buffer: CLK sees one small inverter (~2 fF); ck drives the tail and 4 resets (~12 fF)
xpc1 ckb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc1 ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpc2 ck  ckb VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnc2 ck  ckb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* ---- StrongARM
* tail: 2/0.15, on hard during evaluation so the pair's sources fall fast to near VSS
xm0  tail ck   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair: 8 x 1 um, WL = 8 um^2 for 1.7 mV sigma(dVth); ~50 fF gate each
xm1  dp   INP  tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2  dn   INN  tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* latch nfets: 2 x 0.5 um, WL = 1 um^2 (their offset is divided by the pair's gain)
xm3  om   op   dp   VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4  op   om   dn   VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* latch pfets: 2 x 0.3 um, enough to restore the high side to VDD within ~1 ns
xm5  om   op   VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6  op   om   VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* resets: minimum-ish 1/0.15 pfets, precharge OM, OP and DP, DN within the low half cycle (10 ns);
* resetting DP and DN too removes the memory of the previous decision
xm7  om   ck   VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8  op   ck   VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm9  dp   ck   VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm10 dn   ck   VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- OM/OP inverters: equal small loads on both outputs; sn rises when OM falls
xpsn sn   om   VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsn sn   om   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xprn rn   op   VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrn rn   op   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- set and reset that exclude each other: s = (not OM) and OP = NOR(OM, rn),
* r = (not OP) and OM = NOR(OP, sn). When a small input lets OM and OP fall together before
* they split, neither s nor r rises, so the SR latch can't glitch (it did with plain inverters).
* pfets 1/0.15 in series, nfets 0.5/0.15 in parallel: threshold ~0.6 V, below the common fall
xps1 ps   om   VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xps2 s    rn   ps   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns1 s    om   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns2 s    rn   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr1 pr   op   VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr2 r    sn   pr   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr1 r    op   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnr2 r    sn   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- NOR SR latch: q = NOR(r, qb), qb = NOR(s, q); s = r = 0 during reset holds q.
* pfets 2/0.15 in series (two deep), nfets 0.5/0.15 in parallel
xpq1 pq   r    VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpq2 q    qb   pq   VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnq1 q    r    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnq2 q    qb   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb1 pb   s    VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb2 qb   q    pb   VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb1 qb   s    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb2 qb   q    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- output: OUT = not(qb) = q, 2/1 um drives the logic's input and wire (~20 fF) in ~0.2 ns;
* a matching dummy inverter on q keeps the latch's two nodes loaded alike
xpo  OUT  qb   VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xno  OUT  qb   VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd  qd   q    VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd  qd   q    VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* est. wire load
cwck ck   VSS 3f
* est. wire load
cwom om   VSS 1f
* est. wire load
cwop op   VSS 1f
* est. wire load
cwdp dp   VSS 1f
* est. wire load
cwdn dn   VSS 1f
* est. wire load
cwq  q    VSS 1f
* est. wire load
cwqb qb   VSS 1f
.ends qcmp
