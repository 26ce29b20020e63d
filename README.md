# Alaquad

Alaquad is a quadrature clock generator IP for SKY130 at 1.8 V ± 5 %, −40 to 125 °C. One
charge-pump PLL with a four-stage differential current-steering-amplifier (CSA) ring makes
750 MHz I and Q clocks, and their complements, from a 50 MHz reference (N = 15; 12..16 for
600..800 MHz), for four quarter-rate receiver lanes that sample on all four edges. Every
analog block is a hand-written SPICE subcircuit on the kit's devices; the band search, lock
detection and quadrature trim are SystemVerilog (`rtl/`).

Every analog block is a transistor circuit, simulated as a schematic (junction areas, estimated
wire loads): the ring and its tap buffers are not drawn yet, so no figure comes from an
extracted layout, and the rows that the specification judges on the extracted ring and buffers
(the tune rows among them) are met on the schematic only. What is not met or not built yet is
listed, with its reason, in `signoff/pending`; the user guide is `docs/datasheet.md`.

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

## Results

Schematic figures (kit devices with junction areas, estimated wire loads, no layout) and model
figures, ngspice 45, one thread a run. "CI" is the sign-off run of commit 83a6442 in a clean
clone on 2026-12-22 (the run of a7cc440, with the same circuits, gave the same figures) (`HOME=$(mktemp -d) CI=true bash .ci/run`, which runs `signoff run
signoff/alaquad.toml`; SIGNOFF OPEN, everything that failed on the pending list). tt, ss, ff as
the locked limits define them: 1.8 V 27 °C; slow, 1.71 V, 125 °C, high R and C; fast, 1.89 V,
−40 °C, low R and C. Power is judged at tt only: figures in brackets are printed, not judged.
Rows marked "own" are the project's own rows from the design reviews.

