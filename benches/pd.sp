pd: supply current of the whole IP with PD high, and of each block in the same state
* The top (spice/alaquad_pll.spice) with its ports as in the loop fixture: 150 fF on every clock
* output, REF_IN held low through 50 ohm and 100 fF of pad, PD = 1, and the sequencer's reset
* state on the rest (EN = 0, PRESET = 1, SETTLE = 1, band 0, N = 15, both trim banks at mid code, ICP code 3,
* QCLK low). idd_ua is the top's supply current, the larger of the operating point and the mean
* over the last 100 ns of a 200 ns transient (a block that still oscillates or settles shows).
* Beside the top, a copy of its blocks wired as in the top with one supply ammeter a block gives
* each block's share (blk_*_ua, the larger of the same two values); their sum is printed as a check on the copy,
* and the sum without the four tap buffers (blk_sum_nobuf_ua). blk_div_ua is the divider alone,
* blk_div_loads_ua the top's replicas of its clock input on CKB, CK4 and CK4B. The detector and
* those replicas take their inputs from the tap buffers; a third copy of them with every input
* at VSS, as a buffer parked by PD leaves it, gives blk_qdet_parked_ua, blk_div_loads_parked_ua
* and blk_sum_nobuf_parked_ua (the sum without the buffers, with those two parked).
.option method=trap
.include $ROOT/spice/alaquad_pll.spice
vsup vdd 0 {vdd}
vit  vdd vddt 0                        $ ammeter: the whole IP
vpd  pd 0 {vdd}
ven  en 0 0
vpre preset 0 {vdd}
vset settle 0 {vdd}
vb0  b0 0 0
vb1  b1 0 0
vb2  b2 0 0
vn0  n0 0 {vdd}
vn1  n1 0 {vdd}
vn2  n2 0 {vdd}
vn3  n3 0 {vdd}
vn4  n4 0 0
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
vc0  icp0 0 {vdd}
vc1  icp1 0 {vdd}
vc2  icp2 0 0
vqck qclk 0 0
vrs  refsrc 0 0
rref refsrc refin 50
cpad refin 0 100f                      $ pad and wire (estimate), as the loop fixture
xpll refin en pd preset settle b0 b1 b2 n0 n1 n2 n3 n4 q0 q1 q2 q3 q4 qh i0 i1 i2 i3 i4 icp0 icp1
+ icp2 qclk clki clkib clkq clkqb ref fb vctrl hi lo qcmp vddt 0 alaquad_pll
cli  clki 0 150f                       $ the spine
clib clkib 0 150f
clq  clkq 0 150f
clqb clkqb 0 150f
* --- the same blocks, one supply each (c_ nets; wire loads as the top) ---
vs1  vdd s_bias 0
vs2  vdd s_refbuf 0
vs3  vdd s_pfd 0
vs4  vdd s_cp 0
vs5  vdd s_lpf 0
vs6  vdd s_vwin 0
vs7  vdd s_vref 0
vs8  vdd s_v2i 0
vs9  vdd s_ring 0
vs10 vdd s_tapbuf 0
vs11 vdd s_div 0
vs12 vdd s_qdet 0
vs13 vdd s_qcmp 0
vs14 vdd s_dl 0
vs15 vdd s_qdetp 0
vs16 vdd s_dlp 0
rcref refsrc c_refin 50
ccpad c_refin 0 100f
xcbias   pd c_nb c_pb s_bias 0 bias
xcrefbuf c_refin c_ref s_refbuf 0 refbuf
xcpfd    en c_ref c_fb c_up c_upb c_dn c_dnb s_pfd 0 pfd
xccp     c_up c_upb c_dn c_dnb c_vctrl c_nb c_pb icp0 icp1 icp2 s_cp 0 cp
xclpf    c_vctrl preset pd s_lpf 0 lpf
xcvwin   c_vctrl c_ref pd c_hi c_lo s_vwin 0 vwin
xcvref   pd c_vbg s_vref 0 vref
xcv2i    c_vctrl settle pd c_vbg c_vp c_vpb c_nb s_v2i 0 v2i
xcring   c_vp c_vpb b0 b1 b2 c_s1p c_s1n c_s2p c_s2n c_s3p c_s3n c_s4p c_s4n s_ring 0 csa_ring
xctbi    c_s1p c_s1n i0 i1 i2 i3 i4 0 pd settle c_clki c_clkib s_tapbuf 0 tapbuf
xctbq    c_s3p c_s3n q0 q1 q2 q3 q4 qh pd settle c_clkq c_clkqb s_tapbuf 0 tapbuf
xctb2    c_s2p c_s2n 0 0 0 0 s_tapbuf 0 pd c_ck c_ckb s_tapbuf 0 tapbuf_tap
xctb4    c_s4p c_s4n 0 0 0 0 s_tapbuf 0 pd c_ck4 c_ck4b s_tapbuf 0 tapbuf_tap
xcdiv    c_ck pd n0 n1 n2 n3 n4 c_fb s_div 0 div
xcdl1    c_ckb c_d1 s_dl 0 div_inv_s
xcdl2    c_d1 c_d2 s_dl 0 div_inv_l
xcdl3    c_ck4 c_d3 s_dl 0 div_inv_s
xcdl4    c_d3 c_d4 s_dl 0 div_inv_l
xcdl5    c_ck4b c_d5 s_dl 0 div_inv_s
xcdl6    c_d5 c_d6 s_dl 0 div_inv_l
cc13 c_d2 0 4f       $ est. wire load
cc14 c_d4 0 4f       $ est. wire load
cc15 c_d6 0 4f       $ est. wire load
xcqdet   c_clki c_clkib c_clkq c_clkqb c_vx c_vxb s_qdet 0 qdet
xcqcmp   c_vx c_vxb qclk c_qcmp s_qcmp 0 qcmp
* --- the detector and the divider's input replicas with their inputs parked at VSS ---
xpqdet   0 0 0 0 p_vx p_vxb s_qdetp 0 qdet
xpdl1    0 p_d1 s_dlp 0 div_inv_s
xpdl2    p_d1 p_d2 s_dlp 0 div_inv_l
xpdl3    0 p_d3 s_dlp 0 div_inv_s
xpdl4    p_d3 p_d4 s_dlp 0 div_inv_l
xpdl5    0 p_d5 s_dlp 0 div_inv_s
xpdl6    p_d5 p_d6 s_dlp 0 div_inv_l
ccli  c_clki 0 150f
cclib c_clkib 0 150f
cclq  c_clkq 0 150f
cclqb c_clkqb 0 150f
cc1  c_nb 0 10f      $ est. wire load, as the top
cc2  c_pb 0 10f      $ est. wire load
cc3  c_vp 0 10f      $ est. wire load
cc4  c_vpb 0 10f     $ est. wire load
cc5  c_vctrl 0 5f    $ est. wire load
cc6  c_ck 0 4f       $ est. wire load
cc7  c_ckb 0 4f      $ est. wire load
cc8  c_ck4 0 4f      $ est. wire load
cc9  c_ck4b 0 4f     $ est. wire load
cc10 c_hi 0 5f       $ logic input load
cc11 c_lo 0 5f       $ logic input load
cc12 c_qcmp 0 5f     $ logic input load
* The SR latches of vwin and qcmp start at one of their two states. Their metastable DC point
* (both outputs near mid-rail, 40 to 90 uA of crowbar current at tt) is an equilibrium that a
* noise-free transient never leaves (seen in this bench, 2026-12-21); on silicon noise resolves
* it within nanoseconds.
.ic v(xpll.xqcmp.q)=0 v(xpll.xqcmp.qb)={vdd} v(xpll.xvwin.qh)=0 v(xpll.xvwin.qhb)={vdd}
+ v(xpll.xvwin.ql)=0 v(xpll.xvwin.qlb)={vdd}
+ v(xcqcmp.q)=0 v(xcqcmp.qb)={vdd} v(xcvwin.qh)=0 v(xcvwin.qhb)={vdd} v(xcvwin.ql)=0 v(xcvwin.qlb)={vdd}
.control
* the transient starts from the operating point: sample 0 is the op value
tran 100p 200n 0 1n
let i0 = i(vit)[0]*1e6
meas tran it_avg avg i(vit) from=100n to=200n
let itr = it_avg*1e6
let idd = itr
if i0 > itr
  let idd = i0
