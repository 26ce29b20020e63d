# pair_skew, attempt 1: a differential buffer of two latched chains

Row: `pair_skew` (the project's own row, design review L3): `duty.skew_ps`, the largest crossing
skew between a tap buffer's OUTP and OUTN (OUTP rise against OUTN fall and the reverse) of the
four buffers, untrimmed, at 750 MHz, at most 1.3 ps with ten mismatch samples at every corner.

What was tried (commit d2d33f1, `spice/tapbuf.spice` there): INP and INN AC coupled onto two
chains of four inverters; cross-coupled inverter latches on the trim node (0.8 of the stage
before it) and on the outputs (0.5 of the output stage) tie the chains, so each output edge
follows the crossing of the two inputs; a differential integrating corrector on
avg(OUTP) − avg(OUTN) (pair 10/6 µm, shared tail, no source resistor) and a common-mode one
against a VDD/2 reference steer the first stage's two biases; a 5-bit trim of NMOS plus PMOS gate
caps with a half unit; PD.

What it gave (schematic, 2026-12-20): on the buffer's own bench (`benches/tapbuf.sp` of that
commit, a ring-like source through 2 kΩ, 150 fF loads) crossing skew +0.82 / −5.78 / +2.05 ps at
tt / ss / ff nominal (the ss loops had not settled in 450 ns); with mismatch, eight samples at tt
on that bench, −2.6 to +5.0 ps; on the duty bench (ring, v2i, vref, bias and four buffers at
750 MHz), 2.65 / 8.83 / 0.21 ps nominal and 4.99 and 5.18 ps in two mismatch samples at tt. Duty
50.07..50.94 % everywhere it ran, dQ − dI within ±0.16 %. It was withdrawn from the top because
the whole loop then had no DC operating point (`docs/failures.md`).

What would be next: faster duty loops (more tail current, smaller integrators), the offset of the
corrector measured with mismatch, and a start for the latches that the whole top's operating
point can find.
