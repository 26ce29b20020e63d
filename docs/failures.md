# Alaquad — design failures

Each design failure met while building the first cut, with its cause and fix, a few lines
each. All were met in schematic simulations (ngspice 45, SKY130 kit models) at the corner
named; none comes from a layout.

## Oscillator core: csa_ring, v2i, tune bench

- v2i, native follower into a PMOS diode: the native's drain must sit above VCTRL (~1.3 V at the
  window top), a PMOS diode holds it at VDD - Vsg ~ 1.0 V, so the follower went into triode above
  ~1.0 V and the current clamped. Cause: headroom. Fix: regulated reference: M0 (lvt) with its gate
  driven from the drain node X through a PMOS level shifter (source X, gate = drain = VP, biased by
  Is from NB); X now sits ~0.3..0.6 V below VDD.
- v2i, pfet_01v8 threshold: at l >= 0.3 the kit's pfet_01v8 has |Vth| ~ 0.9..1.0 V (0.57 V at
  l = 0.15), so a level shifter and reference of pfet_01v8 left the reference in triode (VP 0.4..0.6 V,
  mirror ratio off by 1.4..1.8). Cause: assumed |Vth| ~ 0.45 V. Fix: pfet_01v8_lvt (|Vth| ~ 0.43 V at
  l = 0.5) for the reference, the level shifter and the ring's sources and legs.
- First level-shifter netlist had gate and source swapped on the PMOS (gate tied to the wrong
  net); with the bulk at X the device was symmetric in the error and gave the same wrong result.
  Fix: d g s b = VP VP X X.
- nfet_03v3_nvt at l = 1: "could not find a valid modelname": its bins stop at l = 0.908. Fix: l = 0.9.
- Ring at NMOS l = 0.3 and PMOS legs of 29 um per output: 920 MHz at 2.1 mA, 750 MHz only above the
  1.4 mA budget. Cause: gate and drain capacitance. Fix: NMOS l = 0.2 with W/L kept (+17 % per mA);
  PMOS kept at l = 0.5 for flicker in the current sources.
- Bench started with `uic`: every bias node started at 0 V, the v2i and bias took > 40 ns to come up
  and the first band frequencies were wrong (band 0 did not start in 30 ns). Fix: hold only the
  ring's nodes at the latched pattern (.ic, no uic) so the rest starts at its operating point;
  this still tests D1's latched common mode.
- v2i settling: an added 0.8 pF on VP/VPB made the VP loop's dominant pole ~6 ns with a slow tail,
  frequency plateaus needed > 30 ns. Fix: no added capacitor; the ring's own gate load sets the pole,
  tau ~ 2 ns, no ringing seen.
- v2i SETTLE bypass gates had gate and source swapped (SETTLE drove a source); found as SETB at
  1.74 V in the operating point. Fix: pin order d g s b.
- Bench run time 3.8 min with SPARSE and 4 tap buffers; KLU and a per-band time step (50 steps per
  cycle at the band's top) brought it to ~3.4 min per corner.
- Wide pump window (0.2..1.6 V at tt, not 0.45..1.25): the follower's drain X (~1.2 V) put the
  native in triode above ~1.2 V; Kvco at the window top fell to ~40 MHz/V. Fix: smaller, denser
  level shifter (X up to ~1.4 V) and M0P 1:1 with the ring's source: Kvco at the top ~90..130 MHz/V.
- Band 0 too fast at ff (634 MHz > 600, locked row): the base current (VF follower + Is) was too
  large. Fix: base follower's R 44 -> 110 squares' length, Is taken out of M0P's path (returned
  into X by a PMOS copy), band unit +10 % to keep band 7's top at ss.
- v2i step response at ss had a ~3 ns tail (1/gm of a 5 uA level shifter against the ring's
  gate load), so Kvco plateaus were 5..10 % off. Fix: Is = 20 uA in the VP shifter (tau < 1 ns;
  settled to 0.3 MHz in ~5 ns), its current returned into X so the ring current is unchanged.
- A design deck left load capacitors on tap-buffer outputs whose buffers were commented out:
  floating nodes, singular matrix, 8 minutes of gmin/source stepping for a 20 s run. Fix: remove
  the loads with their buffers (the sign-off deck holds all four buffers).
- Latched start relied on round-off: from a perfectly symmetric latched state the ring sat at
  the balanced point for ~8 ns (ss, band 0) before the differential mode grew. Fix: 20 mV of
  differential imbalance on S1 in the initial state stands in for device noise.
- Tune bench too slow at ff: 9.4 min under a shared machine's load (tt 4.3 min), against "well
  under 5 minutes". Cause: four tap buffers (5x the ring's cost per time point) and ~1.6 GHz at
  ff's top bands. Not fixed yet; see the report.
- Kvco at mid window came out 25 % low at ss (72 against 100 at the ends of band 7): the first
  plateau after the latched start still carried the start's slow tail (the band-unit loop,
  IsB = 2.5 uA, ~6 ns; frequency drifting 2..3 MHz). Fix in the bench: the middle pair is
  measured last, after two full steps across the window, and the latched interval is 15 ns.

## Tap buffer

- Bench control loop lost its figures: vectors made with `let` after a `tran` live in that
  run's plot and vanish when the next `tran` makes a new plot. Cause: ngspice plot scoping.
  Fix: every result vector is made before the first `tran` (const plot) and filled by index.
- Trim codes came out wrong (10001 and 11111 gave the same delay): `vector(4)` is 0,1,2,3,
  not zeros, so some bits were driven to 2*vdd. Fix: `vector(4) * 0`.
- `meas` in a .control loop prints `name = value` lines that look like figures. Fix: crossings
  are found on the saved vectors (vector slices, masks, linear interpolation), no `meas`.
- First duty loop (5T OTA, l=2 pair): 4.5 mV systematic offset (the OTA's output sits 0.17 V
  from its mirror node, gain ~40): 0.25 % duty. Tried a two-stage Miller OTA: the loop
  oscillated (RHP zero gm6/Cc at ~3 MHz, next to the 3 MHz crossover and the 8 MHz sensing
  pole). Fix: single-stage 5T OTA with long devices (pair w=1 l=4, gain ~200, offset ~1 mV),
  dominant pole on a 1.7 pF MOS cap at the bias node; settles in < 100 ns, no ringing.
- Four inversions with i2 sized for the trim node: i2 loaded the weak first inverter, delay
  grew (456 -> 489 ps) and the trim LSB stayed 1.7 ps (slow input slope). Fix: a fifth small
  inverter (n 1 / p 2) after i1 sharpens the edge before i2; each path takes the opposite pin
  (INN -> OUTP, INP -> OUTN) to keep OUTP in phase with INP.
- Duty held by the averages is not duty at the vdd/2 crossings: the 150 fF output edges are
  not shaped alike (the PMOS's linear-region tail), area duty 50.06 % read as 50.27 %
  crossing duty, 3.6 ps pair skew. Fix: output PMOS/NMOS 24/7 (from 16/8) and the VREF
  divider 101:100 (VREF = 0.4976 vdd), which centres tt/ss/ff within about +/-0.15 %.
- Duty loop under-damped at the smallest input swing (0.2 V p-p, ss): the loop gain grows as
  1/swing (duty moves faster per volt of bias), the crossover met the 8 MHz pole of the
  duty sensor; VBP still rang by +/-0.3 mV at 400 ns and OUTP/OUTN read 49.92/50.17 %.
  Fix: sensor cap halved (0.1 pF, pole 16 MHz); settled within +/-0.05 mV by 300 ns.
- Not a failure but a finding: the ring's real swing (csa_ring at tt, tune bench waveforms)
  is 0.9..1.15 V p-p single-ended at common mode 0.56..0.82 V, well above the 0.2..0.6 V
  first assumed; the AC-coupled input takes both (checked at 1.0 V p-p, cm 0.65 V).
- Duty loop failed at ss, -40 C, 1.71 V (crossing run): OUTP 45 % and a limit cycle (~60 ns,
  +/-10 % duty). Two causes: (1) the OTA's regular-Vt pair (l=4) at 0.85 V inputs left its
  tail 80 mV (triode) and its PMOS diode took 1.2 V; (2) the OTA's gm (weak inversion, more
  so when cold) with the cold chain's higher duty-per-volt put the crossover near the 16 MHz
  sensor pole. Fix: lvt pair and lvt mirror (tail back in saturation), one tail a side with
  a 300 kohm res_high_po between the sources (Gm ~5 uS set by R, not by the corner); bench
  runs 600 ns a code so the slowest corner's loop has settled before the 20-cycle window.
