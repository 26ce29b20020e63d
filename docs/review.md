# Alaquad — review table

Each finding of the design review of the plan (D1..D8), each case of the second review of the
plan (R2-1..R2-3), each finding of the review of the first loop (L1..L12) and of the review of
its fixes (F1..F5), with the test or run that shows it mended and its state. A state says what
was run; "designed in" means the circuit carries the fix but no bench measures it yet. Runs
named "CI" are the sign-off run of the commit that the README's results name; the others are
design runs with `signoff sim signoff/alaquad.toml BENCH --corner C` on the schematic, named by
date.

## Design review of the plan

| id | finding, in short | fix in the design | test or run that shows it | state |
|---|---|---|---|---|
| D1 | Eight plain CSA halves form an even loop and latch at common mode. | A cross-coupled NMOS pair across each stage's outputs beside the diode loads (`spice/csa_ring.spice`), sized so that the common-mode loop gain is below 1 and the differential gain above √2. | `tune` bench: every band started from a latched common-mode state must oscillate (`latched_bands_ok`), at every corner. | mended: 8 of 8 bands at tt, ss and ff (tune bench, schematic, 2026-12-20) |
| D2 | The band search can end on a band that cannot reach the target; nothing times out. | Logic (`rtl/bandsearch.sv`, `rtl/seq.sv`): both bands either side counted, the nearer kept; a 10 µs lock-wait time-out steps the band once each way, then band_fail; `locked` needs HI = LO = 0 from `vwin`. `vwin`'s trips moved to 3/18 and 14/18 of VDD so that 750 MHz lies inside the lock window at ss (at 5/18 and 12/18 band 3 topped at 739 and band 4 began at 759 MHz there). | Logic bench (`logic`): lock at N = 12..16 on each corner's band table, a target at every band edge, a gap between bands, retry each way; model bench: lock_time with the logic through d_cosim at every corner. | logic bench met (74 cases, 0 failures); lock_time 18.65 / 18.65 / 19.93 µs at tt / ss / ff (model, CI run of 9f4e87b) |
| D3 | The XOR trim nulls the mean of rising and falling edges, so a duty difference stays on the rising edges. | A continuous duty-cycle corrector in each tap buffer (`spice/tapbuf.spice`). | `benches/duty.py` prints dQ − dI and each pair's skew; it ran on the differential buffer (commit d2d33f1): dQ − dI 0.003 / −0.010 / −0.041 % at tt / ss / ff nominal, −0.12 and +0.16 % in two mismatch samples at tt (2026-12-20). | open: that buffer was withdrawn (see L3), and the duty bench is out of the configuration (pending) |
| D4 | Ripple on one RC section of the detector is ±0.75°. | Two RC sections in `spice/qdet.spice`, about 2 × 10 ns. | Designed in; `benches/qdet.sp` prints the ripple on VX − VXB; the quad bench comes with the quadrature issue. | designed in; block bench run |
| D5 | The V-to-I is dead over the bottom of the window; band step and span move apart over corners. | `spice/v2i.spice`: a V-to-I linear over the window; base and band currents now go as VBG/R from `vref`, so step and span are ratios of like resistors. | `tune` bench prints Kvco at the bottom, middle and top of each band at every corner; the model fits f(VCTRL, band) of every band. | linear over the window at tt, ss, ff; overlap 43.8 / 28.3 / 50.7 % (tune, 2026-12-20); Kvco at 750 MHz 160 / 90 / 237 MHz/V, held in ±40 % of Icp × Kvco by the pump table (see L4). Crossings not run (pending) |
| D6 | Bias noise mirrored into the ring. | The ring's currents all come through `v2i`, whose bias input passes a ~100 kHz RC low-pass bypassed by SETTLE. | `noise` bench: the bias path through that filter is its own source, `noise.bias_ps`. | 1.28 ps of 9.54 ps at tt (noise bench, 2026-12-21, schematic) |
| D7 | Loss of reference never seen; a lock window of 0 makes lock flap. | Logic: FB-clocked watchdog (`rtl/fbcount.sv`), refused writes (`rtl/regs.sv`). | Logic bench cases `ref_lost_2us` and `bad_writes` (N = 11, 17, lock window 0). | met (logic bench) |
| D8 | The planted loop-filter fault may not fail ugb. | Aim it at phase_margin. | `[[fault]] lpf_resistor_w_l_exchanged` names spec:phase_margin; the model bench fits R from the netlist under test (about 10 Ω with the patch: ugb 1.005 MHz, margin 0°, tt). | in the CI run of 9f4e87b R was fitted at 9.9 Ω (tt) and 11.6 Ω (ss), margin 0.0°, but the bench exited non-zero on the unlocked loop (no catch); mended in d7a8a87: a patched copy at tt then printed phase_margin −0.004° (missed), ugb 0.98 MHz, lock_us 32 (the whole CI not rerun) |

