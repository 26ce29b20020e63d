# quad_after_trim, attempt 2: a tap buffer that senses its pair's rising-edge error

Row: `quad_after_trim` (`quad.after_deg` at most 1.5° after the trim search, ten mismatch samples
at tt, ss and ff), with the budget rows of design review C1: `duty_match` (the pair duty term
|(dQ + dQB) − (dI + dIB)|/2 at most 0.25 %) and `pair_rise_skew` (|eI| + |eQ| at most 1.3 ps,
e = t(OUTN↑) − t(OUTP↑) − T/2 of each pair), and `duty_low`, `duty_high` (48..52 %).

Attempt 1 was the first-cut buffer (two AC-coupled chains, a duty corrector on each output):
2.31 / 3.06° after trim at tt / ss and qcal_fail at ff in sample 1 (quad bench, design runs of
2026-12-21); on main the duty bench gave eI = −1.0 / 16.0 / −14.6 ps and eQ = −22.2 / 14.6 /
−10.6 ps in three samples at tt (C2). The trim moves I against Q only, so about |eQ|/2 stayed.

## What was built (`spice/tapbuf.spice`, working tree of branch h/tapbuf, 2026-12-21)

- Input: the first cut's network (20 fF of MIM into the same small inverter i1), so the ring's
  load is unchanged; i1 self-biased at its own trip through 150 kΩ.
- Two chains INN → OUTP and INP → OUTN (i1, i1b, i2 on the trim node C, i3, i4), cross-coupled
  strongly at C (0.75 of i2) and D (1.0 of i3) and weakly at the outputs (0.06 of i4).
- Sensor: an SR latch whose nodes are pulled low by NMOS stacks, QB at OUTP↑ and Q at OUTN↑
  (each stack on for three inverter delays), the latch nodes driving the averages directly:
  avg(Q) − avg(QB) = 2e·VDD/T, 0.37 ps a mV.
- Averages: 10 kΩ, 0.13 pF, 10 kΩ into the OTA's pair (slowest pole about 12 ns).
- Corrector: one 5-transistor OTA (pair nfet_01v8 16/6 µm, mirror pfet_01v8_lvt 10/14 µm, 9 µA,
  doubled while SETTLE is high) integrating on 1.6 pF; it steers ±0.55 µA into the two chains'
  input nodes through an lvt pair referred to the mirror node (the mirror pole cancels against
  the integrator cap). Range about ±30 ps of e.
- Trim: the half unit a minimum switch and a minimum PMOS gate cap, the unit two of them, bits
  of 2^k units on C; HALF switches one half unit.
- PD: both chains parked low (their input nodes high, the self-bias opened by a transmission
  gate), every node at a rail but the OTA's tail node, which floats with no path; the latch
  forced (Q low) so the operating point cannot land in its metastable state.

## What it gave

Buffer bench (`signoff sim blocks/blocks.toml tapbuf --corner tt,ss,ff -j 2`, schematic,
nominal, working tree 2026-12-21; 63 to 75 s wall a corner):

| figure | tt | ss | ff |
|---|---|---|---|
| duty OUTP / OUTN (%) | 50.35 / 50.35 | 50.83 / 50.78 | 50.11 / 50.11 |
| e (ps) | 0.007 | 0.345 | −0.033 |
| crossing skew (ps) | −4.6 | −10.7 | −1.4 |
| delay (ps) | 518 | 658 | 383 |
| trim LSB / half step / range (ps) | 1.22 / 0.61 / 35.5 | 1.31 / 0.63 / 40.6 | 1.07 / 0.56 / 30.6 |
| power with 150 fF a side (mW) | 2.96 | 2.75 | 3.28 |
| PD current (µA) | 0.0099 | 0.18 | 0.0021 |
| first OUTP edge after PD low (ns) | 3.4 | 3.9 | 3.2 |
| e within 1 ps of final from PD low (ns) | 260 | 287 | 207 |
| e within 0.1 ps of final from SETTLE low (ns) | 113 | 140 | 127 |

Corrector offset (`signoff sim blocks/blocks.toml tapbuf_offset --corner tt --samples 30 -j 2`,
operating points, 7 s): 0.50 mV σ (0.185 ps of e), −0.80..+0.86 mV.

On the ring: the duty bench as in the worktree but for two changes in a private copy under
build/ (its search deck takes the buffers' start too, and the run's maximum step is 20 ps; see
below), in a private configuration with the duty [[bench]] and the locked limits, mismatch
samples 1..4 (tt) and 1..2 (ss, ff); e, the pair duty term and the duties computed from each
run.txt by a private script (the last 24 cycles, crossings at vdd/2):

