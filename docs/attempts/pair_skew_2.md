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
