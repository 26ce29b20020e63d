# Alaquad — datasheet

Alaquad is a quadrature clock generator for SKY130 at 1.8 V ± 5 %, −40 to 125 °C. One
charge-pump PLL with a four-stage differential current-steering-amplifier (CSA) ring makes
750 MHz I and Q clocks and their complements from a 50 MHz reference (N = 15; 12..16 gives
600..800 MHz) for four quarter-rate receiver lanes that sample on all four edges. The logic
(`alaquad_ctrl`, SystemVerilog, clocked by the reference) starts the loop, searches the band,
detects lock and loss of lock, and trims the quadrature.

State of this release: every analog block is a transistor circuit on the kit's devices
(schematic, with junction areas and estimated wire loads; the ring and its tap buffers are not
drawn yet), the logic is RTL, the fitted model runs at every corner and the noise estimate at
typical.
What is not met or not built is listed, with its reason, in `signoff/pending`. Every figure
here names the run that made it and whether it comes from the model, the schematic or an
extracted layout; no figure comes from an extracted layout yet.

## How it works

You give the IP a 50 MHz reference on REF_IN and the logic's reset. From reset the logic holds
the loop open with the filter preset to the middle of the window (PRESET), lets the bias and the
V-to-I settle for 2 µs with their filters bypassed (SETTLE), then searches the band: it sets each
band bit in turn, MSB first, counts the divided clock over 128 reference cycles against 128, and
keeps the nearer of the two bands around the target. It then closes the loop (EN), with the pump
current that its fixed table gives that band (ICP), and waits for lock: four 64-cycle windows
with the count within ±1 and VCTRL inside the window detector's limits. On a 10 µs time-out it
steps the band the way the count shows, once each way, then raises band_fail. Once locked it
trims the quadrature: a successive approximation over a signed code k (−32..31) driven by the
comparator's decisions, each 6 or more reference cycles after a code change, a check of the code
one below and two above the result (they must decide opposite ways, else qcal_fail), and then the
half-unit load (QHALF). k sets both buffers' banks, Q's (QTRIM) at 16 + ⌈k/2⌉ and I's (ITRIM) at
16 − ⌊k/2⌋, clamped to 0..31, so that the I–Q spacing moves one unit a step over about ±30
units. Loss of lock or of the reference drops `locked`, raises a sticky flag and restarts the
search.

The ring's four differential stage outputs S1..S4 are 45° apart: I comes from S1 and Q from S3.
All four stages carry the same input network, chains and trim loads, so every stage sees the
same load: I and Q the full tap buffer (`tapbuf`, with its e sensor and corrector), S2 and S4
its chains alone (`tapbuf_tap`): S2's clocks the divider and S4's drives a copy of the divider's
input. The quadrature detector loads I, IB, Q and QB alike.

## Block diagram

```
            +--------+       UP,UPB  +------+ VCTRL  +-----+ VP,VPB +----------------+ S1 +--------+ CLK_I, CLK_IB
 REF_IN --->| refbuf |-REF->+-----+->|  cp  |--+---->| v2i |------->|   csa_ring     |--->| tapbuf |--> spine, 150 fF each
            +--------+      | pfd |  | ICP  |  |     +-----+        | 4 diff. CSA    | S3 +--------+ CLK_Q, CLK_QB
                       FB ->+-----+->|      |  |  +-----+  +------+ | stages, cross- |--->| tapbuf |--> spine, 150 fF each
                        ^    DN,DNB  +------+  +--| lpf |  | vwin | | coupled loads, | S2 +--------+ (QTRIM, QHALF; ITRIM on I)
                        |                      |  +-----+  +------+ | 3 band bits    |--->| tap    |--CK--+
                        |  +-----+ N[4:0]      +----------->HI, LO   |                | S4 +--------+      |
                        +--| div |<------------------------------------------------------| tap    |-> copy of div input
                           +-----+ TSPC 12..16                        +----------------+    +--------+      |
                              ^                          vref --VBG--> v2i    ^ BAND[2:0]                  |
                              +---------------------------- CK ---------------|----------------------------+
   CLK_I, CLK_IB, CLK_Q, CLK_QB --> qdet (XOR, XNOR, two RC sections) --> qcmp (clocked) --> QCMP
   bias (beta multiplier) --> NB, PB; alaquad_ctrl (RTL, REF clock) drives EN, PD, PRESET, SETTLE, BAND, N, ICP, QTRIM, QHALF, ITRIM, QCLK
```

## Design

### Oscillator (`csa_ring`)

Four differential CSA stages. Each half is an NMOS input MI (gate the input, drain the output),
a diode-connected NMOS load MD and a PMOS source MP gated by VP from the V-to-I, plus three
binary band legs (1, 2, 4 units of a PMOS gated by VPB) behind PMOS switches at VDD; a
cross-coupled NMOS pair MX sits across each stage's outputs. With every gate and drain at the
balanced level the three NMOS carry currents in the ratio of their widths, so the common-mode
gain is W(MI)/(W(MD) + W(MX)) = 0.83, below 1, and the differential gain W(MI)/(W(MD) − W(MX))
about 6.7, above √2: eight plain halves in one loop would latch at common mode (design review
D1), these do not. S(k) drives stage k + 1 uninverted and S4 drives stage 1 crossed, so the
differential loop has an odd number of inversions. The NMOS are lvt at l = 0.2 µm, MD and MX
wide enough that the high level stays near 1.17 V at the top band at 1.71 V, so the sources
stay saturated over the cycle (design review L7: the ring's supply current varies by 1.3..2 %
over a cycle at 750 MHz, tune bench 2026-12-20); the sources and legs are pfet_01v8_lvt at
l = 0.75 µm (half the channel-length modulation of l = 0.5, for supply pushing) and copies 1:1
of the V-to-I's references. One multi-finger leg per band bit shares its drains. At 750 MHz
the ring draws 1.09 / 1.29 / 0.95 mA at tt / ss / ff (tune bench, schematic, 2026-12-20).

### V-to-I (`v2i`) and reference (`vref`)

I(VP) = (VCTRL − Vgs)/R1 + (VF − Vgs)/R2 and I(VPB) = (VF − Vgs)/R3: native nfet_03v3_nvt
source followers degenerated by res_high_po (R1 : R2 : R3 = 40 : 50 : 30 squares). The native's
Vgs is about 0 to 0.15 V, so the slope 1/R1 holds down to the bottom of the pump's window (an
nfet_01v8 would be dead below about 0.7 V, design review D5). Each reference PMOS (M0P for the
stage sources, M0B for the band unit) is regulated: its drain X drives a PMOS level shifter MD
biased by Is from NB, so VP = X − Vsg(MD) and the follower's drain stays above VCTRL at the top
of the window. The ring copies M0P and M0B 1:1.

VF is VBG from `vref`, a sub-1 V Banba bandgap: equal PMOS currents into a pnp in parallel with R2
and into R1 plus eight pnp in parallel with R2, an OTA holding the two nodes equal, and an output
copy into R3: VBG = R3 (VBE/R2 + VT ln 8/R1), about 0.82 V, with R2/R1 about 6.8 to cancel the
temperature slope. It holds 0.814..0.828 V (±0.9 %) over the tt, ss and ff models, 1.71..1.89 V
and −40..125 °C (operating points, 2026-12-20), and starts within 125..300 ns of PD falling.
Base and band currents then go as VBG/R, like the in-band span (window/R1): step and span are
ratios of like resistors over process and temperature (design review F1), and neither the
supply nor µ enters them (L2). VF reaches the followers through about 680 kΩ and 2.9 pF
(about 80 kHz), so the bandgap's noise near the loop's 2 MHz crossover is cut about 16 times;
SETTLE shorts that resistor during start-up, as it does the ~100 kHz filter on NB (design review
D6). The Is sinks are two l = 1 devices in series, for less flicker at the same current. PD = 1
opens switches at the bottom of R1, R2 and R3 and turns vref off: the V-to-I and vref draw under
1 nA, the ring 6 nA (start-up bench, tt, 2026-12-20).

Supply pushing is not yet half of Kvco (pending after four recorded attempts): the ring's
sources are VDD-referred and their Vsd follows VDD while the references' does not, the
followers' drains follow VDD, and the bandgap moves 40 mV/V (`docs/attempts/supply_pushing_1.md`
to `_4.md`). Attempts 3 and 4 put the ring and its V-to-I on a regulator, VREG = 1.96 times the
bandgap's voltage (about 1.62 V), from a PMOS pass device with an lvt OTA and a Miller
capacitor. Attempt 4 (commit 4120430, withdrawn in ad071b3) filtered the regulator's reference
through 1 MΩ and 10 pF (bypassed while SETTLE is high), quartered its feedback divider's
resistors with 8.8 pF across the upper one (a zero near 1 MHz), doubled the Miller capacitor
and made vref's output eight units strong. On the tune bench it gave 16.5 / 31.2 / 12.0 % of
Kvco at tt / ss / ff, with a jitter estimate of 9.85 ps at tt and the model's rows met at every
corner (schematic, 2026-12-21); but with it the loop at ss, locking at VCTRL 1.10 V, had not
settled at the end of its 1.25 µs run (spread 21.5 ps against 10, agreement 27.7 % against 20),
so it is not in this release.

### Charge pump (`cp`)

