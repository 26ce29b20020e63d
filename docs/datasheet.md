# Alaquad — datasheet (first cut)

Quadrature clock generator for SKY130 at 1.8 V ± 5 %, −40 to 125 °C: one charge-pump PLL with
a four-stage differential current-steering-amplifier (CSA) ring makes 750 MHz I and Q clocks
(and their complements) from a 50 MHz reference, for four quarter-rate receiver lanes.

State of this cut: every block is a first-cut transistor circuit (schematic, estimated wire
loads, no layout), and the whole loop locks at the typical corner. The logic, the fitted model,
the noise estimate, the quadrature and duty benches and the layout are not built yet; they
stand in `signoff/pending`. Every figure below names the run that made it and whether it comes
from the model or the schematic.

## Ports (top, `spice/alaquad_pll.spice`)

| port | dir | level | what it is |
|---|---|---|---|
| REF_IN | in | CMOS, 50 MHz | reference from the pad (the benches drive it through 50 Ω with 100 ps edges) |
| EN | in | CMOS | PFD enable; low holds both flip-flops in reset (pump idle) |
| PD | in | CMOS | bias power-down, 1 = off |
| PRESET | in | CMOS | loop filter preset to mid-window (8/17 of VDD), 1 = on |
| SETTLE | in | CMOS | bypass of the V-to-I's bias low-pass during start-up, 1 = bypass |
| BAND0..BAND2 | in | CMOS | oscillator band, binary (BAND2 the MSB) |
| N0..N4 | in | CMOS | feedback ratio 12..16, binary (15 = 01111) |
| QTRIM0..QTRIM4 | in | CMOS | load trim of the Q-pair tap buffer (mid code 10000) |
| QCLK | in | CMOS | quadrature comparator clock |
| CLK_I, CLK_IB, CLK_Q, CLK_QB | out | CMOS | the four phases, each for 150 fF of spine |
| REF, FB | out | CMOS | the PFD's inputs (test and measurement) |
| VCTRL | analog | 0.2..1.6 V | control voltage (test pin) |
| HI, LO | out | CMOS | VCTRL above 1.2 V / below 0.5 V (at 1.8 V; 12/18 and 5/18 of VDD), updated on REF |
| QCMP | out | CMOS | quadrature comparator: 1 when VX > VXB (Q lags I by more than 90°) |
| VDD, VSS | supply | 1.8 V | |

Leaf cells (one file each in `spice/`): bias, refbuf, pfd, cp, lpf, vwin, v2i, csa_ring,
tapbuf, div, qdet, qcmp, with the ports of the architecture's table.

## Results

Figures from the schematic (kit devices with junction areas, estimated wire loads, no layout),
ngspice 45, one thread a run. "tune" is `benches/tune.py` and "loop" is `benches/loop.py`, from
the CI run of commit c1d39c9 on 2026-12-20 (`signoff run signoff/alaquad.toml`, which ended
SIGNOFF OPEN, with the planted fault caught); tt, ss, ff as the locked limits define them:
1.8 V 27 °C; slow, 1.71 V, 125 °C, high R and C; fast, 1.89 V, −40 °C, low R and C. CI
reruns every one of them through `signoff run`. Power is judged at tt only; the figures in
brackets are printed, not judged.

| row | limit | tt | ss | ff | from | state |
|---|---|---|---|---|---|---|
| tune_low: band 0 low | ≤ 600 MHz | 380 | 321 | 483 | tune, schematic | met |
| tune_high: band 7 high | ≥ 800 MHz | 1130 | 900 | 1448 | tune, schematic | met |
| tune_overlap: least band overlap | ≥ 10 % | 59.1 | 50.7 | 62.6 | tune, schematic | met |
| latched common-mode start (D1) | 8 of 8 bands | 8 | 8 | 8 | tune, schematic | met |
| lock_typ, lock: phase error, last 20 cycles | ≤ 100 ps | 24.9 | 14.7 | 21.8 | loop, schematic | met |
| settle_typ, settle: its peak-to-peak | ≤ 10 ps | 3.58 | 4.14 | 8.62 | loop, schematic | met |
| spur_dbc at 750 MHz | ≤ −35 dBc | −73.6 | −76.0 | −84.5 | loop, schematic | met |
| power_mw at 750 MHz, buffers and loads | ≤ 16 mW (tt) | 7.55 | (7.32) | (7.95) | loop, schematic | met |
| ugb, phase_margin, lock_time, agreement | | | | | model | not built (pending) |
| jitter | ≤ 12 ps rms (tt) | | | | noise estimate | not built (pending) |
| quad_after_trim, duty_low, duty_high | | | | | quad, duty benches | not built (pending) |
| logic and flow rows | | | | | logic | not built (pending) |

