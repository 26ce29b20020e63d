qdet: quadrature detector gain, ripple, settling and power at 750 MHz
* Four detectors, each driven like the tap buffers drive it: CMOS clocks 0..vdd with 50 ps
* edges through 100 ohm, 150 fF of spine load on every phase. I rises at t = 0; Q lags I by
* 90 deg plus an offset: -2, 0 and +2 deg (xdm, xd0, xdp), and a fourth (xds) whose Q steps
* from 90 to 92.4 deg (the trim search's first step, 8 LSB) at tstep, half a period into Q's
* high time so the step makes no glitch.
* gain_mv_per_deg = (VX - VXB at +2 minus at -2) / 4 deg (two detectors: with mismatch their
*                   offsets enter it, so it is the nominal run's figure)
* step_gain_mv_per_deg = the step's VX - VXB change / 2.4 deg (one detector, xds: its own
*                   offset cancels, so it holds with mismatch)
* offset_mv       = VX - VXB at exactly 90 deg (sign: > 0 means Q reads late); with mismatch
*                   samples the detector's own zero
* offset_deg      = offset_mv / step_gain_mv_per_deg
* cin_ff          = the charge into xd0's I input over a rising edge, less its 150 fF, over vdd
* ripple_mv       = peak-to-peak of VX - VXB at 90 deg after settling
* settle_ns       = time after the 2.4 deg step until VX - VXB stays within 0.1 deg of its end value
* power_mw        = supply power of one detector (xd0); the input gate charge is the tap buffers'
.option method=trap
.param per = {1/750e6}
.param tr  = 50p
.param pw  = {per/2 - tr}
.param tq  = {per/4}
.param dg  = {per/360}
.param tstep = {225.5*per}

vdd0 vd0 0 {vdd}                      $ the measured detector's own supply
vdda vda 0 {vdd}                      $ the other three

* I and IB, shared by all four detectors (each phase through its own 100 ohm and 150 fF)
vi  si  0 pulse(0 {vdd} 0 {tr} {tr} {pw} {per})
vib sib 0 pulse({vdd} 0 0 {tr} {tr} {pw} {per})
* Q and QB at 90 - 2, 90, 90 + 2 deg, and 92.4 deg for the step
vqm  sqm  0 pulse(0 {vdd} {tq-2*dg} {tr} {tr} {pw} {per})
vqbm sqbm 0 pulse({vdd} 0 {tq-2*dg} {tr} {tr} {pw} {per})
vq0  sq0  0 pulse(0 {vdd} {tq} {tr} {tr} {pw} {per})
vqb0 sqb0 0 pulse({vdd} 0 {tq} {tr} {tr} {pw} {per})
vqp  sqp  0 pulse(0 {vdd} {tq+2*dg} {tr} {tr} {pw} {per})
vqbp sqbp 0 pulse({vdd} 0 {tq+2*dg} {tr} {tr} {pw} {per})
vqs  sqs  0 pulse(0 {vdd} {tq+2.4*dg} {tr} {tr} {pw} {per})
vqbs sqbs 0 pulse({vdd} 0 {tq+2.4*dg} {tr} {tr} {pw} {per})
bqst sqst 0 v = time < tstep ? v(sq0)  : v(sqs)
bqbt sqbt 0 v = time < tstep ? v(sqb0) : v(sqbs)

.subckt drv4 SI SIB SQ SQB I IB Q QB
* tap-buffer-like drive: 100 ohm source, 150 fF spine load on each phase
ri  SI  I  100
rib SIB IB 100
rq  SQ  Q  100
rqb SQB QB 100
ci  I  0 150f
cib IB 0 150f
cq  Q  0 150f
cqb QB 0 150f
.ends drv4

xgm si sib sqm  sqbm im ibm qm qbm drv4
xg0 si sib sq0  sqb0 i0 ib0 q0 qb0 drv4
xgp si sib sqp  sqbp ip ibp qp qbp drv4
xgs si sib sqst sqbt is ibs qs qbs drv4

xdm im ibm qm qbm vxm vxbm vda 0 qdet
xd0 i0 ib0 q0 qb0 vx0 vxb0 vd0 0 qdet
xdp ip ibp qp qbp vxp vxbp vda 0 qdet
xds is ibs qs qbs vxs vxbs vda 0 qdet

* the comparator's input gate (~50 fF, spice/qcmp.spice: 8 x 1 um) on each output
ckm1 vxm 0 50f
ckm2 vxbm 0 50f
ck01 vx0 0 50f
ck02 vxb0 0 50f
ckp1 vxp 0 50f
ckp2 vxbp 0 50f
cks1 vxs 0 50f
cks2 vxbs 0 50f

.tran 5p 600n
.control
save vx0 vxb0 vxm vxbm vxp vxbp vxs vxbs vd0 i(vdd0) si i0
run
let dm = v(vxm) - v(vxbm)
let d0 = v(vx0) - v(vxb0)
let dp = v(vxp) - v(vxbp)
let ds = v(vxs) - v(vxbs)
let cm = (v(vx0) + v(vxb0))/2
meas tran am   avg dm from=500n to=600n
meas tran a0   avg d0 from=500n to=600n
meas tran ap   avg dp from=500n to=600n
meas tran acm  avg cm from=500n to=600n
meas tran rpp  pp  d0 from=540n to=600n
meas tran ipw  avg i(vdd0) from=500n to=600n
meas tran vsup avg v(vd0) from=500n to=600n
meas tran sfin avg ds from=560n to=600n
meas tran spre avg ds from=280n to=300n
let gain_mv_per_deg = (ap - am)/4*1e3
let offset_mv = a0*1e3
let ripple_mv = rpp*1e3
let power_mw = -ipw*vsup*1e3
let vcm_v = acm
let thr = sfin - 0.1*gain_mv_per_deg*1e-3
meas tran tlast when ds=$&thr cross=last
let settle_ns = (tlast - 225.5/750e6)*1e9     $ tstep
let step_mv = (sfin - spre)*1e3
let step_gain_mv_per_deg = step_mv/2.4
let offset_deg = offset_mv/step_gain_mv_per_deg
let iin = (v(si) - v(i0))/100
meas tran qin integ iin from=500n to=500.6n
let cin_ff = (qin/vsup - 150e-15)*1e15
echo "gain_mv_per_deg = $&gain_mv_per_deg"
echo "offset_mv = $&offset_mv"
echo "offset_deg = $&offset_deg"
echo "ripple_mv = $&ripple_mv"
echo "settle_ns = $&settle_ns"
echo "step_mv = $&step_mv"
echo "step_gain_mv_per_deg = $&step_gain_mv_per_deg"
echo "cin_ff = $&cin_ff"
echo "vcm_v = $&vcm_v"
echo "power_mw = $&power_mw"
.endc
.end
