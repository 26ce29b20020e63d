* pfd design bench: pulse widths vs phase offset, frequency detection, EN, power
* REF and FB at 50 MHz from CMOS-like sources (80 ps edges through 100 ohm);
* FB is delayed by toff (positive: REF leads, UP should win). Outputs drive
* the pump (code 3, into the loop filter at its preset level) and 2 fF of wire. Figures: up_width_ps, dn_width_ps
* at zero offset, diff_ps at each offset, freq_up_pct / freq_dn_pct with FB at
* 40 MHz, en_low_max_v, updn_skew_ps, power_mw.
.param toff=0 fbper=20n enx=1
vdd vdd 0 {vdd}
vsup vsup 0 {vdd}
ven en 0 {vdd*enx}
vref refs 0 pulse(0 {vdd} 10n 80p 80p {10n-80p} 20n)
vfb  fbs  0 pulse(0 {vdd} {10n+toff} 80p 80p {fbper/2-80p} {fbper})
rref refs ref 100
rfb  fbs  fb  100
xdut en ref fb up upb dn dnb vsup 0 pfd
* load: the pump (code 3) as in the top, with the top's 2 fF of wire on each output; the pump
* drives the loop filter held at its preset level
vpd pd 0 0
xb pd nb pb vdd 0 bias
xcp up upb dn dnb vctrl nb pb vdd vdd 0 vdd 0 cp
xf vctrl vdd pd vdd 0 lpf
cup up 0 2f      $ est. wire load, as the top
cupb upb 0 2f    $ est. wire load
cdn dn 0 2f      $ est. wire load
cdnb dnb 0 2f    $ est. wire load
cnb nb 0 10f     $ est. wire load
cpb pb 0 10f     $ est. wire load
.option method=trap
.tran 2p 100n 0 5p
.control
set wr_singlescale
let hv = 0
* ---- zero offset: widths, skew and power ----
alterparam toff=0
reset
run
* simulation cost of this run (iterations, time points, analysis time)
rusage all
let hv = v(vdd)[0]/2
meas tran upr when v(up)=$&hv rise=1 td=85n
meas tran upf when v(up)=$&hv fall=1 td=85n
meas tran dnr when v(dn)=$&hv rise=1 td=85n
meas tran dnf when v(dn)=$&hv fall=1 td=85n
meas tran ubf when v(upb)=$&hv fall=1 td=85n
meas tran ubr when v(upb)=$&hv rise=1 td=85n
meas tran isup avg i(vsup) from=20n to=100n
let up_width_ps = (upf-upr)*1e12
let dn_width_ps = (dnf-dnr)*1e12
let skr = (ubf-upr)*1e12
let skf = (ubr-upf)*1e12
let updn_skew_ps = max(abs(skr),abs(skf))
let power_mw = -isup*v(vdd)[0]*1e3
let ref_to_up_ps = (upr-90n)*1e12
echo "up_width_ps = $&up_width_ps"
echo "dn_width_ps = $&dn_width_ps"
echo "updn_skew_ps = $&updn_skew_ps"
echo "ref_to_up_ps = $&ref_to_up_ps"
echo "power_mw = $&power_mw"
* ---- offsets: pulse-width difference (UP - DN) ----
* REF leads FB by off ps
foreach off 2000 1000 500 100 50 20
  alterparam toff = {$off*1e-12}
  reset
  run
  meas tran a1 when v(up)=$&hv rise=1 td=85n
  meas tran a2 when v(up)=$&hv fall=1 td=85n
  meas tran b1 when v(dn)=$&hv rise=1 td=85n
  meas tran b2 when v(dn)=$&hv fall=1 td=85n
  let dps = ((a2-a1)-(b2-b1))*1e12
  echo "diff_ps_lead_$off = $&dps"
  destroy all
end
* REF lags FB by off ps
foreach off 2000 1000 500 100 50 20
  alterparam toff = {-$off*1e-12}
  reset
  run
  meas tran a1 when v(up)=$&hv rise=1 td=85n
  meas tran a2 when v(up)=$&hv fall=1 td=85n
  meas tran b1 when v(dn)=$&hv rise=1 td=85n
  meas tran b2 when v(dn)=$&hv fall=1 td=85n
  let dps = ((a2-a1)-(b2-b1))*1e12
  echo "diff_ps_lag_$off = $&dps"
  destroy all
end
* ---- frequency detection: FB at 40 MHz, REF faster: UP must dominate ----
alterparam toff=0
alterparam fbper=25n
reset
tran 5p 500n 0 10p
let uph = v(up) gt $&hv
let dnh = v(dn) gt $&hv
meas tran fu avg uph from=100n to=500n
meas tran fd avg dnh from=100n to=500n
let freq_up_pct = fu*100
let freq_dn_pct = fd*100
echo "freq_up_pct = $&freq_up_pct"
echo "freq_dn_pct = $&freq_dn_pct"
* ---- EN low: both held off ----
alterparam fbper=20n
alterparam toff=1n
alterparam enx=0
reset
run
meas tran mu max v(up) from=5n to=100n
meas tran md max v(dn) from=5n to=100n
let en_low_max_v = max(mu,md)
echo "en_low_max_v = $&en_low_max_v"
.endc
.end
