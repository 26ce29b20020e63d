* div start-up bench: the divider reaches its cycle from forced initial states
* N = 15 at 750 MHz. Each case forces the stage-3 (state) nodes of the TSPC
* flops (z = not Q) with .ic and lets go at t = 0: prescaler in its unused
* state 11 or 01, the counter flags T and MOD inconsistent with the counter.
* Prints fb_ratio_start_K (CK cycles per FB cycle over the 2nd..5th FB edge)
* and fb_first_ns_K (time of the first FB rising edge).
.param za=1 zb=1 z0=1 z1=1 z2=1 zt=1 zm=1 zr=1
vdd vdd 0 {vdd}
vck cks 0 pulse(0 {vdd} 0.2n 100p 100p {0.5/750e6-100p} {1/750e6})
rck cks ck 100
cspine ck 0 150f
xdut ck vdd vdd vdd vdd 0 fb vdd 0 div
cfb fb 0 20f
.ic v(xdut.xfa.z)={vdd*za} v(xdut.xfb.z)={vdd*zb} v(xdut.xf0.z)={vdd*z0}
.ic v(xdut.xf1.z)={vdd*z1} v(xdut.xf2.z)={vdd*z2} v(xdut.xft.z)={vdd*zt}
.ic v(xdut.xfm.z)={vdd*zm} v(xdut.xfr.z)={vdd*zr}
.option method=trap
.control
* case 1: A = B = 1 (unused prescaler state), C = 7 with T = 0 and MOD = 1
alterparam za=0
alterparam zb=0
alterparam z0=0
alterparam z1=0
alterparam z2=0
alterparam zt=1
alterparam zm=0
alterparam zr=0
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
* case 2: A = 0, B = 1, C = 0 with T = 1 and MOD = 0
alterparam za=1
alterparam zb=0
alterparam z0=1
alterparam z1=1
alterparam z2=1
alterparam zt=0
alterparam zm=1
alterparam zr=1
reset
tran 1p 130n 0 10p
let hv = v(vdd)[0]/2
meas tran f1 when v(fb)=$&hv rise=1
meas tran ra when v(fb)=$&hv rise=2
meas tran rb when v(fb)=$&hv rise=5
let rat = (rb-ra)/3*750e6
let t1 = f1*1e9
echo "fb_ratio_start_2 = $&rat"
echo "fb_first_ns_2 = $&t1"
destroy all
* case 3: A = 1, B = 0, C = 5 with T = 1 and MOD = 1
alterparam za=0
alterparam zb=1
alterparam z0=0
alterparam z1=1
alterparam z2=0
alterparam zt=0
alterparam zm=0
alterparam zr=1
reset
tran 1p 130n 0 10p
let hv = v(vdd)[0]/2
meas tran f1 when v(fb)=$&hv rise=1
meas tran ra when v(fb)=$&hv rise=2
meas tran rb when v(fb)=$&hv rise=5
let rat = (rb-ra)/3*750e6
let t1 = f1*1e9
echo "fb_ratio_start_3 = $&rat"
echo "fb_first_ns_3 = $&t1"
.endc
.end
