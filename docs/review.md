# Alaquad — review table

Each finding of the design review of the plan (D1..D8), each case of the second review of the
plan (R2-1..R2-3), each finding of the review of the first loop (L1..L12) and of the review of
its fixes (F1..F5) and of the review of the corners round (C1..C10), with the test or run that
shows it mended and its state. A state says what
was run; "designed in" means the circuit carries the fix but no bench measures it yet. Runs
named "CI" are the sign-off run of the commit that the README's results name; the others are
design runs with `signoff sim signoff/alaquad.toml BENCH --corner C` on the schematic, named by
date.

## Design review of the plan

| id | finding, in short | fix in the design | test or run that shows it | state |
|---|---|---|---|---|
| D1 | Eight plain CSA halves form an even loop and latch at common mode. | A cross-coupled NMOS pair across each stage's outputs beside the diode loads (`spice/csa_ring.spice`), sized so that the common-mode loop gain is below 1 and the differential gain above √2. | `tune` bench: every band started from a latched common-mode state must oscillate (`latched_bands_ok`), at every corner. | mended: 8 of 8 bands at tt, ss and ff (tune bench, schematic, 2026-12-20) |
| D2 | The band search can end on a band that cannot reach the target; nothing times out. | Logic (`rtl/bandsearch.sv`, `rtl/seq.sv`): both bands either side counted, the nearer kept; a 10 µs lock-wait time-out steps the band once each way, then band_fail; `locked` needs HI = LO = 0 from `vwin`. `vwin`'s trips moved to 3/18 and 14/18 of VDD so that 750 MHz lies inside the lock window at ss (at 5/18 and 12/18 band 3 topped at 739 and band 4 began at 759 MHz there). | Logic bench (`logic`): lock at N = 12..16 on each corner's band table, a target at every band edge, a gap between bands, retry each way; model bench: lock_time with the logic through d_cosim at every corner. | logic bench met (74 cases, 0 failures); lock_time 18.65 / 18.65 / 19.93 µs at tt / ss / ff (model, CI run of 9f4e87b) |
| D3 | The XOR trim nulls the mean of rising and falling edges, so a duty difference stays on the rising edges. | A continuous duty-cycle corrector in each tap buffer (`spice/tapbuf.spice`). | `benches/duty.py` prints dQ − dI and each pair's skew. | superseded by C1: the pairs' duty term (dQ + dQB) − (dI + dIB) is what the trim can't move; on this release's buffer at most 0.146 % over all 30 duty runs' last windows, but 26 of 30 runs unsettled by T_MAX (design run of commit 053bc83, 2026-12-22; pending `duty_match`) |
| D4 | Ripple on one RC section of the detector is ±0.75°. | Two RC sections in `spice/qdet.spice`, about 2 × 10 ns. | `benches/qdet.sp` prints the ripple on VX − VXB; the quad bench prints it with the comparator's kickback. | qdet alone 0.14 / 0.485 mV at ss / ff (make blocks, 2026-12-21); with the comparator's kickback 16.5..18.5 mV peak-to-peak over the FB cycle, every decision's margin 81 mV or more (quad bench on the withdrawn differential buffer, tt and ff nominal, 2026-12-21); the quad bench is out of CI (pending) |
| D5 | The V-to-I is dead over the bottom of the window; band step and span move apart over corners. | `spice/v2i.spice`: a V-to-I linear over the window; base and band currents now go as VBG/R from `vref`, so step and span are ratios of like resistors. | `tune` bench prints Kvco at the bottom, middle and top of each band at every corner; the model fits f(VCTRL, band) of every band. | linear over the window at tt, ss, ff; overlap 43.8 / 28.3 / 50.7 % (tune, 2026-12-20); Kvco at 750 MHz 160 / 90 / 237 MHz/V, held in ±40 % of Icp × Kvco by the pump table (see L4). Crossings not run (pending) |
| D6 | Bias noise mirrored into the ring. | The ring's currents all come through `v2i`, whose bias input passes a ~100 kHz RC low-pass bypassed by SETTLE. | `noise` bench: the bias path through that filter is its own source, `noise.bias_ps`. | 1.28 ps of 9.54 ps at tt (noise bench, 2026-12-21, schematic) |
| D7 | Loss of reference never seen; a lock window of 0 makes lock flap. | Logic: FB-clocked watchdog (`rtl/fbcount.sv`), refused writes (`rtl/regs.sv`). | Logic bench cases `ref_lost_2us` and `bad_writes` (N = 11, 17, lock window 0). | met (logic bench) |
| D8 | The planted loop-filter fault may not fail ugb. | Aim it at phase_margin. | `[[fault]] lpf_resistor_w_l_exchanged` names spec:phase_margin; the model bench fits R from the netlist under test (about 10 Ω with the patch: ugb 1.005 MHz, margin 0°, tt). | caught: a patched copy at tt printed phase_margin −0.004° (missed), ugb 0.98 MHz, lock_us 32 (d7a8a87 and again with the model bench of this release, 2026-12-21); the CI run of d57b2b1 after it ended without SIGNOFF FAIL, which a fault left uncaught would give |