## Second review of the plan

| id | case, in short | what was done | state |
|---|---|---|---|
| R2-1 | No bench starts the bias from off, so lock_time would pass whatever the bias start-up takes. | `benches/startup.sp` starts bias, V-to-I and ring from power-down with the SETTLE sequence: the ring is within 1 % of its final frequency by 485 ns (tt), 870 ns (ss), 200 ns (ff), 930 ns at worst (ss, band 0), and SETTLE's release moves it by 0.013 % at most, so the plan's 2 µs wait holds (schematic, 2026-12-20). It also found that PD does not stop the ring (pending `v2i_power_down`). The model bench now measures the bias and ring settling from power-down at each corner (700 / 970 / 500 ns to 1 % at tt / ss / ff, 2026-12-20) and starts its oscillator with it, so lock_time counts it. | built (model bench) |
| R2-2 | Comparator noise can make the final code and its neighbour agree on a well-trimmed part, raising qcal_fail. | `rtl/qtrim.sv` checks the code one below and the code two above the result (limited to 0..31), before QHALF goes on; equal decisions raise qcal_fail. | Logic bench case `trim_with_noise`: 24 seeded parts with comparator noise, no false qcal_fail, final code within one LSB. | met (logic bench) |
| R2-3 | A sign-only SAR leaves up to one LSB (0.3°), not half, so the budget sums to 1.60°. | The logic drives QHALF after its check; the top carries QHALF to the Q buffer's HALF port. The differential buffer had the half unit (0.58 ps at tt); the first-cut buffer now in the top has the port but no half unit. | Logic bench (QHALF trial after the check); tapbuf bench of the differential buffer (2026-12-20). | open (pending `qtrim_half_lsb_residual`) |

## Review of the first loop

