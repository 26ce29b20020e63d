* csa_ring: four-stage differential CSA ring (Alaquad VCO core).
* Half: NMOS input MI, diode load MD, PMOS source MP from VP, three binary band legs from VPB;
* a cross-coupled pair MX per stage. CM gain W(MI)/(W(MD)+W(MX)) = 0.83 < 1, differential
* gain W(MI)/(W(MD)-W(MX)) ~ 6.7 > sqrt(2) (design review D1). S4 drives stage 1 crossed;
* S1..S4 are 45 deg apart (I from S1, Q from S3). BANDk = 1 switches 2^k units into every half.

.subckt csa_ring_half IN OUT OUTB VP VPB B0B B1B B2B VDD VSS
xmi OUT IN   VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.9 l=0.2 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38   $ input: lvt, MD x1.5: low level well below the switching point
xmd OUT OUT  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.96 l=0.2 nf=1 ad=0.568 as=0.568 pd=4.5 ps=4.5 $ diode load, lvt and wide: high level <= 1.2 V at the top band, 1.71 V (L7)
xmx OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.444 as=0.444 pd=3.64 ps=3.64   $ cross pair half: W(MD)+W(MX) > W(MI) > W(MD)-W(MX)
xmp OUT VP   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.75 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ VCTRL source, copy of v2i's M0P (1:1); l=0.75 halves CLM (supply pushing)
* band legs: copies of v2i's M0B (w=4.5 nf=2, 1:1) behind a switch at VDD; one multi-finger
* device a bit, so the legs' drains on OUT are shared strips (half the junction of separate units)
xs0  L0 B0B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ bit-0 switch at VDD (off legs carry nothing)
xl0  OUT VPB L0 VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.75 nf=2 ad=0.6525 as=1.305 pd=5.08 ps=10.16 $ bit 0: one unit
xs1  L1 B1B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ bit-1 switch, 2x
xl1  OUT VPB L1 VDD sky130_fd_pr__pfet_01v8_lvt w=9 l=0.75 nf=4 ad=1.305 as=1.9575 pd=10.16 ps=15.24 $ bit 1: two units
xs2  L2 B2B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ bit-2 switch, 4x
xl2  OUT VPB L2 VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=0.75 nf=8 ad=2.61 as=3.2625 pd=20.32 ps=25.4 $ bit 2: four units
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