## Second review of the plan

| id | case, in short | what was done | state |
|---|---|---|---|
| R2-1 | No bench starts the bias from off, so lock_time would pass whatever the bias start-up takes. | `benches/startup.sp` starts bias, V-to-I and ring from power-down with the SETTLE sequence: the ring is within 1 % of its final frequency by 485 ns (tt), 870 ns (ss), 200 ns (ff), 930 ns at worst (ss, band 0), and SETTLE's release moves it by 0.013 % at most, so the plan's 2 µs wait holds (schematic, 2026-12-20). It also found that PD does not stop the ring (pending `v2i_power_down`). The model bench now measures the bias and ring settling from power-down at each corner (700 / 970 / 500 ns to 1 % at tt / ss / ff, 2026-12-20) and starts its oscillator with it, so lock_time counts it. | built (model bench) |
| R2-2 | Comparator noise can make the final code and its neighbour agree on a well-trimmed part, raising qcal_fail. | `rtl/qtrim.sv` checks the code one below and the code two above the result (limited to 0..31), before QHALF goes on; equal decisions raise qcal_fail. | Logic bench case `trim_with_noise`: 24 seeded parts with comparator noise, no false qcal_fail, final code within one LSB. | met (logic bench) |
| R2-3 | A sign-only SAR leaves up to one LSB (0.3°), not half, so the budget sums to 1.60°. | The logic drives QHALF after its check; the top carries QHALF to the Q buffer's HALF port. The withdrawn differential buffers had the half unit; the first-cut buffer in the top has the port but no half unit. | Logic bench (QHALF trial after the check); quad bench on the withdrawn buffer (HALF decided by the rule, 2026-12-21). | built: the buffer's half unit (one of the two half units of a trim unit) on QHALF; the logic drives it after its check (logic bench, CI); the quad runs that reached the HALF decision used it, none of them finished within budget in the design run (pending `quad_after_trim`) |

## Review of the first loop

