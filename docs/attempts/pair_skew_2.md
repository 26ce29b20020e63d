# pair_skew, attempt 2: a differential front end with two continuous duty loops

Row: `pair_skew` (design review L3): `duty.skew_ps`, the largest crossing skew between a tap
buffer's OUTP and OUTN (OUTP rise against OUTN fall and the reverse) of the four buffers,
untrimmed, at 750 MHz, at most 1.3 ps with ten mismatch samples at every corner.

What was tried (`spice/tapbuf.spice`, 2026-12-21): no latch anywhere, so that the whole top's
operating point is unique. INP and INN go DC coupled into a PMOS pair (stage A) whose loads are
NMOS diodes with a cross-coupled NMOS pair of 0.7 their width beside them; a pseudo-differential
NMOS stage (B) with PMOS diode loads and a 0.7 cross pair; then three inverters a side to the
150 fF outputs. Two duty loops from the averages of OUTP and OUTN: a differential one (5T OTA,
pair 8/4 µm, shared tail, no degeneration) steers a PMOS pair into the A nodes; a common-mode
one (OTA against VREF ≈ 0.494 vdd) steers current into both B nodes, which moves the B crossing
against the first inverters' trip, so rise and fall move against each other on both outputs.

Why the loops and not sizing: the first inverters switch on the B nodes' slow edges (about
0.5 ps of skew a millivolt of trip, design runs at tt). A trip difference moves one output's
rise and fall against each other; the differential loop (dP = dN) and the common-mode loop
(both at 50 %) together would take it out whole, so the skew left is the loops' own error and
the delay difference of the two inverter chains, which no duty loop sees.

What it gave (schematic, duty bench, `signoff sim signoff/alaquad.toml duty --corner C -j 1`,
2026-12-21):

| buffer | corner | samples | duty of the four phases | skew_ps |
|---|---|---|---|---|
| 2nd sizing (CM tail 28 µm, inverter p 5.5 µm), ring on VDD | tt | nominal | 50.36 .. 50.37 % | 4.96 |
| same | ss | nominal | 49.57 .. 49.59 % | 6.15 |
| same | ff | nominal | 50.41 .. 50.43 % | 5.81 |
| same | tt | 10 | 48.94 .. 51.08 % | 4.07 .. 19.16 |
| same | ss | 4 | 45.70 .. 49.82 % | 10.9 .. 58.2 |
| same | ff | 2 | 49.93 .. 50.51 % | 3.63 .. 9.95 |
| 3rd sizing (CM tail 40 µm, differential tail 4 µm, p 6.5 µm), ring on the regulator | ss | 3 | 48.93 .. 50.84 % | 4.07 .. 20.95 |
| same | ff | nominal | 52.50 .. 52.52 % | 33.5 |
| 4th sizing, in the top (as the 3rd with inverter p 6 µm), ring on the regulator | ff | nominal | 51.30 .. 51.31 % | 18.4 |
| same | tt | nominal | 50.06 .. 50.10 % | 1.19 |
| same | ss | 2 | 48.95 .. 50.74 % | 12.9 .. 20.5 |

Nominal, the skew is almost all of one kind (rise-fall = −fall-rise): a common duty error of
0.4 to 1.4 %, the common-mode loop's set point (its OTA's finite gain with its output far from
its mirror node when the steering sits near one end of its range, and the average of a 150 fF
output against its crossing duty). With mismatch both kinds grow to 4..21 ps: the loops' ranges
were short at ss (two samples of the second sizing ended at a rail, 45.7 % duty; widened in the
third), and the chains' delay difference is not seen by either loop.

What would be next: (1) a common-mode loop whose OTA output stays at its mirror node's level (a
second stage or a cascoded OTA, gain over 1000), so that its set point is VREF itself; (2) the
first single-ended stage moved to a node with fast edges (a third differential stage, or B
loads that pull B's rising edge as hard as its falling one), which cuts the trip's share;
(3) then the chains' delay difference, taken out by AC-coupled weak cross inverters on the
outputs (self-biased through a resistor, so DC sees no loop between the chains, with header and
footer switches so that PD draws nothing).

## In the whole design, and why it was withdrawn

With the regulator of supply_pushing attempt 3 taken out again, a CI run of commit d54805d
(`HOME=$(mktemp -d) CI=true bash .ci/run` in a clean clone, 2026-12-21) was stopped after its
benches had run, once these were known (schematic):

- duty bench, ten samples a corner: least duty 49.66 / 47.83 / 50.22 % and greatest 50.75 /
  51.52 / 52.62 % at tt / ss / ff, so duty_low misses at ss (one sample) and duty_high at ff
  (three samples); pair skew 6.9..30.5 ps at tt, 7.1..25.9 ps at ss, 22.4..51.5 ps at ff;
  9,477 to 11,615 steps a run (budget 12,000).
- tune at tt: the ring stopped at band 0's window bottom (VCTRL 0.2 V), so tune_low and the
  overlap could not be measured there (`band_overlap_pct: a band's highest frequency is not
  above its lowest`); at band 7's top (about 1.3 GHz) the I buffer gave 909 MHz of edges on a
  ring at 1298 MHz. With the first-cut buffer the same bench measured 393 MHz at band 0's bottom.
  The cause was not found in the time: the new buffer's input pair (lvt PMOS 5/0.35 µm, with the
  Miller effect of its stage's gain of about 3) loads the ring more than the first cut's 20 fF
  coupling capacitor in series with a small inverter, and its A nodes swing 0.85 V against the
  ring's nodes through Cgd.
- pd at ff: 157 µA with PD high, nearly all in the divider, whose dynamic nodes sit mid-rail with
  the clock parked (the buffer parks its outputs low); tt 0.095 µA and ss 0.85 µA were met.
- loop at ss (a separate run on the same tree): 750 MHz now in band 4 at VCTRL 0.49 V, Kvco
  86 MHz/V; phase error 17.7 ps but a spread of 31.3 ps over the last 20 cycles against 10.

The tune rows at tt were met before, so the first-cut buffer is back in the top (the commit
after d54805d); this buffer stays in the history (commits 172ac76 and d54805d).

What would be next: keep the ring's load as the first cut's (a small coupling capacitor into the
differential stage, biased at its own common mode), so that the ring sees the same load at every
band; a common-mode loop whose set point does not move with the corner; and a latch on the
outputs that is AC coupled, so that the operating point keeps a single solution.