At 750 MHz the loop bench picks band 3 at tt (VCTRL 0.658 V), band 5 at ss (0.950 V) and
band 1 at ff (0.695 V). Kvco there, from the tune bench: 152, 102 and 251 MHz/V; over all bands
at mid-window it spans 122..204 (tt), 97..150 (ss) and 146..270 MHz/V (ff). The pump's window
(both currents within 10 % of their value at vdd/2) is 0.195..1.595 V at tt, 0.225..1.465 V at
ss and 0.195..1.705 V at ff.

The behavioural loop (`model/`, Verilog-A oscillator with the plan's curve, XSPICE PFD and
divider, the pump as currents; model, not transistors) locks with phase error 1.0 ps, spread
1.6 ps, lock within 100 ps at 0.28 µs, and a computed ugb of 1.96 MHz with 62.4° of margin
(R = 25 kΩ, C1 = 12.5 pF, C2 = 0.8 pF, Icp = 50 µA, Kvco 156 MHz/V, N = 15); these are not the
fitted model rows, which stay pending.


## Block figures (design benches, schematic)

Design benches in `benches/`, schematic, run with the kit's models at each corner on
2026-12-20 (tt / ss / ff unless stated). These are design runs, not sign-off rows.

| block | bench | figures |
|---|---|---|
| bias | `bias.sp` | unit current 10.3 / 10.4 / 10.7 µA (7.2 µA at ss −40 °C, 14.7 µA at ff 125 °C 1.71 V); start-up from PD release 127 / 171 / 98 ns; 0.04 mW |
| cp | `cp.sp` | Icp up/down 49.9/50.9, 50.6/51.2, 51.6/53.0 µA; window 0.195–1.595, 0.225–1.465, 0.195–1.705 V; mismatch −1.6 % at 0.85 V, 3.9 % worst over 0.45–1.25 V; 0.17 mW |
| lpf | `lpf.sp` | R / C1 / C2 = 25.0 kΩ / 12.5 pF / 0.81 pF (ss 29.9 / 14.1 / 0.91, ff 21.0 / 11.1 / 0.71); preset 8/17 of VDD in 0.66–1.18 µs |
| vwin | `vwin.sp` | trips 0.503 / 1.203 V at tt (5/18 and 12/18 of VDD); 0.013–0.018 mW |
| refbuf | `refbuf.sp` | REF_IN to REF 127 / 163 / 100 ps |
| pfd | `pfd.sp` | UP and DN pulses at zero offset 356 / 452 / 291 ps (≥ 150 ps, no dead zone); UP/UPB skew 5.8 / 11.3 / 7.1 ps |
| div | `div.sp`, `div_start.sp` | ratios 12–16 exact at 0.75, 1.2 and 1.6 GHz at every corner and both crossings; CK to FB 242 / 312 / 193 ps; 0.12 mW; starts from forced states |
| v2i, csa_ring | `tune.py` | see Results; ring 1.18 / 1.38 / 0.98 mA at 750 MHz |
| tapbuf | `tapbuf.sp` | duty 50.24 / 50.09 / 50.27 %; OUTP/OUTN skew −3.2 / −1.2 / −3.6 ps (budget 1.3 ps: **not met**); trim LSB 1.18 / 1.36 / 0.97 ps; 1.45 / 1.31 / 1.62 mW with 150 fF |
| qdet | `qdet.sp` | 20.9 / 20.8 / 21.7 mV per degree; ripple 0.26 / 0.14 / 0.49 mV p-p (≤ 0.5); 0.43 mW |
| qcmp | `qcmp.sp` | decisions right at ±0.1 mV; offset σ about 2.2 mV (Pelgrom estimate; 12 mismatch samples at tt gave 1.7 mV) |


