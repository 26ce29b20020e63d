* cosim_load: alaquad_ctrl_cosim loads and runs under ngspice's d_cosim (Icarus, ivlng)
*
* Build the wrapper first, then run ngspice in the same folder:
*     python3 benches/logic.py --cosim DIR && cd DIR && ngspice -b /path/to/tb/cosim_load.cir
* ngspice 45 finds ivlng.so (and ivlng.vpi, libvvp.so) in its code-model folder; sim_args names
* the compiled vvp file. d_cosim lists a vector's bits MSB first: din[5] .. din[0] and
* dout[31] .. dout[0]. Expected: N = 15 and band 4 from reset, PD falls at the third REF edge after
* rst_n rises, SETTLE falls 2 us later (the bias wait), then the band search starts; both trim
* banks at mid code 10000 (q4 and it4 high).
vref ref_a 0 pulse(0 1.8 0 0.1n 0.1n 9.9n 20n)
vrst rst_a 0 pwl(0 0 105n 0 105.1n 1.8)
vfb fb_a 0 pulse(0 1.8 3n 0.1n 0.1n 9.9n 20n)
vz z_a 0 0
abr [rst_a ref_a fb_a z_a z_a z_a] [rst_n ref fb hi lo qcmp] adcb
.model adcb adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
actl [qcmp lo hi fb ref rst_n]
+ [it4 it3 it2 it1 it0 ref_lost qcal_fail band_fail lol locked qclk icp2 icp1 icp0 qhalf q4 q3 q2 q1 q0
+  n4 n3 n2 n1 n0 b2 b1 b0 settle preset pd en] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["alaquad_ctrl_cosim"]
.control
set num_threads=1
tran 1n 3u
eprint en pd preset settle b2 b1 b0 n4 n3 n2 n1 n0 q4 q0 it4 it0
.endc
.end
