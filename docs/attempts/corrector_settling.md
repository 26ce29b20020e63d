# The tap buffer's corrector: settling within the duty and quad benches' budgets

Item: `tapbuf_corrector_settling` (pending). The duty and quad benches have step budgets
(12,000 and 35,000 steps at tt, design review C4 and F5). At tt these buy 170 ns of settling
(210 ns at ss). The release's corrector takes longer than that from the benches' start. So in
CI, 25 of 30 duty runs and all 30 quad runs end unsettled. That leaves `duty_low`, `duty_high`,
`duty_match`, `pair_rise_skew` and `quad_after_trim` unmeasured there. In design runs with
T_MAX at 450 ns and no step budget, the quad and duty rows are met in every settled run.

## The loop

- **Sensor.** An SR latch is set by OUTP rising and reset by OUTN rising, so
  avg(Q) − avg(QB) = 2e·VDD/T: 2.7 mV a ps at 750 MHz.
- **Averages.** Two RC sections, 10 kΩ into a 0.13 pF MOS cap, then 10 kΩ into the OTA pair's
  gate (about 0.5 pF). The dominant pole is about 11.7 ns.
- **Integrator.** A 5-transistor OTA whose output VC is the integrator (1.6 pF). Its mirror node
  OX is the steering's reference. With the integrator's cap equal to the mirror node's,
  VC − OX = 2i/(sC), a pure integrator.
- **Steering.** A differential pair on VC − OX: 0.17 ps of e a mV at tt (a 5 mV step of the steering's
  input on a scratch bench of one buffer, 2026-12-22).
- **Crossing.** Near 4 to 5 MHz at tt. On the duty bench the decay of e after the VCTRL search
  runs about 0.7 a 16 ns window (τ ≈ 45 ns; tt sample 4, the design runs below).

## Tries (all schematic, design runs, not kept)

Each try below has the run that gave its figures.

1. **More steering or OTA current** (2026-12-21).
   - Twice the steering tail made e ring at tt and ff: window-to-window moves of 0.2 to 0.4 ps at
     tt, excursions of 12.7 ps at ff. It settled later at tt (267 against 171 ns).
   - SETTLE held high through the start (twice the OTA's tail) did not shorten the settling.
   - Also tried: looser step control (trtol 15, reltol 2e-3). It gave 0.5 to 1 ps of numerical
     noise a window in e, so neither run settled.
2. **The bias unit at twice and four times its current** (tapbuf_bias's resistor 120 and 60 µm
   long instead of 240; nominal, T_MAX 450 ns, 2026-12-22). This raises the OTA's, the mirror's
   and the steering's currents together.
   - Settled at 251 / 267 / 235 ns at tt / ss / ff at twice, and at 203 / 267 / 363 ns at four
     times. The release took 155 / 155 / 219 ns.
   - The first excursions of e were larger (up to 42 ps at ff: the corrector's start table no
     longer fits), and tails of 0.2 to 0.5 ps a window died slowly.
3. **A zero on the averages' pole** (a scratch step bench of one buffer, 2026-12-22, nominal).
   - The bench: ring-like inputs, 400 ns to settle, then INN delayed by 20 ps, with e read every
     ten periods.
   - The release moved e by 3.1 / 5.3 ps at the step and came within 0.2 ps of its end in about
     86 / 135 ns at tt / ss.
   - A resistor in series with the integrator's cap (7.3, 10 and 14.6 kΩ), with the steering tail
     at two and three times its current:
     - tt settled in about 66 ns (7.3 kΩ, twice the steering), but left a slow tail. The zero is
       a proportional path through the mirror, whose gain halves above the mirror's pole (about
       3 MHz), so a pole-zero pair sits inside the loop.
     - At ss the same buffer went 0.46 ps past zero and was still 0.16 ps off 190 ns later.
     - With 14.6 kΩ and three times the steering, tt overshot 0.71 ps and crept back over 200 ns.
   - Halving the averages' resistors (5 kΩ) moved e's settled value by about 0.9 ps: the latch's
     on-resistance against a smaller load.
4. **A reference off the mirror** (2026-12-22).
   - The circuit: the steering referred to VR, a replica of the mirror's diode at half the tail,
     instead of OX, with a small mirror so that its pole lies above the crossing.
   - Mirror offset (pfet_01v8_lvt): w=2 l=4 gave 0.95 mV σ, over the 0.8 mV budget; w=3 l=6 gave
     0.68 mV σ (tapbuf_offset, 30 samples at tt). At fixed current the mirror's share of the
     offset goes as 1/L.
   - Also varied: integrators of 0.4 to 1.6 pF, and averages at 7.5 / 5 kΩ or with the second
     resistor shorted.
   - On the step bench, 0.83 pF settled the start in about 40 ns against the release's 110 ns at
     tt. But 0.4 pF rang at 18 to 25 MHz, every variant with the second resistor shorted
     wandered by 0.1 to 0.9 ps a window at ff after the step, and ss was slower.
   - On the duty bench at tt (ten samples, T_MAX 450 ns), the w=3 l=6, 0.83 pF, 7.5 / 5 kΩ buffer
     settled at 187 to 283 ns. After e had settled, the duty means still moved 0.03 to 0.06 % a
     window, above the settling rule's 0.03 %.
   - A mirror of w=5 l=14 with 0.83 pF (the release's scheme, scaled) left OX at 0.64 V at ss and
     rang at tt.
5. **A degenerated pair** (25 to 100 kΩ in the pair's sources, so that a single fast pole's
   ripple stays in its linear range; integrator 0.2 to 0.4 pF; step bench at tt, 2026-12-22).
   It was no faster and left tails of 0.1 to 0.4 ps.

## What sets the settling

Duty bench at tt, ten samples, T_MAX 450 ns, no step budget, the release's circuits (commit
fe7eee3's), 2026-12-22:
- The runs settle at 155..251 ns; with T_MAX at 170 ns one of ten would settle.
- The chains' raw e is not the limit.
  - VC's settled level spreads 44.7 mV σ over 20 samples on the one-buffer bench, about 8 ps of
    raw e.
  - i1b four times as wide gave 33.3 mV σ; i1 twice as wide gave 29.3 mV σ.
  - With both, the duty bench still settled at 155..251 ns.
- What sample 4 shows:
  - The ring starts 4 % off 750 MHz, and the VCTRL search moves e by 5 to 8 ps.
  - e then decays by about 0.7 a window.
  - Its moves then stay at 0.1 to 0.25 ps for several windows (0.14, 0.21, 0.25, 0.09, 0.12 ps),
    close to the rule's 0.2 ps.
  - Meanwhile the ring's frequency still drifts by about 40 kHz in 100 ns.

So the averages, which must take the latch's 750 MHz square wave down about 150 times, and the
damping that the duty means' flatness needs hold the loop near 4 to 5 MHz. A retuned OTA does not
move that.

## Next

A sense of e with little ripple at balance. For example, a PFD-like comparison of the coincident
edges (OUTN rising against OUTP falling), whose pulses vanish at balance, with the pair's slow
duty term, e − skew = (dP − ½)·T, averaged on its own.