end
echo "idd_ua = $&idd"
echo "idd_op_ua = $&i0"
echo "idd_tran_ua = $&itr"
let sum = 0
meas tran a1 avg i(vs1) from=100n to=200n
let x = i(vs1)[0]*1e6
let b = a1*1e6
if x > b
  let b = x
end
let sum = sum + b
echo "blk_bias_ua = $&b"
meas tran a2 avg i(vs2) from=100n to=200n
let x = i(vs2)[0]*1e6
let b = a2*1e6
if x > b
  let b = x
end
let sum = sum + b
echo "blk_refbuf_ua = $&b"
meas tran a3 avg i(vs3) from=100n to=200n
let x = i(vs3)[0]*1e6
let b = a3*1e6
if x > b
  let b = x
end
let sum = sum + b
echo "blk_pfd_ua = $&b"
meas tran a4 avg i(vs4) from=100n to=200n
let x = i(vs4)[0]*1e6
let b = a4*1e6
if x > b
  let b = x
end
let sum = sum + b
echo "blk_cp_ua = $&b"
meas tran a5 avg i(vs5) from=100n to=200n
let x = i(vs5)[0]*1e6
let b = a5*1e6
if x > b
  let b = x
end
let sum = sum + b
echo "blk_lpf_ua = $&b"
meas tran a6 avg i(vs6) from=100n to=200n
let x = i(vs6)[0]*1e6
let b = a6*1e6
if x > b
  let b = x
