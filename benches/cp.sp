cp: pump currents at ICP codes 0, 3, 7, window, mismatch, replica drive, static phase offset from the PFD
* 1) Three pumps on one held VCTRL, swept 0..vdd at each code: xcu with UP on (its buffer
*    sources Icp into VREP), xcd with DN on (its buffer sinks Icp), xci idle (UP = DN = 0).
*    Per code: currents at vdd/2, the window (both within 10 % of their vdd/2 values), the worst
*    UP/DN mismatch and the worst |VREP - VCTRL| of each pump over 0.45..1.25 V.
* 2) The PFD into the pump into the loop filter, as in the top: REF and FB are 80 ps edges
*    through 100 ohm at 50 MHz, FB 0 and +30 ps after REF (two copies, code 3). The net charge
*    a cycle against the measured FB - REF gives the offset at zero net charge (spo_ps, FB - REF,
*    as the loop bench's phase error) and the effective pump current (the line's slope).
.option method=trap
vsup vdd 0 {vdd}
vpd  pd 0 0
xb   pd nb pb vdd 0 bias
cw_nb nb 0 10f     $ est. wire load, as the top
cw_pb pb 0 10f     $ est. wire load, as the top
vhi  hi 0 {vdd}
vlo  lo 0 0
vi0  i0 0 0
vi1  i1 0 0
vi2  i2 0 0
* --- 1) DC: three pumps on VC through ammeters ---
xcu  hi lo lo hi vcu nb pb i0 i1 i2 vdd 0 cp
xcd  lo hi hi lo vcd nb pb i0 i1 i2 vdd 0 cp
vici vdd vddi 0                        $ ammeter: the idle pump's own supply current
xci  lo hi lo hi vci nb pb i0 i1 i2 vddi 0 cp
vmu  vc vcu 0
vmd  vc vcd 0
vmi  vc vci 0
vc   vc 0 0.9
* --- 2) PFD-driven pump into the loop filter, code 3 (ICP = 011), FB at 0 and +30 ps ---
ven  en 0 0                            $ EN low (flops held in reset) for the DC part, high for the transient
vref rs 0 pulse(0 {vdd} 21.7n 80p 80p 9.92n 20n)
vfba fsa 0 pulse(0 {vdd} 21.7n 80p 80p 9.92n 20n)
vfbb fsb 0 pulse(0 {vdd} 21.73n 80p 80p 9.92n 20n)
vpr  pr 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
xpa  en refa fba ua uba da dba vdd 0 pfd
rra  rs refa 100
rfa  fsa fba 100
cra  refa 0 2f      $ est. wire load
cfa  fba 0 2f       $ est. wire load
cua  ua 0 2f        $ est. wire load, as the top
cuba uba 0 2f
cda  da 0 2f
cdba dba 0 2f
xcpa ua uba da dba pa nb pb hi hi lo vdd 0 cp
vima pa fa 0                          $ ammeter: pump current into the filter
xfa  fa pr lo vdd 0 lpf
xpb  en refb fbb ub ubb db dbb vdd 0 pfd
rrb  rs refb 100
rfb  fsb fbb 100
crb  refb 0 2f
cfb  fbb 0 2f
cub  ub 0 2f
cubb ubb 0 2f
cdb  db 0 2f
cdbb dbb 0 2f
xcpb ub ubb db dbb pb2 nb pb hi hi lo vdd 0 cp
vimb pb2 fb2 0
xfb  fb2 pr lo vdd 0 lpf
.control
op
let vd = v(vdd)
set vds = "$&vd"
foreach code 0 3 7
  if $code = 0
    alter vi0 dc = 0
    alter vi1 dc = 0
    alter vi2 dc = 0
  end
  if $code = 3
    alter vi0 dc = $vds
    alter vi1 dc = $vds
    alter vi2 dc = 0
  end
  if $code = 7
    alter vi0 dc = $vds
    alter vi1 dc = $vds
    alter vi2 dc = $vds
  end
  dc vc 0 $vds 0.01
  let vd = $vds
  let vm = vd/2
  let iu = -i(vmu)*1e6
  let id = i(vmd)*1e6
  let vx = v(vc)
  let reu = abs(v(xcu.vrep) - vx)*1e3
  let red = abs(v(xcd.vrep) - vx)*1e3
  let rei = abs(v(xci.vrep) - vx)*1e3
  let pwi = i(vici)*vd*1e3
  let n = length(vx)