| id | finding, in short | fix in the design | test or run that shows it | state |
|---|---|---|---|---|
| L1 | The V-to-I's MOS capacitor on VF had its gate on VSS. | Gate on VF; VF now filtered to about 80 kHz (680 kΩ, 2.9 pF) with a SETTLE bypass. | AC from VDD to VF (bias, vref, v2i at tt, 2026-12-20): −28 dB at 1 kHz, −36 dB at 25 MHz (was −3.5 dB to 25 MHz). | mended |
| L2 | VF was 2/3 of VDD: supply pushing near 330 MHz/V at tt. | `vref`, a Banba bandgap, feeds VF (attempt 1); cascoded ring sources (attempt 2, rejected); a regulator for the ring and its V-to-I (attempt 3: met the row but raised the jitter estimate to 26.7 ps; withdrawn); attempt 4: the regulator with its reference through 1 MΩ and 10 pF (bypassed while SETTLE is high), a quieter feedback divider and a stronger vref output (met the row, 16.5 / 31.2 / 12.0 %, with jitter 9.85 ps, but the loop at ss then did not settle: spread 21.5 ps, agreement 27.7 %; withdrawn, commit ad071b3). | `tune.kvdd_mhz_v` and own row `supply_pushing` (`tune.kvdd_ratio_pct` ≤ 50) at every corner, with the jitter, loop and model rows kept. | open after four recorded attempts (`docs/attempts/supply_pushing_1.md` to `_4.md`; pending) |
| L3 | The tap buffer's pair skew is structural (two single-ended chains). | Three differential buffers built and withdrawn: a latched one (commit d2d33f1: no DC operating point for the whole loop), an unlatched one (commit d54805d: the ring stopped at band 0's window bottom at tt, duty missed with mismatch, skew 7 to 52 ps) and attempt 3 (self-biased inputs, AC-coupled cross inverters, one differential loop: no operating point for the whole top at ff, 3.3 / 16.7 / 44.1 ps nominal at tt / ss / ff). The first cut is in the top. | `duty.skew_ps`, own row `pair_skew` (≤ 1.3 ps, ten samples a corner). | open after three recorded attempts (`docs/attempts/pair_skew_1.md` to `_3.md`; pending): the row measures a pair's common duty error (C1); this release's buffer gives 3.98..5.94 / 10.2..12.9 / 0.50..1.93 ps at tt / ss / ff over the 30 duty runs' last windows (design run of commit 053bc83, 2026-12-22) |
| L4 | Kvco at 750 MHz spans 102..251 MHz/V with Icp from the bias. | Pump setting ICP (35 + 5 µA a code) from one fixed band-indexed table in `rtl/pump_table.svh`, chosen by `model/alaquad_model.py --choose-table` over tt, ss and ff. | Model bench ugb and phase_margin at every corner with the table's code for the searched band; the logic bench checks ICP follows the table. | ugb 1.92 / 1.57 / 2.08 MHz, margin 62.2 / 62.2 / 61.3° at tt / ss / ff (model, CI run of d2cf052); at the four crossings (model, `make crossings`, this release's tap buffers, 2026-12-22) 1.40 / 2.33 / 2.04 / 1.55 MHz and 61.8 / 62.2 / 61.5 / 62.2° at ss_cold / ff_hot / ss_lowrc / ff_highrc: met; the loop's settling met there too (review C7) |
| L5 | PD stopped the bias only. | Power-down in vref, v2i (switches at the bottom of its resistors), lpf's preset divider, vwin's ladder; pump and buffers' mirrors follow the bias. The first-cut tap buffer has no PD path. | `pd` bench, own row `pd_current` (whole top, PD high, ≤ 10 µA); its comparators' SR latches start resolved (their metastable operating point drew 86 µA). | met on the schematic: every block, the tap buffers and the divider included, has a PD path; 0.056 / 1.08 / 0.012 µA for the whole IP at tt / ss / ff (pd bench, design runs on this release's circuits, 2026-12-21) |
| L6 | Top band 900 MHz at ss: no headroom for extraction. | lvt NMOS ×1.7, l = 0.75 sources, a larger band unit. | Tune at ss with the ring's stage wire loads doubled (`TUNE_WIRE_FF=6`). | open: 975 MHz against 1000 (2026-12-20; 976.9 MHz with the withdrawn regulator of attempt 4, 2026-12-21; pending `ring_headroom_l6`) |
| L7 | The ring's PMOS sources left saturation at the high level. | The same changes lower the high level (1.42 → 1.17 V at the ss top). | `tune.iring_ripple_pct` at 750 MHz: 1.34 / 1.33 / 1.97 % at tt / ss / ff (2026-12-20). | mended at 750 MHz; the top band at ss still flattens (Kvco 15 MHz/V there) |
| L8 | The pump's replica buffer lost range and drive at fast-hot. | A class-AB output stage (Monticelli pair) after the folded-cascode native input. | `benches/cp.sp` (blocks configuration), driven from the PFD. | replica error under 1 mV at tt, 0.79 mV at ss, 1.38 mV at the fast-hot crossing (ff, 1.71 V, 125 °C), window 0.25..1.43 V there (make blocks and make crossings, 2026-12-21, first-cut tap buffer's design): mended |
| L9 | Plain capacitors stood for divider gates. | Dummy copies of the divider's input inverters in the top. | Reading `spice/alaquad_pll.spice`. | mended |
| L10 | Block benches in no configuration. | `blocks/blocks.toml` and `make blocks CORNER=...`; benches loaded by their next stage, clocks through a source impedance. | `make blocks CORNER=C` at tt, ss and ff. | all twelve block benches ran at ss and ff (2026-12-21, the circuits of this release); at tt the run of 2026-12-20 stopped at the tap buffer's bench and was not rerun (pending `blocks_corners`) |
| L11 | The loop bench asserted neither start nor end. | Initial VCTRL and phase error asserted, the run's real stop read and printed, edges past the end dropped, the drift of the 20 cycles before the last 20 printed; swap.py reads `$SIGNOFF_HEADER` and measures the reference buffer's delay. | Loop bench output (`init_phase_err_ps`, `sim_stop_us`, `phase_mean_prev_ps`); `tests/test_loopresp.py`. | mended |
| L12 | Documents and comments. | README and datasheet rewritten as a user guide naming each figure's run; netlist headers shortened, their reasoning moved to the datasheet; pending reasons say what was run. | Reading the documents. | mended; the headers of csa_ring and v2i still carry longer notes |