- The degenerated OTA (Gm ~5 uS) has less gain, so its systematic offset (mirror diode
  level against VBP) came back and moved with the corner: with an lvt mirror (diode ~0.5 V
  below VDD) duty read 49.67 % tt, 49.55 % ss (skew +4.4 / +5.9 ps). Fix, partial: a
  regular-Vt mirror l=4 whose diode sits near VBP: 50.24 % tt, 50.09 % ss (skew -3.2 /
  -1.2 ps). Still open: more OTA gain (cascoded or two-stage with a nulling resistor) so
  that the offset stops depending on the corner; then re-centre the VREF ratio.

## Bias, pump, loop filter, window detector

- bias, start-up locked at ss/-40 C, 1.71 V (0.3 uA instead of 10 uA). Cause: the start-up
  device connected PB to NB, which puts the PMOS diode and the NMOS diode in series across VDD;
  at slow-cold |Vtp| + Vtn is about 1.7 V, so only 0.3 uA flowed, NB stayed below the sense
  device's threshold and the kick never released. Fix: the kick sinks PB to VSS (one diode in
  its path) and the core mirror carries the current into NB; starts at all five corners.
- vwin, HI comparator decided the wrong way 27 mV above its reference (and LO tripped at
  0.52 V instead of 0.50 V). Cause: the NAND SR latch sat directly on the StrongARM outputs;
  its state left one NAND's NMOS source grounded and the other floating, so the two output
  nodes carried different capacitance and the comparator favoured the latch's old state
  (~30 mV of hysteresis). Fix: equal inverters on both StrongARM outputs, then a NOR SR latch;
  trips now within 1 mV of 5/18 and 12/18 of VDD at every corner (the 1 mV is the input RC lag).
- vwin, kick-back on the loop filter: with one 100 kOhm / 0.5 pF section between VCTRL and the
  native input pairs, a detector alone on the filter left 0.66 mV p-p of 50 MHz ripple on
  VCTRL (about -66 dBc of reference spur at 150 MHz/V). Cause: each decision swings the pair's
  common source ~1.2 V and couples ~6 fC into the gate node, and a 50 ns section only
  attenuates that ~16x at 50 MHz. Fix: a second identical section; 18..116 uV p-p over
  the corners, at the price of ~3 mV of lag on a 20 mV/us ramp.

## Reference buffer, PFD, divider

- pfd, first cut: reset delay of four inverters at l = 0.3 gave UP/DN pulses of
  489 ps (ff) .. 877 ps (ss) at zero offset, far above the 150 ps floor (long
  overlap only adds pump noise and mismatch charge). Cause: the flop's own reset
  path (NAND, RST, RSTB, slave) is already ~5 gates. Fix: two minimum-length
  inverters; now 316 ps (ff) .. 569 ps (ss).
- pfd bench: names like diff_ps_at_-100 were not echoed (the minus sign in the
  name), and `$&hv` is lost after `reset`/`run` makes a new plot. Fix: names
  diff_ps_lead_N / diff_ps_lag_N; recompute hv after each run.
- div, first write: the bit-0 reload mux took C0b where it needed C0 (the flops
  are non-inverting, so the mux must give not(next C0) = T ? L0b : C0).
  Cause: mixed up the complement bookkeeping of the inverted mux outputs.
  Fix: found by re-deriving every next-state equation before the first run.
- div at ss (125 C, 1.71 V), 1.6 GHz: odd N divide as N + 1 (13 -> 14,
  15 -> 16); even N and every N at 1.2 GHz are right. Cause: the divide-by-3
  request path A -> AC buffer -> MOD flop -> NAND -> B must settle within one
  CK period (two clk-q and three gates); at ss it needs more than 625 ps. Not a
  requirement (ss must reach 1.2 GHz; 1.6 GHz is the ff fastest band). Fix if
  the band plan moves up: clock the MOD flop from A directly and merge the
  NAND/inverter into B's first stage.
- div bench: figure names built as "fb_ratio_$fm""mhz_$n" kept the quotes, and
  a 400 MHz run at 1 ps steps over 8.5 FB periods took minutes a case. Fix: one
  loop a frequency with literal names; max step = CK period / 100; 6 FB periods.
- div start-up bench: cases 1 and 2 gave the same first FB edge (11.22 ns),
  which looked as if .ic had not taken. Checked: at t = 5 ps the forced states
  are there (case 1 A = B = 1, C2 = 1, T = 0, MOD = 1; case 2 A = 0, B = 1,
  T = 1, MOD = 0); both reach the same state within a few CK cycles. Not a
  fault; the check is kept as the bench's purpose.

## Quadrature detector and comparator

- qcmp, OUT glitch near the threshold. The StrongARM's OM/OP drove plain inverters into a
  NOR SR latch. With a small input, OM and OP fall together for a while before they split, so
  both set and reset rose and OUT pulsed for ~1 ns after the clock edge (the bench's
  first-crossing threshold landed at -0.34 mV instead of ~0). Cause: set and reset not
  exclusive. Fix: s = NOR(OM, not OP), r = NOR(OP, not OM); OUT is now clean (checked on the
  waveform: one crossing per decision change, none later than 2.5 ns after the edge).
- qcmp bench, threshold measured from the first OUT crossing of a ramp: fooled by that glitch
  and, behind the detector's RC, by +/-0.12 mV chatter from the kickback's memory. Fix: count the
  0s on the up ramp and the 1s on the down ramp (0.04 mV a decision).
- qdet, filter too slow: R1 20 k / C1 0.72 pF, R2 80 k / C2 0.18 pF looked like 2 x 14 ns, but
  the comparator's ~50 fF gate on C2 made the slow pole ~30 ns: 116 ns to settle within 0.1 deg
  of a 2.4 deg step at tt. Cutting to R1 1 unit / C1 3 units / R2 3 units gave 88 ns but
  0.55 mV ripple at ff (ripple goes as 1/(tau1 tau2), and ff has R -14 %, C -13 %). Fix: R1 two
  units in parallel (10.5 k), C1 7 units (1.26 pF), R2 3 units, C2 1 unit: little loading of
  the first section by the second, ripple 0.49 mV at ff, 106 ns at ss.
- qdet, gain depended on the corner (21.7 mV/deg at tt, 25.9 at ss -40 C against 19.0 ideal at
  1.71 V). Cause: the XOR's stacked 1.28 um pull-ups rose in ~250 ps at ss and cold and never
  settled inside the 333 ps pulse, and one inverter (1/2 um) drove the R1 current; each pulse's
  width then depended on the last (the core outputs alone gave 10.0 mV/deg a side, the buffer
  outputs 12.9). Fix: pull-ups 2.5 um, pull-downs 0.84 um, and a two-inverter buffer (0.6/1.5
  then 2/5 um): 20.6..21.7 mV/deg at every corner. Cost: power 0.25 -> 0.43 mW at tt (0.50 at ff).
- Bench tool note: in ngspice `let dec = o_k > 0.5*s_k` printed o_k's value, not a boolean;
  decisions are taken as floor(v/vdd + 0.5).

## Behavioural loop (model/)

- VCO started dead at the origin. Cause: the state (x, y) was to be put on the
  circle by an `analysis("static")` / `analysis("ic")` branch, but under ngspice's
  OSDI neither is true at the transient's initial operating point, so the
  state sat at the unstable equilibrium (0, 0) and grew to only 1e-11 in 20 ns.
  Fix: a `$abstime <= 0` branch pins (x, y) to (cos phi0, sin phi0) at the
  operating point; from the first step on the state equations alone act.