| corner, sample | eI / eQ (ps) | \|eI\| + \|eQ\| (ps) | pair duty term (%) | duty of I, IB, Q, QB (%) |
|---|---|---|---|---|
| tt 1 | 0.04 / −0.38 | 0.42 | 0.066 | 50.17..50.34 |
| tt 2 | 0.83 / 0.29 | 1.12 | 0.118 | 50.06..50.33 |
| tt 3 | −1.57 / −0.65 | **2.21** | 0.055 | 50.22..50.40 |
| tt 4 | 0.64 / −0.99 | **1.63** | 0.027 | 50.23..50.47 |
| ss 1 | 0.36 / −0.97 | **1.33** | 0.106 | 50.56..50.90 |
| ss 2 | 1.22 / 0.55 | **1.76** | 0.150 | 50.42..50.84 |
| ff 1 | 0.12 / −0.60 | 0.72 | 0.045 | 49.92..50.08 |
| ff 2 | 0.53 / 0.22 | 0.75 | 0.076 | 49.87..50.05 |

Run cost (20 ps maximum step): the duty run took 14,100..14,400 steps at tt (about 4.5 CPU
minutes a sample with its search), 18,300 at ss (3.2 minutes), 11,300 at ff (4.5 minutes); the
search 2,400..6,200 steps. The first cut took 9,947 steps at 55.6 ps (2.7 minutes at tt).

So the duty rows and the pair duty term are met in every sample run, with wide margins, and e
is cut from up to 22 ps to 0.0..1.6 ps; `pair_rise_skew` misses in 4 of 8 samples (worst 2.21
ps, tt sample 3). Over the 32 buffers of these runs e has a mean of −0.08 ps and a σ of 0.65
ps (0.76 ps over the 16 I and Q buffers). In tt sample 3 (a private rerun of that deck with the
buffer's nodes saved) the I buffer's OTA settled with −0.16 mV at its inputs while e was
−1.52 ps (−4.1 mV): the miss is the sensor's own offset in place, about twice what its
device sensitivities give with ideal edges (0.33 ps σ; 0.42 ps σ with 300 Ω and 150 fF on its
inputs, where the stack's kickback reaches the node it reads).

Quad bench (the worktree's benches/quad.py in a private copy that takes the private duty copy
and a 20 ps maximum step; schematic, 2026-12-21):

| corner, sample | before (°) | after (°) | code, HALF | I→Q rising spacing after (°) | eI / eQ after (ps) | steps |
|---|---|---|---|---|---|---|
| tt nominal | 0.100 | 0.164 | 16, 0 | | | 41,568 |
| ss 1 | 0.985 | 0.197 | 18, 0 | 90.10 | 0.38 / −0.95 | 48,449 |
| ss 2 | 1.323 | **1.885** | 7, 1 | 88.32 | 1.22 / 0.59 | 48,453 |

Each run went over the bench's 35,000-step budget at 20 ps (the bench itself fails there), so
none of these is a pass of the bench; the figures were printed before that check. In ss sample
2 the trim settled nine codes from mid with the comparator's last margin −0.32 mV, so the
detector read zero where the rising edges of I and Q were 88.32° apart; the buffers' terms
account for about 0.25° of that (e: 180° × 1.81 ps / T; the pair duty term 0.14 %: 0.24°), so
the rest, about 1.4°, is the detector's and comparator's offset in that sample (not measured
apart here). e and the duties in the quad run agree with the duty bench's for the same sample
(1.22 / 0.55 ps there).

## Findings on the way (design runs, tt unless named)

1. A NAND SR latch with edge-detecting NANDs and output drivers: 1.8 ps σ of sensor offset (20
   samples, ideal edges). The NMOS-stack latch without drivers: 0.36 ps at 16 µm stacks, 0.28
   ps at 32 µm; its latch PMOS sets about 45 fs a mV whatever the stack, a header on the latch
   (tried for PD) raised that to 79 fs a mV.
2. With the chains merged at C and at the outputs only, e read at 0.5 and 1.3 V differed by up
   to 2.5 ps with mismatch and the loop's e at vdd/2 was off by 2 ps: the outputs' rising edges
   differed in shape. A cross pair at D brought that to about 1.2 ps, and a weak output pair with
   strong C and D pairs to under 0.4 ps, which also removed the skew-compensation part (a 17 ps
   input skew, as the ring's S1 in sample 1, left −0.71 ps at vdd/2 with a 0.5 output pair and
   −0.28 with 0.06).
3. The duty bench's 24 steps a cycle (55.6 ps maximum step) made e wander by ±1 ps over hundreds
   of ns on the ring (numerical: the same sample at 20 ps settled within 0.01 ps); at 20 ps the
   CPU time a nanosecond is the same and the steps about 25 % more, so a duty run at tt takes
   about 14,400 steps, over the 12,000 budget, at the bench's 240 ns of settling.
4. The duty bench's search deck starts the buffers from their operating point (corrector at a
   rail) and found the ring 3.5 % slower there than in the run (778 against 750 MHz at the same
   VCTRL); with the buffers' start in the search too, search and run agree.
5. The mirror of regular pfet_01v8 at long length has |Vt| 1.1..1.4 V and left the mirror node at
   0.45 V; the lvt mirror sits at 0.8..0.9 V.

## What would be next

- The sensor's offset in place (e's σ 0.65 ps on the ring against 0.33 ps for the sensor with ideal edges and 0.19 ps for the OTA): isolate the
  outputs from the stack's kickback (the input device at the bottom of the stack gave 0.40
  against 0.42 ps σ with 300 Ω sources, little), or larger latch PMOS at more power.
