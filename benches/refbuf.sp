* refbuf design bench: delay, edge and power with the PFD as its load
* REF_IN: 50 MHz pulse with 100 ps edges through 50 ohm (the board source).
* REF drives the PFD's REF input plus 20 fF of wire; FB of the PFD comes from
* a second refbuf driven in phase, so the PFD runs as in lock.
* Figures: tpd_rise_ps, tpd_fall_ps (REF_IN at VDD/2 to REF at VDD/2),
* ref_rise_ps, ref_fall_ps (10..90 %), duty_pct, power_mw (refbuf alone),
* tpd_slow_src_ps (rising delay with 1 ns source edges: source dependence).
.param tedge=100p
vdd vdd 0 {vdd}
vsup vsup 0 {vdd}
vsrc src 0 pulse(0 {vdd} 10n {tedge} {tedge} {10n-tedge} 20n)
rsrc src ref_in 50
vsrc2 src2 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rsrc2 src2 fb_in 50
xdut ref_in ref vsup 0 refbuf
xfb fb_in fb vdd 0 refbuf
xpfd vdd ref fb up upb dn dnb vdd 0 pfd
cw ref 0 20f
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f
.option method=trap
.tran 1p 110n 0 5p
.control
run
let hv = v(vdd)[0]/2
let lo = v(vdd)[0]*0.1
let hi = v(vdd)[0]*0.9
meas tran tr trig v(ref_in) val=$&hv rise=1 td=85n targ v(ref) val=$&hv rise=1 td=85n
meas tran tf trig v(ref_in) val=$&hv fall=1 td=85n targ v(ref) val=$&hv fall=1 td=85n
meas tran er trig v(ref) val=$&lo rise=1 td=85n targ v(ref) val=$&hi rise=1 td=85n
meas tran ef trig v(ref) val=$&hi fall=1 td=85n targ v(ref) val=$&lo fall=1 td=85n
meas tran thi trig v(ref) val=$&hv rise=1 td=65n targ v(ref) val=$&hv fall=1 td=65n
meas tran isup avg i(vsup) from=20n to=100n
let tpd_rise_ps = tr*1e12
let tpd_fall_ps = tf*1e12
let ref_rise_ps = er*1e12
let ref_fall_ps = ef*1e12
let duty_pct = thi/20n*100
let power_mw = -isup*v(vdd)[0]*1e3
echo "tpd_rise_ps = $&tpd_rise_ps"
echo "tpd_fall_ps = $&tpd_fall_ps"
echo "ref_rise_ps = $&ref_rise_ps"
echo "ref_fall_ps = $&ref_fall_ps"
echo "duty_pct = $&duty_pct"
echo "power_mw = $&power_mw"
alterparam tedge=1n
reset
run
let hv = v(vdd)[0]/2
meas tran ts trig v(ref_in) val=$&hv rise=1 td=85n targ v(ref) val=$&hv rise=1 td=85n
let tpd_slow_src_ps = ts*1e12
echo "tpd_slow_src_ps = $&tpd_slow_src_ps"
.endc
.end
