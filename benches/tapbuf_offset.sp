tapbuf_offset: input offset of the tap buffer's corrector (operating point, one mismatch sample a run)
* Block bench of spice/tapbuf.spice: the corrector tapbuf_cor (the OTA that integrates the sensor's
* averages) with the buffer's own bias cell. Its inputs sit at the averages' common level (0.46 of
* VDD, the settled level on the ring); a bench amplifier (fixture only, gain 1000) moves MQB against
* MQ until VC sits at OX, where the steering is balanced, so the input difference it leaves is the
* offset that the loop settles with. Run with mismatch samples:
*   signoff sim blocks/blocks.toml tapbuf_offset --corner tt --samples 30 -j 2
* Figures:
*   offset_mv   V(MQ) - V(MQB) at balance, mV
*   offset_ps   the pair's rising-edge error e the loop settles with for it: offset_mv
*               times T/(2 VDD) at 750 MHz (0.37 ps a mV at 1.8 V)
*   ox_v, vc_v  the mirror node and the integrator at balance
*   pd_current_ua  the whole buffer's supply current with PD high, this sample (its own supply)

vdd vdd 0 {vdd}
* the whole buffer, powered down (its PD current in this sample is printed too); the corrector and
* bias cells below are its own subcircuits, measured alone
vpdh pdh 0 {vdd}
vin in 0 0
vdd2 vdd2 0 {vdd}
xbuf in in 0 0 0 0 pdh 0 pdh pdh o1 o2 vdd2 0 tapbuf
vpd pd 0 0
vset settle 0 0
xb pd pdb nbo vdd 0 tapbuf_bias
vmq mq 0 {0.46*vdd}
emb mqb mq vc ox 1000
xc mq mqb vc ox nbo settle pdb vdd 0 tapbuf_cor

.control
op
let offset_mv = 1e3 * (v(mq) - v(mqb))
let offset_ps = offset_mv * 1e-3 * 1e12 / (750e6 * 2 * v(vdd))
let ox_v = v(ox)
let vc_v = v(vc)
let pd_current_ua = -1e6 * i(vdd2)
if abs(vc_v - ox_v) > 1e-4
  echo "tapbuf_offset bench: VC did not settle at OX"
else
  echo "offset_mv = $&offset_mv"
  echo "offset_ps = $&offset_ps"
  echo "ox_v = $&ox_v"
  echo "vc_v = $&vc_v"
  echo "pd_current_ua = $&pd_current_ua"
end
.endc
.end
