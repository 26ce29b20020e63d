startup: from power-down to the first band-search count, the whole top with its clock path
* The top (spice/alaquad_pll.spice) with its ports as in the loop fixture: 150 fF on every clock
* output, REF_IN at 50 MHz (100 ps edges) through 50 ohm and 100 fF of pad. The sequencer's
* start (rtl/seq.sv, bandsearch.sv) drives the rest: PD = 1 until 10 ns (the operating point is
* the powered-down state), then BIAS: PD = 0, SETTLE = 1 for 2 us (100 REF cycles), PRESET = 1,
* EN = 0 (pump idle), band 4 (the search's first trial, already set in reset), N = 15, both trim
* banks at mid code (k = 0), ICP code 4 (the pump table's band 4). Then SEARCH: SETTLE = 0, the band waits
* 0.3 us, and FB is counted over 128 REF cycles: the first window is 2.31..4.87 us.
* The run goes from PD to 160 ns into that window (8 to 13 FB periods at band 4). Why that
* suffices: from the window's start nothing that drives the clock path changes (band, SETTLE,
* PRESET, PD and EN are constant through the window), so once the bench shows that every FB
* period holds exactly N ring cycles and N CK edges from before the window on, with the ring's
* frequency and CK's duty settled over the checked 160 ns (their drift printed), the count over
* the whole window is FB's rate times 2.56 us; what the ring's own frequency still does in the
* window (the V-to-I's filter after SETTLE's release) moves the count, not its rightness.
* Prints:
*   i_pd_ua            the top's supply current in the operating point, PD high
*   fb_first_ns        first rising FB edge after PD falls
*   fb_ok_ns           start of the first FB period (after PD falls) from which every FB period
*                      holds exactly N rising zero crossings of S2P - S2N (ring cycles at the S2
*                      buffer's input) and N rising CK edges; -1 if the last one does not
*   fb_wrong_window    FB periods starting in the window that do not (must be 0)
*   fb_periods_window  FB periods starting in the window and ending in the run
*   f_ring_mhz, f_fb_mhz   ring (S2P - S2N) and FB frequency over the window's first 160 ns
*   n_ratio            f_ring / f_fb (N = 15 when FB counts right)
*   fb_count_window    f_fb x 2.56 us: the count that the search's first window takes (128 is
*                      the target; at or above it the band's bit is cleared)
*   f_drift_pct        ring frequency, second half of the 160 ns against the first
*   ck_duty_pct, ck_duty_drift_pct   CK's duty over the 160 ns and its change between halves
*   i_window_ma        mean supply current over the 160 ns
*   steps              time points of the run (bound: 20 ps a step at most)
.option method=trap
.include $ROOT/spice/alaquad_pll.spice
vsup vdd 0 {vdd}
vit  vdd vddt 0                                $ ammeter: the whole IP
vpd  pd 0 pwl(0 {vdd} 10n {vdd} 11n 0)
vset settle 0 pwl(0 {vdd} 2.01u {vdd} 2.011u 0)
ven  en 0 0
vpre preset 0 {vdd}
* band 4 = 100
vb0  b0 0 0
vb1  b1 0 0
vb2  b2 0 {vdd}
* N = 15 = 01111
vn0  n0 0 {vdd}
vn1  n1 0 {vdd}
vn2  n2 0 {vdd}
vn3  n3 0 {vdd}
vn4  n4 0 0
* Q trim mid code 10000, HALF off
vq0  q0 0 0
vq1  q1 0 0
vq2  q2 0 0
vq3  q3 0 0
vq4  q4 0 {vdd}
vqh  qh 0 0
* the I buffer's bank, mid code 10000 (the logic's k = 0)
vi0  i0 0 0
vi1  i1 0 0
vi2  i2 0 0
vi3  i3 0 0
vi4  i4 0 {vdd}
* ICP code 4 = 100
vc0  icp0 0 0
vc1  icp1 0 0
vc2  icp2 0 {vdd}
vqck qclk 0 0
* the reference: 50 MHz, 100 ps edges through 50 ohm, about 100 fF of pad and wire (estimate)
vrs  refsrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rref refsrc refin 50
cpad refin 0 100f
xpll refin en pd preset settle b0 b1 b2 n0 n1 n2 n3 n4 q0 q1 q2 q3 q4 qh i0 i1 i2 i3 i4 icp0 icp1
+ icp2 qclk clki clkib clkq clkqb ref fb vctrl hi lo qcmp vddt 0 alaquad_pll
cli  clki 0 150f                               $ the spine
clib clkib 0 150f
clq  clkq 0 150f
clqb clkqb 0 150f
* The SR latches of vwin and qcmp start at one of their two states (their metastable DC point
* is an equilibrium that a noise-free transient never leaves; benches/pd.sp).
.ic v(xpll.xqcmp.q)=0 v(xpll.xqcmp.qb)={vdd} v(xpll.xvwin.qh)=0 v(xpll.xvwin.qhb)={vdd}
+ v(xpll.xvwin.ql)=0 v(xpll.xvwin.qlb)={vdd}
.control
set nratio = 15
* PD falls at 10 ns; the first window starts 2.3 us later and is checked for 160 ns
let tpd = 10n
let tw = tpd + 2.3u
let tchk = 160n
let tend = tw + tchk
save vdd fb xpll.s2p xpll.s2n xpll.ck vit#branch
tran 5p $&tend 0 20p
rusage time
let steps = length(time) - 1
set steps = "$&steps"
let ipd = vit#branch[0]*1e6
set ipd = "$&ipd"
linearize vdd fb xpll.s2p xpll.s2n xpll.ck vit#branch
let tpd = 10n
let tw = tpd + 2.3u
let tchk = 160n
let tend = tw + tchk
let hv = v(vdd)[0]/2
let tt = time
let n = length(tt)
let dt = tt[2] - tt[1]
let t0v = tt[0,n-2]
let t1v = tt[1,n-1]
* rising zero crossings of S2P - S2N (mr, at tcr), rising CK edges at VDD/2 (mc) and rising FB
* edges at VDD/2 (mf, at tcf), one flag a sample interval
let vd = v(xpll.s2p) - v(xpll.s2n)
let a = vd[0,n-2]
let b = vd[1,n-1]
let mr = (a lt 0) and (b ge 0)
let tcr = mr*(t0v + (t1v-t0v)*(-a)/(b-a+1-mr))
let vc = v(xpll.ck) - hv
let a = vc[0,n-2]
let b = vc[1,n-1]
let mc = (a lt 0) and (b ge 0)
let vf = v(fb) - hv
let a = vf[0,n-2]
let b = vf[1,n-1]
let mf = (a lt 0) and (b ge 0) and (t1v gt tpd)
let tcf = mf*(t0v + (t1v-t0v)*(-a)/(b-a+1-mf))
* ---- every FB rising edge after PD falls, in time order: the earliest crossing left in tcl,
* then pushed past 1 s ----
let nfb = floor(mean(mf)*(n-1) + 0.5)
let tfb = vector(nfb + 1)
let tcl = tcf + (1-mf)
let j = 0
while j lt nfb
  let tk = vecmin(tcl)
  let tfb[j] = tk
  let tcl = tcl + (tcl le tk)
  let j = j + 1
end
if nfb lt 3
  echo "startup: fewer than 3 FB edges after PD falls"
end
let fb_first_ns = (tfb[0] - tpd)*1e9
* ---- ring cycles and CK edges in each FB period ----
let jok = -1
let nwin = 0
let nwrong = 0
let j = 0
while j lt nfb - 1
  let i0 = floor(tfb[j]/dt)
  let i1 = floor(tfb[j+1]/dt) - 1
  let len = i1 - i0 + 1
  let cr = floor(mean(mr[i0,i1])*len + 0.5)
  let cc = floor(mean(mc[i0,i1])*len + 0.5)
  let ok = (cr eq $nratio) and (cc eq $nratio)
  if ok
    if jok lt 0
      let jok = j
    end
  else
    let jok = -1
  end
  if tfb[j] ge tw
    let nwin = nwin + 1
    if ok eq 0
      let nwrong = nwrong + 1
      let tj = tfb[j]*1e9
      echo "startup: the FB period from $&tj ns holds $&cr ring cycles and $&cc CK edges"
    end
  end
  let j = j + 1
end
let fb_ok_ns = -1
if jok ge 0
  let fb_ok_ns = (tfb[jok] - tpd)*1e9
end
* ---- frequencies, duty and drift over the window's first 160 ns ----
let iw0 = floor(tw/dt)
let iw1 = n - 2
let ih = floor((iw0 + iw1)/2)
let c = mean(mr[iw0,iw1])*(iw1-iw0+1)
let tcl = tcr + (1-mr)
let f_ring = (c-1)/(vecmax(tcr[iw0,iw1]) - vecmin(tcl[iw0,iw1]))
let c1 = mean(mr[iw0,ih])*(ih-iw0+1)
let fa = (c1-1)/(vecmax(tcr[iw0,ih]) - vecmin(tcl[iw0,ih]))
let c2 = mean(mr[ih+1,iw1])*(iw1-ih)
let fb2 = (c2-1)/(vecmax(tcr[ih+1,iw1]) - vecmin(tcl[ih+1,iw1]))
let f_drift_pct = 100*(fb2 - fa)/fa
let kw0 = -1
let kw1 = -1
let j = 0
while j lt nfb
  if tfb[j] ge tw
    if kw0 lt 0
      let kw0 = j
    end
    let kw1 = j
  end
  let j = j + 1
end
let f_fb = 0
if kw1 gt kw0
  let f_fb = (kw1 - kw0)/(tfb[kw1] - tfb[kw0])
end
let n_ratio = 0
if f_fb gt 0
  let n_ratio = f_ring/f_fb
end
let fb_count_window = f_fb*2.56u
let ckh = v(xpll.ck) gt hv
let ck_duty_pct = 100*mean(ckh[iw0,iw1])
let da = 100*mean(ckh[iw0,ih])
let db = 100*mean(ckh[ih+1,iw1])
let ck_duty_drift_pct = db - da
let i_window_ma = mean(vit#branch[iw0,iw1])*1e3
let f_ring_mhz = f_ring/1e6
let f_fb_mhz = f_fb/1e6
echo "i_pd_ua = $ipd"
echo "fb_first_ns = $&fb_first_ns"
echo "fb_ok_ns = $&fb_ok_ns"
echo "fb_wrong_window = $&nwrong"
echo "fb_periods_window = $&nwin"
echo "f_ring_mhz = $&f_ring_mhz"
echo "f_fb_mhz = $&f_fb_mhz"
echo "n_ratio = $&n_ratio"
echo "fb_count_window = $&fb_count_window"
echo "f_drift_pct = $&f_drift_pct"
echo "ck_duty_pct = $&ck_duty_pct"
echo "ck_duty_drift_pct = $&ck_duty_drift_pct"
echo "i_window_ma = $&i_window_ma"
echo "steps = $steps"
.endc
.end
