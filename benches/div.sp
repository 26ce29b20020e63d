* div design bench: division ratio N = 12..16, CK to FB delay, power
* CK: CMOS-like clock (100 ps edges through 100 ohm, for the S2 tap buffer)
* with 4 fF of wire, as in the top. FB drives the PFD's FB input and 2 fF of wire.
* Runs N = 12..16 at 750, 1200 and 1600 MHz at every corner (required:
* 1.6 GHz at ff, 1.2 GHz at ss) and N = 15 at 400 MHz; prints fb_ratio_N at
* 750 MHz and fb_ratio_<f>mhz_N at the others (CK cycles per FB cycle),
* fb_duty_pct, ck_to_fb_ps (CK rising at VDD/2 to FB rising at VDD/2,
* modulo one CK period) and power_mw at 750 MHz with N = 15.
.param fck=750e6
.param n0=1 n1=1 n2=1 n3=1 n4=0
vdd vdd 0 {vdd}
vsup vsup 0 {vdd}
vck cks 0 pulse(0 {vdd} 0.2n 100p 100p {0.5/fck-100p} {1/fck})
rck cks ck 100
cwck ck 0 4f     $ est. wire load: CK as in the top (the S2 buffer drives the divider alone)
vn0 n0 0 {vdd*n0}
vn1 n1 0 {vdd*n1}
vn2 n2 0 {vdd*n2}
vn3 n3 0 {vdd*n3}
vn4 n4 0 {vdd*n4}
xdut ck n0 n1 n2 n3 n4 fb vsup 0 div
* FB load: the PFD as in the top (held in reset: its FB gates), and 2 fF of wire
xpfd 0 0 fb pu pub pdn pdnb vdd 0 pfd
cfb fb 0 2f      $ est. wire load
.option method=trap
.tran 2p 200n 0 4p
.control
let fl = 750e6
* ---- 750 MHz, N = 15: power, delay, duty ----
alterparam fck=750e6
alterparam n0=1
alterparam n1=1
alterparam n2=1
alterparam n3=1
alterparam n4=0
reset
tran 2p 170n 0 5p
* simulation cost of this run (iterations, time points, analysis time)
rusage all
let hv = v(vdd)[0]/2
meas tran r3 when v(fb)=$&hv rise=3
meas tran r7 when v(fb)=$&hv rise=7
meas tran f3 when v(fb)=$&hv fall=1 td=r3
meas tran isup avg i(vsup) from=r3 to=r7
let power_mw = -isup*v(vdd)[0]*1e3
let fb_duty_pct = (f3-r3)/((r7-r3)/4)*100
let tck = 1/750e6
meas tran tc0 when v(ck)=$&hv rise=1
let ph = r3 - tc0
let ck_to_fb_ps = (ph - floor(ph/tck)*tck)*1e12
echo "power_mw = $&power_mw"
echo "fb_duty_pct = $&fb_duty_pct"
echo "ck_to_fb_ps = $&ck_to_fb_ps"
* ---- ratios at 750 MHz (CK cycles per FB cycle, over 3 FB cycles after
* one FB cycle of start-up) ----
foreach n 12 13 14 15 16
  let nn = $n
  let b0 = nn % 2
  let b1 = floor(nn/2) % 2
  let b2 = floor(nn/4) % 2
  let b3 = floor(nn/8) % 2
  let b4 = floor(nn/16) % 2
  alterparam n0 = $&b0
  alterparam n1 = $&b1
  alterparam n2 = $&b2
  alterparam n3 = $&b3
  alterparam n4 = $&b4
  alterparam fck = 750e6
  reset
  let tst = 6*nn/750e6
  tran 1p $&tst 0 13.3p
  let hv = v(vdd)[0]/2
  meas tran ra when v(fb)=$&hv rise=2
  meas tran rb when v(fb)=$&hv rise=5
  let rat = (rb-ra)/3*750e6
  echo "fb_ratio_$n = $&rat"
  destroy all
end
* ---- 1.2 GHz: fast band at ss (125 C, 1.71 V) ----
foreach n 12 13 14 15 16
  let nn = $n
  let b0 = nn % 2
  let b1 = floor(nn/2) % 2
  let b2 = floor(nn/4) % 2
  let b3 = floor(nn/8) % 2
  let b4 = floor(nn/16) % 2
  alterparam n0 = $&b0
  alterparam n1 = $&b1
  alterparam n2 = $&b2
  alterparam n3 = $&b3
  alterparam n4 = $&b4
  alterparam fck = 1200e6
  reset
  let tst = 6*nn/1200e6
  tran 1p $&tst 0 8.3p
  let hv = v(vdd)[0]/2
  meas tran ra when v(fb)=$&hv rise=2
  meas tran rb when v(fb)=$&hv rise=5
  let rat = (rb-ra)/3*1200e6
  echo "fb_ratio_1200mhz_$n = $&rat"
  destroy all
end
* ---- 1.6 GHz: fastest band at ff (-40 C, 1.89 V) ----
foreach n 12 13 14 15 16
  let nn = $n
  let b0 = nn % 2
  let b1 = floor(nn/2) % 2
  let b2 = floor(nn/4) % 2
  let b3 = floor(nn/8) % 2
  let b4 = floor(nn/16) % 2
  alterparam n0 = $&b0
  alterparam n1 = $&b1
  alterparam n2 = $&b2
  alterparam n3 = $&b3
  alterparam n4 = $&b4
  alterparam fck = 1600e6
  reset
  let tst = 6*nn/1600e6
  tran 1p $&tst 0 6.2p
  let hv = v(vdd)[0]/2
  meas tran ra when v(fb)=$&hv rise=2
  meas tran rb when v(fb)=$&hv rise=5
  let rat = (rb-ra)/3*1600e6
  echo "fb_ratio_1600mhz_$n = $&rat"
  destroy all
end
* ---- 400 MHz, N = 15: slowest band, longest hold of the dynamic nodes
* (A low for two CK periods in a divide-by-3 cycle) ----
foreach n 15
  let nn = $n
  let b0 = nn % 2
  let b1 = floor(nn/2) % 2
  let b2 = floor(nn/4) % 2
  let b3 = floor(nn/8) % 2
  let b4 = floor(nn/16) % 2
  alterparam n0 = $&b0
  alterparam n1 = $&b1
  alterparam n2 = $&b2
  alterparam n3 = $&b3
  alterparam n4 = $&b4
  alterparam fck = 400e6
  reset
  let tst = 6*nn/400e6
  tran 1p $&tst 0 25.0p
  let hv = v(vdd)[0]/2
  meas tran ra when v(fb)=$&hv rise=2
  meas tran rb when v(fb)=$&hv rise=5
  let rat = (rb-ra)/3*400e6
  echo "fb_ratio_400mhz_$n = $&rat"
  destroy all
end
.endc
.end