| id | finding, in short | fix in the design | test or run that shows it | state |
|---|---|---|---|---|
| L1 | The V-to-I's MOS capacitor on VF had its gate on VSS. | Gate on VF; VF now filtered to about 80 kHz (680 kΩ, 2.9 pF) with a SETTLE bypass. | AC from VDD to VF (bias, vref, v2i at tt, 2026-12-20): −28 dB at 1 kHz, −36 dB at 25 MHz (was −3.5 dB to 25 MHz). | mended |
| L2 | VF was 2/3 of VDD: supply pushing near 330 MHz/V at tt. | `vref`, a Banba bandgap (0.82 V ±0.9 % over models, supply and temperature), feeds VF. | `tune.kvdd_mhz_v` and own row `supply_pushing` (`tune.kvdd_ratio_pct` ≤ 50) at every corner. | open: 115 / 267 / 72 % at tt / ss / ff (two recorded attempts, `docs/attempts/`; pending) |
| L3 | The tap buffer's pair skew is structural (two single-ended chains). | A differential buffer with latched chains and a differential and common-mode corrector was built (commit d2d33f1) but left the whole top without a DC operating point; the first cut is back in the top. | `duty.skew_ps`, own row `pair_skew` (≤ 1.3 ps, ten samples a corner). | open: the differential buffer gave 0.8 / 5.8 / 2.1 ps nominal and 5.0..5.2 ps in two samples at tt (pending) |
| L4 | Kvco at 750 MHz spans 102..251 MHz/V with Icp from the bias. | Pump setting ICP (35 + 5 µA a code) from one fixed band-indexed table in `rtl/pump_table.svh`, chosen by `model/alaquad_model.py --choose-table` over tt, ss and ff. | Model bench ugb and phase_margin at every corner with the table's code for the searched band; the logic bench checks ICP follows the table. | ugb 1.92 / 1.57 / 2.08 MHz, margin 62.2 / 62.2 / 61.3° at tt / ss / ff (model, CI run of 9f4e87b); crossings not run (pending) |
| L5 | PD stopped the bias only. | Power-down in vref, v2i (switches at the bottom of its resistors), lpf's preset divider, vwin's ladder; pump and buffers' mirrors follow the bias. The first-cut tap buffer has no PD path. | `pd` bench, own row `pd_current` (whole top, PD high, ≤ 10 µA). | open while the first-cut buffer is in the top (the differential buffer's PD gave 0.093 µA for the whole top at tt, 2026-12-20) |
| L6 | Top band 900 MHz at ss: no headroom for extraction. | lvt NMOS ×1.7, l = 0.75 sources, a larger band unit. | Tune at ss with the ring's stage wire loads doubled (`TUNE_WIRE_FF=6`). | open: 975 MHz against 1000 (2026-12-20; pending `ring_headroom_l6`) |
| L7 | The ring's PMOS sources left saturation at the high level. | The same changes lower the high level (1.42 → 1.17 V at the ss top). | `tune.iring_ripple_pct` at 750 MHz: 1.34 / 1.33 / 1.97 % at tt / ss / ff (2026-12-20). | mended at 750 MHz; the top band at ss still flattens (Kvco 15 MHz/V there) |
| L8 | The pump's replica buffer lost range and drive at fast-hot. | A class-AB output stage (Monticelli pair) after the folded-cascode native input. | `benches/cp.sp` (blocks configuration), driven from the PFD: replica error under 1 mV at 70 µA over the window, static phase offset −25.4 ps at tt (2026-12-20). | mended at tt; ss, ff and fast-hot not run (pending) |
| L9 | Plain capacitors stood for divider gates. | Dummy copies of the divider's input inverters in the top. | Reading `spice/alaquad_pll.spice`. | mended |
| L10 | Block benches in no configuration. | `blocks/blocks.toml` and `make blocks CORNER=...`; benches loaded by their next stage, clocks through a source impedance. | `make blocks CORNER=tt` (2026-12-20): bias, cp, lpf, vwin, refbuf, pfd, div, div_start ran; the run stopped during tapbuf. | partly run (pending) |
| L11 | The loop bench asserted neither start nor end. | Initial VCTRL and phase error asserted, the run's real stop read and printed, edges past the end dropped, the drift of the 20 cycles before the last 20 printed; swap.py reads `$SIGNOFF_HEADER` and measures the reference buffer's delay. | Loop bench output (`init_phase_err_ps`, `sim_stop_us`, `phase_mean_prev_ps`); `tests/test_loopresp.py`. | mended |
| L12 | Documents and comments. | README and datasheet rewritten as a user guide naming each figure's run; netlist headers shortened, their reasoning moved to the datasheet; pending reasons say what was run. | Reading the documents. | mended for the files changed here; the headers of cp, csa_ring, v2i, lpf, div, qdet and qcmp still carry long notes |

## Review of the fixes

| id | finding, in short | fix in the design | test or run that shows it | state |
|---|---|---|---|---|
| F1 | VF from bias current through a resistor goes as 1/(µR²). | VF from `vref` (bandgap). | Tune at every corner: overlap 43.8 / 28.3 / 50.7 % (tt / ss / ff); vref 0.814..0.828 V over the three models, 1.71..1.89 V and −40..125 °C (operating points, 2026-12-20). | mended at the corners; crossings not run |
| F2 | A pump table chosen by corner would pass with knowledge the chip lacks. | One fixed band-indexed table, the same at every corner. | Model bench ugb and margin at every corner with the table's code. | met at tt, ss, ff (model, CI run of 9f4e87b); crossings not run |
| F3 | A corrector per output splits the pair. | The differential buffer had one differential corrector (pair WL 60 µm², shared tail) and a half unit; it is withdrawn (L3). | Duty bench with mismatch. | open (pending) |
| F4 | A 1 GHz top band at ss puts FB near 154 MHz at ff. | The top band at ff is 1580 MHz (FB 132 MHz at N = 12); the differential buffer ran at 1.9 GHz at ff (duty 49.89 %); the divider's ratios hold to 1.6 GHz at tt. | tapbuf and div benches. | divider at ff to 1.9 GHz not run (pending) |
| F5 | Mismatch runs would take about 110 minutes of CI. | Step budgets printed by each bench; the quad bench is out of CI while it needs 45,420 steps against 35,000. | Each bench prints its steps; the datasheet's run-time table. | open (pending) |