## Review of the fixes

| id | finding, in short | fix in the design | test or run that shows it | state |
|---|---|---|---|---|
| F1 | VF from bias current through a resistor goes as 1/(µR²). | VF from `vref` (bandgap). | Tune at every corner: overlap 43.8 / 28.3 / 50.7 % (tt / ss / ff); vref 0.814..0.828 V over the three models, 1.71..1.89 V and −40..125 °C (operating points, 2026-12-20). | mended at the corners; crossings not run |
| F2 | A pump table chosen by corner would pass with knowledge the chip lacks. | One fixed band-indexed table, the same at every corner. | Model bench ugb and margin at every corner with the table's code. | met at tt, ss, ff (model, CI run of 9f4e87b); crossings not run |
| F3 | A corrector per output splits the pair. | The withdrawn differential buffers had one differential corrector a buffer (pair 8/4 µm, 32 µm², shared tail) and a half unit; attempt 3 a differential loop with a 20 µm² pair, shared tail, no source resistor. | Duty bench with mismatch. | built: one corrector a buffer (the pair's e), the chains cross-coupled, a half unit; duty and quad benches in CI (pending while their runs do not settle within budget: C2, C4) |
| F4 | A 1 GHz top band at ss puts FB near 154 MHz at ff. | The divider unchanged: its ratios hold at every N to 1.9 GHz at tt, ss and ff (the first wrong ratio at 4.0 GHz at ff and 2.2 GHz at ss, an exploration sweep). | `benches/div.sp` (N = 12..16 at 300, 750, 1200, 1600 and 1900 MHz; `fb_wrong_count`) and `benches/div_start.sp` (forced states at 1.9 GHz, N = 12), tt, ss, ff (2026-12-21). | divider mended; the S2 buffer at 1.9 GHz has a hand run at ff only, and the flow's 6 ns FB constraint waits for the flow (issue of the flow) |
| F5 | Mismatch runs would take about 110 minutes of CI. | Step budgets printed and gated by each bench (duty 12,000, quad 35,000, lock 60,000); the quad bench's comparator clocked by QCLK as the logic gives it, no divider, only the read vectors saved; the model's start-up run without the tap buffers and the loop bench's band from the fitted model (the CI's benches 2,031 s against 2,431). | Each bench prints its steps; the datasheet's run-time table (CI run of d2cf052). | kept: the budgets hold (duty 12,000, quad 35,000 steps at tt), each run fails past them; on this release's buffer 26 of 30 duty runs and every quad run fail unsettled or over budget (pending `tapbuf_corrector_settling`); the run-time table gives CI's figures |

