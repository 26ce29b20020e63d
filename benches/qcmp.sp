qcmp: comparator decisions at +/-2 mV, offset from slow ramps, power at 50 MHz
* CLK is 50 MHz CMOS (100 ps edges), rising at 10 ns + k*20 ns. The input difference vd
* (INP - INN, common mode vdd/2) changes at CLK's falling edges.
* Steps: decisions k = 0..9 at vd = +2, -2, +1, -1, +0.5, -0.5, +0.2, -0.2, +0.1, -0.1 mV,
* alternating, so a memory of the last decision shows; printed as dec_k (1 = INP > INN).
* Ramps: vd from -8 to +8 mV over 200 cycles (0.08 mV a decision), then back to -8 mV: wide
* enough for a mismatch sample's offset (about 2.2 mV sigma, so up to 3.6 sigma); then +8 mV
* at a falling clock edge for the next decision, which times clock to output.
* The count of 0s on the way up and of 1s on the way down give two thresholds:
*   offset_mv = their mean, hyst_mv = up minus down (a memory of past decisions).
* A second comparator (xk) sees the same vd through the detector's two RC sections (10.5 k,
* 1.26 pF, 63 k, 180 fF a side), so its kickback acts through the real source impedance;
* offset_rc_mv is its threshold (the filter's lag cancels in the up/down mean).
* power_mw: the measured comparator's supply, mean over the ten step decisions.
.option method=trap
vdd0 vd0 0 {vdd}                      $ the measured comparator's own supply
vddk vdk 0 {vdd}
vclk clks 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clks clk 100                      $ QCLK from the logic: 100 ps edges through 100 ohm
vd d 0 pwl(0 2m  20n 2m  20.5n -2m  40n -2m  40.5n 1m  60n 1m  60.5n -1m
+          80n -1m  80.5n 0.5m  100n 0.5m  100.5n -0.5m  120n -0.5m  120.5n 0.2m
+          140n 0.2m  140.5n -0.2m  160n -0.2m  160.5n 0.1m  180n 0.1m  180.5n -0.1m
+          200n -0.1m  200.5n -8m  220n -8m  4220n 8m  4240n 8m  8240n -8m  8260n -8m  8260.5n 8m  8400n 8m)
binp inp 0 v = {vdd/2} + 0.5*v(d)
binn inn 0 v = {vdd/2} - 0.5*v(d)
x1 inp inn clk out vd0 0 qcmp
cl1 out 0 10f                          $ the logic's flip-flop input and wire

* through the detector's output filter (as in spice/qdet.spice)
rk1p inp  kp1 10.5k
ck1p kp1  0   1.26p
rk2p kp1  kp  63k
ck2p kp   0   180f
rk1n inn  kn1 10.5k
ck1n kn1  0   1.26p
rk2n kn1  kn  63k
ck2n kn   0   180f
xk kp kn clk outk vdk 0 qcmp
cl2 outk 0 10f

.tran 20p 8400n
.control
save d out outk clk kp kn i(vdd0) vd0
run
meas tran vsup avg v(vd0) from=10n to=210n
* the ten step decisions, each read 15 ns after its clock edge
let k = 0
while k < 10
  let tk = 25n + 20n*k
  meas tran o_k find v(out) at=$&tk
  let dec = floor(o_k/vsup + 0.5)
  echo "dec_$&k = $&dec"
  let k = k + 1
end
* thresholds from the ramps: the number of 0s on the way up (1s on the way down), each
* decision 0.08 mV from the last, places the threshold even where decisions chatter
let n0 = 0
let n1 = 0
let n0k = 0
let n1k = 0
let k = 0
while k < 200
  let tu = 245n + 20n*k
  let td = 4265n + 20n*k
  meas tran ou find v(out) at=$&tu
  meas tran od find v(out) at=$&td
  meas tran ouk find v(outk) at=$&tu
  meas tran odk find v(outk) at=$&td
  let n0 = n0 + 1 - floor(ou/vsup + 0.5)
  let n1 = n1 + floor(od/vsup + 0.5)
  let n0k = n0k + 1 - floor(ouk/vsup + 0.5)
  let n1k = n1k + floor(odk/vsup + 0.5)
  let k = k + 1
end
let vup = -8 + 0.08*n0
let vdn = 8 - 0.08*n1
let offset_mv = (vup + vdn)/2
let hyst_mv = vup - vdn
let vupk = -8 + 0.08*n0k
let vdnk = 8 - 0.08*n1k
let offset_rc_mv = (vupk + vdnk)/2
let hyst_rc_mv = vupk - vdnk
* the kick seen at the comparator's input behind the filter (common mode, peak-to-peak)
let kcm = (v(kp) + v(kn))/2
meas tran kick_pp pp kcm from=3000n to=3100n
let kick_cm_mv = kick_pp*1e3
* clock to output: the decision at 8270 ns, +8 mV after -8 mV (OUT rises whatever the
* sample's offset; on the ramps the first decision past the threshold resolves slowly)
let hv = vsup/2
meas tran tq when v(out)=$&hv rise=1 from=8270n to=8290n
let tclkq_ps = (tq - 8270.05n)*1e12
meas tran ipw avg i(vdd0) from=10n to=210n
let power_mw = -ipw*vsup*1e3
echo "offset_mv = $&offset_mv"
echo "hyst_mv = $&hyst_mv"
echo "offset_rc_mv = $&offset_rc_mv"
echo "hyst_rc_mv = $&hyst_rc_mv"
echo "kick_cm_mv = $&kick_cm_mv"
echo "tclkq_ps = $&tclkq_ps"
echo "power_mw = $&power_mw"
.endc
.end