Current steering: UP = 1 steers the PMOS source into VCTRL, UP = 0 into VREP; DN = 1 steers the
NMOS sink from VCTRL, DN = 0 from VREP. The sources never switch off and the replica buffer
holds VREP at VCTRL, so the source drains do not move when a switch changes side and no charge
is shared onto VCTRL. ICP2..0 switch legs of 5, 10 and 20 µA on beside a 35 µA base, in the
source and the sink alike (Icp = 35..70 µA); a leg is switched at its gate, so no switch sits in
a current path and the steering keeps its cancellation. The buffer is a folded-cascode stage
with a native NMOS input pair (its drains near VDD, so it works across the window) followed by a
class-AB common-source output (a Monticelli floating pair), which sources and sinks more than
70 µA: the first cut's buffer lost 60..190 mV at the top of the window at fast-hot and sourced
only about 20 µA (design review L8). Pump bench, tt, 2026-12-20: 34.9 / 35.6, 49.8 / 50.7 and
69.6 / 70.8 µA up / down at codes 0, 3 and 7, window 0.20..1.59 V, mismatch −1.5 % at 0.85 V and
3.1 % at worst over 0.45..1.25 V, replica error under 1 mV at the full current, static phase
offset −25.4 ps driven from the PFD.

### Tap buffer (`tapbuf`)

Two chains, INN → OUTP and INP → OUTN, each behind the first cut's input network (20 fF of MIM
into a small inverter i1, so the ring's load is the first cut's), i1 self-biased at its own trip
through 150 kΩ, then i1b, i2 on the trim node C, i3 and i4 into the 150 fF spine. The chains are
cross-coupled strongly at C and D and weakly at the outputs, so the pair leaves complementary and
with like edges (the pair duty term stays small). The corrector senses the pair's rising-edge
error itself (design review C1, C2): an SR latch set by OUTP rising and reset by OUTN rising,
pulled low directly by NMOS stacks, gives avg(Q) − avg(QB) = 2e·VDD/T, 0.37 ps a mV at
750 MHz, with e = t(OUTN↑) − t(OUTP↑) − T/2. One OTA (pair nfet 16/6 µm, mirror pfet lvt 10/14
µm, 9 µA, doubled while SETTLE is high) integrates that on 1.6 pF and steers ±0.55 µA into the
two chains' input nodes, about ±30 ps of e, so e is nulled whatever its source (the ring's
halves, the chains). There is no common-mode duty loop: the output stage is centred for the
48..52 % rows. The trim unit is two half units on C (16, 8, 4, 2 and 1 units), each a minimum
NMOS switch into a PMOS gate cap 0.68 µm wide, and HALF switches one half unit; every buffer
carries them, so the ring's taps are loaded alike. The I and Q buffers' banks are the two halves
of the trim (design review B3): the logic's signed code k sets Q's at 16 + ⌈k/2⌉ and I's at
16 − ⌊k/2⌋, one unit of I–Q spacing a step; HALF is used on Q only. The unit is 1.25 times the
first one's (B3), so that the range holds the code's spread: the cap devices grew 1.62 times
(0.42 to 0.68 µm), since the switch itself carries about 0.7 ps of the first unit's 1.22 ps and
1.25 times the width gave only 1.09 times the step. PD parks both chains low with every node at
a rail. The corrector's offset is 0.50 mV σ (0.19 ps of e) over 30 mismatch operating points at
tt (`tapbuf_offset` in `blocks/blocks.toml`). The design, its runs and what would be next are in
`docs/attempts/quad_after_trim_2.md` (attempt 1 was the first-cut buffer).

S2 and S4 take `tapbuf_tap` (design review B2, in the same file): the same input network, chains,
trim loads (tied at mid code, HALF off) and cross inverters, without the e sensor, its averages,
the corrector and the steering, since nothing reads S2's or S4's e; the ring sees the same load
at every tap (the steering's ~0.5 fF aside). The bands move up 0.6 to 0.8 % with it (tune bench
at tt, `signoff sim signoff/alaquad.toml tune --corner tt`, schematic, 2026-12-22, commit c8c660b
against a23826f with four full buffers): band 0 from 429.1 to 432.6 MHz, band 7 to 1348.4 from
1340.7 MHz, least overlap 43.91 against 43.85 %, band 1 at 750 MHz at VCTRL 1.108 V against
1.135 V (Kvco 174.3 against 173.2 MHz/V), supply pushing 106.7 against 107.1 % of Kvco.