| row | limit | tt | ss | ff | from | state |
|---|---|---|---|---|---|---|
| tune_low: band 0 low | ≤ 600 MHz | 429 | 363 | 524 | tune, CI, schematic | met on the schematic; judged on the extracted ring once drawn |
| tune_high: band 7 high | ≥ 800 MHz | 1341 | 1073 | 1674 | tune, CI, schematic | met on the schematic (ss with doubled stage wire loads: 975 MHz against the 1000 MHz aim, first-cut buffers, pending) |
| tune_overlap: least band overlap | ≥ 10 % | 43.9 | 29.1 | 50.8 | tune, CI, schematic | met on the schematic |
| supply_pushing (own): kvdd / Kvco at 750 MHz | ≤ 50 % | 107.0 | 232.6 | 50.1 | tune, CI, schematic | **not met** (pending, four attempts recorded: the third and fourth met it with a regulator for the ring and were withdrawn, the third for its jitter, the fourth because the loop at ss then did not settle) |
| lock_typ, lock: phase error, last 20 cycles | ≤ 100 ps | 20.52 | 12.56 | 29.36 | loop, CI (ss, ff: the settling run with the oscillator and divider fitted at the corner) | met |
| settle_typ, settle: its peak-to-peak | ≤ 10 ps | 2.22 | 1.10 | 0.11 | as lock | met |
| spur_dbc at 750 MHz | ≤ −35 dBc | −81.0 | −66.7 | −82.6 | loop, CI (ss, ff: ten reference cycles on transistors started from the settled state) | met |
| power_mw at 750 MHz, buffers and loads | ≤ 16 mW (tt) | 14.05 | (13.40) | (15.61) | as spur | met |
| agreement: model against transistors, phase step | ≤ 20 % | 13.5 | 11.7 | 13.6 | as lock | met |
| ugb | 1..3 MHz | 1.76 | 1.50 | 2.11 | model, CI | met |
| phase_margin | ≥ 50° | 62.0 | 62.2 | 61.4 | model, CI | met |
| lock_time: from reset, band search included | ≤ 30 µs | 18.65 | 19.93 | 18.65 | model, CI (the lock detector's 1.28 µs windows quantise it) | met |
| jitter: 10 kHz..25 MHz | ≤ 12 ps rms (tt) | 10.06 | | | noise estimate, CI | met (stretch 9 ps: not met) |
| logic_bench, logic_cases, logic_reset | 0, ≥ 5, 0 | 0, 74, 0 | | | logic bench, CI (RTL) | met |
| pd_current (own): PD high | ≤ 10 µA | 0.057 | 1.09 | 0.012 | pd, CI, schematic | met |
| duty_low, duty_high | 48..52 % | 49.88..50.33 | 50.30..50.99 | 49.67..50.00 | quad (settled window before the search), design runs, ten samples a corner | met in every judged run; **4 of 10 ff runs not judged** (pending) |
| duty_match (own) | ≤ 0.25 % | 0.126 | 0.161 | 0.093 | quad, design runs | met in every judged run (ff: 6 of 10) |
| pair_rise_skew (own) | ≤ 1.3 ps | 2.45 | 3.36 | 1.92 | quad, design runs | **not met** in 6 / 8 / 1 of ten runs (the sensor's offset; pending) |
| pair_skew (own) | ≤ 1.3 ps | 4.04 | 12.23 | 3.60 | quad, design runs | **not met** (pending after three attempts: a common duty error, which the quadrature row does not see) |
| quad_after_trim | ≤ 1.5° | 0.679 | 0.748 | 0.336 | quad, design runs, ten samples a corner | met in every judged run (30 at tt and ss, 6 of 10 at ff: pending) (stretch 0.75°: met); mean + 3σ 0.80 / 1.04 / 0.46° (quad_yield) |
| trim_range (own) | mean ± 3σ within ±75 % | −52..+54 | −65..+61 | −44..+61 | quad, design runs | met (ff over 6 runs) |
| flow_violations; setup, hold at slow and fast Liberty | 0; ≥ 0 ns | 0; setup 0.812 / 4.387, hold 0.316 / 0.113 ns (slow / fast) | | | flow bench, design run (commit 40e6b3a, 2026-12-22), routed, extracted parasitics | met (not yet in CI) |

The tap buffer's corrector senses its pair's rising-edge error and nulls it (design review C1,
C2); it takes 190 to 460 ns to settle from a bench's table start. The quad bench therefore
settles each sample once, in a first run of the same deck and seed, and starts its measured run
from every node of that run's last time point (design review B1); the duty figures come from the
measured run's settled window before the trim search (B5). Figures above: design runs of
`signoff sim signoff/alaquad.toml quad --corner tt,ss,ff --samples 10` (commits b37030b at tt and
ss, 93cbac1 at ff, 2026-12-22, schematic; `docs/attempts/quad_after_trim_4.md`), not yet CI;
at ff 4 of 10 runs were not judged (pending `quad_after_trim`).

The jitter is an estimate from simulated sensitivities and device noise (the ring's impulse
sensitivity from 32 charge kicks, device noise from `.noise`, each edge's own noise at held
points), not random jitter from a noisy transient: ngspice's devices are silent in transient.
Its sources at tt: ring 7.95 ps (white 7.75, flicker 1.77), V-to-I 5.59, bias path 1.52, vref
1.41, pump 1.35, filter resistor 0.65, the edges of the reference buffer, PFD, divider, S2's and
the I buffer 0.56 ps (`docs/plots/phase_noise.png`).

The faults: the band bits wired in reverse (tune_overlap), the loop filter's resistor with w and
l exchanged (phase_margin) and the band search stepping the wrong way (logic_bench) are planted
by `signoff run`, each in a copy. In the CI run of 83a6442 the band-bits fault took
tune_overlap to −85.7 / −134.0 / −60.4 % at tt / ss / ff, the band-search fault gave 202
logic-bench failures, and the filter fault took the phase margin to 0.0004 / −0.004 / 0.003°
at tt / ss / ff, with ugb 0.94 / 0.75 / 1.18 MHz: each row went from pass to fail. The CI run
took 3,024 s on 8 cores, alone on the machine (benches 2,330 s, faults 666 s; 269 core-minutes).
The missing-contact fault of the ring's layout comes with the layout.

## Commands

The project needs these tools on the machine: ngspice 45 (with its d_cosim plug-in for Icarus,
`ivlng`), OpenVAF, Icarus Verilog, the SKY130 kit under `$PDK_ROOT`, Python 3 with the packages
in `requirements.txt`, and **`signoff`**, the project's sign-off command (`signoff help`). Its
last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list.

    make lock    # set-up, build, then the closed transistor loop at typical: prints its
                 # figures and writes docs/plots/lock_transient.png
    make test    # set-up, build, the tests of the measurement code, the model and the logic's
                 # helpers, then `signoff run` on each configuration in signoff/

`.ci/run` installs what the project uses, builds the model from source, runs `make test` and
prints `signoff/pending`. While designing, run one bench at one corner, for example
`signoff sim signoff/alaquad.toml tune --corner tt`; `make blocks CORNER=tt` runs each block's
own bench (`blocks/blocks.toml`, not part of CI), and `make model` the behavioural loop alone.

## Layout of the repository

`spice/` blocks, one file each, and the top · `rtl/` the logic · `tb/` its bench · `flow/` the
logic's OpenROAD flow (config.mk, SDC, run.tcl; builds into build/flow) · `benches/`
decks and command benches · `model/` fitted behavioural loop and noise estimate · `alaquad/`
measurement code · `blocks/` the block benches' configuration · `tests/` (`cases/` inputs the
project writes, `faults/` planted bugs) · `signoff/` configuration, the locked limits (exact
copies, never edited) and the pending list · `docs/` datasheet, design failures, review table,
attempt records, plots.
