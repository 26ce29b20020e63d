tapbuf: one tap buffer at 750 MHz from power-down: PD current, settling, duty, rising-edge error, delay, trim
* Design bench of spice/tapbuf.spice (sign-off form: the tool prepends models, corner, vdd, cells).
* Drive: a ring-like differential source, 0.12..0.89 V (the ring's S1 at tt, duty bench), 350 ps
* edges, 750 MHz, through 2 kohm (about a CSA stage's output resistance) with 5 fF of wiring a pin.
* Loads: 150 fF on OUTP and OUTN (the spine).
* Timeline (one transient, 10 ps steps at most):
*   0..20 ns     PD high, SETTLE high; the operating point at t = 0 gives the PD current
*   20 ns        PD low (start-up: SETTLE stays high, as in the sequencer's bias wait)
*   220 ns       SETTLE low
*   400 ns       window W1, code 10000 (mid), HALF 0: duty, e, crossing skew, delay, power
*   427 ns       code 10001: window W2 from 450 ns (trim step)
*   477 ns       code 10000: window W3 from 500 ns
*   527 ns       HALF on:    window W4 from 550 ns (half step)
*   577 ns       HALF off:   window W5 from 600 ns
*   627 ns       code 11111: window W6 from 650 ns
*   677 ns       code 00000: window W7 from 700 ns (trim range)
*   727 ns       code 11111: window W8 from 750 ns
* Each step is read against the mean of the windows on either side of it, so a delay that still
* drifts linearly (the corrector's slow tail: delay_drift_ps -1.69 ps at the ss_cold crossing,
* within 0.13 ps at tt, ss, ff and the other crossings, 2026-12-22) does not enter it.
* Each window is 20 periods from half a period before an OUTP rise; crossings at vdd/2 on the
* outputs, at zero on INP - INN. Figures:
*   pd_current_ua        supply current with PD high (operating point)
*   duty_p_pct, duty_n_pct  duty of OUTP and OUTN, W1
*   rise_err_ps          e = t(OUTN rise) - t(OUTP rise) - T/2, mean over W1
*   skew_ps              crossing skew, OUTP rise minus the OUTN fall nearest it, mean over W1
*   delay_ps             input crossing to OUTP crossing, mean of rise and fall, W1
*   trim_step_ps         delay(W2) - (delay(W1) + delay(W3)) / 2
*   half_step_ps         delay(W4) - (delay(W3) + delay(W5)) / 2
*   trim_range_ps        (delay(W6) + delay(W8)) / 2 - delay(W7)
*   delay_drift_ps       delay(W5) - delay(W1): the same code 200 ns apart
*   power_mw             mean supply power over W1, loads included
*   start_ns             from PD low to the first OUTP rise
*   settle_pd_ns         from PD low until e stays within 1 ps of its W1 value (SETTLE falls at 220 ns)
*   settle_ns            from SETTLE low until e stays within 0.1 ps of its W1 value
* e over time is taken in windows of 10 periods from 40 ns. A wrong edge count prints no figure, so the
* sign-off reads the run as failed.

.param fclk=750e6 tp={1/fclk} tr=350p

vdd vdd 0 {vdd}
vsp sp 0 pulse(0.12 0.89 0 {tr} {tr} {tp/2-tr} {tp})
vsn sn 0 pulse(0.12 0.89 {tp/2} {tr} {tr} {tp/2-tr} {tp})
rsp sp inp 2k
rsn sn inn 2k
cwp inp 0 5f
cwn inn 0 5f

* PD and SETTLE as the sequencer gives them at start-up; the trim codes as PWL levels
vpd pd 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vse settle 0 pwl(0 {vdd} 220n {vdd} 220.1n 0)
vt0 trim0 0 pwl(0 0 427n 0 427.1n {vdd} 477n {vdd} 477.1n 0 627n 0 627.1n {vdd} 677n {vdd} 677.1n 0 727n 0 727.1n {vdd})
vt1 trim1 0 pwl(0 0 627n 0 627.1n {vdd} 677n {vdd} 677.1n 0 727n 0 727.1n {vdd})
vt2 trim2 0 pwl(0 0 627n 0 627.1n {vdd} 677n {vdd} 677.1n 0 727n 0 727.1n {vdd})
vt3 trim3 0 pwl(0 0 627n 0 627.1n {vdd} 677n {vdd} 677.1n 0 727n 0 727.1n {vdd})
vt4 trim4 0 pwl(0 {vdd} 677n {vdd} 677.1n 0 727n 0 727.1n {vdd})
vth half 0 pwl(0 0 527n 0 527.1n {vdd} 577n {vdd} 577.1n 0)

xbuf inp inn trim0 trim1 trim2 trim3 trim4 half pd settle outp outn vdd 0 tapbuf
clp outp 0 150f
cln outn 0 150f

.option method=trap
.control
op
let pd_current_ua = -1e6 * i(vdd)
echo "pd_current_ua = $&pd_current_ua"
tran 10p 780n 0 10p
let tp = 1 / 750e6
let vh = v(vdd)[0] / 2
let n = length(time)
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let dt = t1 - t0
* counts are sums of 0/1 flags (as means times lengths), compared within 0.5
* crossings: s0 < 0 <= s1 rising, s0 > 0 >= s1 falling, times by linear interpolation
let s = v(outp) - vh
let s0 = s[0,n-2]
let s1 = s[1,n-1]
let rp = (s0 lt 0) and (s1 ge 0)
let fp = (s0 gt 0) and (s1 le 0)
let xp = t0 - s0 * dt / (s1 - s0 + (s1 eq s0))
let s = v(outn) - vh
let s0 = s[0,n-2]
let s1 = s[1,n-1]
let rn = (s0 lt 0) and (s1 ge 0)
let fn = (s0 gt 0) and (s1 le 0)
let xn = t0 - s0 * dt / (s1 - s0 + (s1 eq s0))
let s = v(inp) - v(inn)
let s0 = s[0,n-2]
let s1 = s[1,n-1]
let ri = (s0 lt 0) and (s1 ge 0)
let fi = (s0 gt 0) and (s1 le 0)
let xi = t0 - s0 * dt / (s1 - s0 + (s1 eq s0))
let ia = i(vdd)
let bad = 0

* ---- the first OUTP rise after PD low ----
let mq = rp and (t0 ge 20.1e-9)
let start_ns = 1e9 * (vecmin(mq * xp + (1 - mq) * 1) - 20.1e-9)
* ---- e in windows of 10 periods from 40 ns (PD low + 20 ns) to W1 (400 ns) ----
let nw = 27
let ew = vector(27) * 0
let tw = vector(27) * 0
let k = 0
while k < nw
  let a = 40e-9 + k * 10 * tp
  let m = rp and (t0 ge a) and (t0 lt a + 10 * tp)
  let nr = mean(m) * length(m)
  let sr = mean(m * xp) * length(m)
  let m = rn and (t0 ge a + 0.5 * tp) and (t0 lt a + 10.5 * tp)
  let nn = mean(m) * length(m)
  let sn = mean(m * xn) * length(m)
  if (abs(nr - 10) < 0.5) and (abs(nn - 10) < 0.5)
    let ew[k] = (sn - sr) / 10 - tp / 2
  else
    let ew[k] = 1
  end
  let tw[k] = a + 5 * tp
  let k = k + 1
end

* ---- the eight windows ----
let ws = 400e-9 + 50e-9 * vector(8)
let dl = vector(8) * 0
let res = vector(6) * 0
let k = 0
while k < 8
  let q = ws[k]
  let mq = rp and (t0 ge q)
  let r0 = vecmin(mq * xp + (1 - mq) * 1)
  let a = r0 - 0.25 * tp
  let b = a + 20 * tp
  let m = rp and (t0 ge a) and (t0 lt b)
  let nrp = mean(m) * length(m)
  let srp = mean(m * xp) * length(m)
  let m = fp and (t0 ge a + 0.5 * tp) and (t0 lt b + 0.5 * tp)
  let nfp = mean(m) * length(m)
  let sfp = mean(m * xp) * length(m)
  let m = rn and (t0 ge a + 0.5 * tp) and (t0 lt b + 0.5 * tp)
  let nrn = mean(m) * length(m)
  let srn = mean(m * xn) * length(m)
  let m = fn and (t0 ge a + 0.5 * tp) and (t0 lt b + 0.5 * tp)
  let nfn = mean(m) * length(m)
  let sfn = mean(m * xn) * length(m)
  let m = fn and (t0 ge a - 0.5 * tp) and (t0 lt b - 0.5 * tp)
  let nfq = mean(m) * length(m)
  let sfq = mean(m * xn) * length(m)
* input crossings that precede the OUTP rises by the delay, taken between -T/4 and 3T/4
  let m = ri and (t0 ge a - 0.75 * tp) and (t0 lt b - 0.75 * tp)
  let nri = mean(m) * length(m)
  let sri = mean(m * xi) * length(m)
  let m = fi and (t0 ge a - 0.25 * tp) and (t0 lt b - 0.25 * tp)
  let nfi = mean(m) * length(m)
  let sfi = mean(m * xi) * length(m)
  let cnt = vector(7)
  let cnt[0] = nrp
  let cnt[1] = nfp
  let cnt[2] = nrn
  let cnt[3] = nfn
  let cnt[4] = nfq
  let cnt[5] = nri
  let cnt[6] = nfi
  if vecmax(abs(cnt - 20)) > 0.5
    echo "tapbuf bench: wrong edge count in window $&k: $&nrp $&nfp $&nrn $&nfn $&nfq $&nri $&nfi"
    let bad = 1
  end
  let dl[k] = 0.5 * ((srp - sri) + (sfp - sfi)) / 20
  if k = 0
    let res[0] = 100 * (sfp - srp) / (20 * tp)
* OUTN's duty: its rises in the window and the falls that follow them
    let res[1] = 100 * (sfn - srn) / (20 * tp)
    let res[2] = 1e12 * ((srn - srp) / 20 - tp / 2)
    let res[3] = 1e12 * (srp - sfq) / 20
    let iw = 0.5 * (ia[0,n-2] + ia[1,n-1]) * dt * (t0 ge a) * (t1 le b)
    let res[4] = -1e3 * v(vdd)[0] * mean(iw) * length(iw) / (20 * tp)
  end
  let k = k + 1
end

* ---- settling, against e of W1: from PD low within 1 ps, over every window; from SETTLE low
* within 0.1 ps (windows 0..12 lie in the SETTLE phase, 14.. after it) ----
let e_fin = res[2] * 1e-12
let settle_pd_ns = 1e9 * (tw[0] - 5 * tp - 20e-9)
let k = 0
while k < nw
  if abs(ew[k] - e_fin) > 1e-12
    let settle_pd_ns = 1e9 * (tw[k] + 5 * tp - 20e-9)
  end
  let k = k + 1
end
let settle_ns = 0
let k = 14
while k < nw
  if abs(ew[k] - e_fin) > 0.1e-12
    let settle_ns = 1e9 * (tw[k] + 5 * tp - 220e-9)
  end
  let k = k + 1
end
if vecmax(abs(ew)) > 0.5
  echo "tapbuf bench: a 10-period window of e had a wrong edge count"
  let bad = 1
end

if bad = 0
  let duty_p_pct = res[0]
  let duty_n_pct = res[1]
  let rise_err_ps = res[2]
  let skew_ps = res[3]
  let delay_ps = 1e12 * dl[0]
  let trim_step_ps = 1e12 * (dl[1] - 0.5 * (dl[0] + dl[2]))
  let half_step_ps = 1e12 * (dl[3] - 0.5 * (dl[2] + dl[4]))
  let trim_range_ps = 1e12 * (0.5 * (dl[5] + dl[7]) - dl[6])
  let delay_drift_ps = 1e12 * (dl[4] - dl[0])
  let power_mw = res[4]
  echo "duty_p_pct = $&duty_p_pct"
  echo "duty_n_pct = $&duty_n_pct"
  echo "rise_err_ps = $&rise_err_ps"
  echo "skew_ps = $&skew_ps"
  echo "delay_ps = $&delay_ps"
  echo "trim_step_ps = $&trim_step_ps"
  echo "half_step_ps = $&half_step_ps"
  echo "trim_range_ps = $&trim_range_ps"
  echo "delay_drift_ps = $&delay_drift_ps"
  echo "power_mw = $&power_mw"
  echo "settle_pd_ns = $&settle_pd_ns"
  echo "settle_ns = $&settle_ns"
  echo "start_ns = $&start_ns"
end
.endc
.end
