startup: ring frequency from power-down through the bias wait and the SETTLE release
* Cells: bias, vref, v2i, csa_ring. The sequencer's reset as the plan has it: PRESET and SETTLE on,
* pump off. PD = 1 before t = 0 (the operating point is the powered-down state); PD falls at
* 10 ns (1 ns edge); SETTLE = 1 until 2 us (the plan's bias wait), then 0; run to 3 us.
* VCTRL is held by a bench source at the lpf's preset level, 8/17 of vdd (PRESET on, pump off).
* Each ring output carries 10 fF, an estimate standing in for the tap buffer's input.
* NB and PB carry 0.3 pF each, an estimate of their routing to the other blocks' mirrors.
* Nothing kicks the ring: it starts from the simulator's own imbalance, as from noise.
* Frequency from the rising zero crossings of S1P - S1N, averaged over the whole cycles of
* each 10 ns window (3..9 cycles): f = (crossings - 1) / (last - first).
* Prints, per band (band 3 plain; band 0 and band 7 with _b0, _b7):
*   osc_start_ns     first crossing of the first window whose differential swing is
*                    >= 90 % of the final one, after PD falls
*   f_2us_mhz        frequency over 1.98..2.00 us (SETTLE still on)
*   f_final_mhz      frequency over 2.98..3.00 us
*   settle_1pct_ns   time after PD falls from which every window stays within 1 % of f_final
*                    (through the SETTLE release)
*   settle_step_pct  largest |f - f_2us| after SETTLE falls, in % of f_final
*   i_ring_pd_ua     the ring's supply current in the operating point, PD high
*   swing_final_mv   the differential swing of S1 over the last window
*   i_ring_2us_ua, i_ring_final_ua   the ring's mean supply current over the same intervals
*   i_v2i_pd_ua      the V-to-I's and the bandgap's supply current in the operating point, PD high
* osc_start_ns = -1 says that the ring never reached full swing; a negative time says that it
* was at full swing before PD fell (PD turns the bias, the bandgap and every path of the V-to-I
* off, so the ring stops and draws leakage only).
.option method=trap
.param band=3
.param b0 = {band - 2*floor(band/2)}
.param b1 = {floor(band/2) - 2*floor(band/4)}
.param b2 = {floor(band/4)}
vsup vdd 0 {vdd}
vpd  pd 0 pwl(0 {vdd} 10n {vdd} 11n 0)
vset settle 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vctl vctrl 0 {vdd*8/17}                   $ lpf preset reference, PRESET on
vb0  band0 0 {vdd*b0}
vb1  band1 0 {vdd*b1}
vb2  band2 0 {vdd*b2}
vir  vdd vddr 0                           $ ammeter: the ring's supply current
viv  vdd vddv 0                           $ ammeter: the V-to-I's and the bandgap's supply current
xb   pd nb pb vdd 0 bias
xvr  pd vbg vddv 0 vref
xv   vctrl settle pd vbg vp vpb nb vddv 0 v2i
xr   vp vpb band0 band1 band2 s1p s1n s2p s2n s3p s3n s4p s4n vddr 0 csa_ring
cnb  nb 0 0.3p                            $ est. NB routing and the other blocks' mirror gates
cpb  pb vdd 0.3p                          $ est. PB routing and the other blocks' mirror gates
cl1p s1p 0 10f                            $ est. tap buffer input (each ring output)
cl1n s1n 0 10f
cl2p s2p 0 10f
cl2n s2n 0 10f
cl3p s3p 0 10f
cl3n s3n 0 10f
cl4p s4p 0 10f
cl4n s4n 0 10f
.control
* band 3; add band 0 and band 7 with set bands = ( 3 0 7 ) (three times the run time, ~4 min each at tt)
set bands = ( 3 )
foreach bd $bands
  if $bd = 3
    set sfx = ""
  else
    set sfx = "_b$bd"
  end
  alterparam band = $bd
  reset
* 3 us bound by steps: at most 20 ps a step (50 or more a ring cycle)
  tran 5p 3u 0 20p
  let ir0 = vir#branch
  let irpd = ir0[0]*1e6
  set irpds = "$&irpd"
  let iv0 = viv#branch
  let ivpd = iv0[0]*1e6
  set ivpds = "$&ivpd"
  linearize v(s1p) v(s1n) vir#branch
  let vd = v(s1p) - v(s1n)
  let tt = time
  let n = length(vd)
  let a = vd[0,n-2]
  let b = vd[1,n-1]
  let t0v = tt[0,n-2]
  let t1v = tt[1,n-1]
  let m = (a lt 0) and (b ge 0)
* crossing time where m = 1 (interpolated), else 0; tcl is the same with 1 s elsewhere
  let tc = m*(t0v + (t1v-t0v)*(-a)/(b-a+1-m))
  let tcl = tc + (1-m)
  let dt = tt[2] - tt[1]
  let nwin = floor(10n/dt + 0.5)
  let nw = floor((n-1)/nwin)
  let fw = vector(nw)*0
  let pw = vector(nw)*0
  let tw = vector(nw)*0
  let k = 0
  while k < nw
    let i0 = k*nwin
    let i1 = i0 + nwin - 1
    let cnt = mean(m[i0,i1])*nwin
    if cnt ge 2
      let fw[k] = (cnt-1)/(vecmax(tc[i0,i1]) - vecmin(tcl[i0,i1]))
      let tw[k] = vecmin(tcl[i0,i1])
    end
    let pw[k] = vecmax(vd[i0,i1]) - vecmin(vd[i0,i1])
    let k = k + 1
  end
* windows of the two reference intervals
  let j2a = floor(1.98u/dt)
  let j2b = floor(2.0u/dt) - 1
  let c2 = mean(m[j2a,j2b])*(j2b-j2a+1)
  let f2 = (c2-1)/(vecmax(tc[j2a,j2b]) - vecmin(tcl[j2a,j2b]))
  let j3a = floor(2.98u/dt)
  let j3b = n - 2
  let c3 = mean(m[j3a,j3b])*(j3b-j3a+1)
  let f3 = (c3-1)/(vecmax(tc[j3a,j3b]) - vecmin(tcl[j3a,j3b]))
  let ppf = pw[nw-1]
* first full-swing window
  let k = 0
  let ks = -1
  while k < nw
    if pw[k] ge 0.9*ppf
      if fw[k] gt 0
        let ks = k
        break
      end
    end
    let k = k + 1
  end
  let osc_start = -1
  if ks ge 0
    let tstart = tw[ks]
    let osc_start = (tstart - 10n)*1e9
  end
* last window outside 1 % of f_final
  let k = nw - 1
  let kl = -1
  while k ge 0
    if abs(fw[k] - f3) gt 0.01*f3
      let kl = k
      break
    end
    let k = k - 1
  end
  let settle_ns = ((kl+1)*nwin*dt - 10n)*1e9
* largest step after SETTLE falls
  let k2 = floor(2.0u/(nwin*dt)) + 1
  let stp = 0
  let k = k2
  while k lt nw
    if fw[k] gt 0
      if abs(fw[k] - f2) gt stp
        let stp = abs(fw[k] - f2)
      end
    end
    let k = k + 1
  end
  let f2m = f2/1e6
  let f3m = f3/1e6
  let stp_pct = 100*stp/f3
  let pp_mv = ppf*1e3
  let ir = vir#branch
  let ir2u = mean(ir[j2a,j2b])*1e6
  let ir3u = mean(ir[j3a,j3b])*1e6
  echo "i_ring_pd_ua$sfx = $irpds"
  echo "i_v2i_pd_ua$sfx = $ivpds"
  echo "osc_start_ns$sfx = $&osc_start"
  echo "f_2us_mhz$sfx = $&f2m"
  echo "f_final_mhz$sfx = $&f3m"
  echo "settle_1pct_ns$sfx = $&settle_ns"
  echo "settle_step_pct$sfx = $&stp_pct"
  echo "swing_final_mv$sfx = $&pp_mv"
  echo "i_ring_2us_ua$sfx = $&ir2u"
  echo "i_ring_final_ua$sfx = $&ir3u"
  destroy all
end
.endc
.end
