# quad_after_trim, attempt 4: the quad bench from one settled start a sample

Row: `quad_after_trim` (`quad.after_deg` at most 1.5° after the trim search, ten mismatch samples
at tt, ss and ff), and with it the rows the same bench now judges: `duty_low`, `duty_high`
(`quad.min_pct`, `quad.max_pct`), `duty_match`, `pair_rise_skew`, `pair_skew`
(`quad.pair_duty_pct`, `quad.rise_skew_ps`, `quad.skew_ps`), `trim_range` (`quad.trim_used_pct`)
and the stretch rows `quad_stretch`, `quad_yield`. Attempt 3 (`quad_after_trim_3.md`) met the row
in every settled design run, but in CI no quad run settled before its search: the benches started
from a table, the start kicked the tap buffers' correctors, and a run from the table needs 300 to
450 ns (design review B1).

## What was built (benches/quad.py, alaquad/bench_state.py, alaquad/duty_figures.py)

- **One settled start a sample** (B1). A first run of the deck, the same instances in the same
  order (so the same mismatch from the header's seed), settles from the table start: VCTRL's
  search, then windows of 12 cycles until two in a row are flat, each clock's 12-cycle mean within
  0.03 % of duty and each corrector's steering input VC − OX (its window mean) within 0.3 mV
  (0.05 ps of e). At its end it prints every node that `.ic` can name at its last time point (one
  instant, a `stop` breakpoint); the bench writes them to `state.txt` and the measured run starts
  from them by `.ic` (without `uic`: the operating point solves the devices' internal body nodes),
  VCTRL fixed at the first run's. Its first window must match the first run's last one within
  the settling tolerances (VC − OX within 0.3 mV, the means within 0.03 % of duty; at tt and ss,
  commit b37030b, e within 0.2 ps instead of VC − OX), else it runs no search and fails.
- **The duty figures from the same settled window** (B5): the untrimmed window before the search
  (49 cycles, the spine loads, mid code, the real detector) gives min_pct, max_pct,
  pair_duty_pct, rise_skew_ps, skew_ps, each duty, e, crossing skew and each pair's mean duty; each
  must be flat over the window's halves. The duty bench is gone.
- **The trim rule over signed k** (design review B3, shared with the logic):
  nine decisions, SAR over c = k + 32 from k = 0, the check at r − 1 and min(r + 2, 31), HALF on
  Q; the I buffer's TRIM4..0 from sources like Q's, the banks clamp(16 + ceil(k/2)) and
  clamp(16 − floor(k/2)); the deck's codes replayed in Python and required to agree. The first
  decision is taken on the first REF edge after the settling: the code has held k = 0 since the
  first run began, so the detector starts settled. The trim bits switch with 100 ps edges through
  100 Ω, as QCLK does.
- **S2's and S4's taps** are `tapbuf_tap` (B2), as in the top; the load replica and its generator
  are deleted.

## Findings on the way (design runs, schematic, 2026-12-22; each in `docs/failures.md`)

- With the first run ending by e at the measured run's own 0.2 ps, tt sample 10's measured run
  opened 0.25 ps from it (commit 52c3a9e). With half that tolerance ff sample 1's first run never
  ended: its 12-cycle e moved 0.1 to 0.3 ps a window while both correctors' VC held within 0.4 mV.
  By VC alone the first run waited on VC's and OX's common-mode settling (4 mV a window at 140 ns,
  tt), which e does not see. The rule by VC − OX ended tt samples 1 and 2 at 235 and 267 ns.
- The 12-cycle e of this buffer carries 0.07 to 0.1 ps of window noise (tt sample 2's first run:
  eI 0.94, 1.12, 0.98, 0.85, 0.89 ps over successive 6-cycle windows with VC − OX within
  0.2 mV), more than the 0.05 ps the first cut had. With judged windows of 25 cycles tt sample 2
  failed the drift check by noise alone (|eI| + |eQ| moved 0.2523 ps between halves against
  0.25; commit e78d317); the judged windows are now 49 cycles (commit b37030b).
- Looser numerics for the first run (one tt state, six windows each): chgtol 1e-14 and trtol 15
  cost 0.54 and 0.59 of the CPU, but e wandered 0.3 to 1.2 ps a window and the correctors' VC by
  1 to 2 mV, so no measured run at the release's numerics could match their last window: the
  first run uses the measured run's numerics.

## What it gave

Design runs, schematic, 2026-12-22, on a machine shared with other runs (load 7 to 9 on 8 cores),
five at a time: `signoff sim signoff/alaquad.toml quad --corner tt,ss,ff --samples 10 -j 5` at
commit b37030b (tt and ss: the settling and the hand-over check by e's 12-cycle reading, the first
run by VC − OX), and `... --corner ff ...` at commit 93cbac1 (every rule by the means and VC − OX; commit ecb3388 had the
same rules but did not save VC and OX in the measured run, so each of its ff runs failed there).
Columns: before and after trim, the code k and HALF, the duty figures of the settled window
before the search, the hand-over's move of e (the measured run's first window against the first
run's last), and the time steps and ngspice CPU seconds of each phase: the first run, the
measured run's settling, the search (nine decisions), the after phase; CPU s is the whole run's.

| sample | before (°) | after (°) | k | half | qcal_fail | duty min..max (%) | pair_duty (%) | rise_skew (ps) | skew (ps) | eI / eQ (ps) | start move of e (ps) | steps: first / settle / search / after | CPU s: first / settle / search / after | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 1 | 1.244 | 0.274 | +3 | 0 | 0 | 49.98..50.21 | 0.076 | 1.17 | 2.57 | +0.28 / -0.89 | 0.10 | 17,986 / 5,084 / 31,917 / 5,386 | 150 / 41 / 243 / 40 | 474 |
| tt 2 | 0.705 | 0.484 | -2 | 0 | 0 | 49.88..50.18 | 0.126 | 1.48 | 2.18 | +1.00 / +0.49 | 0.20 | 20,881 / 5,198 / 34,206 / 5,518 | 181 / 43 / 261 / 45 | 528 |
| tt 3 | 0.483 | 0.465 | +0 | 0 | 0 | 50.07..50.24 | 0.050 | 2.45 | 4.04 | -1.67 / -0.78 | 0.12 | 24,393 / 5,425 / 32,361 / 5,717 | 198 / 43 / 245 / 46 | 531 |
| tt 4 | 1.839 | 0.245 | -4 | 0 | 0 | 50.07..50.31 | 0.025 | 1.61 | 3.79 | +0.50 / -1.11 | 0.03 | 20,466 / 5,433 / 36,089 / 5,823 | 176 / 44 / 271 / 47 | 538 |
| tt 5 | 1.722 | 0.288 | +3 | 1 | 0 | 49.90..50.26 | 0.034 | 1.47 | 2.22 | -1.30 / +0.18 | 0.12 | 17,667 / 5,361 / 33,679 / 5,674 | 162 / 44 / 259 / 43 | 507 |
| tt 6 | 3.424 | 0.431 | +7 | 1 | 0 | 50.19..50.24 | 0.015 | 0.25 | 3.18 | +0.18 / -0.07 | 0.06 | 17,526 / 5,357 / 35,066 / 5,632 | 165 / 52 / 268 / 42 | 527 |
| tt 7 | 4.425 | 0.679 | -9 | 0 | 0 | 50.14..50.33 | 0.076 | 2.40 | 3.91 | -1.33 / +1.07 | 0.19 | 30,394 / 5,155 / 31,875 / 5,354 | 266 / 41 / 257 / 44 | 607 |
| tt 8 | 0.817 | 0.197 | -2 | 0 | 0 | 50.10..50.18 | 0.016 | 1.06 | 1.96 | +0.57 / +0.49 | 0.06 | 18,730 / 5,461 / 35,696 / 5,720 | 194 / 42 / 283 / 44 | 563 |
| tt 9 | 0.513 | 0.346 | -2 | 0 | 0 | 50.17..50.23 | 0.035 | 0.34 | 3.07 | -0.01 / +0.33 | 0.04 | 24,287 / 5,546 / 36,242 / 5,814 | 216 / 45 / 292 / 46 | 599 |
| tt 10 | 3.919 | 0.318 | +9 | 0 | 0 | 50.05..50.31 | 0.060 | 1.64 | 3.30 | +0.88 / -0.76 | 0.14 | 20,747 / 5,192 / 32,566 / 5,495 | 188 / 49 / 254 / 46 | 537 |
| ss 1 | 0.907 | 0.543 | +2 | 1 | 0 | 50.49..50.85 | 0.112 | 1.42 | 10.82 | +0.46 / -0.96 | 0.05 | 17,757 / 4,757 / 37,835 / 4,962 | 144 / 47 / 339 / 46 | 576 |
| ss 2 | 1.494 | 0.747 | -4 | 1 | 0 | 50.30..50.80 | 0.161 | 2.46 | 9.52 | +1.58 / +0.87 | 0.05 | 20,036 / 4,716 / 36,653 / 4,970 | 198 / 44 / 315 / 43 | 600 |
| ss 3 | 2.112 | 0.535 | -4 | 1 | 0 | 50.60..50.79 | 0.061 | 3.36 | 11.98 | -1.90 / -1.46 | 0.11 | 16,498 / 4,715 / 39,139 / 4,942 | 160 / 47 / 320 / 42 | 569 |
| ss 4 | 4.233 | 0.552 | -8 | 0 | 0 | 50.59..50.94 | 0.027 | 2.68 | 11.96 | +0.95 / -1.73 | 0.08 | 16,466 / 4,704 / 28,952 / 4,868 | 162 / 46 / 232 / 52 | 492 |
| ss 5 | 1.839 | 0.238 | +3 | 1 | 0 | 50.40..50.83 | 0.024 | 1.54 | 9.66 | -1.43 / +0.12 | 0.05 | 22,084 / 6,927 / 32,135 / 4,836 | 213 / 57 / 268 / 40 | 577 |
| ss 6 | 2.874 | 0.238 | +6 | 0 | 0 | 50.74..50.83 | 0.043 | 0.13 | 10.94 | -0.09 / -0.04 | 0.14 | 19,575 / 4,624 / 34,156 / 4,830 | 179 / 35 / 300 / 39 | 552 |
| ss 7 | 5.342 | 0.748 | -11 | 1 | 0 | 50.73..50.89 | 0.057 | 2.81 | 12.23 | -1.57 / +1.24 | 0.06 | 32,662 / 4,771 / 36,274 / 4,903 | 282 / 38 / 317 / 37 | 675 |
| ss 8 | 0.804 | 0.546 | +0 | 1 | 0 | 50.61..50.78 | 0.027 | 2.01 | 9.52 | +1.15 / +0.86 | 0.08 | 19,859 / 4,669 / 33,297 / 6,006 | 168 / 39 / 282 / 53 | 542 |
| ss 9 | 0.348 | 0.344 | +0 | 0 | 0 | 50.74..50.87 | 0.036 | 0.91 | 11.16 | +0.37 / +0.54 | 0.08 | 20,802 / 4,636 / 34,556 / 4,875 | 162 / 37 / 297 / 44 | 540 |
| ss 10 | 4.937 | 0.478 | +10 | 1 | 0 | 50.61..50.99 | 0.062 | 2.80 | 11.52 | +1.64 / -1.16 | 0.02 | 16,412 / 4,665 / 37,987 / 4,963 | 131 / 38 / 331 / 41 | 540 |
| ff 1 | 1.818 | 0.224 | +5 | 0 | 0 | 49.74..49.91 | 0.047 | 0.82 | 2.79 | +0.18 / -0.65 | 0.24 | 23,257 / 11,357 / 38,481 / 6,944 | 302 / 134 / 501 / 107 | 1043 | not settled over the judged window after the search: after_deg moved +0.05161 deg (at most 0.05) |
| ff 2 | 1.057 | 0.324 | +2 | 0 | 0 | 49.67..49.90 | 0.093 | 1.15 | 3.60 | +0.84 / +0.31 | 0.14 | 20,250 / 6,675 / 39,966 / 7,126 | 265 / 83 / 558 / 99 | 1005 |
| ff 3 | 1.413 | 0.336 | +3 | 1 | 0 | 49.79..49.94 | 0.051 | 1.92 | 2.55 | -1.35 / -0.57 | 0.10 | 18,229 / 6,508 / 34,688 / 6,866 | 244 / 77 / 461 / 90 | 872 |
| ff 4 | 2.219 | 0.329 | +6 | 0 | 0 | 49.83..49.98 | 0.010 | 1.07 | 2.00 | +0.30 / -0.76 | 0.12 | 19,258 / 9,342 / 36,531 / 8,195 | 261 / 102 / 474 / 95 | 932 | not settled over the judged window before the search: rise_skew_ps moved +0.2614 (at most 0.25); drift_before_deg moved +0.06353 deg (at most 0.05) |
| ff 5 | 2.087 | 0.265 | +5 | 0 | 0 | 49.71..49.94 | 0.020 | 1.15 | 3.03 | -0.79 / +0.36 | 0.06 | 18,166 / 6,496 / 39,075 / 6,919 | 254 / 96 / 547 / 80 | 977 |
| ff 6 | 3.408 | 0.250 | +9 | 0 | 0 | 49.91..49.94 | 0.016 | 0.12 | 1.22 | -0.00 / -0.12 | 0.05 | 20,029 / 6,602 / 39,601 / 7,040 | 292 / 75 / 415 / 69 | 850 |
| ff 7 | - | - | - | - | - | -..- | - | - | - | - / - | 0.16 | 29,925 / 1,883 / - / - | 381 / 17 / - / - | - | the measured run's first window differs from the first run's last: a mean by 0.161 mV (at most 0.567), a corrector's VC - OX by 0.305 mV (at most 0.3; e's 12-cy |
| ff 8 | - | - | - | - | - | -..- | - | - | - | - / - | 0.20 | 19,459 / 1,795 / - / - | 245 / 20 / - / - | - | the measured run's first window differs from the first run's last: a mean by 0.23 mV (at most 0.567), a corrector's VC - OX by 0.408 mV (at most 0.3; e's 12-cyc |
| ff 9 | 2.272 | 0.164 | -7 | 1 | 0 | 49.87..49.92 | 0.041 | 0.49 | 1.91 | -0.06 / +0.43 | 0.05 | 18,157 / 6,489 / 38,589 / 6,852 | 255 / 75 / 395 / 74 | 800 |
| ff 10 | 1.128 | 0.186 | +3 | 0 | 0 | 49.81..50.00 | 0.053 | 1.05 | 2.29 | +0.76 / -0.29 | 0.16 | 19,764 / 6,516 / 34,920 / 6,865 | 220 / 77 / 361 / 68 | 726 |

At tt every run was judged: after trim 0.197..0.679° (mean 0.373°, s 0.144°, mean + 3s 0.80°),
k = −9..+9 (trim_used_pct mean 1.0 %, s 17.8 %: −52..+54 %), HALF kept in 2, no qcal_fail; duty
49.88..50.33 %, the pairs' duty term at most 0.126 %, |eI| + |eQ| 0.26..2.45 ps (over 1.3 ps in 6),
crossing skew 1.96..4.04 ps. At ss every run was judged: after trim 0.238..0.748° (mean 0.497°,
s 0.180°, mean + 3s 1.04°), k = −11..+10 (−65..+61 %), HALF in 7, no qcal_fail; duty
50.30..50.99 %, duty term at most 0.161 %, |eI| + |eQ| 0.13..3.36 ps (over 1.3 ps in 8), crossing
skew 9.52..12.23 ps. At ff (commit 93cbac1) 6 of 10 runs were judged: after trim
0.164..0.336° (mean 0.254°, s 0.070°, mean + 3s 0.46°), k = −7..+9 (−23..+30 %), HALF in 2, no
qcal_fail; duty 49.67..50.00 %, duty term at most 0.093 %, |eI| + |eQ| 0.12..1.92 ps (over 1.3 ps
in 1), crossing skew 1.22..3.60 ps. Four failed, each a finding (`docs/failures.md`): ff 7 and 8
at the hand-over, a corrector's VC − OX moving 0.305 and 0.408 mV in the measured run's first
window against 0.3 (the first run ends at that same tolerance, so its next window can pass it:
the first run's tolerance wants half the check's, as e's did at tt); ff 1 and 4 by the judged
windows' drift checks, after_deg moving 0.0516° (against 0.05) and |eI| + |eQ| 0.2614 ps
(against 0.25) between halves of 49 cycles: the 12-cycle e at ff carries 0.1 to 0.35 ps of
window noise. Their figures before the failure are in the table; ff 1's after trim was 0.224°.

Cost (steps, CPU): at tt the first run 17,526..30,394 steps (150..266 s; 187..395 ns), the
settling 5,084..5,546 (41..52 s), the search 31,875..36,242 (243..292 s; 3,542..4,027 a
decision), the after phase 5,354..5,823 (40..47 s); a run 474..607 s of CPU, 482..615 s of wall
time. At ss 16,412..32,662 (131..282 s; 235..459 ns), 4,624..6,927 (35..57 s), 28,952..39,139
(232..339 s; 3,217..4,349 a decision), 4,830..6,006 (37..53 s); a run 492..675 s, 500..684 s of
wall time. At ff 18,157..29,925 (220..381 s; 187..299 ns), 1,795..11,357 (17..134 s), 34,688..39,966
(361..558 s; 3,854..4,441 a decision), 6,852..8,195 (68..107 s); a judged run 726..1,043 s, up to
1,062 s of wall time, with the machine at load 5 to 9. The hand-over moved e by 0.03..0.20 ps at tt and 0.02..0.14 ps at ss, the
clocks' means by 0.07..0.28 mV.

## What is open

- Not every run is judged yet: 26 of 30 (tt 10, ss 10, ff 6). Tried for ff 7 and 8 (design runs
  of their decks by hand with the bench changed, not kept): the first run's VC − OX tolerance at half the
  check's (0.15 mV). ff 7 then passed the hand-over (0.062 mV) but its first run took 411 ns of
  T_FIRST's 450; ff 8 still opened 0.408 mV with its first run moving 0.055 mV a window, so at
  ff 8 the hand-over itself moves the corrector (which node the `.ic` and operating point
  disturb is not found yet). Next: that node, and an A/B of the step
  control at ff on one settled state, to find whether the 0.1 to 0.35 ps window noise of e at ff
  is the time step's on its fast edges or the circuit's, before the judged windows' drift
  tolerances are read against it. tt and ss ran at commit b37030b (e's reading in the settling
  rule), ff at 93cbac1: the final rules want one more run of all three corners.
- Cost: a judged ff run took up to 1,043 s of CPU and 1,062 s of wall time on this loaded machine,
  over the 15 minutes a run may take, and the estimate for the whole CI (about 450 core-minutes,
  64 minutes on 8 cores) is at or over the budget. The search's nine decisions are most of it
  (3,200 to 4,441 steps each, mostly at N_MIN = 2 REF cycles); the first run 16,000 to 33,000.
- `pair_rise_skew` misses in 15 of 26 judged runs (the sensor's offset, design review B4) and
  `pair_skew` in all (a common duty error); both stay pending.
