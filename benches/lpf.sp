lpf: R, C1, C2 from the filter's admittance, and the preset level and settling
* AC: 1 V on VCTRL (preset off); Y = jwC2 + 1/(R + 1/jwC1).
*   1 kHz:   Im(Y)/w = C1 + C2;   100 MHz: Re(Y) = 1/R, Im(Y)/w = C2 (C1's 0.13 kOhm is < 1 % of R).
* Transient: VCTRL and NC1 start at 0 V, PRESET rises at 10 ns; preset_v at 3 us, settling to 1 %.
.option method=trap
vsup vdd 0 {vdd}
va   va 0 dc 0 ac 1
vm   va vctrl 0
xf   vctrl 0 0 vdd 0 lpf
vpr  pr 0 pwl(0 0 10n 0 10.05n {vdd})
xf2  v2 pr 0 vdd 0 lpf
.ic v(v2)=0 v(xf2.nc1)=0
.control
ac lin 1 1k 1k
let c12 = imag(i(vm))/(2*pi*1e3)
ac lin 1 100meg 100meg
let yr = real(i(vm))
let c2 = imag(i(vm))/(2*pi*1e8)
let r_kohm = 1e-3/yr
let c2_pf = c2*1e12
let c1_pf = ac1.c12*1e12 - c2_pf
echo "r_kohm = $&r_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
* leakage out of VCTRL with preset off, at the window's edges (a static phase offset of
* leak/Icp x 20 ns in lock)
alter va dc = 0.45
op
let leak_lo_na = i(vm)*1e9
set leak_lo = "$&leak_lo_na"
alter va dc = 1.25
op
let leak_hi_na = i(vm)*1e9
echo "leak_lo_na = $leak_lo"
echo "leak_hi_na = $&leak_hi_na"
tran 1n 4u uic
meas tran preset_v find v(v2) at=4u
meas tran nc1_v find v(xf2.nc1) at=4u
let lo = 0.99*preset_v
meas tran t_set when v(xf2.nc1)=lo rise=1
let preset_ns = (t_set - 10n)*1e9
echo "preset_v = $&preset_v"
echo "preset_ns = $&preset_ns"
.endc
.end
