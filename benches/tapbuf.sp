tapbuf: duty, pair skew, trim step, HALF step, power and power-down current of one tap buffer
* Design bench of spice/tapbuf.spice (sign-off form: the tool prepends models, corner, vdd, cells).
* Drive: a ring-like differential sine, 750 MHz, common mode 0.78 V, 1.0 V p-p each side (the
* ring's outputs at 750 MHz span about 0.13..1.30 V over tt, ss, ff), through 2 kohm (about a CSA
* stage's output resistance) with 5 fF of ring wiring at each pin. Loads: 150 fF on OUTP, OUTN.
* The duty loops start from VBP = VBN = 0.84 V and settle within about 300 ns (ss); each run
* is 450 ns at T/250 steps and its figures come from the last 20 cycles (crossings at vdd/2 on the outputs,
* at zero of INP - INN on the input).
* Figures:
*   duty_p_pct, duty_n_pct   duty cycle of OUTP, OUTN at mid code 10000
*   skew_rf_ps, skew_fr_ps   OUTP rise - OUTN fall, OUTP fall - OUTN rise (mean), mid code
*   skew_ps                  the larger of the two in magnitude, with its sign
*   delay_ps                 input crossing to OUTP crossing, mean of rise and fall, mid code
*   trim_lsb_ps              delay(10001) - delay(10000)
*   trim_range_ps            delay(11111) - delay(00000)
*   half_step_ps             delay(10000 + HALF) - delay(10000)
*   dduty_trim_pct           largest change of OUTP's duty over the codes
*   power_mw                 mean supply power of the buffer with its loads, mid code
*   pd_current_ua            supply current with PD = 1 and the inputs still (operating point)
*   f_top_mhz, duty_p_top_pct, skew_top_ps   at the top of the corner's range, mid code: 1.9 GHz
*                            at ff (the S2 buffer clocks the divider there: F4), 1.2 GHz at tt,
*                            1.0 GHz at ss (the ring's top band is 1130 and 900 MHz there)
* A wrong edge count prints no figure, so the sign-off reads the run as failed.

.param fclk=750e6 vcm=0.78 vamp=0.5 rsrc=2k vpd=0
.param b0=0 b1=0 b2=0 b3=0 b4=1 bh=0

vdd vdd 0 {vdd}
vsp sp 0 sin({vcm} {vamp} {fclk} 0 0 0)
vsn sn 0 sin({vcm} {vamp} {fclk} 0 0 180)
rsp sp inp {rsrc}
rsn sn inn {rsrc}
cwp inp 0 5f
cwn inn 0 5f

vt0 trim0 0 {vdd*b0}
vt1 trim1 0 {vdd*b1}
vt2 trim2 0 {vdd*b2}
vt3 trim3 0 {vdd*b3}
vt4 trim4 0 {vdd*b4}
vth half 0 {vdd*bh}
vpd pd 0 {vdd*vpd}

xbuf inp inn trim0 trim1 trim2 trim3 trim4 half pd outp outn vdd 0 tapbuf
clp outp 0 150f
cln outn 0 150f
* the duty loops start near their settled state (the A stage's trip: 0.88 V tt, 0.78 V ss), the
* averages at vdd/2
.ic v(xbuf.vbp)=0.84 v(xbuf.vbn)=0.84 v(xbuf.vip)=0.84 v(xbuf.vin)=0.84 v(xbuf.mp)={vdd/2} v(xbuf.mn)={vdd/2}

.option method=trap
.control
* Crossings are found on the saved vectors (linear interpolation between time points):
* for a signal x and level L, s0/s1 are x - L at consecutive points, a rising crossing is
* s0 < 0 <= s1, a falling one s0 > 0 >= s1; sums of crossing times over a window of exactly
* 20 periods give the mean high time, skew and delay. Each count is checked.
let ncyc = 20
let tstop = 450e-9
* runs: 10000, 10001, 00000, 11111, 10000 + HALF, 10000 at the corner's top frequency
let ftop = 1.2e9
let vsup = @vdd[dc]
if vsup > 1.85
  let ftop = 1.9e9
end
if vsup < 1.75
  let ftop = 1.0e9
end
let nrun = 6
let cb0 = vector(6) * 0
let cb0[1] = 1
let cb0[3] = 1
let cbm = vector(6) * 0
let cbm[3] = 1
let cb4 = vector(6) * 0 + 1
let cb4[2] = 0
let cbh = vector(6) * 0
let cbh[4] = 1
let cfq = vector(6) * 0 + 750e6
let cfq[5] = ftop
let dl = vector(6) * 0
let dut = vector(6) * 0
let dun = vector(6) * 0
let srf = vector(6) * 0
let sfr = vector(6) * 0
let pw = vector(6) * 0
let bad = 0
let ic = 0
while ic < nrun
  let bb0 = cb0[ic]
  let bbm = cbm[ic]
  let bb4 = cb4[ic]
  let bbh = cbh[ic]
  let ff = cfq[ic]
  let tp = 1 / ff
  let tstep = tp / 250
  alterparam b0 = $&bb0
  alterparam b1 = $&bbm
  alterparam b2 = $&bbm
  alterparam b3 = $&bbm
  alterparam b4 = $&bb4
  alterparam bh = $&bbh
  alterparam fclk = $&ff
  reset
  tran $&tstep $&tstop 0 $&tstep
  let vh = v(vdd)[0] / 2
  let n = length(time)
  let t0 = time[0,n-2]
  let t1 = time[1,n-1]
  let dt = t1 - t0
* OUTP
  let s = v(outp) - vh
  let s0 = s[0,n-2]
  let s1 = s[1,n-1]
  let rp = (s0 lt 0) and (s1 ge 0)
  let fp = (s0 gt 0) and (s1 le 0)
  let xp = t0 - s0 * dt / (s1 - s0 + (s1 eq s0))
* OUTN
  let s = v(outn) - vh
  let s0 = s[0,n-2]
  let s1 = s[1,n-1]
  let rn = (s0 lt 0) and (s1 ge 0)
  let fn = (s0 gt 0) and (s1 le 0)
  let xn = t0 - s0 * dt / (s1 - s0 + (s1 eq s0))
* INP - INN at zero
  let s = v(inp) - v(inn)
  let s0 = s[0,n-2]
  let s1 = s[1,n-1]
  let ri = (s0 lt 0) and (s1 ge 0)
  let fi = (s0 gt 0) and (s1 le 0)
  let xi = t0 - s0 * dt / (s1 - s0 + (s1 eq s0))
* window: from the first OUTP rise after tstop - 22 periods, 20 periods long; OUTN's fall is
* searched from a quarter period before each OUTP rise, its rise from a quarter period before
* each OUTP fall
  let tq = tstop - 22 * tp
  let mq = rp and (t0 ge tq)
  let ta = vecmin(mq * xp + (1 - mq) * 1)
  let wa = ta - 0.25 * tp
  let wb = wa + ncyc * tp
  let m = rp and (t0 ge wa) and (t0 lt wb)
  let nrp = (mean(m) * length(m))
  let srp = (mean(m * xp) * length(m * xp))
  let m = fp and (t0 ge ta) and (t0 lt ta + ncyc * tp)
  let nfp = (mean(m) * length(m))
  let sfp = (mean(m * xp) * length(m * xp))
  let m = fn and (t0 ge wa) and (t0 lt wb)
  let nfn = (mean(m) * length(m))
  let sfn = (mean(m * xn) * length(m * xn))
  let m = rn and (t0 ge ta) and (t0 lt ta + ncyc * tp)
  let nrn = (mean(m) * length(m))
  let srn = (mean(m * xn) * length(m * xn))
  let m = ri and (t0 ge ta - 0.75 * tp) and (t0 lt ta + (ncyc - 0.75) * tp)
  let nri = (mean(m) * length(m))
  let sri = (mean(m * xi) * length(m * xi))
  let m = fi and (t0 ge ta - 0.25 * tp) and (t0 lt ta + (ncyc - 0.25) * tp)
  let nfi = (mean(m) * length(m))
  let sfi = (mean(m * xi) * length(m * xi))
  echo "run $&ic: counts $&nrp $&nfp $&nrn $&nfn $&nri $&nfi"
  if (nrp ne ncyc) or (nfp ne ncyc) or (nfn ne ncyc) or (nrn ne ncyc) or (nri ne ncyc) or (nfi ne ncyc)
    echo "tapbuf bench: wrong edge count in run $&ic"
    let bad = 1
  end
* OUTP high from each rise to the following fall; OUTN high from each of its rises (half a
* period after an OUTP rise) to the following fall (near the next OUTP rise)
  let dut[ic] = 100 * (sfp - srp) / (ncyc * tp)
  let m = fn and (t0 ge wa + tp) and (t0 lt wb + tp)
  let sfn2 = (mean(m * xn) * length(m * xn))
  let dun[ic] = 100 * (sfn2 - srn) / (ncyc * tp)
  let dl[ic] = 0.5 * ((srp - sri) + (sfp - sfi)) / ncyc
  let srf[ic] = (srp - sfn) / ncyc
  let sfr[ic] = (sfp - srn) / ncyc
  let ia = i(vdd)
  let iw = 0.5 * (ia[0,n-2] + ia[1,n-1]) * dt * (t0 ge ta) * (t1 le ta + ncyc * tp)
  let pw[ic] = -1e3 * v(vdd)[0] * (mean(iw) * length(iw)) / (ncyc * tp)
  let ic = ic + 1
end
* power-down current (after the transients; the figures below are made in its plot): PD = 1,
* inputs still at their common mode
alterparam vpd = 1
alterparam vamp = 0
reset
op
let pd_current_ua = -1e6 * i(vdd)
let duty_p_pct = dut[0]
let duty_n_pct = dun[0]
let skew_rf_ps = 1e12 * srf[0]
let skew_fr_ps = 1e12 * sfr[0]
let skew_ps = skew_rf_ps
if abs(skew_fr_ps) > abs(skew_rf_ps)
  let skew_ps = skew_fr_ps
end
let delay_ps = 1e12 * dl[0]
let power_mw = pw[0]
let trim_lsb_ps = 1e12 * (dl[1] - dl[0])
let trim_range_ps = 1e12 * (dl[3] - dl[2])
let half_step_ps = 1e12 * (dl[4] - dl[0])
let dduty_trim_pct = 0
let k = 1
while k < 5
  let dd = abs(dut[k] - dut[0])
  if dd > dduty_trim_pct
    let dduty_trim_pct = dd
  end
  let k = k + 1
end
let f_top_mhz = 1e-6 * ftop
let duty_p_top_pct = dut[5]
let skew_top_ps = 1e12 * srf[5]
if abs(sfr[5]) > abs(srf[5])
  let skew_top_ps = 1e12 * sfr[5]
end
print dl dut dun srf sfr pw
if bad = 0
  echo "duty_p_pct = $&duty_p_pct"
  echo "duty_n_pct = $&duty_n_pct"
  echo "skew_rf_ps = $&skew_rf_ps"
  echo "skew_fr_ps = $&skew_fr_ps"
  echo "skew_ps = $&skew_ps"
  echo "delay_ps = $&delay_ps"
  echo "trim_lsb_ps = $&trim_lsb_ps"
  echo "trim_range_ps = $&trim_range_ps"
  echo "half_step_ps = $&half_step_ps"
  echo "dduty_trim_pct = $&dduty_trim_pct"
  echo "power_mw = $&power_mw"
  echo "pd_current_ua = $&pd_current_ua"
  echo "f_top_mhz = $&f_top_mhz"
  echo "duty_p_top_pct = $&duty_p_top_pct"
  echo "skew_top_ps = $&skew_top_ps"
end
.endc
.end