end
let sum = sum + b
echo "blk_vwin_ua = $&b"
meas tran a7 avg i(vs7) from=100n to=200n
let x = i(vs7)[0]*1e6
let b = a7*1e6
if x > b
  let b = x
end
let sum = sum + b
echo "blk_vref_ua = $&b"
meas tran a8 avg i(vs8) from=100n to=200n
let x = i(vs8)[0]*1e6
let b = a8*1e6
if x > b
  let b = x
end
let sum = sum + b
echo "blk_v2i_ua = $&b"
meas tran a9 avg i(vs9) from=100n to=200n
let x = i(vs9)[0]*1e6
let b = a9*1e6
if x > b
  let b = x
end
let sum = sum + b
echo "blk_ring_ua = $&b"
meas tran a10 avg i(vs10) from=100n to=200n
let x = i(vs10)[0]*1e6
let b = a10*1e6
if x > b
  let b = x
end
let sum = sum + b
echo "blk_tapbuf4_ua = $&b"
let buf4 = b
meas tran a11 avg i(vs11) from=100n to=200n
let x = i(vs11)[0]*1e6
let b = a11*1e6
if x > b
  let b = x
end
let sum = sum + b
echo "blk_div_ua = $&b"
meas tran a14 avg i(vs14) from=100n to=200n
let x = i(vs14)[0]*1e6
let b = a14*1e6
if x > b
  let b = x
end
let sum = sum + b
echo "blk_div_loads_ua = $&b"
let dl1 = b
meas tran a12 avg i(vs12) from=100n to=200n
let x = i(vs12)[0]*1e6
let b = a12*1e6
if x > b
  let b = x
end
let sum = sum + b
echo "blk_qdet_ua = $&b"
let qdet1 = b
meas tran a13 avg i(vs13) from=100n to=200n
let x = i(vs13)[0]*1e6
let b = a13*1e6
if x > b
  let b = x
end
let sum = sum + b
echo "blk_qcmp_ua = $&b"
echo "blk_sum_ua = $&sum"
let sumnb = sum - buf4
echo "blk_sum_nobuf_ua = $&sumnb"
meas tran a15 avg i(vs15) from=100n to=200n
let x = i(vs15)[0]*1e6
let bq = a15*1e6
if x > bq
  let bq = x
end
echo "blk_qdet_parked_ua = $&bq"
meas tran a16 avg i(vs16) from=100n to=200n
let x = i(vs16)[0]*1e6
let bl = a16*1e6
if x > bl
  let bl = x
end
echo "blk_div_loads_parked_ua = $&bl"
let sumnbp = sumnb - qdet1 - dl1 + bq + bl
echo "blk_sum_nobuf_parked_ua = $&sumnbp"
.endc
.end