- Edges quantised to the time step. Cause: adc_bridge sees a crossing only at
  the next time point, so at 50 steps a cycle the divider's edges would jitter
  by up to 27 ps (phase_pp over 10 ps from the simulator alone). Fix: the VCO
  bounds the step ($bound_step) to half the time left to its next rising CLK
  edge, down to tedge = 1 ps, and the reference has 1 ps edges whose corners
  are breakpoints; the locked spread is now 1.6 ps.
- Step count set by the wrong knob. Cause: `.tran 10p ...` makes ngspice's
  largest step 10 ps (150 steps a cycle, twice the run time). Fix: `.tran 1n
  TSTOP 0 1n` and the VCO's own bound of 1/(nstep*f).
- Reversed pump drove VCTRL to 12 V. Cause: the loop's sign was a factor on the
  pump current, so the reversed down current (now sourcing) kept the window
  limit of the bottom rail and had none at the top. Fix: cp_sign = -1 swaps UP
  and DN; each current keeps the limit at its own rail (VCTRL now stops at
  1.69 V).
- Lock point taken from an extrapolated curve. Cause: the locked VCTRL was
  searched over the pump's knees (0.30..1.45 V), so band 2 (607..732 MHz)
  "reached" 750 MHz at 1.36 V, outside the measured tuning window. Fix: search
  inside vlo..vhi only; a band that can't reach N * fREF there is refused.
- Known model error, not mended: trapezoidal integration lags the rotation by
  (w*h)^3/12 a step, 0.13 % slow at 50 steps a cycle, so the loop locks 6 mV of
  VCTRL above the curve's value (0.768 V against 0.762 V); 22 mV at 25 steps.
  The closed-loop test allows 15 mV.

## Divider and PFD, second cut (fewer devices for the closed loop)

The first divider (200 transistors) and PFD (82) were a third of the closed loop's devices, and
the loop ran about 1 s of wall time per ns (tt, on a shared machine). Both were redrawn with the
same ports and requirements: the divider as a TSPC 3/4 prescaler, a 2-bit counter and a retiming
flop (73 transistors), the PFD as two resettable dynamic flops with keepers (44).

- pfd, first cut of the new flop: pulses of 786 ps at ff (floor 150 ps, old
  316 ps). Cause: the delay inverters at l = 0.5 gave a slow RST edge, and
  the Y keeper (n 0.42 / 0.5) fought the 0.84 p that resets Y, so Y rose
  over ~300 ps. Fix: minimum-length delay inverters, reset p on Y 1.68, Y
  stack n 1.26; 291 ps (ff) .. 452 ps (ss).
- pfd, UP/UPB skew of 43 ps (ff) and 62 ps (ss). Cause: the slow Y rise
  crossed the two driver paths' trip points at different times, and the Y
  keeper at l = 1 loaded Q (its gate is 6x a minimum one), delaying UPB.
  Fix: keeper at 0.42 / 0.5, TG p 0.84, UP driver n 1.2 and UPB driver p
  2.0: skew 7 ps (ff), 11 ps (ss) (old 3.7 / 10.3 ps with a cross-coupled pair
  of 4 more devices a side).

## Closure: behavioural blocks swapped for transistors, one at a time (model/swap.py, tt)

