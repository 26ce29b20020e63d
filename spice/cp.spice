* cp: current-steering charge pump, Icp = 50 uA, with a unity-gain replica buffer.
*
* UP = 1 (UPB = 0) steers the PMOS source (5 PB units) into VCTRL; UP = 0 steers it into VREP.
* DN = 1 (DNB = 0) steers the NMOS sink (5 NB units) from VCTRL; DN = 0 from VREP.
* The sources never switch off, and the buffer holds VREP at VCTRL, so the source drains SP
* and SN do not move when a switch changes side: no charge sharing onto VCTRL.
* Buffer: folded-cascode OTA, native NMOS input pair (Vgs ~0.1..0.3 V, so its tail keeps
* headroom at VCTRL = 0.3 V, and its drains sit near VDD, so it still works at 1.4 V).
* Units (bias cell): NB gates nfet_01v8 w=4 l=1 = 10 uA; PB gates pfet_01v8 w=8 l=1 = 10 uA.
*
.subckt cp UP UPB DN DNB VCTRL NB PB VDD VSS
* --- pump: 5 units each way = 50 uA ---
xup1 SP PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ UP source, unit 1 of 5
xup2 SP PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit 2
xup3 SP PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit 3
xup4 SP PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit 4
xup5 SP PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit 5
xdn1 SN NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ DN sink, unit 1 of 5
xdn2 SN NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ unit 2
xdn3 SN NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ unit 3
xdn4 SN NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ unit 4
xdn5 SN NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ unit 5
* --- steering switches: equal pairs, so the feed-through of UP/UPB (DN/DNB) cancels at SP (SN) ---
xsu  VCTRL UPB SP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ UP path; < 0.1 V drop at 50 uA
xsud VREP  UP  SP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ UP off-path into VREP
xsd  VCTRL DN  SN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ DN path; NMOS is ~2x stronger
xsdd VREP  DNB SN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ DN off-path from VREP
* --- replica buffer: folded-cascode OTA, VREP follows VCTRL ---
xbt1 T  NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ tail, 2 units = 20 uA
xbt2 T  NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbip F1 VCTRL T VSS sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ native input (+), l=0.9 for matching, in the model's bin
xbin F2 VREP  T VSS sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ native input (-), VREP fed back
xbf1 F1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ fold source, 2 units = 20 uA a side
xbf2 F1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbf3 F2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbf4 F2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbc1 D1   VCP F1 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ PMOS cascode, 10 uA
xbc2 VREP VCP F2 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ PMOS cascode, output side
xbm1 D1   D1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ mirror diode; Vds_sat ~0.15 V sets VREP's floor
xbm2 VREP D1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ mirror output
* cascode gate: a long-l (weak) PMOS diode at 5 uA puts VCP about 2 Vov below the cascode's need
xbvn VCP NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ half unit = 5 uA
xbvp VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ W/L 1/16 of a unit: VCP = VDD - (|Vt| + ~2.8 Vov)
xcrep VREP VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ ~1 pF: holds VREP through a pump pulse; the buffer's dominant pole
cw1 SP VSS 5f   $ est. wire load
cw2 SN VSS 5f   $ est. wire load
cw3 VREP VSS 5f $ est. wire load
cw4 F1 VSS 2f   $ est. wire load
cw5 F2 VSS 2f   $ est. wire load
cw6 D1 VSS 2f   $ est. wire load
cw7 T VSS 2f    $ est. wire load
.ends cp
