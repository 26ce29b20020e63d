tapbuf: duty, pair skew, delay, trim step and power of one tap buffer at 750 MHz
* Design bench of spice/tapbuf.spice (sign-off form: the tool prepends models, corner, vdd, cells).
* Drive: a CSA-like differential sine, 750 MHz, common mode 0.75 V, 0.4 V p-p each side,
* through 2 kohm (about a CSA stage's output resistance) with 5 fF of ring wiring at each pin.
* Loads: 150 fF on OUTP and OUTN (the spine).
* Figures (last 20 cycles of each run, crossings at vdd/2 on the outputs and at zero of
* INP - INN on the input):
*   duty_p_pct, duty_n_pct   duty cycle of OUTP, OUTN at mid code 10000
*   skew_ps                  OUTP rise minus OUTN fall, mean, mid code
*   delay_ps                 input crossing to OUTP crossing, mean of rise and fall, mid code
*                            (taken between -T/4 and 3T/4: a longer delay reads modulo T)
*   trim_step_ps             delay(10001) - delay(10000)
*   trim_range_ps            delay(11111) - delay(00000)
*   power_mw                 mean supply power of the buffer with its loads, mid code
*   dduty_trim_pct           largest duty change of OUTP over the four codes
* Each code runs 600 ns at 5 ps steps (267 a cycle); the duty loops settle within ~300 ns at
* the slowest corner, and the window is the last 20 cycles. A wrong edge count prints no
* figure, so the sign-off reads the run as failed.

.param fclk=750e6 vcm=0.75 vamp=0.2 rsrc=2k
.param b0=0 b1=0 b2=0 b3=0 b4=1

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

xbuf inp inn trim0 trim1 trim2 trim3 trim4 0 0 0 outp outn vdd 0 tapbuf
clp outp 0 150f
cln outn 0 150f

.option method=trap
.control
* Crossings are found on the saved vectors (linear interpolation between time points):
* for a signal x and level L, s0/s1 are x - L at consecutive points, a rising crossing is
* s0 < 0 <= s1, a falling one s0 > 0 >= s1; sums of crossing times over a window of exactly
* 20 periods give the mean high time, skew and delay. Each count is checked.
let tp = 1 / 750e6
let ncyc = 20
let tstop = 600e-9
* codes 10000 (mid), 10001, 00000, 11111: bit 0, bits 1..3, bit 4
let cb0 = vector(4) * 0
let cb0[1] = 1
let cb0[3] = 1
let cbm = vector(4) * 0
let cbm[3] = 1
let cb4 = vector(4) * 0 + 1
let cb4[2] = 0
let dl = vector(4) * 0
let dlr = vector(4) * 0
let dlf = vector(4) * 0
let res = vector(5) * 0
let dut = vector(4) * 0
let bad = 0
let ic = 0
while ic < 4
  let bb0 = cb0[ic]
  let bbm = cbm[ic]
  let bb4 = cb4[ic]
  alterparam b0 = $&bb0
  alterparam b1 = $&bbm
  alterparam b2 = $&bbm
  alterparam b3 = $&bbm
  alterparam b4 = $&bb4
  reset
  tran 5p $&tstop 0 5p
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
* window start ta: first OUTP rise after tstop - 22 periods
  let tq = tstop - 22 * tp
  let mq = rp and (t0 ge tq)
  let ta = vecmin(mq * xp + (1 - mq) * 1)
  let wa = ta - 0.25 * tp
  let wb = wa + ncyc * tp
  let m = rp and (t0 ge wa) and (t0 lt wb)
  let nrp = mean(m) * length(m)
  let srp = mean(m * xp) * length(m * xp)
  let m = fp and (t0 ge ta) and (t0 lt ta + ncyc * tp)
  let nfp = mean(m) * length(m)
  let sfp = mean(m * xp) * length(m * xp)
  let m = fn and (t0 ge wa) and (t0 lt wb)
  let nfn = mean(m) * length(m)
  let sfn = mean(m * xn) * length(m * xn)
  let m = rn and (t0 ge wa - 0.5 * tp) and (t0 lt wb - 0.5 * tp)
  let nrn = mean(m) * length(m)
  let srn = mean(m * xn) * length(m * xn)
  let m = ri and (t0 ge ta - 0.75 * tp) and (t0 lt ta + (ncyc - 0.75) * tp)
  let nri = mean(m) * length(m)
  let sri = mean(m * xi) * length(m * xi)
  let m = fi and (t0 ge ta - 0.25 * tp) and (t0 lt ta + (ncyc - 0.25) * tp)
  let nfi = mean(m) * length(m)
  let sfi = mean(m * xi) * length(m * xi)
  if (nrp ne ncyc) or (nfp ne ncyc) or (nfn ne ncyc) or (nrn ne ncyc) or (nri ne ncyc) or (nfi ne ncyc)
    echo "tapbuf bench: wrong edge count in code run $&ic"
    let bad = 1
  end
* OUTP high time: its rises and the falls after them; OUTN: its rises half a period earlier
* and the falls that follow (the OUTN falls near the OUTP rises).
  let dut[ic] = 100 * (sfp - srp) / (ncyc * tp)
  let dl[ic] = 0.5 * ((srp - sri) + (sfp - sfi)) / ncyc
  let dlr[ic] = (srp - sri) / ncyc
  let dlf[ic] = (sfp - sfi) / ncyc
  echo "code run $&ic: counts $&nrp $&nfp $&nrn $&nfn $&nri $&nfi"
  if ic = 0
    let res[0] = 100 * (sfp - srp) / (ncyc * tp)
    let res[1] = 100 * (sfn - srn) / (ncyc * tp)
    let res[2] = 1e12 * (srp - sfn) / ncyc
    let ia = i(vdd)
    let iw = 0.5 * (ia[0,n-2] + ia[1,n-1]) * dt * (t0 ge ta) * (t1 le ta + ncyc * tp)
    let res[4] = -1e3 * v(vdd)[0] * mean(iw) * length(iw) / (ncyc * tp)
  end
  let ic = ic + 1
end
let duty_p_pct = res[0]
let duty_n_pct = res[1]
let skew_ps = res[2]
let delay_ps = 1e12 * dl[0]
let power_mw = res[4]
let trim_step_ps = 1e12 * (dl[1] - dl[0])
let trim_range_ps = 1e12 * (dl[3] - dl[2])
let dd1 = abs(dut[1] - dut[0])
let dd2 = abs(dut[2] - dut[0])
let dd3 = abs(dut[3] - dut[0])
let dduty_trim_pct = dd1
if dd2 > dduty_trim_pct
  let dduty_trim_pct = dd2
end
if dd3 > dduty_trim_pct
  let dduty_trim_pct = dd3
end
print dl dlr dlf dut
if bad = 0
  echo "duty_p_pct = $&duty_p_pct"
  echo "duty_n_pct = $&duty_n_pct"
  echo "skew_ps = $&skew_ps"
  echo "delay_ps = $&delay_ps"
  echo "trim_step_ps = $&trim_step_ps"
  echo "trim_range_ps = $&trim_range_ps"
  echo "power_mw = $&power_mw"
  echo "dduty_trim_pct = $&dduty_trim_pct"
end
.endc
.end
