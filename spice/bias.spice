* bias: constant-gm (beta-multiplier) reference with start-up and power-down.
* NB gates the NMOS unit mirror nfet_01v8 w=4 l=1 (10 uA); PB the PMOS unit pfet_01v8 w=8 l=1
* (10 uA). PD = 1: NB to VSS, PB to VDD, start-up off. Notes: the datasheet, section Bias.
.subckt bias PD NB PB VDD VSS
* --- core ---
xmn1  NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ the NMOS unit itself, diode: NB
xmn2a PB NB RS  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ K = 4 units, same l as the unit
xmn2b PB NB RS  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ (repeated devices, not w=16, so the
xmn2c PB NB RS  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $  ratio is one of like devices)
xmn2d PB NB RS  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs   RS VSS VSS sky130_fd_pr__res_high_po w=1 l=20.5                                          $ RS sets 10 uA at tt (w=1 for matching)
xmp3  NB PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ PMOS unit, mirrors the MN2 branch into MN1
xmp4  PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ the PMOS unit itself, diode: PB
* --- decoupling: keeps the gates quiet against kick-back from the switched mirrors ---
xcnb  NB VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16    $ ~0.5 pF; start-up stays < 100 ns at 10 uA
xcpb  VDD PB sky130_fd_pr__cap_mim_m3_1 w=16 l=16    $ ~0.5 pF, referred to VDD like the PMOS sources
* --- start-up: while NB is low, ST is high and MS pours current from PB into NB ---
xmsp  ST PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak pull-up, ~1 uA; off in PD
xmsk  ST NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ sense: once NB > Vth it pulls ST to VSS
xms   PB ST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ kick: sinks PMOS-diode current (one diode only: a kick from PB into NB would put both diodes across VDD and lock ss-cold at 0.3 uA)
* --- power-down ---
xipp  PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ PD inverter
xipn  PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdn  NB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ NB to VSS in PD
xpdp  PB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ PB to VDD in PD
xpds  ST PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ start-up held off in PD
cw1 RS VSS 5f   $ est. wire load
cw2 ST VSS 2f   $ est. wire load
.ends bias