* values at vdd/2 (interpolated between grid points) and at 0.85 V
  let k = 0
  let iu_m = 0
  let id_m = 0
  let iu_85 = 0
  let id_85 = 0
  let pw_85 = 0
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
      let pw_85 = pwi[k] + f*(pwi[k+1]-pwi[k])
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
* worst mismatch and replica errors inside 0.45..1.25 V; least currents there
  let k = 0
  let mm_w = 0
  let ru_w = 0
  let rd_w = 0
  let ri_w = 0
  let iu_min = 1e3
  let id_min = 1e3
  let iu_max = 0
  let id_max = 0
  while k < n
    if (vx[k] >= 0.45) & (vx[k] <= 1.25)
      let m = 200*abs(iu[k]-id[k])/(iu[k]+id[k])
      if m > mm_w
        let mm_w = m
      end
      if reu[k] > ru_w
        let ru_w = reu[k]
      end
      if red[k] > rd_w
        let rd_w = red[k]
      end
      if rei[k] > ri_w
        let ri_w = rei[k]
      end
      if iu[k] < iu_min
        let iu_min = iu[k]
      end
      if id[k] < id_min
        let id_min = id[k]
      end
      if iu[k] > iu_max
        let iu_max = iu[k]
      end
      if id[k] > id_max
        let id_max = id[k]
      end
    end
    let k = k + 1
  end
  let mm = 200*(iu_85-id_85)/(iu_85+id_85)
  echo "icp_up_ua_c$code = $&iu_m"
  echo "icp_dn_ua_c$code = $&id_m"
  echo "icp_up_min_ua_c$code = $&iu_min"
  echo "icp_up_max_ua_c$code = $&iu_max"
  echo "icp_dn_min_ua_c$code = $&id_min"
  echo "icp_dn_max_ua_c$code = $&id_max"
  echo "window_lo_v_c$code = $&lo"
  echo "window_hi_v_c$code = $&hi"
  echo "mismatch_pct_c$code = $&mm"
  echo "mismatch_window_pct_c$code = $&mm_w"
  echo "rep_err_up_mv_c$code = $&ru_w"
  echo "rep_err_dn_mv_c$code = $&rd_w"
  echo "rep_err_idle_mv_c$code = $&ri_w"
  echo "power_mw_c$code = $&pw_85"
end
* --- 2) PFD-driven: 0.3 us to settle (preset off at 0.1 us), then 10 reference cycles; 25 ps steps at most ---
alter ven dc = $vds
tran 25p 0.52u
let vd = $vds
meas tran qa integ i(vima) from=0.32u to=0.52u
meas tran qb integ i(vimb) from=0.32u to=0.52u
let hv = vd/2
meas tran tra when v(refa)=hv rise=20
meas tran tfa when v(fba)=hv rise=20
meas tran trb when v(refb)=hv rise=20
meas tran tfb when v(fbb)=hv rise=20
meas tran va0 find v(fa) at=0.32u
meas tran va1 find v(fa) at=0.52u
let qca = qa/10
let qcb = qb/10
let dta = tfa - tra
let dtb = tfb - trb
let slope = (qcb - qca)/(dtb - dta)
let spo = (dta - qca/slope)*1e12
let icp_eff = slope*1e6
let net_fc = qca*1e15
let vctrl_v = va0
let drift_mv = (va1 - va0)*1e3
echo "spo_ps = $&spo"
echo "icp_eff_ua = $&icp_eff"
echo "net_charge_fc = $&net_fc"
echo "spo_vctrl_v = $&vctrl_v"
echo "vctrl_drift_mv = $&drift_mv"
.endc
.end
