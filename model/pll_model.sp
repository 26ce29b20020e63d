Alaquad PLL behavioural loop, closed at 750 MHz (fREF = 50 MHz, N = 15)
* The loop of the plan (the architecture's loop design) as a model: Verilog-A oscillator (model/vco.va,
* compiled by OpenVAF to vco.osdi in the run folder), XSPICE PFD and divider,
* the pump as its fitted up and down currents over the window, and the
* filter R + C1 // C2 at the plan's values. It starts with VCTRL off its locked
* value and the reference off the divided clock, and runs until settled.
* model/run_model.py rewrites the .param lines below from its inputs, runs this
* deck and measures the edges it writes; alone, it runs at the plan's values.
*
* Nodes: ref, fb (digital, at the PFD); refm, fbm (analog copies of them, for
* the edge measurement); up, dn (PFD outputs); vctrl; i, q, ck (VCO outputs).

* --- parameters (run_model.py rewrites these lines) ---
.param vdd = 1.8
.param fref = 50e6
.param ndiv = 15
.param icount = 14
.param hcycles = 7
.param bandv0 = 1.8
.param bandv1 = 1.8
.param bandv2 = 0
.param vlo = 0.45
.param vhi = 1.25
.param flo0 = 420e6
.param fmid0 = 482.5e6
.param fhi0 = 545e6
.param flo1 = 513.75e6
.param fmid1 = 576.25e6
.param fhi1 = 638.75e6
.param flo2 = 607.5e6
.param fmid2 = 670e6
.param fhi2 = 732.5e6
.param flo3 = 701.25e6
.param fmid3 = 763.75e6
.param fhi3 = 826.25e6
.param flo4 = 795e6
.param fmid4 = 857.5e6
.param fhi4 = 920e6
.param flo5 = 888.75e6
.param fmid5 = 951.25e6
.param fhi5 = 1013.75e6
.param flo6 = 982.5e6
.param fmid6 = 1045e6
.param fhi6 = 1107.5e6
.param flo7 = 1076.25e6
.param fmid7 = 1138.75e6
.param fhi7 = 1201.25e6
.param icp_up = 50e-6
.param icp_dn = 50e-6
.param cp_sign = 1
.param cp_dn_zero = 0.05
.param cp_dn_knee = 0.3
.param cp_up_knee = 1.45
.param cp_up_zero = 1.7
.param r_lpf = 25000
.param c1_lpf = 1.25e-11
.param c2_lpf = 8e-13
.param t_clk_q = 5e-11
.param t_reset = 1.5e-10
.param t_div = 1e-10
.param nstep = 50
.param v_init = 0.812
.param phi0 = 0
.param t_ref0 = 4.40927835052e-09
.param t_stop = 4e-06
* --- end of parameters ---

* reference: ideal 50 MHz clock with 1 ps edges (breakpoints at its corners, so
* the bridge sees each edge at one fixed time point); first edge at t_ref0
vref refa 0 pulse(0 {vdd} {t_ref0} 1p 1p {0.5/fref - 1p} {1/fref})
aref [refa] [ref] adc_th
* every bridge switches at vdd/2 and adds 1 ps, the same for REF and the VCO clock
.model adc_th adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)

* oscillator: band bits as DC levels; VCTRL is a high-impedance input
vb0 b0 0 {bandv0}
vb1 b1 0 {bandv1}
vb2 b2 0 {bandv2}
nvco vctrl b0 b1 b2 i q ck 0 vco_fit
.model vco_fit vco vdd={vdd} vlo={vlo} vhi={vhi} phi0={phi0} nstep={nstep}
+ flo0={flo0} fmid0={fmid0} fhi0={fhi0} flo1={flo1} fmid1={fmid1} fhi1={fhi1}
+ flo2={flo2} fmid2={fmid2} fhi2={fhi2} flo3={flo3} fmid3={fmid3} fhi3={fhi3}
+ flo4={flo4} fmid4={fmid4} fhi4={fhi4} flo5={flo5} fmid5={fmid5} fhi5={fhi5}
+ flo6={flo6} fmid6={fmid6} fhi6={fhi6} flo7={flo7} fmid7={fmid7} fhi7={fhi7}

* divider by N: FB rises on every N-th rising VCO edge, high for hcycles of them;
* icount (the count at t = 0) puts the first FB edge on VCO edge N + 1 - icount
ackd [ck] [ckd] adc_th
adiv ckd fb div_n
.model div_n d_fdiv(div_factor={ndiv} high_cycles={hcycles} i_count={icount}
+ rise_delay={t_div} fall_delay={t_div} freq_in_load=0)

* PFD: two D flip-flops with D = 1, reset by AND(UP, DN) through t_reset, so that
* both pulses last t_reset plus the flip-flops' reset delay (> 150 ps) in lock
aone one one_m
.model one_m d_pullup(load=0)
aup one ref nul rst up upb dff_pfd
adn one fb nul rst dn dnb dff_pfd
.model dff_pfd d_dff(clk_delay={t_clk_q} set_delay=1e-12 reset_delay=5e-11 ic=0
+ rise_delay=1e-12 fall_delay=1e-12 data_load=0 clk_load=0 set_load=0 reset_load=0)
arst [up dn] rst and_rst
.model and_rst d_and(rise_delay={t_reset} fall_delay=1e-12 input_load=0)

* pump: UP and DN as 0..1 switch levels with 20 ps edges, times the fitted
* currents: the source current flat up to cp_up_knee and falling to 0 at
* cp_up_zero, the sink current 0 at cp_dn_zero and flat from cp_dn_knee.
* cp_sign = -1 swaps UP and DN (the loop's sign reversed; each current keeps
* its own limit at its own rail)
acp [up dn] [upa dna] dac_sw
.model dac_sw dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=0 t_rise=2e-11 t_fall=2e-11)
bcp 0 vctrl i = ((1+{cp_sign})/2*v(upa) + (1-{cp_sign})/2*v(dna))*{icp_up}
+ *pwl(v(vctrl), -5, 1, {cp_up_knee}, 1, {cp_up_zero}, 0, 5, 0)
+ - ((1+{cp_sign})/2*v(dna) + (1-{cp_sign})/2*v(upa))*{icp_dn}
+ *pwl(v(vctrl), -5, 0, {cp_dn_zero}, 0, {cp_dn_knee}, 1, 5, 1)

* loop filter: R in series with C1, and C2, both from VCTRL to ground
rlpf vctrl vz {r_lpf}
clpf1 vz 0 {c1_lpf}
clpf2 vctrl 0 {c2_lpf}
.ic v(vctrl)={v_init} v(vz)={v_init}

* analog copies of REF and FB at the PFD, for the edge measurement
amon [ref fb] [refm fbm] dac_mon
.model dac_mon dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=0 t_rise=1e-11 t_fall=1e-11)
rmon1 refm 0 1meg
rmon2 fbm 0 1meg

.option method=trap
* the oscillator bounds the step to 1/(nstep*f) and refines it at each edge
.tran 1n {t_stop} 0 1n

.control
pre_osdi vco.osdi
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata pll_model.txt v(refm) v(fbm) v(vctrl)
.endc
.end
