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

RESULTS_TABLE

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
