# supply_pushing, attempt 3: a regulated supply for the ring and its V-to-I

Row: `supply_pushing` (see attempt 1), at most 50 % of Kvco at 750 MHz at tt, ss and ff.

## What follows VDD: the measured breakdown

Before the design, each contributor's supply was held at nominal in a private copy of the tune
bench's pushing deck while the others stepped by ±50 mV (band and VCTRL of 750 MHz, schematic,
commit d57b2b1, tt, 2026-12-21; the same three held runs as `tune.kvdd_mhz_v`):

| supplies stepped | kvdd (MHz/V) |
|---|---|
| all (the bench's figure) | 212.5 |
| ring and V-to-I together | 203.5 |
| bandgap (vref) alone | 13.5 |
| bias, tap buffers and band bits | −3.9 |

The ring's supply current follows VDD by 27 %/V, and the frequency with it. A DC sweep of the
V-to-I with a copy of a ring source (1.7 to 1.9 V, tt) splits that: the reference current that
M0P carries rises 10 %/V (the bandgap's 40 mV/V on the base and band followers, and the native
followers' drains, which sit at VDD − 0.3 V); the copy in the ring rises 23 %/V, the other 13 %/V
being channel-length modulation of the ring's sources, whose Vsd (VDD minus the output level)
follows VDD while M0P's (held at about 0.3 V by the level shift MD) does not. At ss the same
sources are near triode at the high level, and the pushing was 236 MHz/V against a Kvco of
114 MHz/V (207 %).

## What was tried

`vreg`, a new cell: VREG = 1.96 VBG (about 1.60 V) from a PMOS pass device on VDD (regular Vt,
w = 1000, l = 0.15, so that 60 mV of dropout at 1.66 V still carries 10 mA), an lvt NMOS-input OTA
(80 µA from NB) on vref's VBG, a divider of 24 over 25 like res_high_po units, a Miller capacitor
(1.25 pF MIM) from VREG to the pass gate and 12 pF of short-channel MOS capacitor on VREG. The
V-to-I and the ring run on VREG (in the top, the tune bench, and the cells' own pins unchanged);
vref, bias and the tap buffers stay on VDD. PD pulls the pass gate to VDD and opens the OTA's tail.

VREG's level is a trade: above about 1.62 V the regulator drops out at 1.66 V, ss (the low point
of the pushing runs), and VREG follows VDD again; below about 1.58 V the native followers' drains
(VREG − 0.3 V) leave saturation over the top of the pump window at ss and band 4 stops rising
(with an ideal 1.55 V supply the ss run failed the bench's monotonic check, 831.36 then 831.34 MHz).

Three faults met on the way (short notes for the record of failures): (1) the output capacitor
was first drawn as l = 20 MOS capacitors, whose channel resistance (estimated 150 Ω) leaves little
capacitance above 50 MHz, with Cc = 0.2 pF: VREG rang at about 25 MHz in the pushing runs. On a
broken-loop copy of the cell (loop opened at the OTA's FB input through 1 TΩ, AC driven through
1 F) with l = 4 capacitors, Cc = 0.2 pF gave 12 to 73° of phase margin; 1.25 pF gives 58 to 84°
at a unity gain of 10 to 34 MHz, over 0.5 to 2.5 mA of load at tt, ss, ff. (2) The tune
bench's latched start held the ring's outputs at VDD, above the ring's own supply VREG: in the
operating point VREG was out of regulation and the band-unit loop (VREG − VPB) 150 mV off its
settled value; the hold is now 1.5 V. (3) The pushing runs' 40 ns were too short for the
regulator and the band-unit loop to settle after the latched start (2 to 3 MHz of drift left in
the last 12 ns at ss, unlike at −50 and +50 mV); they are now 80 ns.

## What it gave

Tune bench, schematic, `signoff sim signoff/alaquad.toml tune --corner C -j 1 --out /tmp/S/r6-C`,
2026-12-21, in a private copy of d57b2b1 with this change (tap buffer of d57b2b1), 80 ns pushing
runs; wall time on the loaded shared machine in brackets:

| corner | kvdd (MHz/V) | Kvco at 750 MHz (MHz/V), band, VCTRL | kvdd_ratio_pct | low / high (MHz) | overlap (%) | ring current ripple (%) |
|---|---|---|---|---|---|---|
| tt (11.7 min) | 25.6 | 153.0, band 2, 0.721 V | 16.8 | 398.2 / 1274.7 | 44.3 | 1.49 |
| ss (8.1 min) | 32.8 | 109.0, band 3, 1.087 V | 30.1 | 346.4 / 1053.4 | 27.5 | 1.43 |
| ff (20.9 min) | 28.9 | 236.3, band 1, 0.636 V | 12.2 | 482.7 / 1542.5 | 51.3 | 2.03 |

The V-to-I's base resistor R2 went from l = 50 to l = 43 in the same change: on VREG, 750 MHz sat
at 1.185 V at ss (band 3), 15 mV under the lock window's top (vwin, 1.2 V); it is now at 1.087 V
(with R2 at l = 50 the figures were: tt 15.9 %, ss 29.1 %, ff 11.1 %, same rows met; and at
tt in /work/main with helper T's new tap buffer, not yet committed: 12.0 %, rows met).

Before (same bench on d57b2b1, 2026-12-21): kvdd 212.5 / 236.0 / 144.9 MHz/V, ratio 126.5 /
206.7 / 56.2 %, Kvco at 750 MHz 168.0 / 114.2 / 258.0 MHz/V (VCTRL 0.581 / 0.945 / 1.160 V), high
1343.4 / 1083.1 / 1667.6 MHz. The top band lost 5 % at tt and 3 % at ss to the regulator's
1.60 V; the ring still starts from the latched common mode in every band (latched_bands_ok 8).
With the stage wire loads doubled (`TUNE_WIRE_FF=6`, ss, `--out /tmp/S/r6-ss-w6`) the top band
reaches 977.9 MHz (975 before): design review L6's 1000 MHz is still not met; the pushing there is
31.9 % (band 4, VCTRL 0.868 V), and the other tune rows are met.

The regulator on its own (block deck `benches/vreg.sp`: bias, vref, vreg and the V-to-I with the
ring's DC load, VDD stepped ±50 mV; schematic, 2026-12-21): VREG 1.627 / 1.612 / 1.633 V at tt /
ss / ff; VREG moves 69 / 89 / 69 mV per volt of VDD, of which 1.96 × VBG's 36 / 41 / 35 mV/V;
a 0.3 mA load step droops VREG by 14 mV and settles to 2 % in 15 / 21 / 12 ns; supply current
with PD high 0.12 / 1.70 / 0.04 µA (the pass device's leakage, 125 °C at ss).

What remains, by the same breakdown at ss on the new design (R2 at l = 50, band 3, VCTRL 1.185 V,
80 ns runs):
the bandgap's supply alone 35.5 MHz/V, the regulator's input alone 3.6 MHz/V, bias, tap buffers
and band bits −5.3 MHz/V (all together 32.2). The pushing left is the bandgap's: VREG follows
VBG by 1.96, and VBG sets the base and band currents. A bandgap with better supply rejection
(its OTA's offset moves 6 mV/V at tt, because its output PG follows VDD while its mirror diode
M does not; VBG moves 4.9 times that offset) is what would take most of the rest.

## Why it was withdrawn

The regulator copies its reference's noise onto the ring's supply, gain included. The noise bench
on the regulated ring (`signoff sim signoff/alaquad.toml noise --corner tt`, schematic, a copy of
the tree of commit 172ac76 with the differential tap buffer, 2026-12-21, 1,047 s) gave a jitter
estimate of 26.66 ps against the 12 ps row (met before at 9.44 ps on the same tap buffer):
vref's share 24.62 ps. VBG carries about 280 to 350 nV/√Hz up to 1 MHz; VREG = 1.96·VBG
carries it doubled (686 nV/√Hz at 100 kHz); the ring's frequency moves about 0.4 GHz per volt of
VREG (K_VREG +2.46 GHz/V, partly cancelled by VP following VREG at 0.97), and that noise lies
near and above the loop's 1.8 MHz bandwidth, where the loop does not suppress it. Without the
regulator the V-to-I's VF filter (about 80 kHz) keeps VBG's noise out of the ring's currents.

A met row (jitter) may not be traded for an unmet one, so the regulator is out of the top
(commit after 172ac76), which stays in the history as this attempt's record. Three attempts
are now recorded for supply_pushing; it stays pending at the figures of the first two.

What would be next: the regulator's reference through a low-pass well below the loop
bandwidth with a SETTLE bypass for start-up, as the V-to-I's VF already has (a private
what-if of the noise bench put 1 MΩ of res_high_po and 10 pF of MIM between VBG and vreg's
input: vref's share 0.7 to 2.2 ps, about 10.6 to 10.8 ps in all; not built or run on the
tune, model or loop benches). Each pushing run starts from the operating point at its own
supply, where such a filter is at its DC value, so the tune bench would still measure the
static pushing.
