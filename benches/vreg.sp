vreg: the ring's regulated supply: level, supply rejection, load step, PD current
* Cells: bias, vref, vreg, v2i. The load is the V-to-I on VREG and, standing for the ring's DC
* current, its eight stage sources (copies of M0P on VP) and 4 x 8 band-leg units (copies of M0B
* on VPB, band 4) into diode-connected NMOS at the ring's mean output level; the ring itself is
* not here, since its oscillation would take 190,000 steps a microsecond.
* VDD steps from vdd - 50 mV to vdd + 50 mV at 1 us; a 0.3 mA load step at 2 us (NMOS switch and
* res_high_po); PD goes high at 3 us.
.option method=trap
vsup sup 0 pwl(0 {vdd-0.05} 1u {vdd-0.05} 1.01u {vdd+0.05})
vpd  pd  0 pwl(0 0 3u 0 3.01u {vdd+0.05})
vig  sup vddg 0                        $ ammeter: vreg's own supply current (pass device and OTA)
xb   pd nb pb sup 0 bias
xvr  pd vbg sup 0 vref
xg   pd vbg nb vreg vddg 0 vreg
vset settle 0 0
vct  vctrl 0 0.8
xv   vctrl settle pd vbg vp vpb nb vreg 0 v2i
* the ring's DC load: eight stage sources and 32 band-leg units into NMOS diodes (~0.6 V)
xmp  o1 vp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=96 l=0.75 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22
xmb  o1 vpb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=144 l=0.75 nf=32 ad=20.88 as=22.185 pd=153.28 ps=162.86
xmd  o1 o1 0 0 sky130_fd_pr__nfet_01v8_lvt w=100 l=0.2 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
* load step: 0.3 mA through an NMOS switch and ~5 kohm of res_high_po
vstp stp 0 pwl(0 0 2u 0 2.001u {vdd})
xsl  rl stp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrl  vreg rl 0 sky130_fd_pr__res_high_po w=2 l=30
cwv  vreg 0 50f                        $ est. wire load: VREG across the ring and the V-to-I
.tran 0.2n 4u 0 0.2n
.control
run
meas tran vreg_lo find v(vreg) at=0.99u
meas tran vreg_hi find v(vreg) at=1.99u
meas tran vbg_lo find v(vbg) at=0.99u
meas tran vbg_hi find v(vbg) at=1.99u
let psrr = (vreg_hi - vreg_lo)/0.1*1e3
let vbg_mvv = (vbg_hi - vbg_lo)/0.1*1e3
meas tran vreg_step find v(vreg) at=2.99u
meas tran vreg_min min v(vreg) from=2u to=2.2u
let droop_mv = (vreg_hi - vreg_min)*1e3
let ldreg_mv = (vreg_hi - vreg_step)*1e3
let band = 0.02*(vreg_hi - vreg_min)
let lvl = vreg_step - band
meas tran t_in when v(vreg)=lvl rise=1 from=2u
let settle_ns = (t_in - 2u)*1e9
meas tran iq_a find i(vig) at=1.99u
meas tran ipd_a find i(vig) at=3.99u
let iq_ma = iq_a*1e3
let pd_ua = ipd_a*1e6
echo "vreg_v = $&vreg_hi"
echo "vreg_psrr_mv_v = $&psrr"
echo "vbg_mv_v = $&vbg_mvv"
echo "load_droop_mv = $&droop_mv"
echo "load_reg_mv = $&ldreg_mv"
echo "load_settle_ns = $&settle_ns"
echo "supply_ma = $&iq_ma"
echo "pd_ua = $&pd_ua"
.endc
.end
