# Alaquad — review table

Each finding of the design review of the plan (D1..D8), and each case of the second review
of the plan (R2-1..R2-3), with the test or run that shows it mended and its state. A state
says what was run; "designed in" means the circuit carries the fix but no bench measures it
yet.

## Design review of the plan

| id | finding, in short | fix in the design | test or run that shows it | state |
|---|---|---|---|---|
| D1 | Eight plain CSA halves form an even loop and latch at common mode. | A cross-coupled NMOS pair across each stage's outputs beside the diode loads (`spice/csa_ring.spice`), sized so that the common-mode loop gain is below 1 and the differential gain above √2. | `tune` bench: every band started from a latched common-mode state must oscillate (`latched_bands_ok`), at every corner. | mended: 8 of 8 bands at tt, ss and ff (tune bench, schematic, 2026-12-20) |
| D2 | The band search can end on a band that cannot reach the target; nothing times out. | Logic: count both bands either side, keep the nearer; lock-wait time-out; `vwin` says when VCTRL leaves the window. | `vwin` is built (`spice/vwin.spice`, its bench `benches/vwin.sp`); the logic bench is not built yet. | vwin built; logic open (pending) |
| D3 | The XOR trim nulls the mean of rising and falling edges, so a duty difference stays on the rising edges. | A continuous duty-cycle corrector in each tap buffer (`spice/tapbuf.spice`). | Designed in; the duty and quad benches, which print dQ − dI and pair skew per sample and corner, come with the quadrature issue. | designed in; measured later (pending) |
| D4 | Ripple on one RC section of the detector is ±0.75°. | Two RC sections in `spice/qdet.spice`, about 2 × 10 ns. | Designed in; `benches/qdet.sp` prints the ripple on VX − VXB; the quad bench comes with the quadrature issue. | designed in; block bench run |
| D5 | The V-to-I is dead over the bottom of the window; band step and span move apart over corners. | `spice/v2i.spice`: a V-to-I linear over the window, and the band unit from a replica driven by a fixed fraction of the window. | `tune` bench prints Kvco at the bottom, middle and top of each band at every corner. | linear: within a band Kvco at bottom, middle and top agree within about 20 % at tt, ss and ff, and the pump's whole window tunes (tune bench, schematic). Open: over corners Kvco at 750 MHz runs 102 (ss) to 251 MHz/V (ff), outside the ±40 % of Icp × Kvco the loop plan needs, so the per-band pump trim (a register of the logic) is still to come with the model rows; the tune bench has not been run at the crossings (slow-cold, fast-hot at 1.71 V) |
| D6 | Bias noise mirrored into the ring. | The ring's currents all come through `v2i`, whose bias input passes a ~100 kHz RC low-pass bypassed by SETTLE. | Designed in; `noise.py` counts the bias path as its own source when the noise model is built. | designed in; measured later (pending) |
| D7 | Loss of reference never seen; a lock window of 0 makes lock flap. | Logic: FB-clocked watchdog, refused writes. | Logic bench cases; not built yet. | open (pending) |
| D8 | The planted loop-filter fault may not fail ugb. | Aim it at phase_margin. | The behavioural model computes it: 22 Ω gives ugb 0.996 MHz and a margin of 0.07° (`model/loop_gain.py`, `tests/test_model.py`); the [[fault]] entry comes with the model bench. | model test run; fault entry pending |

## Second review of the plan

| id | case, in short | what was done | state |
|---|---|---|---|
| R2-1 | No bench starts the bias from off, so lock_time would pass whatever the bias start-up takes. | `benches/startup.sp` starts bias, V-to-I and ring from power-down with the SETTLE sequence: the ring is within 1 % of its final frequency by 485 ns (tt), 870 ns (ss), 200 ns (ff), 930 ns at worst (ss, band 0), and SETTLE's release moves it by 0.013 % at most, so the plan's 2 µs wait holds (schematic, 2026-12-20). It also found that PD does not stop the ring (pending `v2i_power_down`). The model does not yet take this settling into lock_time. | not built yet (pending `bias_startup_in_lock_time`) |
| R2-2 | Comparator noise can make the final code and its neighbour agree on a well-trimmed part, raising qcal_fail. | Rule for the trim logic: check the code one below and the code two above the result (limited to 0..31); these must decide oppositely. | not built yet (pending `qtrim_check_neighbour_codes`) |
| R2-3 | A sign-only SAR leaves up to one LSB (0.3°), not half, so the budget sums to 1.60°. | Rule for the trim: a half-LSB load on the Q buffer, off during the search and on afterwards, with matching dummies in the other buffers. | not built yet (pending `qtrim_half_lsb_residual`) |
