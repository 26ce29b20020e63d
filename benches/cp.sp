cp: pump current over VCTRL, window, UP/DN mismatch, net charge of simultaneous pulses
* 1) VCTRL held by a source, swept 0..vdd with UP on, then with DN on.
* 2) Transient into the loop filter: UP and DN both pulse for 200 ps at 50 MHz; the net charge
*    per reference cycle into the filter over the last 20 cycles.
.option method=trap
vsup vdd 0 {vdd}
vpd  pd 0 0
xb   pd nb pb vdd 0 bias
vup  up  0 0
vupb upb 0 {vdd}
vdn  dn  0 0
vdnb dnb 0 {vdd}
vc   vctrl 0 0.9
vicp vdd vddc 0                      $ ammeter: the pump's own supply current
xcp  up upb dn dnb vctrl nb pb vddc 0 cp
* transient: a second pump into the loop filter (preset to ~0.84 V until 100 ns), pulses from 200 ns
vu2  u2  0 pulse(0 {vdd} 200n 30p 30p 170p 20n)
vub2 ub2 0 pulse({vdd} 0 200n 30p 30p 170p 20n)
vd2  d2  0 pulse(0 {vdd} 200n 30p 30p 170p 20n)
vdb2 db2 0 pulse({vdd} 0 200n 30p 30p 170p 20n)
vpr  pr  0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
xcp2 u2 ub2 d2 db2 vp nb pb vdd 0 cp
vim  vp vf 0                         $ ammeter: pump current into the filter
xf   vf pr vdd 0 lpf
cl1  nb 0 0.3p     $ est. routing of NB
cl2  pb vdd 0.3p   $ est. routing of PB
.control
op
let vd = v(vdd)
set vds = "$&vd"
* --- UP on ---
alter vup dc = $vds
alter vupb dc = 0
dc vc 0 $vds 0.005
let iu = i(vc)*1e6
let vx = v(vctrl)
* --- DN on ---
alter vup dc = 0
alter vupb dc = $vds
alter vdn dc = $vds
alter vdnb dc = 0
dc vc 0 $vds 0.005
let id = -i(vc)*1e6
let iu = dc1.iu
let vx = dc1.vx
let vm = $vds/2
let n = length(vx)
* values at vdd/2 (interpolated between grid points) and at 0.85 V
let k = 0
let iu_m = 0
let id_m = 0
let iu_85 = 0
let id_85 = 0
let kmid = 0
while k < n - 1
  let xa = vx[k]
  let xb = vx[k+1]
  if (xa <= vm) & (xb > vm)
    let f = (vm - xa)/(xb - xa)
    let iu_m = iu[k] + f*(iu[k+1]-iu[k])
    let id_m = id[k] + f*(id[k+1]-id[k])
    let kmid = k
  end
  if (xa <= 0.85) & (xb > 0.85)
    let f = (0.85 - xa)/(xb - xa)
    let iu_85 = iu[k] + f*(iu[k+1]-iu[k])
    let id_85 = id[k] + f*(id[k+1]-id[k])
  end
  let k = k + 1
end
* window: contiguous range around vdd/2 where both currents are within 10 % of their vdd/2 values
let k = kmid
let lo = vx[kmid]
let go = 1
while go > 0
  if (abs(iu[k]/iu_m - 1) <= 0.1) & (abs(id[k]/id_m - 1) <= 0.1)
    let lo = vx[k]
  else
    let go = 0
  end
  if k = 0
    let go = 0
  end
  let k = k - 1
end
let k = kmid
let hi = vx[kmid]
let go = 1
while go > 0
  if (abs(iu[k]/iu_m - 1) <= 0.1) & (abs(id[k]/id_m - 1) <= 0.1)
    let hi = vx[k]
  else
    let go = 0
  end
  if k = n - 1
    let go = 0
  end
  let k = k + 1
end
* worst UP/DN mismatch inside 0.45..1.25 V
let k = 0
let mm_w = 0
while k < n
  if (vx[k] >= 0.45) & (vx[k] <= 1.25)
    let m = 200*abs(iu[k]-id[k])/(iu[k]+id[k])
    if m > mm_w
      let mm_w = m
    end
  end
  let k = k + 1
end
let mm = 200*(iu_85-id_85)/(iu_85+id_85)
echo "icp_up_ua = $&iu_m"
echo "icp_dn_ua = $&id_m"
echo "window_lo_v = $&lo"
echo "window_hi_v = $&hi"
echo "mismatch_pct = $&mm"
echo "mismatch_window_pct = $&mm_w"
* --- idle (UP = DN = 0), also the pump's power at 0.85 V: both sources steered into VREP; the buffer holds VREP at VCTRL ---
alter vdn dc = 0
alter vdnb dc = $vds
dc vc 0 $vds 0.005
let re = abs(v(xcp.vrep) - v(vctrl))
let vx = v(vctrl)
let n = length(vx)
let k = 0
let rep_w = 0
while k < n
  if (vx[k] >= 0.45) & (vx[k] <= 1.25)
    if re[k] > rep_w
      let rep_w = re[k]
    end
  end
  let k = k + 1
end
let rep_mv = rep_w*1000
echo "rep_err_mv = $&rep_mv"
alter vc dc = 0.85
op
let pw = i(vicp)*v(vdd)*1e3
echo "power_mw = $&pw"
* --- simultaneous 200 ps UP and DN pulses at 50 MHz ---
tran 10p 1.2u 0 50p
let iq = i(vim)
meas tran q20 integ iq from=0.8u to=1.2u
let net_charge_fc = q20/20*1e15
meas tran v_a find v(vf) at=0.8u
meas tran v_b find v(vf) at=1.2u
let dv_mv = (v_b - v_a)*1e3
echo "net_charge_fc = $&net_charge_fc"
echo "vctrl_drift_mv = $&dv_mv"
.endc
.end
