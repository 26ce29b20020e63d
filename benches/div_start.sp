* div start-up bench: the divider reaches its cycle from forced initial states
* Cases 1..3: N = 15 at 750 MHz; cases 4..6: the same states with N = 12 at 1.9 GHz, the
* fastest band's top at ff (first review F4), where the band search starts it. Each case
* forces the state nodes of the TSPC flops (their inverting outputs: prescaler a, b; counter
* c, d; retiming fbz) with .ic and lets go at t = 0: prescaler in 01 (unused in divide-by-3)
* or 11, counter anywhere, retiming flop against the counter.
* Cases 7 and 8: from power-down, N = 15 at 750 MHz and N = 12 at 1.9 GHz: PD high with CK
* running (the S2 buffer's clock may run into a divider held in PD), PD falling at 5 ns.
* Prints fb_ratio_start_K (CK cycles per FB cycle over the 2nd..5th FB edge)
* and fb_first_ns_K (time of the first FB rising edge; in cases 7, 8 from PD's fall); ra, rb are
* set to 0 before their meas in cases 4..8, so an FB that stops gives a wrong ratio. Cases 7, 8
* also print fb_pd_edges_K (1 if FB rose past VDD/2 while PD was high, else 0) and
* fb_first_ratio_K (CK cycles in FB's first whole period after PD's fall).
* CK: 50 ps ramps through 100 ohm, the S2 tap buffer's output stage (as benches/div.sp).
.param sa=0 sb=0 sc=0 sd=0 sr=0
.param fck=750e6 n0=1 n1=1
.param pdi=0 tpd=5n
vdd vdd 0 {vdd}
vck cks 0 pulse(0 {vdd} 0.2n 50p 50p {0.5/fck-50p} {1/fck})
rck cks ck 100   $ the buffer's output stage
cwck ck 0 4f     $ est. wire load: CK as in the top (the S2 buffer drives the divider alone)
* N0, N1 set by the case; N2, N3 high, N4 low
vn0 n0 0 {vdd*n0}
vn1 n1 0 {vdd*n1}
* PD: 0 in cases 1..6; in 7, 8 high from the start, falling at tpd (100 ps edge)
vpd pd 0 pulse({vdd*pdi} 0 {tpd} 100p 100p 1 2)
xdut ck pd n0 n1 vdd vdd 0 fb vdd 0 div
* FB load: the PFD as in the top (held in reset: its FB gates), and 2 fF of wire
xpfd 0 0 fb pu pub pdn pdnb vdd 0 pfd
cfb fb 0 2f      $ est. wire load
.ic v(xdut.a)={vdd*sa} v(xdut.b)={vdd*sb} v(xdut.c)={vdd*sc}
.ic v(xdut.d)={vdd*sd} v(xdut.fbz)={vdd*sr}
.option method=trap
.control
* case 1: prescaler 01, counter 10, FB high
alterparam sa=0
alterparam sb=1
alterparam sc=1
alterparam sd=0
alterparam sr=0
reset
tran 1p 130n 0 10p
let hv = v(vdd)[0]/2
meas tran f1 when v(fb)=$&hv rise=1
meas tran ra when v(fb)=$&hv rise=2
meas tran rb when v(fb)=$&hv rise=5
let rat = (rb-ra)/3*750e6
let t1 = f1*1e9
echo "fb_ratio_start_1 = $&rat"
echo "fb_first_ns_1 = $&t1"
destroy all
* case 2: prescaler 11, counter 00, FB low
alterparam sa=1
alterparam sb=1
alterparam sc=0
alterparam sd=0
alterparam sr=1
reset
tran 1p 130n 0 10p
let hv = v(vdd)[0]/2
meas tran f2 when v(fb)=$&hv rise=1
meas tran ra2 when v(fb)=$&hv rise=2
meas tran rb2 when v(fb)=$&hv rise=5
let rat = (rb2-ra2)/3*750e6
let t1 = f2*1e9
echo "fb_ratio_start_2 = $&rat"
echo "fb_first_ns_2 = $&t1"
destroy all
* case 3: prescaler 00, counter 11, FB low
alterparam sa=0
alterparam sb=0
alterparam sc=1
alterparam sd=1
alterparam sr=1
reset
tran 1p 130n 0 10p
let hv = v(vdd)[0]/2
meas tran f3 when v(fb)=$&hv rise=1
meas tran ra3 when v(fb)=$&hv rise=2
meas tran rb3 when v(fb)=$&hv rise=5
let rat = (rb3-ra3)/3*750e6
let t1 = f3*1e9
echo "fb_ratio_start_3 = $&rat"
echo "fb_first_ns_3 = $&t1"
destroy all
* cases 4..6: the states of cases 1..3, N = 12 (01100) at 1.9 GHz
alterparam fck=1.9e9
alterparam n0=0
alterparam n1=0
* case 4: prescaler 01, counter 10, FB high
alterparam sa=0
alterparam sb=1
alterparam sc=1
alterparam sd=0
alterparam sr=0
reset
tran 1p 60n 0 5p
let hv = v(vdd)[0]/2
let f4 = 0
let ra4 = 0
let rb4 = 0
meas tran f4 when v(fb)=$&hv rise=1
meas tran ra4 when v(fb)=$&hv rise=2
meas tran rb4 when v(fb)=$&hv rise=5
let rat = (rb4-ra4)/3*1.9e9
let t1 = f4*1e9
echo "fb_ratio_start_4 = $&rat"
echo "fb_first_ns_4 = $&t1"
destroy all
* case 5: prescaler 11, counter 00, FB low
alterparam sa=1
alterparam sb=1
alterparam sc=0
alterparam sd=0
alterparam sr=1
reset
tran 1p 60n 0 5p
let hv = v(vdd)[0]/2
let f5 = 0
let ra5 = 0
let rb5 = 0
meas tran f5 when v(fb)=$&hv rise=1
meas tran ra5 when v(fb)=$&hv rise=2
meas tran rb5 when v(fb)=$&hv rise=5
let rat = (rb5-ra5)/3*1.9e9
let t1 = f5*1e9
echo "fb_ratio_start_5 = $&rat"
echo "fb_first_ns_5 = $&t1"
destroy all
* case 6: prescaler 00, counter 11, FB low
alterparam sa=0
alterparam sb=0
alterparam sc=1
alterparam sd=1
alterparam sr=1
reset
tran 1p 60n 0 5p
let hv = v(vdd)[0]/2
let f6 = 0
let ra6 = 0
let rb6 = 0
meas tran f6 when v(fb)=$&hv rise=1
meas tran ra6 when v(fb)=$&hv rise=2
meas tran rb6 when v(fb)=$&hv rise=5
let rat = (rb6-ra6)/3*1.9e9
let t1 = f6*1e9
echo "fb_ratio_start_6 = $&rat"
echo "fb_first_ns_6 = $&t1"
destroy all
* cases 7, 8: from PD; the forced states are the PD holds' own (a, c, d low; b, fbz high)
alterparam pdi=1
alterparam sa=0
alterparam sb=1
alterparam sc=0
alterparam sd=0
alterparam sr=1
* case 7: N = 15 (01111) at 750 MHz
alterparam fck=750e6
alterparam n0=1
alterparam n1=1
reset
tran 1p 110n 0 10p
let hv = v(vdd)[0]/2
let f7 = 0
let ra7 = 0
let rb7 = 0
let r17 = 0
let r27 = 0
meas tran f7 when v(fb)=$&hv rise=1 td=5n
meas tran r17 when v(fb)=$&hv rise=1 td=5n
meas tran r27 when v(fb)=$&hv rise=2 td=5n
meas tran ra7 when v(fb)=$&hv rise=2 td=5n
meas tran rb7 when v(fb)=$&hv rise=5 td=5n
meas tran fbmax7 max v(fb) from=0 to=5n
let rat = (rb7-ra7)/3*750e6
let rat1 = (r27-r17)*750e6
let t1 = (f7-5n)*1e9
let npd = 0
if fbmax7 > hv
  let npd = 1
end
echo "fb_ratio_start_7 = $&rat"
echo "fb_first_ratio_7 = $&rat1"
echo "fb_first_ns_7 = $&t1"
echo "fb_pd_edges_7 = $&npd"
destroy all
* case 8: N = 12 (01100) at 1.9 GHz
alterparam fck=1.9e9
alterparam n0=0
alterparam n1=0
reset
tran 1p 50n 0 5p
let hv = v(vdd)[0]/2
let f8 = 0
let ra8 = 0
let rb8 = 0
let r18 = 0
let r28 = 0
meas tran f8 when v(fb)=$&hv rise=1 td=5n
meas tran r18 when v(fb)=$&hv rise=1 td=5n
meas tran r28 when v(fb)=$&hv rise=2 td=5n
meas tran ra8 when v(fb)=$&hv rise=2 td=5n
meas tran rb8 when v(fb)=$&hv rise=5 td=5n
meas tran fbmax8 max v(fb) from=0 to=5n
let rat = (rb8-ra8)/3*1.9e9
let rat1 = (r28-r18)*1.9e9
let t1 = (f8-5n)*1e9
let npd = 0
if fbmax8 > hv
  let npd = 1
end
echo "fb_ratio_start_8 = $&rat"
echo "fb_first_ratio_8 = $&rat1"
echo "fb_first_ns_8 = $&t1"
echo "fb_pd_edges_8 = $&npd"
destroy all
.endc
.end
