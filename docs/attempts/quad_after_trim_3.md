# quad_after_trim, attempt 3: a detector sized for mismatch

Row: `quad_after_trim` (`quad.after_deg` at most 1.5° after the trim search, ten mismatch samples
at tt, ss and ff). Attempts 1 and 2 (`quad_after_trim_2.md`) were the tap buffers; with the
attempt-2 buffer settled, the error after trim was 0.28..2.01 / 0.42..2.82 / 0.21..1.47° at
tt / ss / ff, and the detector's own zero was found to move −32.2..+19.7 mV (about −1.6..+1.0°)
over ten samples at tt on its block bench, against the 0.5° that design review C1 gives the
detector, the comparator and the ripple together. The trim nulls the detector's reading, so the
detector's offset passes straight into the row.

## What was changed (`spice/qdet.spice`, commit af18f3b)

Every XOR and XNOR device and both first inverters four times as wide (NMOS 3.36 µm, PMOS 10 µm
in the gates; 2.4 / 6 µm in the first inverters); the output drivers and the RC sections as
before. The drivers at four times too (a design run, the same date) gave no smaller offset and
0.38 mW more, so they stay. Cost: the detector's power 0.43 → 0.83 mW at tt and its input charge
6 → 23 fF a phase on I, IB, Q and QB.

## What it gave

Block bench (`qdet`, ideal edges, ten mismatch samples a corner, schematic, 2026-12-22): the
detector's zero −4.68..+4.75 / −6.38..+6.49 / −3.53..+3.63 mV at tt / ss / ff, that is
−0.23..+0.23 / −0.33..+0.33 / −0.17..+0.17° at its gain (20.44 / 19.63 / 21.32 mV a degree,
one detector's own 2.4° step).

Quad bench with the buffers settled (design runs of commit af18f3b's circuits with the benches'
T_MAX at 450 ns and no step budget, as in attempt 2's settled runs; a private configuration with
the locked rows; schematic, 2026-12-22). At tt:

| sample | before (°) | after (°) | code, HALF | dQ − dI (%) | steps | attempt 2's after (°) |
|---|---|---|---|---|---|---|
| 1 | 1.545 | 0.427 | 19, 0 | −0.196 | 51,141 | 1.268 |
| 2 | 0.723 | 0.532 | 13, 0 | −0.011 | 51,816 | 0.282 |
| 3 | 0.505 | 0.887 | 13, 1 | 0.183 | 52,165 | 1.715 |
| 4 | 2.295 | 0.739 | 8, 0 | −0.116 | 56,813 | 1.399 |
| 5 | 1.502 | 0.485 | 19, 0 | 0.195 | 45,508 | 1.351 |
| 6 | 3.316 | 0.356 | 26, 1 | 0.020 | 56,027 | 0.545 |
| 7 | 4.153 | 0.493 | 3, 0 | 0.132 | 55,123 | 0.453 |
| 8 | 0.675 | 0.151 | 14, 0 | 0.056 | 49,691 | 1.054 |
| 9 | 0.711 | 0.432 | 15, 0 | −0.029 | 48,544 | 2.014 |
| 10 | 3.857 | 0.650 (its before-trim window drifted 0.057°, over the bench's 0.05: the run fails) | 25, 1 | −0.278 | 54,813 | 1.593 |

At ss (the same configuration and commit):

| sample | before (°) | after (°) | code, HALF | dQ − dI (%) | steps | attempt 2's after (°) |
|---|---|---|---|---|---|---|
| 1 | 0.977 | 0.775 | 16, 1 | −0.357 | 50,621 | 1.626 |
| 2 | 1.476 | 0.842 | 11, 0 | −0.050 | 59,049 | 0.421 |
| 3 | 2.124 | 1.464 (its before-trim window drifted 0.055°: the run fails) | 8, 1 | 0.235 | 53,817 | 2.564 |
| 4 | 4.322 | 0.980 | 3, 1 | −0.182 | 55,158 | qcal_fail |
| 5 | 1.861 | 0.942 | 18, 1 | 0.273 | 54,801 | 1.796 |
| 6 | 2.901 | 0.311 | 24, 1 | −0.016 | 58,277 | 0.316 |
| 7 | 5.531 | 0.436 | 1, 0 | 0.050 | 59,793 | 0.695 |
| 8 | 0.836 | 0.368 | 17, 0 | −0.006 | 52,644 | (did not finish) |
| 9 | 0.329 | 0.484 | 17, 1 | −0.059 | 54,246 | 2.822 |
| 10 | 4.914 | 0.899 | 26, 1 | −0.333 | 57,148 | 2.158 |

At ff (the same configuration and commit):

| sample | before (°) | after (°) | code, HALF | dQ − dI (%) | steps | attempt 2's after (°) |
|---|---|---|---|---|---|---|
| 1 | 1.990 | 0.245 | 22, 0 | −0.168 | 52,088 | 0.879 |
| 2 | 0.994 | 0.466 | 18, 0 | 0.002 | 54,033 | 0.218 |
| 3 | 1.483 | 0.915 | 18, 0 | 0.163 | 54,982 | 1.473 |
| 4 | 1.876 | 0.531 | 20, 1 | −0.109 | 60,165 | 1.192 |
| 5 | 2.059 | 0.488 | 21, 0 | 0.143 | 49,043 | 0.988 |
| 6 | 3.189 | 0.252 | 28, 0 | 0.015 | 57,420 | 0.364 |
| 7 | 2.496 | 0.284 | 8, 0 | 0.129 | 60,524 | 0.208 |
| 8 | 2.273 | 0.240 | 8, 1 | 0.004 | 61,439 | 0.938 |
| 9 | 2.427 | 0.199 | 8, 1 | −0.036 | 61,782 | 1.339 |
| 10 | 1.070 | 0.464 | 18, 0 | −0.198 | 61,167 | 1.137 |

So at tt the error after trim is 0.15..0.89° in the nine runs that settled, against 0.28..2.01°
with the first detector, and at ss 0.31..0.98° in nine (1.46° in the tenth, whose start had not
settled), against 0.42..2.82° and a failed calibration, and at ff 0.20..0.91° in all ten, against
0.21..1.47°: the row is met at every corner in these design runs (28 of 30 settled; the other
two, 0.65 and 1.46°, would meet it too but their start had not settled). The runs take 45,500..61,800 steps,
over the bench's 35,000-step budget, because the buffers' correctors need 123 to 427 ns to
settle (`tapbuf_corrector_settling`), so in CI the row is still not measured.
