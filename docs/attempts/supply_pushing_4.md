# supply_pushing, attempt 4: the regulator back, with a filtered reference and a quiet divider

Row: `supply_pushing` (see attempt 1), at most 50 % of Kvco at 750 MHz at tt, ss and ff. The
row `jitter` (at most 12 ps at tt) must stay met.

## What was tried

Attempt 3's regulator `vreg` (VREG = 1.96 × its reference, about 1.62 V, for the ring and its
V-to-I) came back into the top, with these changes against the noise that withdrew it, each
found by a run of the noise or model bench:

1. **A low-pass on its reference.** VBG reaches the OTA's input (now VBF) through 1 MΩ of
   res_high_po (w = 0.35, l = 1000) and 10 pF of MIM (two 50 × 50 µm): a pole at about 16 kHz,
   two decades under the loop's bandwidth (1.9 MHz). VBG's noise (about 300 nV/√Hz up to
   1 MHz) and the resistor's own (129 nV/√Hz) leave VREG above the pole. A transmission gate
   (w = 1, l = 0.15 each) bypasses the resistor while the top's SETTLE is high, as the V-to-I's
   VF and NB filters are: the sequencer holds SETTLE high through its 2 µs bias wait, so the
   filter is charged before the loop starts and the lock sees no 10 µs pole. The cell gained
   the port SETTLE (PD SETTLE VBG NB VREG VDD VSS).
2. **A quiet divider.** With the filter alone the regulator's own noise took VBG's place (the
   first noise run below): the feedback divider's two resistors (about 72 kΩ each) and the
   OTA's pair, both 1.96 times onto VREG. The divider is now w = 4 (about 18 kΩ each, 45 µA:
   a quarter of the kT noise power), and 8.8 pF of MIM across its upper resistor (two
   47 × 47 µm) puts a zero at about 1 MHz: above it FB follows VREG, the divider's noise is
   shorted and the OTA's noise reaches VREG at a gain falling from 1.96 to 1. The loop's
   feedback factor doubles above that zero, so the Miller capacitor went from 1.25 to 2.5 pF
   (w = l = 35.4) to keep the unity gain where attempt 3 had it. A lower zero (10 pF across the
   72 kΩ divider, about 220 kHz) gave a better jitter figure (9.68 ps) but soft-started VREG
   (time constant Rb·C, 0.7 µs): the model bench's start-up from PD failed (ring not within 1 %
   by 1,470 ns).
