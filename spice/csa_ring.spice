* csa_ring: four-stage differential current-steering-amplifier (CSA) ring (Alaquad VCO core).
*
* Each stage is two CSA halves and a cross-coupled NMOS pair:
*   half: NMOS input MI (gate = input, drain = output), diode-connected NMOS load MD,
*         PMOS source MP gated by VP (mirror of the V-to-I), and three binary band legs
*         (1, 2, 4 unit PMOS gated by VPB) each behind a PMOS switch at VDD.
*   cross pair MX: drain on one output, gate on the other.
* D1 (eight plain halves in one loop latch): with every gate and drain at the balanced level
* the three NMOS carry currents in the ratio of their widths, so
*   common-mode gain  = W(MI) / (W(MD) + W(MX)) = 1.7 / (1.15 + 0.9) = 0.83 < 1
*   differential gain = W(MI) / (W(MD) - W(MX)) = 1.7 / 0.25 ~ 7 > sqrt(2)
* In a latched common mode a high node is held by MD and MX together (both gates high), at
* the Vgs of 2.05 um at the half's current; the next input device (1.7 um) at that gate voltage
* sinks only 0.83 of its own half's current, so it cannot pull its output low and the latch
* decays (tune bench: latched start oscillates in every band at tt, ss, ff).
* Ring: S(k) drives stage k+1 uninverted, S4 drives stage 1 crossed (S4N -> S1P side):
* four inverting stages and one crossing give an odd number of inversions differentially,
* while the halves' common-mode loop stays below unity gain. S1..S4 are 45 deg apart
* (S3 lags S1 by 90 deg: I from S1, Q from S3).
* Band: BAND2..0 = 1 switches 4/2/1 unit legs into every half; the unit is set by VPB.
* Levels: VP, VPB from v2i (PMOS gate voltages, VDD-referred); BANDk CMOS, 1 = leg on.
* Ring current at typical: 0.45 mA (band 0, VCTRL 0.2 V, 424 MHz) to 2.2 mA (band 7, 1.6 V,
* 1250 MHz); 1.0 mA at 750 MHz (band 2).
*
* Lengths: NMOS at l=0.2 (l=0.3, twice the minimum, was 17 % slower per mA and put the
* 750 MHz point over the 1.4 mA budget once the band legs' drains load the outputs); PMOS
* sources and legs at l=0.5 (flicker of the current sources), lvt like the v2i references
* they copy (lvt so that v2i keeps its native followers saturated at the window's top);
* switches at minimum length.

.subckt csa_ring_half IN OUT OUTB VP VPB B0B B1B B2B VDD VSS
xmi OUT IN   VSS VSS sky130_fd_pr__nfet_01v8 w=1.7 l=0.2 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98   $ input: 1.7/1.15 of MD so the low level is well below the switching point
xmd OUT OUT  VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=0.2 nf=1 ad=0.334 as=0.334 pd=2.88 ps=2.88 $ diode load: sets the high level (~1.0..1.35 V) from the half's current
xmx OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.2 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38   $ cross pair half: W(MD)+W(MX) > W(MI) (CM gain < 1), W(MD)-W(MX) << W(MI)
xmp OUT VP   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ VCTRL source: copy of the v2i reference M0P (1:1)
* band legs: unit lvt w=3 l=0.5 (copies of the v2i reference M0B, 1:1), behind a switch at VDD
xs0  L0 B0B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ bit-0 switch: ~50 mV at the unit current
xl0  OUT VPB L0 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ bit 0: one unit
xs1  L1 B1B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ bit-1 switch, 2x
xl1a OUT VPB L1 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ bit 1: two units
xl1b OUT VPB L1 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs2  L2 B2B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ bit-2 switch, 4x
xl2a OUT VPB L2 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ bit 2: four units
xl2b OUT VPB L2 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl2c OUT VPB L2 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl2d OUT VPB L2 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
cw0 L0 VSS 0.5f   $ est. wire load
cw1 L1 VSS 1f     $ est. wire load
cw2 L2 VSS 2f     $ est. wire load
.ends csa_ring_half

.subckt csa_ring VP VPB BAND0 BAND1 BAND2 S1P S1N S2P S2N S3P S3N S4P S4N VDD VSS
* band-bit inverters: the leg switches are PMOS, on when BANDk = 1
xi0p B0B BAND0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ static logic, minimum-ish
xi0n B0B BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1p B1B BAND1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n B1B BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p B2B BAND2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n B2B BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* stages: half(IN OUT OUTB); stage k+1 takes S(k) straight, stage 1 takes S4 crossed
xh1p S4N S1P S1N VP VPB B0B B1B B2B VDD VSS csa_ring_half
xh1n S4P S1N S1P VP VPB B0B B1B B2B VDD VSS csa_ring_half
xh2p S1P S2P S2N VP VPB B0B B1B B2B VDD VSS csa_ring_half
xh2n S1N S2N S2P VP VPB B0B B1B B2B VDD VSS csa_ring_half
xh3p S2P S3P S3N VP VPB B0B B1B B2B VDD VSS csa_ring_half
xh3n S2N S3N S3P VP VPB B0B B1B B2B VDD VSS csa_ring_half
xh4p S3P S4P S4N VP VPB B0B B1B B2B VDD VSS csa_ring_half
xh4n S3N S4N S4P VP VPB B0B B1B B2B VDD VSS csa_ring_half
* stage-to-stage routes inside the ring (the tap buffer's input is the top level's)
cws1p S1P VSS 3f   $ est. wire load
cws1n S1N VSS 3f   $ est. wire load
cws2p S2P VSS 3f   $ est. wire load
cws2n S2N VSS 3f   $ est. wire load
cws3p S3P VSS 3f   $ est. wire load
cws3n S3N VSS 3f   $ est. wire load
cws4p S4P VSS 3f   $ est. wire load
cws4n S4N VSS 3f   $ est. wire load
cwb0 B0B VSS 5f    $ est. wire load
cwb1 B1B VSS 5f    $ est. wire load
cwb2 B2B VSS 5f    $ est. wire load
.ends csa_ring