## Changes from the original CSA ring

The oscillator carries the current-steering amplifier ring of Yang et al. (a three-stage
ring in 0.8 µm CMOS for 3 V and 5 V; each half an NMOS input and a diode-connected NMOS load
under a PMOS source) into SKY130 at 1.8 V. Each change and its reason:

| change | reason |
|---|---|
| Four differential stages instead of three single-ended ones, with the outputs crossed once around the loop | Quadrature: four stages give eight phases 45° apart, so I (S1) and Q (S3) are 90° apart by construction; the crossing makes the differential loop's inversion count odd. |
| A cross-coupled NMOS pair across each stage's outputs, beside the diode loads (W: input 1.7, diode 1.15, cross 0.9 µm) | Eight plain halves form one loop of eight inversions and latch at common mode (design review D1). The pair makes the common-mode loop gain 0.83 (below 1) and the differential gain about 7 (above √2). |
| Stage currents from a V-to-I (native NMOS followers degenerated by res_high_po, into regulated PMOS references) instead of a control voltage on the source gates | A linear Kvco over the whole pump window at every corner; an nfet_01v8 would be dead below about 0.7 V (D5). |
| Three binary bits of band legs (1, 2, 4 units) from a band-unit current that is a replica of the V-to-I driven by a fixed fraction of VDD | Range over process, supply and temperature with a modest Kvco; band step and in-band span are ratios of like devices, so adjacent bands keep their overlap over corners (D5). |
| Sources and legs in pfet_01v8_lvt at l = 0.5 µm; NMOS at l = 0.2 µm | 1.8 V headroom: the V-to-I's followers stay saturated at the window's top; flicker of the current sources; the NMOS length that keeps 750 MHz near 1 mA. |
| Identical tap buffers on all four stages (AC-coupled inverter chains with a duty-cycle corrector and a 5-bit load trim) | CMOS clocks for 150 fF of spine, equal loading of every stage, duty held at 50 % (D3), and the quadrature trim. |

## Benchmark: the transistor loop at one corner

The closed transistor loop at one corner is the project's heaviest run: about 650 transistors
(ring 118, four tap buffers 232, divider 73, PFD 44, window detector 50, comparator 39, pump
28, detector 24, V-to-I 17, bias 15, filter 7, reference buffer 4), trapezoidal integration with KLU, at most 25 ps a
step (about 50 steps a 750 MHz cycle), one ngspice thread.

| run (loop bench, schematic, 2026-12-20) | simulated | steps | lock run | whole bench |
|---|---|---|---|---|
| tt, CI run of commit c1d39c9 | 1.40 µs | 64,340 | 1,440 s (24 min) | 1,798 s (30 min) |
| ss, CI run of commit c1d39c9 | 1.40 µs | 58,478 | 1,175 s (20 min) | 1,389 s (23 min) |
| ff, CI run of commit c1d39c9 | 1.40 µs | 83,346 | 3,233 s (54 min) | 3,851 s (64 min) |

At tt the whole bench just meets the aim of 30 minutes on one thread; ff does not (more steps,
and slower ones, at the fast, cold corner). The same runs outside CI, on a machine shared
with more runs, gave lock runs of 1,447 s (tt), 977 s (ss) and 3,853 s (ff). The whole CI run
(install, build, 78 tests, sign-off with the three loops side by side, the fault) took 4,433 s.

The whole bench adds three short runs on the same top before the lock run: the band sweep at
mid-window (96 ns), the chosen band's curve (60 ns) and the free-running phase (70 ns). The
wall times were taken on the 8-core machine while four to six other single-thread ngspice runs
shared it; the first all-transistor loop, with the first divider (200 transistors) and PFD (82),
took 30 minutes for the lock run alone at tt. CI prints its own wall time.


## Start-up sequence and register map

Not built yet: they come with the logic (`alaquad_ctrl`), which is in `signoff/pending`.