3. **A stronger bandgap output.** With 14 pF of bypassed filters on VBG (vreg's 10 pF and the
   V-to-I's 2.9 pF MOS capacitor, through their SETTLE gates), vref's output (one PMOS copy of
   its core current into R3, about 88 kΩ) charged them with a time constant near 1 µs, and the
   start-up still failed (not within 1 % by 1,420 ns). The output is now eight copies of the
   core's PMOS unit into eight R3 in parallel (about 11 kΩ, 75 µA): the same VBG by the same
   ratio, repeated devices, and a time constant of about 0.16 µs.
4. **The loop bench's operating point.** With vreg in the whole top, gmin and source stepping
   both failed at tt and ngspice fell back on its transient operating point, about 10 minutes
   for each of the band runs (2026-12-21). The loop bench's whole-top decks now carry
   `rshunt=1e10` (0.1 nS from every node to ground, 0.07 nA at VCTRL against the pump's 45 µA),
   with which gmin stepping converges; the settling run keeps its own `rshunt=1e12`.

Tried and dropped on the way: a SETTLE switch that held the lower plate of the divider's
capacitor at VBF during start-up (so that the 220 kHz zero would need no soft start). It ties
VREG to the OTA's other input through that capacitor while SETTLE is high, a positive path
against the divider's feedback; it was not pursued.

Stability, on a broken-loop copy of the cell as in attempt 3 (loop opened at the OTA's FB
input through 1 TΩ, AC driven through 1 F; bias, vref and the V-to-I with the ring's DC load
as in `benches/vreg.sp`, VCTRL at 0.2, 0.9 and 1.6 V, the band legs on (heavy) or off (light),
SETTLE low; schematic, `signoff sim` of a private configuration, final divider and capacitors,
2026-12-21, a few seconds each):

| corner | load (mA) | DC gain (dB) | unity gain (MHz) | phase margin (deg) |
|---|---|---|---|---|
| tt | 0.68 .. 2.60 | 46.0 .. 48.0 | 29.6 .. 30.4 | 67.9 .. 81.2 |
| ss | 0.64 .. 2.29 | 33.8 .. 40.9 | 13.1 .. 18.6 | 74.1 .. 88.1 |
| ff | 0.76 .. 3.00 | 45.3 .. 45.9 | 39.2 .. 40.2 | 68.9 .. 80.5 |

(Attempt 3's loop in the same deck, tt heavy load: 28 MHz, 69 to 70°.)

## What it gave

All runs on the schematic, 2026-12-21, in a private copy of commit 7505034 with this change
(first-cut tap buffer), `signoff sim signoff/alaquad.toml BENCH --corner C -j 1 --out DIR`;
wall times on the shared machine, steps as accepted time points.

Tune bench, final circuit:

| corner | kvdd (MHz/V) | Kvco at 750 MHz (MHz/V), band, VCTRL | kvdd_ratio_pct | low / high (MHz) | overlap (%) | latched bands | ring current ripple (%) | wall, steps |
|---|---|---|---|---|---|---|---|---|
| tt | 26.5 | 160.7, band 2, 0.718 V | 16.5 | 399.9 / 1274.8 | 43.8 | 8 | 1.42 | 464 s, 51,029 |
| ss | 32.8 | 105.2, band 3, 1.088 V | 31.2 | 345.9 / 1052.3 | 27.2 | 8 | 1.49 | 376 s, 46,213 |
| ff | 28.7 | 239.2, band 1, 0.638 V | 12.0 | 483.8 / 1542.2 | 50.9 | 8 | 2.03 | 722 s, 62,429 |

Before (CI run of d512a52, no regulator): 126.5 / 206.7 / 56.2 %. Every tune row is met. The
top band lost 5 % at tt and 3 % at ss to the regulator's 1.62 V, as in attempt 3. Design
review L6 (ss, stage wire loads doubled, `TUNE_WIRE_FF=6`, 349 s): the top band reaches
976.9 MHz (975 before; 1000 asked, still not met); the pushing there is 35.1 % (band 4, VCTRL
0.859 V), the other tune rows met.

Noise bench at tt (jitter estimate; the row is 12 ps, stretch 9 ps):

| circuit | jitter (ps) | vreg | vref | ring | v2i | bias | pump | filter R | run |
|---|---|---|---|---|---|---|---|---|---|
| no regulator (CI run of d512a52) | 9.79 | | | | | | | | CI |
| attempt 3 (no filter, commit 172ac76) | 26.66 | | 24.62 | | | | | | attempt 3 |
| reference filter alone | 15.57 | 12.39 | 2.42 | 7.68 | 4.00 | 2.38 | 1.38 | 0.65 | 555 s |
| + 10 pF across a 72 kΩ divider, Cc 2.5 pF | 9.68 | 1.61 | 1.69 | 7.72 | 4.99 | 1.18 | 1.37 | 0.65 | 634 s |
| + divider at w = 4 with 8.8 pF (zero ~1 MHz) | 9.80 | 2.08 | 1.88 | 7.73 | 4.98 | 1.17 | 1.37 | 0.65 | 704 s |
| final: + vref's output stage × 8 | **9.85** | 2.09 | 2.11 | 7.73 | 4.98 | 1.17 | 1.37 | 0.65 | 742 s |

Final run: ugb 1.94 MHz, margin 61.9°, K_VREG +2448 MHz/V (VP, VPB held), K_VP −1457 MHz/V,
K_VPB −492 MHz/V, Kvco 171.3 MHz/V from the VCTRL step and 151.0 MHz/V from the gains, VREG
1.625 V; steps: find 17,044, curve 6,329, kicks 62,339, held 10,823. (The shares of v2i and bias
moved between the first and second runs with K_VP and K_VPB, which the kicks run takes from small
current steps; the circuit change did not touch them.)

Model bench at tt, final circuit (994 s wall, 932 s CPU): ugb 1.811 MHz, phase margin 62.0°,
lock_us 19.93 (18.65 before: one more of the lock detector's 1.28 µs windows), start-up from
PD to within 1 % 890 ns (steps: ring 21,732, start-up 53,907, behavioural lock 1,228,402).

Loop bench at tt, final circuit (1,878 s wall; lock run 57,198 steps, 1,325 s): lock 19.0 ps,
settle 2.64 ps peak-to-peak (within 5 ps by 0.62 µs), spur −85.9 dBc, power 7.852 mW (7.47
before), agreement 3.4 %. All met.

The regulator on its own (`benches/vreg.sp`: bias, vref, vreg and the V-to-I with the ring's DC
load; static sensitivity from operating points at vdd ± 50 mV; a few seconds each, about 6,030
steps):

| corner | VREG (V) | VREG per VDD (mV/V) | VBG per VDD (mV/V) | 0.3 mA step: droop (mV), to 2 % (ns) | SETTLE release (mV) | PD (µA) |
|---|---|---|---|---|---|---|
| tt | 1.624 | 75.9 | 39.9 | 10.7, 30 | −0.07 | 0.24 |
| ss | 1.608 | 98.4 | 45.0 | 9.4, 110 | −0.04 | 1.95 |
| ff | 1.630 | 75.3 | 38.2 | 9.7, 25 | −0.10 | 0.07 |

The slow tail at ss is the divider capacitor's pole-zero pair (a 2 % band of a 9 mV droop).

## First decision

The regulator meets the row at every corner (16.5 / 31.2 / 12.0 % against 50 %) and, on the
runs above, trades no met row for it: jitter 9.85 ps (9.79 before; stretch 9 ps still missed),
lock time 19.93 µs, power 7.85 mW, and every tune, loop and model row at tt met. It went into
the top (commit 4120430). Its cost: about 0.35 mW (the OTA's 84 µA, the divider's 45 µA, vref's 65 µA
more), the MIM of 10 + 8.8 + 2.5 pF and the 1 MΩ resistor, and one lock-detector window of
lock time.

Not run on this circuit: the loop and model benches at ss and ff, the duty and quad benches
(out of the configuration with the first-cut tap buffer), the block benches other than vreg,
and a PD run of the whole top with the regulator (see the report of this round). The
remaining pushing is the bandgap's (VREG follows VBG 1.96 times; VBG moves 38 to 45 mV/V), as
attempt 3 found.

## In the whole design, and why it was withdrawn

Runs on commit 4120430 (the regulator in the top; schematic; `signoff sim signoff/alaquad.toml
BENCH --corner C -j 1`, 2026-12-21):

- model at ss and ff: ugb 1.351 / 1.728 MHz, margin 62.0 / 59.6°, lock 19.93 µs, all met; the
  start-up from PD within 1 % by 1.27 µs at ss, against the bench's limit of 1.39 µs.
- pd at tt (with `rshunt=1e10`): 3,650 µA, the first-cut tap buffers' (not met, as before).
- **loop at ss: not settled.** Band 3, VCTRL for 750 MHz at 1.098 V (0.950 V without the
  regulator), the start 50 mV above it. After 1.25 µs the phase error's mean was −117.4 ps over
  the 20 cycles before the last 20 and −30.4 ps over the last 20, still moving: spread 21.5 ps
  against the settle row's 10, phase error 43.7 ps (lock row met), agreement with the model
  27.7 % against 20 (worst at the 9th reference edge), spur −70.4 dBc, power 7.53 mW; 51,588
  steps, 1,625 s. Without the regulator the same bench met all of these at ss (CI run of
  d512a52: 29.07 ps, 7.05 ps, 15.6 %).
- loop at ff: the run in lock stopped 0.35 ps short of its stop time (the bench wrote the stop
  time to six digits), a bench fault since mended; its figures were not read.

Two met rows (settle, agreement) would be lost at ss, so the regulator is out of the top again
(commit ad071b3); commit 4120430 keeps it as the record. The cause was not found in the time.
The curve's Kvco at the lock point was 106.5 MHz/V (110.8 without the regulator), so the loop's
small-signal gain there is about the same; what differs is that the lock point and the start
(1.15 V) now lie near the top of the V-to-I's range on VREG, where its followers' drains
(VREG − 0.3 V) approach triode at ss, and that the regulator carries the V-to-I's current
steps. What would be next: R2 or the band unit set so that 750 MHz at ss locks near
mid-window with the regulator (attempt 3 moved it from 1.185 to 1.087 V with R2 at l = 43), a
look at VREG during the ss lock run, then the loop at every corner before the top takes it.
