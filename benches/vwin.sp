vwin: trip points of HI and LO for a slow VCTRL ramp, clocked at 50 MHz
* VCTRL: 0.22 V, ramp to 0.38 V over 8 us (LO falls), step to 1.30 V, ramp to 1.50 V over 10 us (HI rises).
* 20 mV/us: one clock cycle is 0.4 mV; the input low-pass (two 50 ns sections) lags about 3 mV.
* A second detector sits on the loop filter alone: kick_ripple_uv is the peak-to-peak on VCTRL.
* The ladder is a fraction of VDD: trips are 3/18 and 14/18 of vdd (0.285/1.33 V at 1.71 V, 0.315/1.47 V at 1.89 V).
.option method=trap
vsup vdd 0 {vdd}
viw  vdd vddw 0                    $ ammeter: the cell's own supply current
vc   vctrl 0 pwl(0 0.22 0.5u 0.22 8.5u 0.38 8.6u 1.30 9.1u 1.30 19.1u 1.50)
vclk clks 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clks clk 100                  $ REF from the reference buffer: 100 ps edges through 100 ohm
xw   vctrl clk 0 hi lo vddw 0 vwin
* kick-back: a second detector on the loop filter alone (VCTRL at 0.85 V, nothing else driving it)
xw2  vk clk 0 hi2 lo2 vdd 0 vwin
xf   vk 0 0 vdd 0 lpf
.ic v(vk)=0.85 v(xf.nc1)=0.85
ch   hi 0 5f                       $ logic input load
cl   lo 0 5f
.tran 20p 19.1u 0 100p uic
.control
run
let hv = v(hi)
let lv = v(lo)
meas tran t_lo when lv=0.9 fall=last
meas tran t_hi when hv=0.9 rise=last
meas tran lo_trip_v find v(vctrl) at=t_lo
meas tran hi_trip_v find v(vctrl) at=t_hi
meas tran lo_at_start find lv at=0.4u
meas tran hi_at_start find hv at=9.0u
let pw = i(viw)*v(vdd)
meas tran pavg avg pw from=1u to=19u
let power_mw = pavg*1e3
meas tran vk_max max v(vk) from=18u to=19u
meas tran vk_min min v(vk) from=18u to=19u
let kick_uv = (vk_max - vk_min)*1e6
echo "kick_ripple_uv = $&kick_uv"
echo "lo_trip_v = $&lo_trip_v"
echo "hi_trip_v = $&hi_trip_v"
echo "power_mw = $&power_mw"
let lo_frac = lo_trip_v/v(vdd)[0]
let hi_frac = hi_trip_v/v(vdd)[0]
echo "lo_trip_frac = $&lo_frac"
echo "hi_trip_frac = $&hi_frac"
.endc
.end
