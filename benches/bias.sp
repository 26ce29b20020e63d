bias: unit currents, power, start-up from power-up and from PD release
* Supply ramps 0 -> vdd in 1 us (PD low); PD pulses high at 3 us for 2 us and is released at 5 us.
* A unit NMOS (w=4 l=1) and a unit PMOS (w=8 l=1) mirror, drains held at vdd/2, show the unit currents.
.option method=trap
vsup sup 0 pwl(0 0 1u {vdd})
vpd  pd  0 pwl(0 0 3u 0 3.05u {vdd} 5u {vdd} 5.05u 0)
vib  sup vddb 0                      $ ammeter: the bias cell's own supply current
x1   pd nb pb vddb 0 bias
xmn  dn nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp  dp pb sup sup sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vdn  mid dn 0                        $ i(vdn) = unit NMOS current
vdp  dp mid 0                        $ i(vdp) = unit PMOS current
emid mid 0 sup 0 0.5
cl1  nb 0 0.3p                       $ est. routing of NB to the blocks
cl2  pb sup 0.3p                     $ est. routing of PB to the blocks
.tran 2n 8u 0 2n
.control
run
let in = i(vdn)*1e6
let ip = i(vdp)*1e6
meas tran i_n_ua find in at=2.9u
meas tran i_p_ua find ip at=2.9u
meas tran i_n_end find in at=7.9u
meas tran i_pd_ua find in at=4.9u
meas tran idd_ua find i(vib) at=2.9u
meas tran st_v find v(x1.st) at=2.9u
meas tran nb_v find v(nb) at=2.9u
meas tran pb_v find v(pb) at=2.9u
let pw = i(vib)*v(sup)*1e3
meas tran power_mw find pw at=2.9u
* start-up: both unit currents within 5 % of their settled value
let lo_n = 0.95*i_n_ua
let lo_p = 0.95*i_p_ua
meas tran t_pn when in=lo_n rise=1
meas tran t_pp when ip=lo_p rise=1
meas tran t_rn when in=lo_n rise=2
meas tran t_rp when ip=lo_p rise=2
let pwrup_ns = max(t_pn, t_pp)*1e9
let startup_ns = (max(t_rn, t_rp)-5u)*1e9
print i_n_ua i_p_ua power_mw pwrup_ns startup_ns i_pd_ua i_n_end
echo "i_n_ua = $&i_n_ua"
echo "i_p_ua = $&i_p_ua"
echo "power_mw = $&power_mw"
echo "pwrup_ns = $&pwrup_ns"
echo "startup_ns = $&startup_ns"
echo "pd_leak_ua = $&i_pd_ua"
.endc
.end
