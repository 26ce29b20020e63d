# Alaquad

Alaquad is a quadrature clock generator IP for SKY130 at 1.8 V ± 5 %, −40 to 125 °C. One
charge-pump PLL with a four-stage differential current-steering-amplifier (CSA) ring makes
750 MHz I and Q clocks, and their complements, from a 50 MHz reference (N = 15; 12..16 for
600..800 MHz), for four quarter-rate receiver lanes that sample on all four edges. Every
analog block is a hand-written SPICE subcircuit on the kit's devices; band search, lock
detection and the quadrature trim loop are to be SystemVerilog.

This is the first cut: the whole loop is first-cut transistors and locks at the typical
corner. What is not met or not built yet is listed, with its reason, in `signoff/pending`.

## Block diagram

```
            +--------+       UP,UPB  +------+ VCTRL  +-----+ VP,VPB +----------------+ S1 +--------+ CLK_I, CLK_IB
 REF_IN --->| refbuf |-REF->+-----+->|  cp  |--+---->| v2i |------->|   csa_ring     |--->| tapbuf |--> spine, 150 fF each
            +--------+      | pfd |  |(rep. |  |     +-----+        | 4 diff. CSA    | S3 +--------+ CLK_Q, CLK_QB
                       FB ->+-----+->| buf) |  |  +-----+  +------+ | stages, cross- |--->| tapbuf |--> spine, 150 fF each
                        ^    DN,DNB  +------+  +--| lpf |  | vwin | | coupled loads, | S2 +--------+ (QTRIM[4:0] load)
                        |                      |  +-----+  +------+ | 3 band bits    |--->| tapbuf |--CK--+
                        |  +-----+ N[4:0]      +----------->HI, LO   |                | S4 +--------+      |
                        +--| div |<------------------------------------------------------| tapbuf |-> replica load
                           +-----+ TSPC 12..16                        +----------------+    +--------+      |
                              ^                                               ^ BAND[2:0]                 |
                              +---------------------------- CK ---------------|---------------------------+
   CLK_I, CLK_IB, CLK_Q, CLK_QB --> qdet (XOR, XNOR, two RC sections) --> qcmp (clocked) --> QCMP
   bias (beta multiplier) --> NB, PB to every block; the ring's currents all come through v2i
```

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

The datasheet (`docs/datasheet.md`) has the ports, block figures and the changes from the
original CSA ring; `docs/review.md` the design review findings and their state;
`docs/failures.md` the design failures met on the way. Plots: `docs/plots/tuning_curves.png`
(tune bench, tt, ss, ff) and `docs/plots/lock_transient.png` (loop bench, tt).


## Commands

The project needs these tools on the machine: ngspice (45), OpenVAF, the SKY130 kit under
`$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and **`signoff`**, the
project's sign-off command (`signoff help`). Its last line is the verdict, and only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the
pending list.

    make lock    # set-up, build, then the closed transistor loop at typical: prints its
                 # figures and writes docs/plots/lock_transient.png
    make test    # the tests of the measurement code and the model, then `signoff run` on
                 # each configuration in signoff/

`.ci/run` installs what the project uses, builds the model from source, runs `make test` and
prints `signoff/pending`. While designing, one bench at one corner:
`signoff sim signoff/alaquad.toml tune --corner tt`.

## Layout of the repository

`spice/` blocks, one file each, and the top · `benches/` decks and command benches ·
`model/` behavioural loop (Verilog-A oscillator, XSPICE PFD and divider) · `alaquad/`
measurement code (edges, frequency, phase error, duty, quadrature, spur, power) · `tests/`
(`cases/` inputs the project writes, `faults/` planted bugs) · `signoff/` configuration, the
locked limits (an exact copy, never edited) and the pending list · `docs/` datasheet, design
failures, review table, plots.
