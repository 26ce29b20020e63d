vreg: the ring's regulated supply: level, supply sensitivity, SETTLE release, load step, PD current
* Cells: bias, vref, vreg, v2i. The load is the V-to-I on VREG and, standing for the ring's DC
* current, its eight stage sources (copies of M0P on VP) and 4 x 8 band-leg units (copies of M0B
* on VPB, band 4) into diode-connected NMOS at the ring's mean output level; the ring itself is
* not here, since its oscillation would take 190,000 steps a microsecond.
* Static: operating points at vdd - 50 mV and vdd + 50 mV (the reference filter at its DC value,
* as in the tune bench's pushing runs). Transient at vdd: SETTLE falls at 0.5 us (the filter's
* bypass opens), a 0.3 mA load step at 1.5 us (NMOS switch and res_high_po), PD high at 2.5 us.
.option method=trap
vsup sup0 0 {vdd}
vdl  sup sup0 0                        $ the static runs' -50 / +50 mV
vpd  pd  0 pwl(0 0 2.5u 0 2.51u {vdd})
vset settle 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
vig  sup vddg 0                        $ ammeter: vreg's own supply current (pass device, OTA, filter)
xb   pd nb pb sup 0 bias
xvr  pd vbg sup 0 vref
xg   pd settle vbg nb vreg vddg 0 vreg
vct  vctrl 0 0.8
xv   vctrl settle pd vbg vp vpb nb vreg 0 v2i
* the ring's DC load: eight stage sources and 32 band-leg units into NMOS diodes (~0.6 V)
xmp  o1 vp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=96 l=0.75 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22
xmb  o1 vpb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=144 l=0.75 nf=32 ad=20.88 as=22.185 pd=153.28 ps=162.86
xmd  o1 o1 0 0 sky130_fd_pr__nfet_01v8_lvt w=100 l=0.2 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
* load step: 0.3 mA through an NMOS switch and ~5 kohm of res_high_po
vstp stp 0 pwl(0 0 1.5u 0 1.501u {vdd})
xsl  rl stp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrl  vreg rl 0 sky130_fd_pr__res_high_po w=2 l=30
cwv  vreg 0 50f                        $ est. wire load: VREG across the ring and the V-to-I
.control
* static supply sensitivity: the two operating points
alter vdl dc = -0.05
op
let a_lo = v(vreg)
let b_lo = v(vbg)
set vreg_lo = $&a_lo
set vbg_lo = $&b_lo
alter vdl dc = 0.05
op
let a_hi = v(vreg)
let b_hi = v(vbg)
set vreg_hi = $&a_hi
set vbg_hi = $&b_hi
alter vdl dc = 0
tran 0.5n 3u 0 0.5n
let psrr = ($vreg_hi - $vreg_lo)/0.1*1e3
let vbg_mvv = ($vbg_hi - $vbg_lo)/0.1*1e3
let steps = length(time)
meas tran vr_set find v(vreg) at=0.49u
meas tran vr_rel find v(vreg) at=1.49u
meas tran vbf_set find v(xg.vbf) at=0.49u
meas tran vbg_set find v(vbg) at=0.49u
meas tran vr_relmax max v(vreg) from=0.5u to=0.6u
meas tran vr_relmin min v(vreg) from=0.5u to=0.6u
let rel_step_mv = (vr_rel - vr_set)*1e3
let rel_pk_mv = (vr_relmax - vr_relmin)*1e3
let bypass_mv = (vbf_set - vbg_set)*1e3
meas tran vr_step find v(vreg) at=2.49u
meas tran vr_min min v(vreg) from=1.5u to=1.7u
let droop_mv = (vr_rel - vr_min)*1e3
let ldreg_mv = (vr_rel - vr_step)*1e3
let band = 0.02*(vr_rel - vr_min)
let lvl = vr_step - band
meas tran t_in when v(vreg)=lvl rise=1 from=1.5u
let settle_ns = (t_in - 1.5u)*1e9
meas tran iq_a find i(vig) at=1.49u
meas tran ipd_a find i(vig) at=2.99u
let iq_ma = iq_a*1e3
let pd_ua = ipd_a*1e6
echo "vreg_v = $&vr_rel"
echo "vreg_lo_v = $vreg_lo"
echo "vreg_hi_v = $vreg_hi"
echo "vreg_psrr_mv_v = $&psrr"
echo "vbg_mv_v = $&vbg_mvv"
echo "bypass_offset_mv = $&bypass_mv"
echo "settle_release_step_mv = $&rel_step_mv"
echo "settle_release_pk_mv = $&rel_pk_mv"
echo "load_droop_mv = $&droop_mv"
echo "load_reg_mv = $&ldreg_mv"
echo "load_settle_ns = $&settle_ns"
echo "supply_ma = $&iq_ma"
echo "pd_ua = $&pd_ua"
echo "steps = $&steps"
.endc
.end
