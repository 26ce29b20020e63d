* div design bench: division ratio N = 12..16 to 1.9 GHz, CK to FB delay, power
* CK: the S2 tap buffer's output stage as a source: 50 ps ramps (about 40 ps 10-90; the
* buffer gives 38 ps at ss and 23 ps at ff on CK at 1.9 GHz) through 100 ohm, with 4 fF of
* wire, as in the top. FB drives the PFD's FB input and 2 fF of wire, as in the top.
* Runs N = 12..16 at 750, 1200, 1600 and 1900 MHz at every corner (required: 1.9 GHz at ff,
* the fastest band's top with a 1 GHz top band at ss, first review F4; 1.2 GHz at ss) and
* N = 12, 15, 16 at 300 MHz (band 0's bottom is 336 MHz at ss: the longest hold of the
* dynamic nodes). Prints fb_ratio_N at 750 MHz and fb_ratio_<f>mhz_N at the others (CK cycles
* per FB cycle over 5 FB cycles after one of start-up; an FB that stops prints a wrong ratio),
* fb_wrong_count (ratios not equal to N, all frequencies), tran_points_total (the time points
* of all runs: the bench's cost), and at 750 MHz with N = 15:
* fb_duty_pct, ck_to_fb_ps (CK rising at VDD/2 to FB rising at VDD/2, modulo one CK period)
* and power_mw. Power-down (PD = 1, N = 15): idd_pd_ua, the largest supply current of three
* operating points with CK held at 0, VDD/2 and VDD; pd_node_mid_mv, the largest distance from
* the nearer rail of any node that drives a gate (clock buffer, state, decode, each flop's x and
* y; the stack nodes between series devices drive none) in those three; idd_pd_run_ua, the mean
* current over CK cycles 19..38 (10..20 ns) with PD = 1 and CK running at 1.9 GHz.
.param fck=750e6
.param n0=1 n1=1 n2=1 n3=1 n4=0
.param pdv=0
vdd vdd 0 {vdd}
vsup vsup 0 {vdd}
* each run sets the clock's times by `alter`, exact multiples of 2^-44 s: with decimal
* times a 2.5 GHz run stopped at a CK edge with "timestep too small" at tt and ff
vck cks 0 pulse(0 {vdd} 0.2n 50p 50p {0.5/fck-50p} {1/fck})
rck cks ck 100   $ the buffer's output stage
cwck ck 0 4f     $ est. wire load: CK as in the top (the S2 buffer drives the divider alone)
vn0 n0 0 {vdd*n0}
vn1 n1 0 {vdd*n1}
vn2 n2 0 {vdd*n2}
vn3 n3 0 {vdd*n3}
vn4 n4 0 {vdd*n4}
vpd pd 0 {vdd*pdv}
xdut ck pd n0 n1 n2 n3 n4 fb vsup 0 div
* FB load: the PFD as in the top (held in reset: its FB gates), and 2 fF of wire
xpfd 0 0 fb pu pub pdn pdnb vdd 0 pfd
cfb fb 0 2f      $ est. wire load
.option method=trap
.tran 2p 200n 0 4p
.control
* count of wrong ratios and of time points, shell variables so that they outlive each run's plot
set nwrong = 0
set npts = 0
* ---- 750 MHz, N = 15: power, delay, duty ----
alterparam n0=1
alterparam n1=1
alterparam n2=1
alterparam n3=1
alterparam n4=0
reset
* CK at 750 MHz, every time a multiple of q = 2^-44 s, so the PULSE source's own
* arithmetic (t - TD - k PER) is exact and lands on its breakpoints
let q = 5.684341886080801486968994140625e-14
let per = floor(1/750e6/q + 0.5)*q
let pv = vector(7)
let pv[0] = 0
let pv[1] = @vdd[dc]
let pv[2] = 4096*q
let pv[3] = 880*q
let pv[4] = 880*q
let pv[5] = floor(per/2/q)*q - 880*q
let pv[6] = per
alter @vck[pulse] = pv
tran 5p 170n 0 5p
* simulation cost of this run (iterations, time points, analysis time)
rusage all
let np = $npts + length(time)
set npts = "$&np"
let hv = v(vdd)[0]/2
meas tran r3 when v(fb)=$&hv rise=3
meas tran r7 when v(fb)=$&hv rise=7
meas tran f3 when v(fb)=$&hv fall=1 td=r3
meas tran isup avg i(vsup) from=r3 to=r7
let power_mw = -isup*v(vdd)[0]*1e3
let fb_duty_pct = (f3-r3)/((r7-r3)/4)*100
let q = 5.684341886080801486968994140625e-14
let tck = floor(1/750e6/q + 0.5)*q
meas tran tc0 when v(ck)=$&hv rise=1
let ph = r3 - tc0
let ck_to_fb_ps = (ph - floor(ph/tck)*tck)*1e12
echo "power_mw = $&power_mw"
echo "fb_duty_pct = $&fb_duty_pct"
echo "ck_to_fb_ps = $&ck_to_fb_ps"
destroy all
* ---- ratios: each run is 8 FB cycles, the 2nd to 7th FB edges measured; ra, rb are set
* to 0 before their meas, so an FB edge that is missing gives a wrong ratio, never the last
* run's; a run that stops early ("timestep too small") also counts in fb_wrong_count ----
* 750 MHz: the locked output frequency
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
  reset
  let q = 5.684341886080801486968994140625e-14
  let per = floor(1/750e6/q + 0.5)*q
  let pv = vector(7)
  let pv[0] = 0
  let pv[1] = @vdd[dc]
  let pv[2] = 4096*q
  let pv[3] = 880*q
  let pv[4] = 880*q
  let pv[5] = floor(per/2/q)*q - 880*q
  let pv[6] = per
  alter @vck[pulse] = pv
  let tst = 8*$n*per
  tran 1p $&tst 0 13.3p
  let np = $npts + length(time)
  set npts = "$&np"
  let hv = v(vdd)[0]/2
  let q = 5.684341886080801486968994140625e-14
  let per = floor(1/750e6/q + 0.5)*q
  let ra = 0
  let rb = 0
  meas tran ra when v(fb)=$&hv rise=2
  meas tran rb when v(fb)=$&hv rise=7
  let rat = (rb-ra)/5/per
  let ncyc = time[length(time)-1]/per/$n
  if ncyc < 7.99
    echo "div: the run of N = $n at 750 MHz stopped before 8 FB cycles"
    let nw = $nwrong + 1
    set nwrong = "$&nw"
  end
  echo "fb_ratio_$n = $&rat"
  if abs(rat - $n) > 0.01
    let nw = $nwrong + 1
    set nwrong = "$&nw"
  end
  destroy all
end
* 1.2 GHz: above the top band at ss (1.0 GHz at 125 C, 1.71 V)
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
  reset
  let q = 5.684341886080801486968994140625e-14
  let per = floor(1/1200e6/q + 0.5)*q
  let pv = vector(7)
  let pv[0] = 0
  let pv[1] = @vdd[dc]
  let pv[2] = 4096*q
  let pv[3] = 880*q
  let pv[4] = 880*q
  let pv[5] = floor(per/2/q)*q - 880*q
  let pv[6] = per
  alter @vck[pulse] = pv
  let tst = 8*$n*per
  tran 1p $&tst 0 8.33p
  let np = $npts + length(time)
  set npts = "$&np"
  let hv = v(vdd)[0]/2
  let q = 5.684341886080801486968994140625e-14
  let per = floor(1/1200e6/q + 0.5)*q
  let ra = 0
  let rb = 0
  meas tran ra when v(fb)=$&hv rise=2
  meas tran rb when v(fb)=$&hv rise=7
  let rat = (rb-ra)/5/per
  let ncyc = time[length(time)-1]/per/$n
  if ncyc < 7.99
    echo "div: the run of N = $n at 1200 MHz stopped before 8 FB cycles"
    let nw = $nwrong + 1
    set nwrong = "$&nw"
  end
  echo "fb_ratio_1200mhz_$n = $&rat"
  if abs(rat - $n) > 0.01
    let nw = $nwrong + 1
    set nwrong = "$&nw"
  end
  destroy all
end
* 1.6 GHz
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
  reset
  let q = 5.684341886080801486968994140625e-14
  let per = floor(1/1600e6/q + 0.5)*q
  let pv = vector(7)
  let pv[0] = 0
  let pv[1] = @vdd[dc]
  let pv[2] = 4096*q
  let pv[3] = 880*q
  let pv[4] = 880*q
  let pv[5] = floor(per/2/q)*q - 880*q
  let pv[6] = per
  alter @vck[pulse] = pv
  let tst = 8*$n*per
  tran 1p $&tst 0 6.25p
  let np = $npts + length(time)
  set npts = "$&np"
  let hv = v(vdd)[0]/2
  let q = 5.684341886080801486968994140625e-14
  let per = floor(1/1600e6/q + 0.5)*q
  let ra = 0
  let rb = 0
  meas tran ra when v(fb)=$&hv rise=2
  meas tran rb when v(fb)=$&hv rise=7
  let rat = (rb-ra)/5/per
  let ncyc = time[length(time)-1]/per/$n
  if ncyc < 7.99
    echo "div: the run of N = $n at 1600 MHz stopped before 8 FB cycles"
    let nw = $nwrong + 1
    set nwrong = "$&nw"
  end
  echo "fb_ratio_1600mhz_$n = $&rat"
  if abs(rat - $n) > 0.01
    let nw = $nwrong + 1
    set nwrong = "$&nw"
  end
  destroy all
end
* 1.9 GHz: the fastest band's top at ff (-40 C, 1.89 V), first review F4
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
  reset
  let q = 5.684341886080801486968994140625e-14
  let per = floor(1/1900e6/q + 0.5)*q
  let pv = vector(7)
  let pv[0] = 0
  let pv[1] = @vdd[dc]
  let pv[2] = 4096*q
  let pv[3] = 880*q
  let pv[4] = 880*q
  let pv[5] = floor(per/2/q)*q - 880*q
  let pv[6] = per
  alter @vck[pulse] = pv
  let tst = 8*$n*per
  tran 1p $&tst 0 5.26p
  let np = $npts + length(time)
  set npts = "$&np"
  let hv = v(vdd)[0]/2
  let q = 5.684341886080801486968994140625e-14
  let per = floor(1/1900e6/q + 0.5)*q
  let ra = 0
  let rb = 0
  meas tran ra when v(fb)=$&hv rise=2
  meas tran rb when v(fb)=$&hv rise=7
  let rat = (rb-ra)/5/per
  let ncyc = time[length(time)-1]/per/$n
  if ncyc < 7.99
    echo "div: the run of N = $n at 1900 MHz stopped before 8 FB cycles"
    let nw = $nwrong + 1
    set nwrong = "$&nw"
  end
  echo "fb_ratio_1900mhz_$n = $&rat"
  if abs(rat - $n) > 0.01
    let nw = $nwrong + 1
    set nwrong = "$&nw"
  end
  destroy all
end
* 300 MHz: below band 0's bottom, the longest hold of the dynamic nodes (A low for two
* CK periods in a divide-by-3 cycle, the counter's nodes for two in a divide-by-4 one)
foreach n 12 15 16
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
  reset
  let q = 5.684341886080801486968994140625e-14
  let per = floor(1/300e6/q + 0.5)*q
  let pv = vector(7)
  let pv[0] = 0
  let pv[1] = @vdd[dc]
  let pv[2] = 4096*q
  let pv[3] = 880*q
  let pv[4] = 880*q
  let pv[5] = floor(per/2/q)*q - 880*q
  let pv[6] = per
  alter @vck[pulse] = pv
  let tst = 8*$n*per
  tran 1p $&tst 0 33.3p
  let np = $npts + length(time)
  set npts = "$&np"
  let hv = v(vdd)[0]/2
  let q = 5.684341886080801486968994140625e-14
  let per = floor(1/300e6/q + 0.5)*q
  let ra = 0
  let rb = 0
  meas tran ra when v(fb)=$&hv rise=2
  meas tran rb when v(fb)=$&hv rise=7
  let rat = (rb-ra)/5/per
  let ncyc = time[length(time)-1]/per/$n
  if ncyc < 7.99
    echo "div: the run of N = $n at 300 MHz stopped before 8 FB cycles"
    let nw = $nwrong + 1
    set nwrong = "$&nw"
  end
  echo "fb_ratio_300mhz_$n = $&rat"
  if abs(rat - $n) > 0.01
    let nw = $nwrong + 1
    set nwrong = "$&nw"
  end
  destroy all
end
* ---- power-down, N = 15: CK held at 0, VDD/2, VDD (operating points), then running ----
alterparam n0=1
alterparam n1=1
alterparam n4=0
alterparam pdv=1
set ipd = 0
set dmax = 0
foreach lv 0 0.5 1
  reset
  let pv = vector(7)
  let pv[0] = $lv*@vdd[dc]
  let pv[1] = $lv*@vdd[dc]
  let pv[2] = 1n
  let pv[3] = 50p
  let pv[4] = 50p
  let pv[5] = 1n
  let pv[6] = 2n
  alter @vck[pulse] = pv
  op
  let hv = v(vdd)/2
  let ip = -i(vsup)*1e6
  let dm = hv - abs(v(xdut.ckb) - hv)
  let dm = max(dm, hv - abs(v(xdut.cki) - hv))
  let dm = max(dm, hv - abs(v(xdut.pdb) - hv))
  let dm = max(dm, hv - abs(v(xdut.a) - hv))
  let dm = max(dm, hv - abs(v(xdut.b) - hv))
  let dm = max(dm, hv - abs(v(xdut.bb) - hv))
  let dm = max(dm, hv - abs(v(xdut.c) - hv))
  let dm = max(dm, hv - abs(v(xdut.d) - hv))
  let dm = max(dm, hv - abs(v(xdut.db) - hv))
  let dm = max(dm, hv - abs(v(xdut.m4) - hv))
  let dm = max(dm, hv - abs(v(xdut.m4b) - hv))
  let dm = max(dm, hv - abs(v(xdut.fbz) - hv))
  let dm = max(dm, hv - abs(v(fb) - hv))
  let dm = max(dm, hv - abs(v(xdut.xfa.x) - hv))
  let dm = max(dm, hv - abs(v(xdut.xfa.y) - hv))
  let dm = max(dm, hv - abs(v(xdut.xfb.x) - hv))
  let dm = max(dm, hv - abs(v(xdut.xfb.y) - hv))
  let dm = max(dm, hv - abs(v(xdut.xfc.x) - hv))
  let dm = max(dm, hv - abs(v(xdut.xfc.y) - hv))
  let dm = max(dm, hv - abs(v(xdut.xfd.x) - hv))
  let dm = max(dm, hv - abs(v(xdut.xfd.y) - hv))
  let dm = max(dm, hv - abs(v(xdut.xfr.x) - hv))
  let dm = max(dm, hv - abs(v(xdut.xfr.y) - hv))
  let dmv = dm*1e3
  echo "div: PD = 1, CK at $lv VDD: $&ip uA, farthest node from a rail $&dmv mV"
  if ip > $ipd
    set ipd = "$&ip"
  end
  if dmv > $dmax
    set dmax = "$&dmv"
  end
  destroy all
end
echo "idd_pd_ua = $ipd"
echo "pd_node_mid_mv = $dmax"
reset
let q = 5.684341886080801486968994140625e-14
let per = floor(1/1900e6/q + 0.5)*q
let pv = vector(7)
let pv[0] = 0
let pv[1] = @vdd[dc]
let pv[2] = 4096*q
let pv[3] = 880*q
let pv[4] = 880*q
let pv[5] = floor(per/2/q)*q - 880*q
let pv[6] = per
alter @vck[pulse] = pv
tran 1p 20n 0 5.26p
let np = $npts + length(time)
set npts = "$&np"
let tpa = 19*per
let tpb = 38*per
meas tran ipdr avg i(vsup) from=$&tpa to=$&tpb
let idd_pd_run_ua = -ipdr*1e6
echo "idd_pd_run_ua = $&idd_pd_run_ua"
destroy all
echo "fb_wrong_count = $nwrong"
echo "tran_points_total = $npts"
.endc
.end