- Power: 2.96 mW at tt with 150 fF a side and 2.5 mW with 10 fF (S2, S4), against the
  architecture's 1.5 and 0.8 mW: the sensor takes 0.9 mW, the two chains 0.6 mW each beside
  their loads. With four buffers the loop's power rises by about 6.5 mW from 7.47 mW.

## In the top and in CI (schematic, 2026-12-22)

The buffer was merged into the top (branch h/dq, commit 053bc83), with the benches' start
changed for it (the ring latched at its own levels, the chains' input nodes started with the
coupling capacitors' running charge, the corrector starts re-measured) and S2's and S4's
buffers as load replicas in the duty and quad benches (`alaquad/tapbuf_load.py`).

In CI (commit 28422ee, SIGNOFF OPEN) the duty and quad rows are not measured: 26 of 30 duty
runs had not settled by T_MAX (170 / 210 / 170 ns at tt / ss / ff, what the 12,000-step budget
buys), and no quad run both settled before its search and finished within 35,000 steps.

With a longer settling (T_MAX 450 ns and no step budget; a private copy of the benches, the
same commit's circuits, `signoff sim -j 8` on the locked rows, 2026-12-22; 34 minutes on 8
cores, 262 CPU-minutes):

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| duty runs settled (of 10) | 10 | 9 | 9 | |
| settling time of the duty runs (ns) | 155..235 | 187..427 | 123..251 | T_MAX 170 / 210 / 170 |
| least / greatest duty (%) | 50.06 / 50.44 | 50.41 / 50.99 | 49.85 / 50.16 | 48 / 52 |
| pair duty term (%) | ≤ 0.111 | ≤ 0.147 | ≤ 0.084 | 0.25 |
| \|eI\| + \|eQ\| (ps) | 0.47..2.67, 4 over 1.3 | 0.50..3.02, 6 over | 0.37..1.92, 2 over | 1.3 |
| crossing skew (ps) | 4.0..6.0 | 10.2..13.0 | 0.5..1.9 | 1.3 |
| quad runs settled and finished (of 10) | 9 | 7 | 9 | |
| before trim (°) | 0.46..4.13 | 0.28..5.43 | 0.96..3.26 | |
| after trim (°) | 0.28..2.01, 3 over 1.5 | 0.32..2.82, 5 over 1.5 (sample 4 qcal_fail, 4.32, unsettled after) | 0.21..1.47, none over | 1.5 |
| quad steps (finished runs) | 42,357..54,014 | 43,695..56,703 | 49,641..56,933 | 35,000 / 35,000 / 43,000 |

So the buffer meets the duty rows and the pair duty term in every settled run, and the trim
meets the quadrature row at ff; at tt and ss it leaves up to 2.01 and 2.82°. In several
samples the error after trim is larger than before it (tt sample 9: 0.66 → 2.01°, ss sample 9:
0.28 → 2.82°): the trim nulls the detector's reading, and the detector's zero lies up to about
2.5° from the rising-edge quadrature in those samples. The buffers' terms account for at most
about 0.4° (e) and 0.26° (the pair duty term), so most of it is the detector's and comparator's
offset in place with mismatch. The C1 budget gave that 0.5°. It was not measured apart here.
