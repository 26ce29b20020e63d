* div start-up bench: the divider reaches its cycle from forced initial states
* N = 15 at 750 MHz. Each case forces the state nodes of the TSPC flops
* (their inverting outputs: prescaler a, b; counter c, d; retiming fbz) with
* .ic and lets go at t = 0: prescaler in 01 (unused in divide-by-3) or 11,
* counter anywhere, retiming flop against the counter.
* Prints fb_ratio_start_K (CK cycles per FB cycle over the 2nd..5th FB edge)
* and fb_first_ns_K (time of the first FB rising edge).
.param sa=0 sb=0 sc=0 sd=0 sr=0
vdd vdd 0 {vdd}
vck cks 0 pulse(0 {vdd} 0.2n 100p 100p {0.5/750e6-100p} {1/750e6})
rck cks ck 100
cwck ck 0 4f     $ est. wire load: CK as in the top (the S2 buffer drives the divider alone)
xdut ck vdd vdd vdd vdd 0 fb vdd 0 div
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
.endc
.end