All stages: band 3 with the ring's measured curve (720.8 / 779.3 / 839.0 MHz at 0.45 / 0.85 /
1.25 V; locked VCTRL 0.651 V on the quadratic fit), VCTRL started 50 mV high (0.7007 V), REF
2 ns after FB at the PFD. Figures over the last 20 reference cycles; err = FB - REF.
Cells: spice/*.spice at commit 3f36648 (div, pfd TSPC versions).

| stage | locked | phase_err_ps | phase_pp_ps | vctrl_final_v | lock_us | run | wall |
|---|---|---|---|---|---|---|---|
| model | 1 | 2.41 | 3.41 | 0.6570 | 0.28 | 1.4 us | 3 s |
| +cp | 1 | 7.56 | 4.19 | 0.6563 | 0.30 | 1.4 us, 74.5k steps | 47 s |
| +pfd | 1 | 15.95 | 4.10 | 0.6562 | 0.30 | 1.4 us, 73.6k steps | 90 s |
| +div | 1 | 20.67 | 3.49 | 0.6563 | 0.33 | 1.4 us, 71.7k steps | 187 s (+7 s pre-run) |
| all | 1 | 23.86 | 35.75 | 0.6572 | 0.35 | 1.0 us, 46.0k steps | 866 s (+92 s pre-run) |

Start errors: -1997.6 (model, +cp), -2000.4 (+pfd), -2006.0 (+div), -2016.2 ps (all).
Pump bench (benches/cp.sp, tt) for reference: DC mismatch -1.6 % at 0.85 V (DN stronger),
3.2 % worst in 0.45..1.25 V; replica error 15.5 mV.

- model: nothing broke. The error still carries the loop's slow tail at 1.4 us (+2.4 -> +0.4 ps
  over the last 20 cycles; the zero's R*C1 = 0.31 us), so phase_pp there is the tail, not noise.
- +cp (cp + bias + lpf): nothing broke. Locks with the same dynamics (lock 0.30 us); the pump
  settles with UP 4.7 ps longer than DN (200 ps XSPICE pulses): its DN is ~2 % stronger in effect
  (pump bench: DC mismatch -1.6 % at 0.85 V, DN stronger).
- +pfd (refbuf + pfd): (1) start error 23 ps off the 2 ns. Cause: the refbuf's delay at its own
  load (93 ps, not the 70 ps first assumed; 108 ps in the whole top). Fix: REFBUF_DELAY = 93 ps in
  swap.py (start error now -2000.4 ps). (2) A static phase offset appears: FB leads by ~15 ps at
  1.4 us and still drifting towards ~-20 ps. Cause (blocks, not edited): the TSPC PFD's reset
  overlap is ~350 ps (model 200 ps), and its complements are skewed at the pump: UP rises 6 ps
  before UPB falls (both UP paths off), DN rises 9 ps before DNB falls and DNB rises 5 ps before
  DN falls (both DN paths on); the pump's switches conduct far from vdd/2 at VCTRL 0.66 V. The
  pump balances only with DN 26 ps longer than UP at the switch gates, though its DC mismatch
  alone (DN 1.6..3 % stronger) would make FB lag by 5..10 ps. Within the 100 ps lock
  limit; to null it, shorten the overlap towards the 150 ps floor and align UP/UPB, DN/DNB at the
  pump switches' thresholds. The PFD's clock-to-out is symmetric (REF->UP 141 ps, FB->DN 142 ps).
- +div (div at 15 = 01111, CLK via 100 ohm + 4 fF): (1) the divider's state at t = 0 is the
  operating point's, so its first edge is not known in advance. Fix: a 40 ns pre-run with EN low
  finds a FB edge; REF is placed 2 ns after it and EN rises 6 ns before it. (2) The operating
  point failed gmin stepping (source stepping passed). Cause: TSPC nodes float at DC. Fix (deck):
  .option rshunt=1e12 (1.8 pA a node; figures of +cp/+pfd unchanged to 0.01 ps). Offset settles
  at -20.7 ps (same PFD/pump cause as +pfd); the divider itself adds nothing measurable.
- all (alaquad_pll, loop.py's sources, 1.0 us): (1) the operating point failed gmin AND source
  stepping and fell into a transient op that had not ended after 7 min. Cause: the TSPC PFD and
  divider's floating DC nodes (the 16:24 top with the static PFD converged by true gmin). Fix:
  .option rshunt=1e12; converges by source stepping. (2) Locks (lock 0.35 us), but the last 20
  cycles of a 1.0 us run are still the slow tail moving from +12 to -24 ps (towards the ~-21 ps
  offset of +div), so phase_pp = 35.8 ps fails the 10 ps settle limit. Cause: run too short for
  the loop's 0.31 us zero tail plus the offset shift, not noise (cycle-to-cycle steps 1-4 ps).
  Fix: the loop bench needs >= 1.4 us (as +div settled to 3.5 ps p-p by then) or a smaller
  static offset (see +pfd).

## Closed transistor loop (benches/loop.py)

- First whole-loop run (tt) did not finish inside the bench's 45-minute time-out. Cause: about
  820 transistors at roughly 40 ms a time point on a shared machine, and a ring measurement of
  eight bands at five control voltages each (20 minutes) before the 1 us lock run. Fix: the band
  is chosen from one transient at mid-window with the band bits stepped, and only that band's
  curve is measured; the divider and PFD were redrawn with 165 fewer transistors; the lock run
  is 1.4 us, from the behavioural loop's settling (spread under 10 ps by 0.82 us). The tt
  bench then took 29 minutes in all.
- With the redrawn dynamic divider and PFD, the whole top's operating point failed gmin and
  source stepping and fell into a pseudo-transient that did not end. Cause: dynamic nodes that
  float at DC. Fix: gmin 1e-11 (10 pA per volt across each junction) in the loop bench's decks;
  source stepping then converges at tt, ss and ff.
- The tune bench's ring ran 5 to 10 % faster than the loop's. Cause: the tune bench lacked the
  top's estimated wire loads between the ring and its tap buffers. Fix: the same 3 fF (and
  10 fF on the bias and control nets) in the tune bench; both now put 750 MHz at 0.659 V in
  band 3 at tt.
- The loop at ff takes 64 minutes in CI (lock run 54 minutes, 83,346 steps against 64,340 at
  tt), over the 30-minute aim; tt takes 30 and ss 23. Cause: at the fast, cold corner the edges are
  sharper and each step costs more iterations. Not fixed: the tap buffers (232 of about 650
  transistors) are the next cost to cut, or ff moves to the specification's two-run form
  (pending).
- Static phase offset: +34 ps (FB late) with the first, static PFD; about -23 ps (FB early)
  with the dynamic one. Within the 100 ps row; the causes (reset overlap, complement skew at
  the pump's switches) are in the closure notes above.

## Start-up from power-down (benches/startup.sp)

1. PD does not stop the ring. With PD = 1 the bias holds NB at VSS, but v2i's followers
   (xn1, xn2) run from VCTRL and VF (a supply divider) without NB; only the level shifter's
   sink (xisp) is lost, so VP sits at XP (~1.04 V at tt) and the ring draws 72..78 % of its
   running current (918 uA at tt, 697 uA ss -40 C, 1105 uA ff 125 C 1.71 V) and oscillates
   (~470 MHz at ss against 567 MHz running). Cause: no power-down path in v2i (PD reaches
   the bias only). Fix (v2i/top, not done here): a PD or NB-derived gate on the VF divider
   and a PMOS pull-up of VP and VPB to VDD, or a PD port on v2i.
2. Bias start-up with the v2i low-pass capacitor on NB is slow: the ring's frequency does
   not move for ~200 ns after PD falls at ss, then creeps with a ~300 ns tail (settle within
   1 % at 870 ns ss, 730 ns ss -40 C, 550 ns ff hot low supply, 485 ns tt, 200 ns ff).
   Likely cause (from the waveform, not verified by a separate run): SETTLE's bypass hangs
   v2i's 5 pF filter capacitor on NB during start-up, so the bias's 10 uA diode charges
   ~6 pF and the beta multiplier's loop settles slowly. Within the 2 us wait at every corner
   run; to add margin, v2i could charge its filter from its own NB copy (more current)
   instead of from the bias's NB.
3. Bench (measurement) failure: with 5 ns windows, band 0 at ss (373 MHz) sometimes saw one
   crossing a window, which read as f = 0 and made settle_1pct_ns 2985 ns. Fix: 10 ns windows
   (3..9 cycles); band 0 at ss then settles within 1 % at 930 ns.

## Measurement code (alaquad/)

- Test that a higher threshold rises later: a sine starting at 1.17 V gave an extra rising crossing of
  1.2 V at t=0+, so the two edge lists were misaligned. Cause: the test's waveform, not the code.
  Fix: start the test sine near its trough.
- Spur window test: the whole-run spur read -38 dBc, not above -30, although the first 40 % of the
  run held a -20 dBc spur. Cause: the flat-top window tapers the start of the record, as it should.
  Fix: the test asks only that the whole run read well above the locked part's -45 dBc (> -42).
- Mutation run (28 hand-made mutants on a copy): the reader accepted a repeated time point when `<= 0`
  was weakened to `< 0`: no test had one. Fix: a test with a repeated time point. One mutant survives
  by design: plain linear resampling in place of the box-car mean reads the same spur on the tests'
  clocks (at 64 samples a carrier period the box-car only guards against folding of very sharp edges).


## Second round: vref, V-to-I and ring (schematic, 2026-12-20)

- vref, lvt mirrors: at fast-hot the OTA's output needed a gate voltage beyond its range and VBG
  rose to 1.04 V (+27 %). Fix: regular-Vt mirrors at l = 4.
- vref in power-down: with its PMOS gate line pulled to VDD, the OTA pair conducted backwards into
  the mirror (93 µA). Fix: switches in the pair's drains, and the mirror held off in PD.
- vref supply sensitivity: the OTA's offset moved with VDD (59 mV/V). Fix: a longer input pair
  (w = 40, l = 4): 40 mV/V.
- v2i in power-down: pulling VP high forward-biased the level shifter's drain-to-well junction,
  and the native followers conduct at zero gate voltage (33 µA through R1). Fix: a switch at the
  bottom of R1, R2 and R3, open in PD.
- Ring sources at l = 0.35 (trial): channel-length modulation made the copies carry 30 % more than
  the reference. Rejected. At l = 1 the ss top band fell to 818 MHz. Settled on l = 0.75.
- Wider ring sources for L7 (trial): 14 % slower from drain capacitance. Fix instead: one
  multi-finger device per band bit (shared drains) and lvt NMOS ×1.7 to lower the high level.
- Cascoded ring sources (trial): supply pushing fell to 82 % of Kvco at tt but the top bands at ss
  folded (frequency fell as VCTRL rose). Rejected (`docs/attempts/supply_pushing_2.md`).
- Tune bench below 350 MHz: the 6.5 ns window held fewer than two periods. Fix: 8 ns.
- v2i Is sinks sized without the kit's ngspice setting (`ngbehavior=hsa`, which bins devices with
  nf > 1 differently): the bench saw another Is, tuning moved 0.1..0.7 %. Fix: sizing runs with
  that setting; widths trimmed back (tune within 0.9 %).

## Second round: pump, power-down, block benches (schematic, tt, 2026-12-20)

- Pump legs switched at their far ends: off legs left nodes that the DC solver reached only by gmin
  or source stepping (about 3 s a sweep point). Fix: each leg switched at its gate.
- Half-width half units: w = 4 PMOS gave 5.7 µA and w = 2 NMOS 4.9 µA (narrow-width effect); with
  14 halves a side UP and DN differed by 15 %. Fix: full units wherever a 10 µA step serves, and two
  fitted half units a side: −1.5 %.
- Class-AB bias stacks with the floating PMOS's body at VDD did not fit in 1.8 V (VBP collapsed).
  Fix: a low-Vt floating pair, its PMOS and replica in their own wells.
- Replica buffer oscillated (±40 mV): the output pole lay below the gain-bandwidth. Fix: output
  ratio 6 (about 30 µA idle), 0.25 pF load, 5 kΩ nulling resistors.
- Pump bench transient stopped with "timestep too small" at the 7th reference edge with a 20 ps
  step bound. Fix: no separate step bound (the step argument bounds it).
- A dummy-load subcircuit in div.spice that no listed cell used was dropped from the decks
  (`unknown subckt`). Fix: the dummies are written out in the top with the divider's own inverters.
- vwin's lock window (5/18..12/18 of VDD, 0.475..1.14 V at 1.71 V) was narrower than the pump's
  window: at ss 750 MHz fell in a gap inside it (band 3 to 739 MHz at its top, band 4 from 759 MHz
  at its bottom), so the logic never said locked (model bench, ss). Fix: trips at 3/18 and 14/18
  of VDD (0.30 / 1.40 V at tt, 0.29 / 1.33 V at ss, 0.32 / 1.47 V at ff on the vwin bench), inside the
  pump's window at every corner.

## Second round: tap buffer (schematic, 2026-12-20)

- Two chains with no latch: 10..13 ps σ of crossing skew with mismatch (the sine-driven first
  stage's delay differs between the chains). Fix: latches on the trim node and on the outputs.
- A latch before the trim node took the corrector's control away (3.7 % duty split). Fix: no latch
  before the trim node.
- A differential corrector alone left a common duty error (48.5 % at ff, 51.8 % at ss). Fix: a
  common-mode integrating loop against VREF.
- PMOS-cap trim unit behind an NMOS switch loaded rising edges twice as much as falling ones. Fix:
  an NMOS and a PMOS gate cap per unit.
- PD pulling both biases low made the latches fight (3.2 mA at ss). Fix: VBP low, VBN high.
- The latched buffer in the whole top: the operating point of the whole loop did not converge at
  tt, ss or ff (gmin and source stepping failed, the transient operating point did not end in 15
  minutes); the tune bench's deck, with the same buffer and no divider, detector or PFD, converged.
  Setting the latch nodes by `.ic` or `.nodeset` did not help. The first-cut buffer gives an
  operating point at once. Fix, for now: the first cut back in the top (with the HALF and PD
  ports); the differential buffer stays in the history (commit d2d33f1) until its latches can be
  started (pending).
- The duty bench on the first-cut buffer stopped at tt: its pairing of OUTP and OUTN edges found no
  N edge near a P edge at the end of the window. Not mended; the bench is out of the configuration.

## Second round: model, noise and loop bench (schematic and model, 2026-12-20)

- Pump sweep in the model: a DC sweep of 16 pumps needed gmin stepping at every point (6 s a point).
  Fix: an operating point for all eight codes at vdd/2, and one DC sweep of a single pump pair.
- d_cosim: a `dac_bridge` straight on a digital node that d_cosim reads stopped the logic (no
  events, PD stuck high). Fix: a 1 ps `d_buffer` in between. Icarus's plug-in lists a vector's bits
  MSB first.
- Icarus 13 cannot read the pump table's unpacked array parameter. Fix: the logic indexes a packed
  copy, written for Icarus builds from the same line.
- Logic reset test found 32 unknown output bits: the bench declared rst_n = 0, which gives the
  asynchronous resets no edge. Fix: reset starts unknown and is driven to 0, as at power-up.
- Logic bench wrote N during the reset synchroniser's two cycles and lost it. Fix: writes wait four
  REF cycles after the release.
- Noise: the ISF's dc term was 4× too large: one period fitted over the whole kick train took in a
  slow frequency drift. Fix: each kick's step from windows just before and after it.
- Noise: adding every device's flicker at a node before weighting by the ISF let devices on in
  opposite halves cancel. Fix: each device its own source with its own effective ISF.
- Noise: bias devices inside the ring feed all eight nodes at once but were added as independent.
  Fix: such a device adds in amplitude.
- Loop bench, step bound 40 or 60 ps: 60 % more rejected steps and a frequency shift. Kept 25 ps.
- Loop bench, model fit for the agreement at ff: over 18 minutes with the bias start-up run, which a
  phase step does not need. Fix: `fit_corner(run_dir, with_startup=False)`.
- Loop bench: the band sweep's deck left the pump's new ICP inputs floating (the sources were only
  in the chosen band's decks). Fix: the sweep holds the pump at code 3 (the pump is idle there).

## Third round: regulator, differential tap buffer, quad and model benches (schematic, 2026-12-21)

- vreg's output capacitor first drawn as l = 20 MOS capacitors with a 0.2 pF Miller capacitor:
  VREG rang at about 25 MHz in the pushing runs (the long channels' resistance leaves little
  capacitance above 50 MHz). Fix: l = 4 MOS capacitors (12 pF) and 1.25 pF of MIM: 58 to 84° of
  margin over 0.5 to 2.5 mA of load (broken-loop copy of the cell, tt, ss, ff).
- VREG at 2·VBG (about 1.645 V) dropped out at 1.66 V at ss and followed VDD again; an ideal 1.55 V
  supply put the native followers' drains under VCTRL at the window's top at ss (band 4 not
  monotonic). Fix: VREG = 1.96·VBG, about 1.60 V.
- Latched starts above the ring's new supply: the tune bench held S1 and S3 at VDD, above VREG, so
  VREG began out of regulation and VPB 150 mV off; frequency drifted in short runs. Fix, while
  the regulator was in the top: the benches held the ring at 1.5 V.
- Pushing runs of 40 ns were too short for the regulator and the band-unit loop after the latched
  start (2 to 3 MHz of drift, 51 % at ss). Fix: 80 ns.
- Differential tap buffer without a latch: with no duty loop, the first inverters switched on the
  B nodes' slow edges (duty 46.5 / 52.0 / 54.8 % for a 2 / 4 / 6 µm inverter PMOS at tt). Fix: a
  common-mode duty loop that moves the B crossing against the inverters' trip.
- Corrector OTAs with a regular-Vt PMOS mirror (w=2 l=4): its diode needed 1.5 V, the input pair
  sat in triode, and the loop settled with 40 mV between the averages. Fix: an lvt mirror (4/2).
- Common-mode actuator as a single PMOS source: one-sided range, the loop railed at tt and ff
  (52.5 %). Fix: a steering pair from a tail, referred to the OTA's own mirror node.
- Differential integrator of 0.3 pF rang at about 8 MHz. Fix: 0.8 pF.
- Steering ranges too short at ss with mismatch (two samples at 45.7 %); widened, the next sizing
  overshot at ff (52.5 %); the sizing in the top is the compromise between them. Not mended: the
  common-mode loop's set point is 0.1 to 1.4 % of duty off by corner, and the chains' delay
  difference, which neither loop sees, gives 4 to 20 ps of pair skew with mismatch
  (docs/attempts/pair_skew_2.md).
- The loop bench's band sweep (24 ns a band from the operating point) read no edges at band 7
  with the differential buffer: the duty loops start railed (the ring is held by `.ic`, so the
  buffers' outputs are static in the operating point) and the buffer did not switch at 1.16 GHz in
  that time. Fix: the band sweep, the curve and the model's ring runs measure the ring itself
  (S1P − S1N through zero), which is what the band choice and the fit need.
- Quad bench with the differential buffer: no DC operating point (the divider's dynamic nodes
  have none with the buffers' outputs at a rail). Fix: the ring's first stage held apart for the
  operating point, as in the loop bench.
- Quad bench: a deck vector named `vdd` shadowed the node and every `alter` failed. Fix: renamed.
- Model bench: a fixed 12 / 15 ps step bound halved Newton iterations at ff but added steps at tt,
  and moved the bias settling by 10 to 20 ns, which flipped lock_us by one 1.28 µs lock-detect
  window. Fix: bounds reverted; only the timing run was shortened (80 to 55 ns).
- Model bench: a DC sweep of all 16 pumps in the blocks deck fell into gmin stepping at most
  points. Fix: the separate single-code pump deck kept.
- Noise: one deck for every edge path needed gmin stepping at every operating point (the
  divider's dynamic nodes with the clock held at mid-level), 22 s. Fix: one deck per group of
  paths with only the cells it needs.
- Noise: ngspice aborts `.noise` when the input source has no AC value. Fix: every holding source
  carries `ac 0`, the measured one is set to 1 for its own run.
- Noise tests passed whatever the value: `pytest.approx`'s default absolute tolerance (1e-12) is
  larger than the ps and fs figures tested. Fix: `abs=0` on every approx in those tests.
- Noise: holding the partner node of the differential buffer's first stage removed the
  cross-coupled loads' negative conductance, so the node's noise read low. Fix: both linear stages
  measured together at BN, left free.
- The regulated ring's jitter: VBG's noise (about 300 nV/√Hz to 1 MHz) reached VREG 1.96 times
  and the ring moves about 0.4 GHz per volt of VREG, near the loop's bandwidth: 26.7 ps at tt
  against 12 (noise bench, 2026-12-21). Fix: the regulator withdrawn from the top (attempt 3 of
  supply_pushing); a filtered reference with a SETTLE bypass is the next step.
- Model bench, start-up from PD with the differential buffer: "timestep too small" at tt 24 ns
  after PD fell, at the 0 V source that held the buffers' low trim bits (its branch carries the
  switches' gate coupling). Fix: the low trim bits and HALF on ground itself.
- Loop bench at ss with the differential buffer: no feedback edge in the phase run. Cause: the
  buffers' duty loops start railed from the operating point and the S2 buffer clocked the
  divider badly for the first few hundred ns. Fix: the loop bench starts the four buffers' duty
  loops near their settled state (as the duty bench does), the state they reach in the product
  during the start-up sequence.
- Loop bench band sweep at ss: band 0 (about 400 MHz) gave two rising edges in the 6 ns window.
  Fix: a 10 ns window for the band sweep.
- PD bench: the whole top drew 86 µA at tt with PD high (operating point; 19 µA averaged over
  the transient), nearly all of it crowbar current in the SR latches of vwin and qcmp, which the
  operating point put at their metastable point (both outputs near mid-rail) and a noise-free
  transient never leaves. Fix: the bench starts those latches in one of their states (`.ic`);
  0.19 µA in all at tt then (with the regulator of attempt 3 still in the top).
- Loop at ss with the differential buffer: the lock run did not settle in its 1.25 µs (phase
  error spread 31.3 ps over the last 20 cycles against 10; overshoot to +88 ps, then a tail of
  about 0.4 µs towards −18 ps). Cause: the buffer loads the ring less than the first cut, the
  bands moved up about 3 %, and 750 MHz at ss now lies in band 4 at VCTRL 0.49 V, where Kvco is
  86 MHz/V (band 3 at 0.94 V and 105 MHz/V before), so the loop is slower there with the table's
  code 4. Not mended (pending); the bench also stopped with an index error when the last edge
  was still outside the settling band, which is mended (it says so instead).
- The unlatched differential buffer in the whole design (CI run of d54805d, 2026-12-21, stopped
  once its benches had run): at tt the ring stopped at band 0's window bottom (VCTRL 0.2 V) and
  the tune bench could not measure tune_low and the overlap; at band 7's top the I buffer gave
  909 MHz of edges on a ring at 1298 MHz; duty missed with mismatch (47.8 % at ss, 52.6 % at ff);
  pair skew 7 to 52 ps; pd at ff 157 µA in the divider. Fix: the first-cut buffer back in the top
  (docs/attempts/pair_skew_2.md). The bench changes that started that buffer's duty loops settled
  (loop bench, the noise bench's edges run) and the noise bench's edge sources went with it; the
  loop bench keeps measuring the ring itself in its band sweep and curve, its 10 ns band window
  and its settling report that no longer stops on an unsettled run.

## Fourth round: regulator with a filtered reference, tap buffer attempt 3, divider to 1.9 GHz (schematic, 2026-12-21)

- Regulator, filter on its reference alone (supply pushing attempt 4): the jitter estimate was
  15.57 ps at tt, 12.39 ps of it the regulator's own. Cause: with VBG filtered, the feedback
  divider's kT noise (two resistors of about 72 kΩ) and the OTA reach VREG 1.96 times. Fix: the
  divider at w = 4 (about 18 kΩ each) with 8.8 pF across its upper resistor (a zero near 1 MHz,
  above which FB follows VREG), and the Miller capacitor from 1.25 to 2.5 pF (docs/attempts/
  supply_pushing_4.md).
- Regulator, a lower divider zero (10 pF across 72 kΩ, about 220 kHz): 9.68 ps, but VREG
  soft-started with a time constant of about 0.7 µs and the model's start-up from PD failed
  (the ring not within 1 % by 1,470 ns). Fix: the zero at about 1 MHz.
- Regulator, start-up: vref's 88 kΩ output had to charge about 14 pF of filters that SETTLE
  bypasses, a time constant near 1 µs; the start-up failed (1,420 ns). Fix: vref's output stage
  as 8 copies into R3/8 (about 11 kΩ), which charges them in about 0.16 µs.
- Whole top with the regulator: gmin and source stepping both fail in the operating point, and
  ngspice falls back on its transient operating point (about 10 minutes a run in the loop bench;
  the pd deck took 1,682 s at tt). Fix in the benches: `rshunt=1e10` (0.1 nS from every node)
  in the loop bench's whole-top decks and in the pd deck. Not mended in the circuit: the cause
  in the regulator's loop was not found.
- Tap buffer attempt 3 (docs/attempts/pair_skew_3.md; withdrawn, the first cut stays in the
  top):
  - three DC-coupled cross-coupled inverter pairs between the chains: the buffer alone had no
    operating point at ff (any two pairs converged). Fix: the cross inverters AC coupled through
    MIM and self-biased through 500 kΩ;
  - a differential OTA with both inputs at 0 V in the operating point left its output
    undefined. Fix: 1 MΩ from its output to its mirror node and 0.3 µA keepers;
  - duty loops acting at DC held the buffer outputs at mid-rail in the operating point, and with
    S2's CK there the divider has no DC operating point at tt (with CK from an ideal source:
    0, 0.70 and 0.85 V converge, 0.90, 0.95 and 1.8 V do not). Not mended: it needs a divider
    whose operating point does not depend on its clock's level;
  - outputs held low at DC by a trip offset in the second inverter: the first inverter's output
    edge is slow (about 3 mV/ps), so the offset cost about 1.6 % of common duty, 46.96 % at ff,
    and the top still had no operating point at ff. Not mended;
  - a common duty loop acting on the output stage's strength could not correct S2's and S4's
    10 fF loads: 23 ps of skew at tt until 140 fF dummies were put on CK, CKB, CK4 and CK4B (in
    a private copy of the top only);
  - PD with shared switched rails for the cross inverters drew 983 µA at ff (high node, cross
    NMOS, the shared rail, low node). Fix: both chains parked low, each cross inverter's bias
    pulled to a rail, 4 nA.
- Duty bench: the worst skew was taken as a max over (rise-fall, fall-rise) pairs, which
  compares pairs by their first element; one mismatch sample printed 10.7 ps where the worst
  was 33.7 ps. Fix: the tested `worst_abs` over all eight values.
- Divider bench at 2.5 GHz (an exploration beyond the bench's 1.9 GHz): runs at tt and ff
  stopped with "timestep too small" at the start of a CK falling edge, which read as wrong
  ratios. Fix: the clock's times set by `alter` as exact multiples of 2^-44 s (decimal times in
  the PULSE stopped the same runs); a run that stops early counts as a wrong ratio.
- Pump bench at the ss_cold crossing (ss, 1.71 V, −40 °C; `make crossings`): every point of the
  pump's DC sweep needed true gmin stepping (dynamic gmin stepping failed at each), and the
  bench had done 40 % of its sweep after 20 minutes; stopped. Not mended (pending
  `crossings_blocks`).
- Regulator of supply pushing attempt 4 in the whole design (loop bench at ss, commit 4120430):
  750 MHz locked at VCTRL 1.098 V (0.950 V on VDD) and the loop had not settled at the end of
  its 1.25 µs run (mean phase error −117 ps, then −30 ps over the last 20 cycles; spread 21.5 ps
  against 10, agreement 27.7 % against 20). Cause not found in the time (see the attempt's
  record). Fix: the regulator out of the top again (commit ad071b3); supply_pushing pending.
- Loop bench, two-run form at ff: the run in lock read as truncated, 0.35 ps short of its stop
  time. Cause: the deck wrote the stop time to six significant digits, the reader compared it
  with the full value to one part in a million. Fix: nine digits in the run in lock and in the
  step A/B.
- Loop at the ss_cold crossing (two-run form: the settling run with the oscillator and divider
  fitted at ss, −40 °C, 1.71 V; `make crossings`, 2026-12-21): the last 20 cycles spread
  12.52 ps against the settle row's 10 (phase error 6.75 ps, agreement 10.3 %). Cause not
  studied in the time. Not mended (pending `crossings_loop`).
- Loop at the ff_highrc crossing (the run in lock on transistors, ff, −40 °C, 1.89 V, high R
  and C; `make crossings`, 2026-12-21): the first pump pulse lowered VCTRL (the right sign) but
  the error grew from −106.9 to −130.1 ps over the 12 cycles, so the bench's check failed.
  Cause not studied in the time; one possible cause, not checked: the run starts at the
  VCTRL estimated from the whole top's curve, and a ring slower than that estimate drifts late
  over 12 cycles faster than the pump corrects it.
  Not mended (pending `crossings_loop`).

## Fifth round: CI time, divider power-down, noise edges, duty and quad benches (schematic, 2026-12-21)

- Loop bench, whole-top curve: each VCTRL level was read 12 ns after its step while the ring
  still settled (752.3 against 753.03 MHz at 0.6 V, tt), and interpolated over 0.25 V: the fit was
  2.4 MHz off at 0.6 V, which set the ff_highrc run in lock 106.9 ps off (C7). Fix: the kept band's
  curve 0.1 V either side of lock on the kicked ring bench; the run in lock starts from the
  settling run's own state and fails when its first three errors pass 100 ps.
- Loop bench at ff: a 25 ps step bound rejected a quarter of the steps at twice the Newton
  iterations. Fix: 14 ps at ff, 16 ps at tt and ss (A/B of iterations and edge noise; at 20 ps the
  lock run's last errors jumped 2.7 ps edge to edge at tt).
- Model: the behavioural oscillator's trapezoidal lag (0.12 % at its step bound) put the model's
  lock 2 to 6 mV high. Fix: the lag, measured on the oscillator alone, divided out of its curve.
- Whole top at ss with the buffers started by `start_ic`: gmin and source stepping failed and the
  transient operating point ran past 16 minutes. Fix: `.ic` on the divider's clock at a rail and
  `rshunt=1e10` (7.6 s).
- Loop bench at ff: its band was chosen at 0.85 V, a tie between bands 0 and 1. Fix: the search
  at the logic's preset level, 8/17 VDD (band 0 at ff).
- Loop bench at tt: a 1.15 µs lock run left a 9.7 ps spread (limit 10). Kept 1.25 µs.
- Divider PD, first form: PDB's inverter was a new subcircuit, so the divider no longer used
  div_inv_s, which the top's replicas need; the cell's sign-off netlist keeps only the subcircuits
  the cell uses, and every whole-top deck failed with "unknown subckt". Fix: PDB's inverter is
  div_inv_s.
- Divider PD foot: w = 2 in series with CK's NMOS added 10.8 ps to CK to FB at tt (the flops'
  clocking edge). Fix: w = 4 (+7.5 ps; w = 8 gave +5.9 ps for twice the load on PDB).
- Start-up bench: FB's edges read by `meas ... rise=k` until one failed, which the sign-off tool
  reads as a failed figure. Fix: the rising crossings as one vector. Vectors made by `let`
  before `linearize` are lost (a new plot): kept in shell variables. The tool's default 30-minute
  time-out stopped the tt run (127,000 steps). Fix: minutes from the measured run.
- pd bench: the first-cut buffers' PD operating point is reached only by source stepping and is
  not unique (the detector 75.3 against 44.0 µA at ff in two decks that differ elsewhere); blocks
  fed by those buffers hold to tens of µA only.
- Noise edges: the G and C fit of each edge node failed (its two columns about 20 decades apart).
  Fix: scaled columns. The small devices' 1/f reaches 0.1 to 1 GHz, so a white level read there
  counted 1/f. Fix: white plus 1/f fitted over 0.1 to 10 GHz. The retiming flop's output
  overshoots to 1.86 V and droops, so its edge "started" 614 ps early (div 0.33 ps). Fix: the edge
  starts where the node moves at 5 % of its crossing slope. Both chains of the first cut were
  counted (572 fs). Fix: only the nodes upstream of OUTP (426 fs).
- Duty bench, step control: with the kit's chgtol of 1e-14 C (ten times the charge on the
  buffers' fF nodes) duty read 0.1 % off, e 0.7 ps and the crossing skew 1.5 ps, with 0.3 ps of
  window-to-window noise. Fix: chgtol 1e-15 (A/B against trtol 1).
- Duty and quad benches, VCTRL search inside the settling windows: it oscillated at ff (the
  frequency lags VCTRL by some ns). Fix: VCTRL moves only on clean windows, by the secant of the
  last two. At ss a window missed its 13 edges with the ring 1 % slow. Fix: windows reach back
  1.25 times.
- Quad bench: every wait was one REF cycle long (a floating-point compare, 1.99999 < 2). Fix:
  rounded. Three of ten samples failed to read their decisions: ngspice's stop messages on stderr
  cut the log's lines. Fix: stderr to its own file. A read-out at 0.82 V 2 ns after QCLK (tt
  sample 7). Fix: read again with QCLK held high.
- First-cut buffer on the duty bench: the outputs' means were flat while e still drifted 0.2 ps a
  window. Fix: eI and eQ in the settling rule.

## Sixth round: the new tap buffer in the top, duty and quad benches on it (schematic, 2026-12-21 and 22)

- CI of the fifth round's last submission ended SIGNOFF FAIL (2,929 s): the duty bench's own
  rows duty_match and pair_rise_skew failed and were not in `signoff/pending`, which the tool
  counts as a failure rather than an open item. Fix: every row that a CI run can miss is listed,
  and the pending list is set from the design runs of the commit that goes to CI.
- Loop bench at tt with the new buffers: the 1.25 µs lock run left 10.8 ps of spread in its last
  20 reference cycles (settle row ≤ 10): the error crept from +1.5 to −20.5 ps, its static value,
  between 0.62 and 1.08 µs (band 1 at 1.128 V, where the pump's mismatch is larger than band 2's).
  Fix: 1.4 µs (2.2 ps spread; 953 s wall at tt).
- Duty bench on the new buffer: not settled by T_MAX at any corner, nominal. Causes: the START
  table was the first cut's (the new buffer loads the ring less: band 2 at 0.421 V, not 0.576, for
  750 MHz at tt; band 0 near 1.0 V at ff), and the ring's latched start at the rails left the I
  buffer's coupling capacitor 1.2 V off its running charge (the ring runs 0.12..0.88 V), which
  kicked the sensor's averages: the corrector's VC fell 60 mV below its settled level and took
  some 150 ns back (its loop crosses near 4 MHz). Fixes: START re-measured; the ring latched at its own levels;
  the input nodes started shifted by 0.45 of their input's step (1.0 over-corrected: +27 mV);
  CORRECTOR_START re-measured (ss 0.810 → 0.828 V). tt nominal then settled at 155 ns, ss at 155
  ns; ff still at 219 ns (its first windows' e moves 5 to 7 ps whatever the input nodes' start).
- Corrector settling: the duty and quad runs do not settle within the T_MAX that their step
  budgets buy (170 / 210 / 170 ns); the release's corrector takes 155..251 ns on the duty bench at
  tt (ten samples, T_MAX 450 ns, 2026-12-22). Cause: the averages must take the sensor latch's
  750 MHz square wave down about 150 times, and that pole, with the damping that the duty means'
  flatness needs, holds the loop near 4 to 5 MHz. Not fixed after five tries (steering or OTA tail
  doubled, SETTLE through the start, the bias unit at two and four times, a zero on the averages'
  pole, a reference off the mirror with a small mirror and faster averages, a degenerated pair):
  `docs/attempts/corrector_settling.md`, pending `tapbuf_corrector_settling`. Next: a sense of e
  with little ripple at balance.
- Step control: trtol 15 or reltol 2e-3 left 0.5 to 1 ps of numerical noise a window in e (the
  settling rule's tolerance is 0.2 ps), so neither run settled. Kept: trap, chgtol 1e-15, default
  trtol and reltol. The maximum step (T/24, T/36, T/48) does not set the steps on this buffer
  (10,944 / 10,935 / 10,944 at tt): the error control does.
- Quad trim with the buffers settled (design runs with T_MAX 450 ns, 2026-12-22): after trim up
  to 2.01 / 2.82° at tt / ss, and in several samples more than before the trim (ss sample 9:
  0.28 → 2.82°). Cause: the trim nulls the detector's reading, and the detector's own zero moves
  −1.11..+0.84 / −1.53..+1.23° with mismatch (qdet block bench, ten samples, ideal edges), with its
  gain 10 to 31 mV a degree, against the 0.5° design review C1 gave the detector and comparator.
  Not fixed in this round: the detector's gates and filter need sizing for mismatch (pending
  `quad_after_trim`).
- Quadrature detector mismatch (block bench `qdet`, ten samples at tt and ss, 2026-12-22): its own
  zero moved −32.2..+19.7 mV at tt (about −1.6..+1.0°) with minimum gates. Cause: each edge's
  delay mismatch moves a pulse's width, and the 0.84 / 2.5 µm gates and the small first
  inverters carry a few per cent of β mismatch. Fix: every XOR device and first inverter four
  times as wide: −4.68..+4.75 mV at tt and −6.38..+6.49 mV at ss (0.33° at most), 0.83 mW
  (0.43 before) and 23 fF of input charge a phase (6 before). The duty bench had left the
  detector's gates off I and Q; they are now on it as 23 fF each. The gain spread of 10 to 31 mV
  a degree read before was the bench's: its gain came from two detectors, whose offsets entered
  it; the bench now also takes one detector's own step (20.4 mV a degree in every tt sample).
- Trim step at the ss_cold crossing (buffer bench, `make crossings`): 0.45 ps and a half step of
  0.17 ps against 1.04..1.38 ps elsewhere. Cause: the bench took each step as the difference of two
  windows 50 ns apart while the buffer's delay still drifted (−1.69 ps over 200 ns at ss_cold, the
  corrector's slow tail); the switch was not at fault (a scratch sweep of all 32 codes at ss_cold:
  steps 0.87..1.65 ps, monotonic). Fix: the bench reads each step against the mean of the windows
  on either side of it and prints the drift: 1.13 / 0.58 ps at ss_cold (2026-12-22).
- Sensor offset in place (scratch bench of one buffer, ten samples at tt, 2026-12-22): with the
  loop settled, e read at 0.5 / 0.9 / 1.3 V on the outputs spreads 0.87 / 0.63 / 0.49 ps σ, while
  the corrector's own input offset is 0.49 mV σ (0.18 ps). The rest is the sensor's null, which
  lies nearer the top of the output edges than at VDD/2: the two outputs' edge shapes differ by
  sample, so e at VDD/2 differs from what the latch nulls (pending `pair_rise_skew`).
  Sizing tried on that bench (20 samples at tt; not kept): the sensor's stacks 30 / 40 µm wide
  instead of 20 gave 0.44 / 0.42 ps σ at VDD/2 against 0.52, the latch's PMOS at 6 µm 0.63 ps; a
  small gain for 15 to 30 fF more on each output.
- The logic's first SDC (flow bench, design run, 2026-12-22): the asynchronous inputs rst_n, HI,
  LO and QCMP had a set_max_delay but no input delay, so check_setup found four inputs without
  one and HI, LO and QCMP's first synchroniser flops unconstrained, while the worst slacks looked
  met. Cause: OpenSTA times a max delay only from a point that some clock launches. Fix: an
  input delay of 0 on REF gives the bound its start (every path then constrained), and the flow
  bench fails when check_setup finds anything.
- Trim unit 1.25 times larger (design review B3; buffer bench at tt, 2026-12-22): the unit's cap
  devices made 1.25 times wider (0.42 to 0.525 µm a half unit) gave an LSB of 1.321 ps and a
  range of 39.2 ps against 1.216 and 35.5 ps, 1.09 times. Cause: the PMOS gate cap is under half
  the step; the NMOS switch's own channel, overlap and junction carry about 0.7 ps of the 1.22.
  Fix: the cap devices 1.62 times the first width (0.68 µm a half unit): LSB 1.52 / 1.67 /
  1.31 ps at tt / ss / ff, 1.25 / 1.23 / 1.26 times, HALF still half (0.76 / 0.81 / 0.67 ps).
- S2's and S4's buffer in the sign-off netlists (pd bench at tt, 2026-12-22): "unknown subckt
  tapbuf_tap". Cause: the tool puts into a run's netlist only each listed cell's own subcircuit
  and what it instantiates, so tapbuf_tap, beside tapbuf in its file, was left out. Fix:
  tapbuf_tap is a listed cell of its own, with the tap buffer's file as its schematic (a [[cell]]
  entry), in signoff/alaquad.toml and blocks/*.toml and the cell lists of the benches that hold
  the top; ngspice warns once that tapbuf_half, in both cells' netlists, is defined twice.

## Seventh round: the quad bench from one settled start a sample (schematic, 2026-12-22)

- Quad bench, tt sample 10 (`signoff sim signoff/alaquad.toml quad --corner tt --samples 10`,
  commit 52c3a9e): the measured run's first window opened 0.25 ps of e and 0.42 mV of a clock's
  mean from the first run's last one, past the hand-over check's 0.2 ps. Cause: the first run
  ended by the measured run's own tolerances while e still moved 0.1 to 0.15 ps a window. First
  fix, half those tolerances (commit 48121e1): tt sample 10 then opened 0.14 ps and was judged,
  but ff sample 1's first run never ended (450 ns): its 12-cycle e moved 0.1 to 0.3 ps a window
  while both correctors' VC stayed within 0.4 mV. Fix: the first run ends when each corrector's
  integrator VC, the slow loop's state, moves less than 0.3 mV a window (0.05 ps of e) and the
  clocks' means less than 0.03 % of duty, two windows in a row (commit 665e5f7).
- Quad bench at ff, settled runs judged unsettled by noise (`signoff sim signoff/alaquad.toml quad
  --corner ff --samples 10`, commits ecb3388 and 93cbac1): the 12-cycle e of a settled pair moves
  0.1 to 0.35 ps from window to window at ff (0.07 to 0.1 ps at tt) while both correctors' VC −
  OX hold within 0.3 mV; the duty bench's tolerances assumed 0.05 ps. First mend: every settling
  rule and the hand-over check read the correctors' VC − OX and the clocks' means instead of e
  (commit ecb3388; the measured run's missing VC and OX vectors failed every ff run of it, fixed
  in 93cbac1). Still open: the judged windows' drift checks (|eI| + |eQ| within 0.25 ps and
  after_deg within 0.05° between the halves of 49 cycles) fail by that noise in some ff runs
  (ff sample 4: 0.2614 ps; ff sample 1: 0.0516°). Not yet known whether the noise is the time
  step's on the fast ff edges (an A/B of the step control at ff is the next run) or the circuit's.
- Quad bench at ff, the hand-over (commit 93cbac1): ff samples 7 and 8 opened a corrector's VC − OX
  by 0.305 and 0.408 mV in the measured run's first window, against the check's 0.3 mV. With the
  first run settled to half that (a scratch rerun of each deck, reverted), ff 7 passed (0.062 mV)
  and ff 8 still opened 0.408 mV while its first run moved 0.055 mV a window: at ff 8 the
  hand-over itself disturbs the corrector. Cause not found yet (open, quad_after_trim).