## Review of the corners round

| id | finding, in short | fix in the design | test or run that shows it | state |
|---|---|---|---|---|
| C1 | The plan's pair term was the crossing skew, which a common duty error makes and the quadrature row does not see; the row sees the pairs' duty difference and rising-edge errors. | The duty bench prints the two budget terms per run: `pair_duty_pct` = \|(dQ + dQB) − (dI + dIB)\|/2 and `rise_skew_ps` = \|eI\| + \|eQ\|, e = t(OUTN↑) − t(OUTP↑) − T/2, as own rows `duty_match` (≤ 0.25 %) and `pair_rise_skew` (≤ 1.3 ps) with ten samples at tt, ss and ff; the crossing skew stays printed (`pair_skew`), its pending reason saying what it measures. | `tests/test_duty_bench.py` (both terms and their signs on synthetic edges); duty bench, CI. | built; the duty bench prints both terms and the crossing skew in every run, but 26 of 30 runs were unsettled by T_MAX (design run of commit 053bc83, 2026-12-22), so duty_match and pair_rise_skew are not measured (pending): over all 30 runs' last windows the pair duty term is at most 0.146 %, and \|eI\| + \|eQ\| 0.37..2.26 ps in the four settled runs; with the correctors settled (T_MAX 450 ns, design runs of 2026-12-22) the pair duty term is at most 0.147 % in every run and \|eI\| + \|eQ\| over 1.3 ps in 12 of 28 runs (16 of 27, up to 3.91 ps, with the detector's gates on the bench: design runs of d208332's circuits), and the budget's 0.5° for the detector and comparator was not held by the first detector (its zero −32.2..+19.7 mV, about −1.6..+1.0°, ten samples at tt); the detector sized for mismatch (`docs/attempts/quad_after_trim_3.md`) holds it: −0.23..+0.23 / −0.33..+0.33 / −0.17..+0.17° at tt / ss / ff (qdet block bench, ten samples, 2026-12-22), and the quad runs with settled buffers give 0.15..0.89 / 0.31..0.98 / 0.20..0.91° after trim at tt / ss / ff (28 of 30 runs settled; design runs of af18f3b's circuits) |
| C2 | e has three sources that no per-output duty corrector sees; the correctors' offset was 2.4 mV σ. | The tap buffer of `docs/attempts/quad_after_trim_2.md`: an SR-latch sensor of e, one integrating OTA a buffer (pair 16/6 µm, mirror lvt 10/14 µm) steering the two chains' inputs, chains cross-coupled at C, D and the outputs, no common-mode duty loop; benches start through `alaquad/tapbuf_start.py` (`.ic` without `uic`, latched outputs, balanced corrector; in the duty and quad benches the ring latched at its own levels and the chains' input nodes with their running charge). | Corrector offset: `tapbuf_offset` (blocks configuration, 30 mismatch operating points at tt): 0.50 mV σ. Duty and quad benches, ten samples at tt, ss, ff (CI and design runs with a longer settling). | built; the corrector's offset met (0.50 mV σ); e after settling 0.37..2.26 ps (four settled runs); the corrector takes 155..235 ns to settle from the benches' start, past the duty and quad budgets (pending `tapbuf_corrector_settling`) |
| C3 | The quadrature and duty rows were not judged in CI. | `duty` and `quad` in `signoff/alaquad.toml`, every row with its samples. | CI. | both benches in CI; every duty and quad row fails unsettled or over budget and is listed with its figures (pending) |
| C4 | CI does not fit: some 620 core-minutes with the mismatch runs. | Budgets per corner in steps with the settling in simulated time (T_MAX); drift printed and judged; S2's and S4's buffers as load replicas in the duty and quad benches (`alaquad/tapbuf_load.py`; 0.79 of the CPU at tt, A/B within 0.06 ps of e); the quad bench runs no search on an unsettled start and stops past its budget; the loop bench's fit near lock, 16 / 14 ps step bounds, the two-run form at ss and ff; faults on the shortest benches that carry their rows (tune, model, logic). | CI's run-time table in the datasheet. | met in the CI run of commit 83a6442, alone on the machine: 235 core-minutes of benches and 33.5 of faults (against 450), 50.4 minutes for the whole CI on 8 cores (against 60; 48.2 in the run of a7cc440, 49.4 in that of 28422ee); but the duty and quad runs are short because they fail early, and quad runs that settle and search would add about 150 core-minutes (datasheet, run time) |
| C5 | PD high drew milliamps (buffers) and 157 µA at ff (divider). | The buffer's PD path (both chains parked low, every node at a rail); the divider's PD (NAND first stage, five holding devices). | pd bench, CI. | met on the schematic: 0.056 / 1.08 / 0.012 µA at tt / ss / ff (pd bench, design runs on this release's circuits, 2026-12-21), the four buffers 0.039 / 0.73 / 0.0085 µA of it; at the ff_hot crossing (ff, 1.71 V, 125 °C) the top draws 42.4 µA, the buffers' leakage (start-up bench, `make crossings`, 2026-12-22; pending `pd_leak_ff_hot`) |
| C6 | The extracted ring may fall short of tune_high at ss. | Draw the ring first and extract it alone (the layout issue). | ring_top on the drawn ring. | open: not drawn yet (pending `layout_csa_ring`) |
| C7 | The run "in lock" at ff_highrc did not start in lock. | The in-lock run starts from the settling run's state (VCTRL, the filter's C1 node, the error at its last judged edge) and fails when its first three errors are not within the lock row. | Loop bench at ss and ff (CI) and at the four crossings (`make crossings`, this release's tap buffers, commit 3014005's circuits, 2026-12-22; first-cut buffers on 2026-12-21). | met at ss and ff in CI and at the four crossings on this release's buffers: the settling run's phase error and last-20-cycle spread ss_cold 10.15 / 3.24 ps, ff_hot 20.31 / 1.32, ss_lowrc 16.90 / 0.60, ff_highrc 40.94 / 3.59; the run in lock on transistors starts −15.1 / −25.9 / −22.2 / −42.7 ps off, every error within the lock row, the pump's charge of the right sign (slope 0.83..1.00) |
| C8 | Supply pushing 126 / 207 / 56 % of Kvco. | Stays pending after four attempts until the whole specification is built. | Tune, CI. | open (pending): 107.1 % of Kvco at tt with this release's buffers (tune, design run of 2026-12-21) |
| C9 | The corrector's start from PD could leave S2 without a clock for part of the band search's first count. | The OTA's tail doubled while SETTLE is high; the start-up bench runs the whole top from PD with S2's buffer and the divider, and checks that FB counts right from the first band-search window. | Start-up bench (blocks configuration) at tt, ss, ff; model lock_time (CI). | met on the schematic: FB counts right from its first period 17.6 / 26.1 ns after PD falls at tt / ss and from 100 ns at ff (first edge 23.6 ns), long before the first count window at 2.31 µs, with no wrong period in that window at any corner (start-up bench, this release's circuits, design runs of 2026-12-21) |
| C10 | CI on a slower machine ran past its time-outs. | Every time-out at least twice the measured run; no run over 15 minutes but the whole loop at tt (under 25); the core-minutes cut as in C4. | CI's run-time table. | met in the CI run of commit 83a6442, alone on the machine: every time-out at least twice its run (the longest runs: loop at tt 1,017 s against 60 minutes, 28 %; a quad ff sample 478 s against 30, 27 %; tune at ff 474 s against 25); about 101 minutes on a machine twice as slow (the run of a7cc440: tune at ff 541 s of 25, 36 %) |