Buffer bench (schematic, nominal, working tree of 2026-12-21, recorded there): duty 50.35 /
50.8 / 50.11 % at tt / ss / ff, e 0.007 / 0.345 / −0.033 ps, delay 518 / 658 / 383 ps, trim LSB
1.22 / 1.36 / 1.04 ps and half step 0.61 / 0.66 / 0.53 ps with the first unit (each step read
against the windows on either side of it; `signoff sim blocks/blocks.toml tapbuf` at each corner,
commit fe7eee3's circuits, 2026-12-22). With the unit 1.25 times larger (commit 22d9216's
buffer, same command, schematic, nominal, 2026-12-22): LSB 1.52 / 1.67 / 1.31 ps (1.25 / 1.23 /
1.26 times), half step 0.76 / 0.81 / 0.67 ps, range over the 31 units 44.5 / 50.4 / 38.7 ps,
delay 522 / 662 / 387 ps, duty and e as before (50.35 / 50.83 / 50.10 %, 0.007 / 0.339 /
−0.034 ps), power 3.00 / 2.78 / 3.32 mW; the same bench on the first unit at tt gave LSB 1.216 ps
and range 35.5 ps (commit 3a46895). Power with the first unit 2.96 / 2.75 / 3.28 mW with 150 fF
a side (against the plan's 1.5 mW: the sensor takes about 0.9 mW), PD current 0.0099 / 0.18 /
0.0021 µA. In the whole top the four buffers brought the loop's power at tt from 7.47 to
13.48 mW (loop bench, CI run of commit 28422ee), within the 16 mW row; with the detector sized
for mismatch it was 14.05 mW (CI runs of commits a7cc440 and 83a6442). With S2 and S4 on
`tapbuf_tap` and the larger trim unit it is 12.06 mW, 1.99 mW less (loop bench at tt,
`signoff sim signoff/alaquad.toml loop --corner tt`, design run of commit c8c660b, 2026-12-22,
schematic; lock 20.54 ps, spread 1.19 ps, spur −86.2 dBc, agreement 13.3 %).

In the quad bench S2's and S4's buffers are `tapbuf_tap`, as in the top (design review B2): the
same chains, trims and cross inverters, without the sensor, its averages, the corrector and the
steering. No row reads their outputs. A/B at tt, nominal, against full buffers there (the quad
bench's first run and its settled window before the search, in a scratch copy of the deck;
design runs of commit 48121e1's circuits, 2026-12-22, schematic): e 0.044 / 0.120 ps (I / Q)
with the taps against 0.017 / 0.120 ps, duties of I, IB, Q, QB within 0.004 % (50.163, 50.156,
50.169, 50.151 % against 50.159, 50.159, 50.168, 50.150 %), before_deg 0.053 against 0.020°
(0.12 ps of spacing, within the window's noise), the pairs' duty term 0.0001 % in both: within
the 0.06 ps and 0.01 % that the load replicas gave. The ring runs 0.6 % faster with the taps at
one VCTRL (754.8 MHz at 0.421 V; VCTRL 0.3915 against 0.4210 V for 750 MHz), as with the replicas.

On the ring, with the correctors settled (duty and quad benches with T_MAX 450 ns and no step
budget, ten samples at each corner, the circuits of commit 053bc83, design runs of 2026-12-22;
the table is in `docs/attempts/quad_after_trim_2.md`): the correctors settle in 123 to 427 ns
from the benches' start, against the 170 ns (tt) that the benches' step budgets buy, which is
why the CI runs are not measured (the tries at a faster corrector and what sets its settling:
`docs/attempts/corrector_settling.md`). Settled, the duty is 49.85..50.99 % and the pairs' duty term at
most 0.147 % in every run; \|eI\| + \|eQ\| is 0.37..3.02 ps, over 1.3 ps in 12 of 28 runs (the
sensor's offset in place). With the detector's gates on the bench's I and Q (23 fF a phase; the
same kind of design runs on commit d208332's circuits, 2026-12-22) 27 of 30 runs settle (123 to
363 ns): duty 49.73..50.99 %, the pairs' duty term at most 0.157 %, \|eI\| + \|eQ\| 0.27..3.91 ps,
over 1.3 ps in 16 of 27, the slower output edges making the sensor's offset larger in time.
After the trim search the quadrature error is 0.28..2.01 / 0.42..2.82
/ 0.21..1.47° at tt / ss / ff in the 25 runs that finished, over 1.5° in 3 and 5 samples at tt
and ss, and in several samples larger than before the trim: the first detector's own zero moved
up to 1.6° with mismatch. With the detector sized for mismatch (attempt 3,
`docs/attempts/quad_after_trim_3.md`; the same kind of design runs on commit af18f3b's circuits)
the error after trim is 0.15..0.89 / 0.31..0.98 / 0.20..0.91° at tt / ss / ff in the 28 of 30
runs that settled (the other two, unsettled before their search, 0.65 and 1.46°): the row is met
in every settled run, though not in CI, where no run settles within the step budget.

The crossing skew (OUTP rising against OUTN falling, the `pair_skew` row) is (d − ½)·T for two
chains at a common duty d: it moves no rising edge and the quadrature row does not see it
(design review C1). This buffer, centred at 50.3 % at tt, has 4.1 ps of it on I and Q; the
row stays pending with its three earlier attempts (`docs/attempts/pair_skew_1.md` to `_3.md`).

### Bias (`bias`)

A constant-gm (beta-multiplier) reference with start-up and power-down. NB is the gate
voltage of the NMOS unit mirror (nfet_01v8 w=4 l=1, source at VSS), which sinks 10 µA; PB is
the gate voltage of the PMOS unit mirror (pfet_01v8 w=8 l=1, source at VDD), which sources
10 µA. Both unit devices sit in the core itself, so a mirror elsewhere copies the core current
1:1. The core is a unit NMOS diode and a four-unit NMOS degenerated by RS, under a 1:1 PMOS
mirror: I = 2/(µn·Cox·(W/L)·RS²)·(1 − 1/√K)² with K = 4, so gm of the unit NMOS is 1/RS,
independent of supply and threshold. The current itself goes as 1/(µ·RS²): about 10 µA at tt,
ss and ff, but −30 % slow-cold and +45 % fast-hot, and every mirrored current follows. That is
why the ring's currents do not come from it (they come from the V-to-I and `vref`) and why the
pump is set per band. PD = 1 pulls NB to VSS and PB to VDD and stops the start-up.

### Reference buffer (`refbuf`)

REF_IN comes from the board through 50 Ω with about 100 ps edges; two static inverters restore a
sharp rail-to-rail edge, so the PFD's edge timing is set here and not by the source. It does not
invert. The first stage is small (REF_IN sees about 4 fF) with p/n = 2.4, so its threshold sits
near VDD/2 and a slow or ringing source edge is cut at mid-swing; the second drives the PFD's
REF input and its wire. About 0.1 mW at 50 MHz.

### Phase-frequency detector (`pfd`)

Tri-state: two true-single-phase resettable flip-flops with D = 1 (one on REF, one on FB), an
OAI21 reset gate with EN, and a two-inverter delay in the reset that keeps both pulses at least
150 ps wide at zero phase error (no dead zone). EN low holds both flops in reset. UP = 1 when
REF leads FB. In each flop X is high while CK is low and RST is low (armed) and RST pulls it
low; Y (= not Q) falls when CK rises with X armed; Q = not Y. Once CK has risen, X and Y hold
each other, and a small keeper inverter from Q holds Y while CK is low. After a reset that ends
while CK is still high, X stays low (its pull-up goes through CK) and the flop waits for the
next rising edge; that low X is the one node left floating, for at most the rest of CK's high
half (checked at ff, 125 °C, 1.71 V). An edge that arrives while RST is high is lost, the usual
PFD limit near 2π; at 50 MHz that window is under 5 % of a period. The outputs: UPB = not Q_u,
UP = not(TG(Y_u)), where an always-on transmission gate stands in for the delay of Q's inverter,
so UP and UPB switch together. 44 transistors.

### Loop filter (`lpf`)

VCTRL — R — NC1 — C1 — VSS, and C2 from VCTRL to VSS: R = 25 kΩ (res_high_po w = 1, 75.9 µm),
C1 = 12.5 pF (eight equal cap_mim_m3_1 squares of 27.8 µm), C2 = 0.8 pF (one square of
19.85 µm). Zero 1/(2πRC1) = 0.51 MHz, pole (C1 + C2)/(2πRC1C2) = 8.5 MHz around a crossover
near 2 MHz. PRESET = 1 drives VCTRL and NC1 from a res_high_po divider (8/17 of VDD) through two
transmission gates, so C1 settles without R in its path (τ about 0.2 µs instead of 1 µs). The
divider draws only while PRESET = 1 and PD = 0.

### Window detector (`vwin`)

HI = 1 when VCTRL is above 14/18 of VDD (1.40 V at 1.8 V), LO = 1 when it is below 3/18 (0.30 V).
The trips were at 12/18 and 5/18 in the first cut; that lock window was narrower than the
pump's (0.475..1.14 V at 1.71 V), and at ss 750 MHz fell in a gap inside it, so the logic could
never say locked. At 3/18 and 14/18 the window lies inside the pump's at every corner (vwin
bench, 2026-12-21: 0.301 / 1.395 V at tt, 0.288 / 1.327 V at ss, 0.316 / 1.465 V at ff).
Two StrongARM comparators clocked by REF (reset while low, decide on the rising edge), each
followed by equal inverters and a NOR SR latch that holds the decision for the whole cycle.
The references come from a res_high_po ladder of 18 like units. The comparators see VCTRL
through two 100 kΩ / 0.5 pF sections (about 0.15 µs of lag), which keep their kickback off the
loop filter. Native NMOS input pairs (Vgs about 0.1..0.3 V) let one design work at 0.5 V and at
1.2 V. PD = 1 opens the ladder at its top.

### Divider (`div`)

N = 12..16 (N[4:0] binary). A 3/4 dual-modulus prescaler (two TSPC flops at full rate), a
2-bit Johnson counter clocked once per prescaler cycle, a static mode decode, one retiming
flop and a power-down path: 82 transistors. The TSPC flops (Yuan-Svensson) have no output inverter: their stage-3
node is the state, Q = not D at the rising clock edge. Prescaler, clocked by CKI (CK buffered),
bb = not b: a' = b | (not a & not M4), b' = not a; M4 = 1 divides by 4, M4 = 0 by 3, and every
state is in the loop in both modes (no lock-up state). Counter, clocked by bb: c' = d,
d' = not c. Mode: M4 = N4 | N1·d | N0·c·not d, so N = 12 + 2·N1 + N0 for N[4:0] = 011xx and 16
for 10000 (N2 and N3 enter no gate; the logic refuses other values). FB is d retimed by CKI:
one rising edge every N CK cycles, and CK to FB is one buffer, one clk-q and the output
inverter, whatever the counter's delay. The full-rate paths are one CK period each; at ss,
1.2 GHz, d settles 290 ps after the CKI edge and M4 520 ps after it.

Power-down. PD = 1 makes the first clock stage, NAND(CK, PDB), hold CKB high and CKI low
whatever CK does: its foot (w = 4, eight times the CK device) opens, so a CK left at mid-rail
draws no current there. With CKI low every flop's first two stages are static and only the five
stage-3 state nodes float; one minimum device each holds them at a rail: b and fbz high, a, c and
d low (b high keeps bb, the counter's clock, low; fbz high leaves FB low). The held state is one
of the cycle's, so at PD's fall the divider counts from a known state: the first FB edge comes
3.4 ns (750 MHz, N = 15) and 1.2 ns (1.9 GHz, N = 12) after PD falls at tt, and the first whole
period is right (div_start cases 7 and 8, at every corner). In PD the divider draws 0.0029 /
0.053 / 0.00056 µA at tt / ss / ff with CK held at 0, VDD/2 or VDD (div bench); before the path,
with its clock parked, its nodes sat mid-rail and drew 157 µA at ff. The path costs 7.5 / 11.5
/ 4.7 ps of CK to FB at tt / ss / ff; CK's own gates are unchanged, and PDB's inverter is
div_inv_s, which keeps that subcircuit in the sign-off netlist for the top's replicas on CKB,
CK4 and CK4B. With PD = 0 and CK held between about 0.9 and 1.8 V the divider has no ordinary DC
solution (its flops' dynamic nodes float), so benches start the tap buffers at a rail.

Divider bench (schematic, commit e98edb4, 2026-12-21): every ratio N = 12..16 right at 300, 750,
1200, 1600 and 1900 MHz at tt, ss and ff (`fb_wrong_count` 0); CK to FB 190.5 / 253.8 / 146.0 ps
and 0.120 / 0.112 / 0.130 mW at 750 MHz, N = 15; from forced states and from PD it reaches its
cycle at 750 MHz (N = 15) and at 1.9 GHz (N = 12) at every corner (benches/div.sp and
div_start.sp).

### Quadrature detector (`qdet`)

VX is the average of XOR(I, Q), VXB that of XNOR(I, Q). With Q lagging I by φ (0..180°) the
XOR is high φ/180 of the time, so VX − VXB = (2·VDD/180)·(φ − 90°), about 20 mV per degree at
1.8 V, positive when Q lags by more than 90°. Two static complementary gates on the true and
complement inputs, each followed by an identical two-inverter buffer; every input drives one
top and one bottom NMOS and one top and one bottom PMOS, so I, IB, Q and QB see the same gate
load, and the XOR and XNOR pulse-width errors are equal and cancel in VX − VXB. Each side is
filtered by two RC sections of kit res_high_po and MIM units: R1 about 10.5 kΩ with C1 about
1.26 pF (τ1 ≈ 13 ns), R2 about 63 kΩ with C2 about 0.23 pF (τ2 ≈ 14 ns). The differential
ripple at 1.5 GHz goes as 1/(τ1·τ2); τ1·τ2 ≈ 190 ns² keeps it under 0.5 mV at ff. The second
section isolates the first from the comparator's kickback.

The gates are sized for mismatch. Each edge's delay mismatch moves a pulse's width, and 1° is
3.7 ps; with the first sizes (0.84 / 2.5 µm gates, 0.6 / 1.5 µm first inverters) the detector's
own zero moved −32.2..+19.7 mV over ten mismatch samples at tt (about −1.6..+1.0°; block bench,
design run of 2026-12-22), against the 0.5° that design review C1 gives the detector, the
comparator and the ripple together. Every XOR device and first inverter is now four times as
wide (3.36 / 10 µm and 2.4 / 6 µm); the output drivers stay (at four times they gave no less
offset and 0.38 mW more). Block bench (`qdet` in `blocks/blocks.toml`, ideal edges, schematic,
2026-12-22, commit af18f3b):

| figure | tt | ss | ff |
|---|---|---|---|
| gain (mV/°), one detector's 2.4° step | 20.44 | 19.63 | 21.32 |
| offset with mismatch, ten samples (mV) | −4.68..+4.75 | −6.38..+6.49 | −3.53..+3.63 |
| the same in degrees | −0.23..+0.23 | −0.33..+0.33 | −0.17..+0.17 |
| ripple (mV p-p) | 0.27 | 0.14 | 0.49 |
| settling after a 2.4° step to 0.1° (ns) | 79.8 | 104.5 | 61.1 |
| input charge a phase, as a capacitance (fF) | 23.3 | 23.2 | 23.5 |
| power (mW) | 0.83 | 0.77 | 0.90 |

The bench's `gain_mv_per_deg` takes two detectors (at −2 and +2°), so with mismatch their
offsets enter it: that, not the detector, gave the spread of 10 to 31 mV a degree read in the
first round; `step_gain_mv_per_deg` takes one detector's own step and stays at 20.4 mV a degree
in every tt sample.

### Quadrature comparator (`qcmp`)

A StrongARM latch and a NOR SR latch: CLK low resets the StrongARM and the SR latch holds; on
CLK's rising edge OUT is set for the whole cycle, 1 when INP > INN. Input common mode about
VDD/2. Offset (Pelgrom, the kit's mismatch model): input pair 8 × 1 µm, 1.68 mV; latch NMOS,
divided by the pair's gain before they turn on, 1.2 mV; latch PMOS, 0.7 mV; about 2.2 mV σ in
all (limit 3 mV). About 25 µW at 50 MHz.

### Logic (`rtl/`)

Modules `seq` (the sequencer above), `bandsearch`, `lockdet`, `qtrim`, `regs` and `fbcount`, one
a file, under `alaquad_ctrl`. The FB domain is a Gray counter on FB read by REF through two
flops, with differences taken modulo 1024 (10 bits: 394 counts at 154 MHz, the fastest FB the
plan allows). The watchdog: REF toggles a flop every 4 cycles; each 80 ns level is longer than
the slowest FB period (50 ns), so FB sees every level (a toggle on every REF edge would alias
at FB = REF/2); ref_lost rises after 32 FB cycles with no change (about 0.7 µs at 50 MHz) and
clears after 4 changes, and EN and `locked` are gated by it directly, since the REF domain can't
act while REF is stopped. On a lock-wait time-out the band steps up when the last window's count
is low, or is on target with HI set, and down otherwise. The trim (`qtrim`, design review B3)
searches the signed code k (−32..31) by successive approximation over c = k + 32, MSB first from
k = 0; each decision sets k (both banks: QTRIM = 16 + ⌈k/2⌉, ITRIM = 16 − ⌊k/2⌋, clamped to
0..31, so QTRIM − ITRIM = k within the clamps), waits 8 REF cycles, holds QCLK high for 3 and
reads QCMP through two flops. QCMP = 1 means Q is late, so k is too high and the bit on trial
clears. A result pinned at −32 or +31 raises qcal_fail; otherwise k = r − 1 and then
k = min(r + 2, 31) must decide 0 and 1, and QHALF is tried at r and kept if it decides 0: nine
decisions, 99 cycles. On a failed trim k goes to 0 (mid code on both banks) with QHALF off. The
wait stays that of the Q bank alone (QCLK rises 160 ns after a code change), although the
search's largest step grows from 8 codes to 16 units (k = 0 to ±16: 2.9 to 7.2° at ss), and a
retrim from an end of the range steps about 30 units to k = 0: the detector settles a 2.4° step
to 0.1° in 104.5 ns at ss (its block bench), which leaves an estimated 0.5 % of a step, 0.04 to
0.07°, at the decision (two equal poles assumed). A decision that residue can turn is one whose
trial code lies within it of the null, and the result then moves by no more than the residue,
against a half unit of 0.23° at ss. `rtl/alaquad_ctrl_cosim.sv` wraps the logic for ngspice's
d_cosim with one input vector {qcmp, lo, hi, fb, ref, rst_n} and one output vector (32 bits, EN
first, ITRIM at [31:27]); Icarus lists a vector's bits MSB first.

### Logic implementation (`flow/`)

`flow/run.tcl` takes `alaquad_ctrl` (every file in `rtl/` but the d_cosim wrapper, read by
Yosys's slang front end) through the stock OpenROAD flow on sky130hd (`flow/config.mk`), which
repairs at the kit's slow and fast Liberty corners (hold 0.1 ns and setup 0.05 ns past zero),
then times the routed block in one session a corner: ss 1.60 V 100 °C with the max calibre RC
rules, ff 1.95 V −40 °C with the min ones, parasitics extracted by OpenRCX, the SDC's 5 % derate
early and late on cells and nets, clocks propagated. The SDC (`flow/alaquad_ctrl.sdc`): REF
20 ns, FB 6 ns (154 MHz, the top band at ff at N = 12); the register port and the outputs 20 %
of REF; the asynchronous inputs (rst_n, HI, LO, QCMP) and the REF/FB crossings (the Gray count
and ref_lost into REF, the slow toggle into FB, each into two flops) bounded at one FB period of
data path with no hold check; the watchdog's gating of EN, `locked` and ref_lost is not timed
(REF has stopped when it acts). The flow bench (`benches/flow.py`) reads the route log and DRC
report and the two timing reports, and fails when check_setup finds an unconstrained path.
Routed (`signoff sim signoff/alaquad.toml flow -j 1 --out build/flowbench`, commit 40e6b3a,
2026-12-22; the routed layout with extracted parasitics): 0 routing DRC markers, 0 antenna
violations; worst setup / hold slack 0.812 / 0.316 ns at slow (setup: FB's 10-bit count) and
4.387 / 0.113 ns at fast; 1,331 cells (97 of them buffers that repair added) besides 455 tap
cells and the fill, 13,768 µm² of cells in a 34,628 µm² core (a 36,051 µm² die, 41 % used with
the taps). The flow took 384 s on one thread (detailed routing 228 s, pin access 89 s), the two
timing sessions 2 s: 386 s of wall time, 374 s of CPU, on a machine shared with other runs.
The same command at commit 637ec18 (the same date) gave the same figures in 384 s.

### Model (`model/`)

`model/alaquad_model.py` is one command bench that measures every block at the corner through
the corner's header and cell netlist, fits the model and runs it: the pump's up and down
currents at every ICP code at VDD/2 and over the window, R, C1 and C2 from the filter's AC
impedance (Y = sC2 + sC1/(1 + sRC1)), f(VCTRL, band) of every band at the bottom, middle and top
of the pump's window, the PFD's delay and reset pulse, the divider's delay, the window
detector's trips (its ladder taps) and the bias and ring settling from power-down (bias, vref,
V-to-I and ring without the tap buffers: a settling measured against the run's own end, which
the buffers' AC-coupled inputs do not move; 0.84 µs with them and 0.85 µs without at tt, in a
seventh of the CPU time, 2026-12-21). The open
loop uses Icp (the mean of up and down at the locked VCTRL, at the code the table gives the band
that the search keeps), Kvco (the slope of the fitted curve there), R, C1, C2, N = 15 and the
PFD's delay. The behavioural loop runs in ngspice: a Verilog-A oscillator compiled by OpenVAF
whose phase is a bounded quadrature state rotating at 2π f(VCTRL, band), XSPICE PFD and divider
with their delays set, the pump as its fitted currents, the filter's values, and the logic
through d_cosim with Icarus; lock_time counts from the release of reset to the later of the
moment from which the phase error stays within 100 ps and the moment `locked` stays 1, bias
start-up and band search included. `phase_step_response` gives the loop bench the model's
response to the same reference phase step (the agreement row). With the trim over k (model bench at tt,
`signoff sim signoff/alaquad.toml model --corner tt`, design run of commit 87e09fd, 2026-12-22):
ugb 1.77 MHz, margin 62.0°, lock 18.65 µs, and the trim ends at k = −1 with QHALF on (Q 16,
I 17) for the model's part, whose quadrature is right at −0.4 units; the lock run checks that end
(`trim_k`).


## Ports

### The analog top (`spice/alaquad_pll.spice`)

| port | dir | level | what it is |
|---|---|---|---|
| REF_IN | in | CMOS, 50 MHz | reference from the pad (the benches drive it through 50 Ω with 100 ps edges) |
| EN | in | CMOS | PFD enable; low holds both flip-flops in reset (pump idle) |
| PD | in | CMOS | power-down of every block, 1 = off (the whole IP then draws under 1.1 µA at tt, ss and ff: pd bench; 42.4 µA at the ff_hot crossing, pending) |
| PRESET | in | CMOS | loop filter preset to 8/17 of VDD, 1 = on |
| SETTLE | in | CMOS | bypass of the V-to-I's bias and reference filters during start-up, 1 = bypass |
| BAND0..BAND2 | in | CMOS | oscillator band, binary (BAND2 the MSB) |
| N0..N4 | in | CMOS | feedback ratio 12..16, binary (15 = 01111) |
| QTRIM0..QTRIM4 | in | CMOS | load trim of the Q-pair tap buffer, binary (mid code 10000; a higher code delays Q) |
| QHALF | in | CMOS | half-unit load of the Q-pair tap buffer (the logic drives it after its check) |
| ITRIM0..ITRIM4 | in | CMOS | load trim of the I-pair tap buffer, binary (mid code 10000; a higher code delays I): the trim's other half, from the logic's k (QTRIM = 16 + ⌈k/2⌉, ITRIM = 16 − ⌊k/2⌋); I's half unit is tied off |
| ICP0..ICP2 | in | CMOS | pump setting, binary: Icp = 35 µA + 5 µA × ICP (code 3 = 50 µA) |
| QCLK | in | CMOS | quadrature comparator clock |
| CLK_I, CLK_IB, CLK_Q, CLK_QB | out | CMOS | the four phases, each for 150 fF of spine |
| REF, FB | out | CMOS | the PFD's inputs (test, and the logic's FB counter) |
| VCTRL | analog | 0.2..1.6 V | control voltage (test pin) |
| HI, LO | out | CMOS | VCTRL above 14/18 or below 3/18 of VDD (1.40 V and 0.30 V at 1.8 V), updated on REF |
| QCMP | out | CMOS | quadrature comparator: 1 when VX > VXB (Q lags I by more than 90°) |
| VDD, VSS | supply | 1.8 V | |

Leaf cells, one file each in `spice/`: bias, refbuf, pfd, cp, lpf, vwin, vref, v2i, csa_ring,
tapbuf, div, qdet, qcmp; tapbuf_tap (S2's and S4's buffer) is listed too, from tapbuf's file.
The top is not a listed cell: the decks `.include` it after the cells.

### The logic (`rtl/alaquad_ctrl.sv`)

Clock REF (50 MHz); `rst_n` asserts asynchronously and releases synchronously. Inputs FB, HI,
LO, QCMP and the register port (addr[3:0], wdata[7:0], we); outputs EN, PD, PRESET, SETTLE,
BAND[2:0], N[4:0], ICP[2:0], QTRIM[4:0], QHALF, ITRIM[4:0], QCLK, rdata[7:0] and the status
flags. FB, HI, LO and QCMP come from the analog top; FB is counted in its own clock domain (a
Gray counter read through two-flop synchronisers), and a watchdog clocked by FB drops `locked`
and raises ref_lost when REF stops. Synthesis check (Yosys with read_slang, `synth -top alaquad_ctrl`, run
2026-12-22, with the trim over k): 1,372 cells, 246 flip-flops, no latch (1,283 and 233 with
the Q bank alone). Routed: see Logic implementation (`flow/`).

## Register map

Writes count from the third REF edge after reset is released. A refused write keeps the old
value and sets bad_write.

| addr | name | bits, reset value | range and notes |
|---|---|---|---|
| 0 | CTRL | [0] enable (1), [1] restart (write 1), [2] retrim (write 1), [3] band_ovr, [4] trim_ovr, [5] pump_ovr (0) | [7:6] must be 0; enable = 0 means PD |
| 1 | NDIV | [4:0] N (15) | 12..16; an accepted write restarts the band search |
| 2 | BAND | write [2:0] override band (0); read [2:0] band in use, [6:4] override | [7:3] must be 0 |
| 3 | TRIM | write [5:0] override k, signed (0), [6] override half (0); read [5:0] k in use, [6] QHALF in use | bit 7 must be 0; every k −32..31 is taken (QTRIM = 16 + ⌈k/2⌉, ITRIM = 16 − ⌊k/2⌋, clamped to 0..31) |
| 4 | PUMP | [2:0] override ICP (3), [6:4] signed trim −4..+3 (0); read [2:0] ICP in use | bits 7 and 3 must be 0; the trim saturates at 0..7 |
| 5 | STATUS | [0] locked, [1] loss_of_lock*, [2] band_fail, [3] qcal_fail, [4] ref_lost*, [5] bad_write* | *sticky, write 1 to clear; [7:6] must be 0 |
| 6 | LOCKWIN | [2:0] tolerance in FB counts per 64-cycle window (1) | 1..4; lock is lost beyond the tolerance + 1 |
| 7 | STATE | [3:0] sequencer state | read only |
| 8..15 | — | reads 0 | writes refused |

The pump table (`rtl/pump_table.svh`, one fixed table for every corner, band 0..7):
ICP = 0, 1, 2, 3, 4, 5, 6, 7, chosen by `python3 model/alaquad_model.py --choose-table` on the
model's fits at tt, ss and ff (2026-12-20): a fast part locks in a low band, where Kvco is high,
so a lower band gets less current. Over every band and the three corners it keeps Icp × Kvco
within −37..+30 % of 50 µA × 150 MHz/V and the model's unity-gain frequency within 1.41..2.11 MHz
with at least 61° of margin.

## Start-up sequence

| state | PD | SETTLE | PRESET | EN | how long | what happens |
|---|---|---|---|---|---|---|
| reset | 1 | 1 | 1 | 0 | until the third REF edge after release | asynchronous reset, synchronous release |
| BIAS | 0 | 1 | 1 | 0 | 100 cycles (2 µs) | bias, vref and V-to-I settle with their filters bypassed |
| SEARCH | 0 | 0 | 1 | 0 | 4 × (15 + 128) cycles = 11.44 µs | binary search MSB first, then the neighbour; the nearer band is kept |
| LOCKWAIT | 0 | 0 | 0 | 1 | at least 4 × 64 cycles; time-out 500 cycles (10 µs) | lock on four windows within the tolerance, with HI = LO = 0 |
| PRESTEP | 0 | 0 | 1 | 0 | 15 cycles | after a time-out: one band step, at most once each way, else FAIL |
| TRIM | 0 | 0 | 0 | 1 | 9 decisions × 11 cycles = 1.98 µs | SAR on the signed code k (both banks), check of r − 1 and min(r + 2, 31), QHALF trial |
| RUN | 0 | 0 | 0 | 1 | — | lock watched; a loss, a restart or REF's return goes back to SEARCH |
| FAIL | 0 | 0 | 1 | 0 | until a restart | band_fail |

## Electrical characteristics

Corners as the locked limits define them: tt is 1.8 V, 27 °C; ss is slow, 1.71 V, 125 °C, high
R and C; ff is fast, 1.89 V, −40 °C, low R and C. Unless a row says otherwise, each figure
comes from the sign-off run of commit 83a6442 on 2026-12-22 (the run of a7cc440 gave the same figures) (`HOME=$(mktemp -d) CI=true bash
.ci/run` in a clean clone, which runs `signoff run signoff/alaquad.toml`; runs named "CI"
below), on the schematic: kit devices with junction areas and estimated wire loads. Figures in
brackets are printed, not judged.

| row | figure | limit | tt | ss | ff | from |
|---|---|---|---|---|---|---|
| tune_low | lowest frequency of band 0 | ≤ 600 MHz | 429 | 363 | 524 | tune, CI, schematic |
| tune_high | highest frequency of band 7 | ≥ 800 MHz | 1341 | 1073 | 1674 | tune, CI, schematic |
| tune_overlap | least overlap of adjacent bands | ≥ 10 % | 43.9 | 29.1 | 50.8 | tune, CI, schematic |
| (D1) | bands that oscillate from a latched common mode | 8 | 8 | 8 | 8 | tune, CI, schematic |
| supply_pushing (own) | kvdd as a share of Kvco at 750 MHz | ≤ 50 % | 107.0 | 232.6 | 50.1 | tune, CI, schematic: **not met** after four attempts (the fourth met it on the tune bench, 16.5 / 31.2 / 12.0 %, and was withdrawn: the loop at ss did not settle) |
| ugb | unity-gain frequency | 1..3 MHz | 1.76 | 1.50 | 2.11 | model, CI |
| phase_margin | phase margin | ≥ 50° | 62.0 | 62.2 | 61.4 | model, CI |
| lock_time | lock from the release of reset | ≤ 30 µs | 18.65 | 19.93 | 18.65 | model, CI (quantised by the lock detector's 1.28 µs windows) |
| jitter | rms, 10 kHz..25 MHz | ≤ 12 ps (tt) | 10.06 | | | noise estimate, CI |
| jitter_stretch | the same | ≤ 9 ps (tt, stretch) | 10.06 | | | noise estimate, CI: not met |
| lock_typ, lock | phase error, last 20 reference cycles | ≤ 100 ps | 20.52 | 12.56 | 29.36 | loop, CI; ss and ff: the settling run (behavioural oscillator and divider fitted at the corner, transistor PFD, pump and filter); schematic |
| settle_typ, settle | its peak-to-peak | ≤ 10 ps | 2.223 | 1.097 | 0.114 | as lock |
| spur | reference spur at the I output | ≤ −35 dBc | −81.0 | −66.7 | −82.6 | loop, CI; ss and ff: ten reference cycles on transistors started from the settling run's state; schematic |
| power | mean supply power in lock | ≤ 16 mW (tt) | 12.06 | (13.40) | (15.61) | tt: loop, design run of commit c8c660b (S2 and S4 on `tapbuf_tap`; 14.05 in CI with four full buffers); ss, ff: as spur, with four full buffers |
| agreement | model against the loop, phase step | ≤ 20 % | 13.5 | 11.7 | 13.6 | as lock |
| pd_current (own) | supply current with PD high | ≤ 10 µA | 0.057 | 1.09 | 0.012 | pd, CI, schematic |
| duty_low, duty_high | least and greatest duty of the four phases | 48..52 % | | | | duty, CI: **not measured**: 9 / 9 / 8 of the ten runs at tt / ss / ff not settled by T_MAX (pending); 49.86..51.26 % over all 30 runs' last windows |
| duty_match (own) | the pairs' duty term \|(dQ + dQB) − (dI + dIB)\|/2 | ≤ 0.25 % | | | | duty, CI: **not measured** (as duty_low); at most 0.146 % over all runs' last windows |
| pair_rise_skew (own) | \|eI\| + \|eQ\| | ≤ 1.3 ps | | | | duty, CI: **not measured** (as duty_low); 0.93 / 2.26 / 1.92 and 0.37 ps in the four settled runs |
| pair_skew (own) | the buffers' crossing skew | ≤ 1.3 ps | | | | duty, CI: **not measured** (as duty_low; pending after three attempts: it measures a common duty error, C1); 3.98..5.94 / 10.2..12.9 / 0.50..1.93 ps over the runs' last windows |
| quad_after_trim | quadrature error after trim | ≤ 1.5° | | | | quad, CI: **not measured**: no run settled before its search (pending); settled design runs: 0.15..0.89 / 0.31..0.98 / 0.20..0.91° (attempt 3) |
| logic_bench, logic_cases, logic_reset | failures, cases, unknown outputs after reset | 0, ≥ 5, 0 | 0, 74, 0 | | | logic bench, CI (RTL, no corner) |
| flow_violations; setup_slow, hold_slow; setup_fast, hold_fast | routing and antenna violations; worst setup and hold slack, 5 % derate | 0; ≥ 0 ns | 0; 0.812, 0.316 ns (slow Liberty); 4.387, 0.113 ns (fast Liberty) | | | flow bench, design run (commit 40e6b3a, 2026-12-22, not yet in CI), routed layout, extracted parasitics; the flow times its own corners |

More figures, from the same CI run (commit 83a6442):

| figure | tt | ss | ff | from |
|---|---|---|---|---|
| band kept by the search for 750 MHz | 1 | 3 | 0 | model, CI |
| VCTRL locked (model) | 1.133 V | 0.853 V | 1.002 V | model, CI |
| Kvco at 750 MHz | 172 MHz/V | 100 MHz/V | 265 MHz/V | model, CI |
| pump code from the table, Icp | 1, 40.2 µA | 3, 50.4 µA | 0, 36.7 µA | model, CI |
| R, C1, C2 of the filter | 25.0 kΩ, 12.5 pF, 0.81 pF | 29.9 kΩ, 14.1 pF, 0.91 pF | 21.0 kΩ, 11.1 pF, 0.71 pF | model, CI |
| pump window (both currents within 10 %) | 0.20..1.59 V | 0.23..1.465 V | 0.20..1.70 V | tune, CI |
| window detector trips | 0.299 / 1.393 V | 0.284 / 1.323 V | 0.314 / 1.463 V | model, CI |
| PFD delay, divider delay, reference buffer delay | 115, 191, 105 ps | 169, 254, 136 ps | 81, 147, 82 ps | model, CI |
| bias and ring settled to 1 % after PD | 850 ns | 1,080 ns | 650 ns | model, CI |
| ring current at 750 MHz | 0.96 mA | 1.17 mA | 0.81 mA | tune, CI |
| ring supply ripple over a cycle | 1.56 % | 1.18 % | 1.98 % | tune, CI |
| kvdd (frequency per volt of VDD at 750 MHz) | 185 MHz/V | 254 MHz/V | 127 MHz/V | tune, CI |

Lock from reset is 18.65 / 19.93 / 18.65 µs at tt / ss / ff against the plan's 22.5 µs: bias
2 µs, band search 11.44 µs, then acquisition and four lock windows (ss one window more). The logic bench, on its plant, locks in 18.7..20.0 µs
at N = 12..16 at every corner's band table and in 30.2 µs after one band retry.


### Crossings and block benches at the corners (outside CI)

`make crossings` (blocks/crossings.toml: ss_cold = ss, 1.71 V, −40 °C, high R and C; ff_hot =
ff, 1.71 V, 125 °C, low R and C; ss_lowrc = ss, 1.71 V, 125 °C, low R and C; ff_highrc = ff,
1.89 V, −40 °C, high R and C) ran every bench at the four crossings on 2026-12-22 on commit
3014005's circuits, with this release's tap buffers (schematic; four runs side by side, shared
with other design runs). The detector was resized after (commit af18f3b); its own bench was rerun
at the crossings on that commit (below), and the loop runs here carry its earlier gates, 17 fF a
phase lighter on I and Q. Supply pushing was not run at the crossings.

| crossing | tune low / high MHz, overlap % | model ugb MHz, margin °, lock µs | loop, settling run: error, spread of the last 20 cycles, within 5 ps from | spur dBc, power mW, agreement % | loop, run in lock on transistors: first error, pump slope |
|---|---|---|---|---|---|
| ss_cold | 354 / 1109, 52.6 | 1.40, 61.8, 18.65 | band 3: 10.15 ps, 3.24 ps, 1.04 µs | −76.2, 11.99, 9.7 | −15.1 ps, 0.83 |
| ff_hot | 528 / 1497, 21.5 | 2.33, 62.2, 19.93 | band 1: 20.31 ps, 1.32 ps, 0.72 µs | −57.7, 13.22, 12.1 | −25.9 ps, 0.98 |
| ss_lowrc | 463 / 1232, 26.7 | 2.04, 61.5, 19.93 | band 2: 16.90 ps, 0.60 ps, 0.84 µs | −63.1, 13.00, 14.3 | −22.2 ps, 0.97 |
| ff_highrc | 438 / 1441, 49.1 | 1.55, 62.2, 18.65 | band 1: 40.94 ps, 3.59 ps, 1.04 µs | −77.8, 14.68, 14.0 | −42.7 ps, 1.00 |

Every figure above is within its row (tune low ≤ 600 MHz, high ≥ 800 MHz, overlap ≥ 10 %; lock
≤ 100 ps; settle ≤ 10 ps; spur ≤ −35 dBc), and in every run in lock each error lay within the
lock row from the first cycle, with the pump's charge of the right sign (design review C7). The
two misses of the first-cut buffers' crossings (ss_cold's spread of 12.52 ps and ff_highrc's run
in lock; 2026-12-21) are gone. Run times: tune 290..448 s, model 290..346 s, loop 370..483 s.

Blocks at the crossings (the same runs): the bias unit 7.2 (ss_cold) to 15.4 µA (ss_lowrc), the
beta multiplier's 1/(µR²); the pump's window 0.17..1.55 V at ss_cold, its code-3 mismatch at
most 2.2 % and over the window at most 4.7 % (ff_hot; against 5 %); vwin's trips at 0.167 and
0.775 of VDD; PFD pulses 290..530 ps wide with no dead zone; the reference buffer 98..159 ps; the
filter's preset 714..1,129 ns; the divider right at every ratio N = 12..16 from 300 to 1,900 MHz
(CK to FB 146..254 ps) and from every forced state. The tap buffer alone: duty 49.79..50.82 %,
e within 0.45 ps, delay 417..758 ps, trim range 30.6..41.0 ps, 2.55..3.24 mW with 150 fF a side,
e within 0.1 ps of its end 127..167 ns after SETTLE falls. The detector (commit af18f3b's, 2026-12-22):
gain 19.4..21.3 mV a degree, ripple 0.17..0.41 mV, settled in 64..100 ns, 0.70..0.86 mW. The
comparator decides right at ±0.1 mV. The start-up bench at ff_hot and ss_lowrc: FB right from its
first period (14.6 / 15.1 ns after PD falls), no wrong period in the band search's first window
(11 / 9 periods in it). At ss_cold and ff_highrc it first stopped at the crossings' 30-minute
time-out with four runs sharing the machine; rerun with the 100-minute time-out on commit
a7cc440's circuits (the resized detector; 2026-12-22): at ss_cold the first FB edge 101.1 ns
after PD falls and right from it, at ff_highrc the first edge at 21.6 ns and every period right
from 105.6 ns, long before the first window at 2.31 µs, with no wrong period in it (8 / 11
periods), N = 15; 130,410 / 144,100 steps.

One finding at the crossings, open in the pending list:
- PD current at ff_hot: the whole top draws 42.4 µA with PD high (start-up bench's operating
  point), the tap buffer alone 7.62 µA (its bench), against the 10 µA that the `pd_current` row
  (design review L5) asks at tt, ss and ff, where it is met (0.056 / 1.08 / 0.012 µA). It is the
  wide devices' subthreshold leakage at fast and hot (`pd_leak_ff_hot`).

The trim at the crossings (buffer bench, each step read against the windows on either side of
it, commit fe7eee3's circuits, 2026-12-22): LSB 1.13 / 1.22 / 1.38 / 1.05 ps, half step 0.58 /
0.63 / 0.67 / 0.53 ps, range 39.6 / 35.5 / 41.0 / 31.0 ps at ss_cold / ff_hot / ss_lowrc /
ff_highrc. The first reading at ss_cold, 0.45 ps, was the bench's: it took the step as the
difference of two windows 50 ns apart while the buffer's delay still drifted, −1.69 ps over
200 ns at ss_cold (the corrector's slow tail; at most 0.13 ps elsewhere). A sweep of all 32 codes
at ss_cold (a scratch bench of one buffer, 2026-12-22, not kept) gave steps of 0.87..1.65 ps,
monotonic. The quad bench at the crossings, nominal (design runs of commit 83a6442's circuits with
the settling's T_MAX at 450 ns and no step budget, so not the CI's budgets; 2026-12-22): before
/ after trim 0.105 / 0.058°, 0.048 / 0.051°, 0.091 / 0.015° and 0.182 / 0.190° at ss_cold /
ff_hot / ss_lowrc / ff_highrc, code 16 / 15 + half / 16 / 16, no qcal_fail; 49,159 to 87,412
steps a run (ff_highrc's start took 32,595). Mismatch samples were not run there.

Block benches at ss and ff (2026-12-21, the first-cut tap buffers; all twelve ran and printed their figures): pump code 3 at
50.2 / 50.9 µA (ss) and 51.8 / 52.9 µA (ff) up / down, window 0.23..1.46 V and 0.20..1.70 V,
mismatch 3.3 % at worst; vwin trips 0.288 / 1.327 V (ss) and 0.316 / 1.465 V (ff); PFD pulses
449 / 455 ps (ss) and 290 / 292 ps (ff); qdet 20.8 mV/° with 0.14
(ss) and 0.485 mV (ff) of ripple, settled in 106 ns at ss; qcmp right to ±0.1 mV; the first-cut
tap buffer's skew −1.21 ps (ss) and −3.57 ps (ff).

Divider to 1.9 GHz (design review F4; `make blocks`-style runs of `benches/div.sp` and
`benches/div_start.sp` at tt, ss and ff, schematic, 2026-12-21): every ratio N = 12..16 right at
300, 750, 1200, 1600 and 1900 MHz at every corner (`fb_wrong_count` 0), the clock with 50 ps
ramps through 100 Ω as the S2 buffer drives it; CK to FB 183.0 / 242.2 / 141.3 ps and 0.119 /
0.111 / 0.129 mW at 750 MHz, N = 15, at tt / ss / ff; from forced states it reaches its cycle
at 750 MHz (N = 15) and at 1.9 GHz (N = 12) at every corner. An exploration sweep outside the
benches (the same source, loads and check) found the first wrong ratio at 4.0 GHz at ff (N =
15) and 2.2 GHz at ss (N = 14): at the limit a divide-by-3 step of the prescaler comes out as
divide-by-4, so the mode path (counter, decode, prescaler), not the full-rate loop, sets it.

Block benches at tt and the blocks' crossings (`make blocks CORNER=tt` and `make crossings` for
pfd, vwin, qdet, qcmp and cp, schematic, commit 512f356's circuits, which for these blocks are
this release's, 2026-12-21): bias 2 s, cp 446 s, lpf 2 s, vwin 170 s, refbuf 13 s, pfd 216 s,
qdet 87 s and qcmp 100 s at tt; at the four crossings qdet gives 19.8..21.5 mV a degree with
0.17..0.40 mV of ripple, settled in 66..101 ns, qcmp reads its offset as 0, vwin trips at 0.167
and 0.775 of VDD, the PFD's pulses are 290..530 ps wide with no dead zone, and the pump's window
reaches 0.17..1.55 V at ss_cold with its replica within 1.9 mV (the pump bench there took
1,530 s).

This release's tap buffer on its own bench at tt, ss and ff is in its section above. The
start-up bench (`benches/startup.sp`, the whole top from PD with SETTLE high, design review C9;
schematic, this release's circuits, 2026-12-21): FB right from its first period at tt and ss,
17.6 / 26.1 ns after PD falls, no window of the band search's first count wrong (10 / 8 FB
periods in it), N = 15, the ring at 1024.1 / 825.9 MHz in band 4 as the search starts;
132,097 / 125,408 steps, 34 minutes of CPU at tt. At ff the first FB edge comes 23.6 ns after PD falls
and FB holds N ring cycles and N CK edges in every period from 100.0 ns on (the periods before
are not right: the buffers' start from PD), long before the first window at 2.31 µs: 12 FB
periods in the first window, none wrong, the ring at 1275.4 MHz in band 4, 154,546 steps
(71 minutes wall, shared with other runs). With S2 and S4 on `tapbuf_tap` (commit c8c660b's
circuits, `signoff sim blocks/blocks.toml startup --corner tt`, 2026-12-22): at tt FB right from
its first period, 18.2 ns after PD falls, none of the 10 periods in the first window wrong,
N = 15, the ring at 1029.8 MHz in band 4 (a first count of 175.75 against 128, so the MSB
clears), CK's duty 50.99 % (0.29 % drift), PD current 0.060 µA; 126,310 steps, 1,870 s of CPU.

## Changes from the original CSA ring

The oscillator carries the current-steering amplifier ring of Yang et al. ("A Low Jitter
0.3-165 MHz CMOS PLL Frequency Synthesizer for 3V/5V Operation", a three-stage ring in 0.8 µm
CMOS; each half an NMOS input and a diode-connected NMOS load under a PMOS source) into SKY130
at 1.8 V. Each change and its reason:

| change | reason |
|---|---|
| Four differential stages instead of three single-ended ones, the outputs crossed once around the loop | Quadrature: four stages give eight phases 45° apart, so I (S1) and Q (S3) are 90° apart by construction; the crossing makes the differential loop's inversion count odd. |
| A cross-coupled NMOS pair across each stage's outputs, beside the diode loads | Eight plain halves form one loop of eight inversions and latch at common mode (design review D1): common-mode gain 0.83, differential gain about 6.7. |
| Stage currents from a V-to-I (native NMOS followers degenerated by res_high_po, into regulated PMOS references) instead of a control voltage on the source gates | A linear Kvco over the whole pump window at every corner; an nfet_01v8 would be dead below about 0.7 V (D5). |
| Three binary bits of band legs (1, 2, 4 units) from a band unit that is a replica of the V-to-I | Range over process, supply and temperature with a modest Kvco; band step and in-band span are ratios of like devices (D5). |
| The V-to-I's fixed reference from a bandgap (`vref`) instead of a fraction of VDD | With VF at 2/3 of VDD the base and band currents followed the supply and the ring pushed near 330 MHz/V, twice its Kvco, throwing away the supply rejection that is the reason for the CSA stage (L2); bias current through a resistor would go as 1/(µR²) and part step from span over corners again (F1). |
| lvt NMOS at l = 0.2 µm, wide loads; sources and legs in pfet_01v8_lvt at l = 0.75 µm | 1.8 V headroom: a high level near 1.2 V keeps the sources saturated at 1.71 V (L7); the longer sources halve channel-length modulation (supply pushing) and lower their flicker. |
| Identical tap buffers on all four stages: two AC-coupled chains cross-coupled into a complementary pair, an SR latch that senses the pair's rising-edge error and one integrating corrector that steers the chains, a 5-bit load trim with a half unit | CMOS clocks for 150 fF of spine and equal loading of every stage (D3); the quadrature row reads rising edges only, so the buffer nulls its pair's rising-edge error e rather than each output's duty (C1, C2); the symmetric differential input that the specification asks for (L3); the quadrature trim with a half step (F3). |

## Noise estimate (`model/noise.py`)

ngspice has no periodic noise analysis and its devices are silent in transient, so random
jitter is an estimate from simulated sensitivities and device noise, never the jitter of a
noiseless run. The bench runs the transistor ring with its V-to-I, vref, bias and tap buffers at
750 MHz and puts 32 charge kicks of 2 fC into S1P, one every 5 + 1/32 cycles, in one transient;
each kick's phase step gives the impulse sensitivity function Γ(φ) (its rms and dc parts). It
takes device noise from `.noise` at 32 bias points of the cycle (the ring's outputs held at their
sampled values) and, with `.noise` at their operating points, from the pump (counted only while
the PFD's pulse is on), the filter resistor, the V-to-I, vref and the bias path through its
filter. Each source goes through its transfer function: the ring's devices through Γ to the
free-running phase noise, high-passed by the loop; VCTRL and current sources through Kvco or
the measured gains of VP and VPB, low-passed by the loop (the filter's impedance from `.ac`, the
measured Icp and Kvco, N = 15). The output phase noise is integrated from 10 kHz to 25 MHz.
The edges of the reference buffer, the PFD, the divider, S2's buffer (the divider's clock) and
the I tap buffer add their own jitter: one transient of the ring at 750 MHz with its four
buffers, the divider at N = 15 and the PFD's load gives each edge; small decks hold the nodes
that drive its gates at their transient values, `.noise` at points of the hold and at the
crossing gives each node's noise current (white and 1/f, fitted up to 10 GHz), conductance and
capacitance, and the noise charge over the hold and the edge, over the edge's slope, is its
jitter (the `edge_*_fs` figures). With this release's buffer the I buffer's edge is 857 fs and
the five edges together 0.56 ps of the 10.06 ps at tt (noise bench, CI run of commit 28422ee; the
first cut's were 426 fs and 0.27 ps). Left out, and printed as such: the reference's own noise,
the correctors' slow noise, supply and substrate noise. The phase noise by source is
`docs/plots/phase_noise.png`.


## Plots

All three are drawn from the run folders of the CI run of commit 28422ee (schematic, 2026-12-22).

- `docs/plots/tuning_curves.png`: the eight bands over the pump's window at tt, ss and ff (tune
  bench; `docs/plots/plot_tune.py`).
- `docs/plots/lock_transient.png`: the closed transistor loop at tt, the phase error at each
  reference edge and VCTRL, with the fitted model's response to the same phase step (loop bench,
  as `make lock` draws it; `docs/plots/plot_lock.py`). The model has no static phase offset, so it
  settles near zero where the transistor loop holds −20.5 ps.
- `docs/plots/phase_noise.png`: the output phase noise by source and in total at tt (noise
  bench, schematic sensitivities and device noise; `docs/plots/plot_noise.py`).
- Layout: not drawn yet.

## Verification set-up

`signoff run signoff/alaquad.toml` (kind models, with the locked limits) runs every bench at
tt, ss and ff, one ngspice thread a run and the runs side by side on the machine's cores; CI
runs it in a clean clone after the unit tests (`make test`). The benches:

| bench | kind | what it holds | prints |
|---|---|---|---|
| tune | command (`benches/tune.py`) | bias, cp, vref, v2i, csa_ring, four tap buffers | low_mhz, high_mhz, overlap_pct, Kvco per band, latched start, kvdd, ring ripple |
| loop | command (`benches/loop.py`) | every block, the top, the fixture's loads and 50 Ω reference | phase_err_ps, phase_pp_ps, spur_dbc, power_mw, agree_pct, the run's costs |
| model | command (`model/alaquad_model.py`) | every block, measured; the behavioural loop with the logic through d_cosim | ugb_mhz, pm_deg, lock_us, the fitted parameters |
| noise | command (`model/noise.py`) | bias, cp, lpf, pfd, vref, v2i, csa_ring, tapbuf | jitter_ps and each source's share |
| logic | command (`benches/logic.py`), no corner | rtl/ and tb/ in Icarus | failures, cases, x_after_reset |
| flow | command (`benches/flow.py`), no corner | rtl/ through the stock OpenROAD flow (`flow/run.tcl`), timed at the slow and fast Liberty corners | violations, setup_ss_ns, hold_ss_ns, setup_ff_ns, hold_ff_ns; cells, area and run time as notes |
| pd | deck (`benches/pd.sp`) | the whole top, PD high | idd_ua and each block's share |
| quad | command (`benches/quad.py`), ten samples a corner | bias, vref, v2i, csa_ring, the I and Q tap buffers with their trim sources, S2's and S4's `tapbuf_tap`, the top's wire loads and spine, qdet, qcmp clocked by QCLK as the logic gives it, the divider's input gates | the duty figures (min_pct, max_pct, pair_duty_pct, rise_skew_ps, skew_ps, each duty, e and crossing skew) and before_deg from the settled window before the search, after_deg, k, half, qcal_fail, trim_used_pct, the decisions and margins, steps and CPU of each phase |

The loop bench fits the loop's model near lock first (the pump, filter, window detector and
timing, the band that the logic's search keeps, and that band's curve at three points near its
lock point on the ring bench); at tt it then starts the whole transistor loop in that band,
VCTRL 50 mV above its locked value and the reference 2 ns after a divided-clock edge, and runs
1.4 µs at a step bound of 16 ps; it fails when the start is not the one intended or the run
stops early. At ss and ff, where the whole loop would take over its time, the specification's
two runs serve in its place: the settling run with the oscillator and divider fitted at the
corner (the PFD, pump and filter on transistors), then ten reference cycles on transistors alone
started from the settling run's settled state, which must show 15 divider clock edges in every
cycle and first errors within the lock row (design review C7). The quad bench holds the ring at
750 MHz by its control voltage and starts each sample from its own running state (design review
B1): a first run of the same deck and seed settles from the table start (VCTRL's search, the
correctors), and the measured run starts from every node of its last time point by `.ic`, VCTRL
fixed; its first window must match the first run's last one within the settling tolerances
(each corrector's VC − OX within 0.3 mV, 0.05 ps of e; each clock's mean within 0.03 % of duty), its settled window before the search gives the duty figures and
before_deg, then the search by the trim rule and the window after it. A run that does not match,
has not settled, or passes its step budget fails (the measured run then runs no search, or
stops it). The planted faults are patches in
`tests/faults/`, applied by `signoff run` to a copy. The block benches (`blocks/blocks.toml`,
`make blocks CORNER=...`), among them the start-up bench (`benches/startup.sp`: the whole top
from PD) and the corrector's offset (`tapbuf_offset`), are design benches, not sign-off.

The step bound. The whole loop at tt at 10 ps instead of 16 (a design run of the loop bench, commit
3014005 with the bound changed in a scratch copy, 2026-12-22, schematic): lock 22.53 against
20.52 ps, the settle row's spread 3.82 against 2.22 ps, spur −85.1 against −81.1 dBc, power
13.457 against 13.48 mW, agreement 13.6 against 13.5 %, settled within 5 ps at 0.92 µs in both;
140,905 steps and 1,043 s for the lock run against 89,008 and 729 s (the 16 ps figures from the
CI run of 28422ee). So the bound's error in the loop's figures is about 2 ps, against rows of 100
and 10 ps. The ring itself runs 190 ppm faster at 10 ps than at 16 (trapezoidal integration
lengthens an oscillator's period as its step grows; `loop.py --ab 16p 10p`, five reference cycles
from lock, the same date), which the loop absorbs in VCTRL; at ff 125 ppm between 14 and 9 ps.

### Run time

One ngspice thread a run; the runs of a `signoff run` go side by side on 8 cores. From the CI
run of commit 83a6442 (2026-12-22, SIGNOFF OPEN, alone on the machine). Wall time is each run's,
from its command to its log's end; a run holds one core, so its CPU time is within a few per cent
of it where the bench prints it. "Steps" are accepted time steps.

| bench | corner | what runs | time steps | wall time | core-minutes |
|---|---|---|---|---|---|
| tune | tt / ss / ff | pump window, 8 bands, supply pushing | (not printed) | 346 / 335 / 474 s | 5.8 / 5.6 / 7.9 |
| loop | tt | model fit near lock (band, curve, fitted loop), phase run, 1.4 µs lock run at 16 ps | lock run 89,010 | 1,017 s (lock run 851 s, fit 125 s) | 17.0 |
| loop | ss | fit, settling run (fitted oscillator and divider), phase run, ten cycles in lock on transistors | settling 109,493 | 417 s (fit 105, settling 135, in lock 137) | 7.0 |
| loop | ff | the same at 14 ps | settling 122,683 | 565 s (fit 168, settling 150, in lock 193) | 9.4 |
| model | tt / ss / ff | blocks, pump, ring, timing, start-up from PD (ring without the buffers), behavioural lock with the logic | (not printed) | 326 / 303 / 391 s | 5.4 / 5.1 / 6.5 |
| noise | tt | band search, curve, 32 charge kicks, .noise at 32 points, PFD run, edges | (not printed) | 532 s | 8.9 |
| logic | — | Icarus build, bench (74 cases) and reset test | — | 68 s | 1.1 |
| pd | tt / ss / ff | operating point and 200 ns with PD high | — | 12 / 26 / 17 s | 0.9 in all |
| duty | tt / ss / ff, ten samples each | ring, V-to-I, vref, bias, I and Q buffers with the detector's gates as capacitors, S2 and S4 replicas, to T_MAX (170 / 210 / 170 ns) | 10,778..11,084 / 10,926..11,994 / 10,400..13,409 | 72..98 / 78..88 / 75..97 s a run; 831 / 824 / 909 s | 42.7 in all |
| quad | tt / ss / ff, ten samples each | the duty path with the detector and comparator; no search on an unsettled start, the search stopped past 35,000 / 35,000 / 43,000 steps | start 11,973..15,983 / 14,163..14,590 / 15,141..15,503 | 102..373 / 123..412 / 143..478 s a run; 1,557 / 2,142 / 3,018 s | 112.0 in all |
| faults | band bits (tune ×3), filter resistor (model ×3), band search (logic) | each row rerun at every corner after the benches | as tune, model, logic | 293 / 269 / 396, 308 / 287 / 367, 91 s | 33.5 |

The benches took 235 core-minutes and 2,330 s of wall time on 8 cores, the faults 33.5
core-minutes and 666 s after them; the whole CI, with the set-up, the build and the 237 unit
tests, took 3,024 s (50.4 minutes). On a machine twice as slow that is about 101 minutes against
CI's 120, and every time-out is at least twice its run's time here (loop 60 minutes, quad and
model and noise 30, tune 25, duty and logic 10); the longest share of a time-out is loop at tt,
1,017 s of 60 minutes (28 %), then quad at ff, 478 s of 30 minutes (27 %). The duty and quad runs
are short because they fail early, unsettled or over budget (pending `tapbuf_corrector_settling`);
a quad run that settles and finishes its search takes about 7 to 10 minutes of CPU (attempt 3's
design runs, on a shared machine), which would add about 150 core-minutes.

The quad bench from one settled start a sample (design review B1, B5; design runs of
`signoff sim signoff/alaquad.toml quad --corner tt,ss,ff --samples 10 -j 5`, commits b37030b at
tt and ss and 93cbac1 at ff, 2026-12-22, on a machine shared with other runs, load 7 to 9 on 8
cores; `docs/attempts/quad_after_trim_4.md`): a judged run takes 474..607 / 492..675 / 726..1,043 s of CPU at tt / ss / ff, the first run
150..381 s of it, the search 232..558 s, and up to 1,062 s of wall time at ff (over the 15
minutes a run may take: the ff search's 35,000 to 40,000 steps at 10 to 14 ms a step). The search costs 3,200 to
4,441 steps a decision, nine decisions. With the other benches and faults as in the CI run of
83a6442 (80.6 and 33.5 core-minutes), the whole CI comes to about 450 core-minutes and
64 minutes on 8 cores at these runs' speed (the 30 quad runs 316 core-minutes as run, about 336
with every ff run finished), against 450 and 60: not within the budget on this loaded machine;
the quad bench's time-out, 36 minutes, is twice its longest run here.

Earlier CI runs: commit a7cc440 (2,891 s, 223 + 34.1 core-minutes, its first 20 minutes shared with design runs), commit 28422ee (2,966 s, 232.8 + 34.2 core-minutes) and commit f7c66d9 (alone
on the machine, 2,743 s; every figure as in 28422ee's run), before the detector was resized.
