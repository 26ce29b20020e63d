* lpf: second-order passive loop filter with preset and power-down.
* VCTRL -- R -- NC1 -- C1 -- VSS, C2 from VCTRL to VSS; R = 25 kOhm, C1 = 12.5 pF, C2 = 0.8 pF.
*   rl : length of R, res_high_po w=1: 75.9 um = 25 kOhm
*   c1s: side of each of the 8 MIM squares of C1: 27.8 um = 8 x 1.5625 pF
*   c2s: side of the MIM square of C2: 19.85 um = 0.8 pF
* PRESET = 1 (and PD = 0) drives VCTRL and NC1 from an 8/17 VDD divider. Notes: the datasheet.
.subckt lpf VCTRL PRESET PD VDD VSS rl=75.9 c1s=27.8 c2s=19.85
xr   VCTRL NC1 VSS sky130_fd_pr__res_high_po w=1 l={rl}       $ R = 25 kOhm (w=1: 1 % width error, low 1/f)
xc1a NC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1s} l={c1s}      $ C1 = 8 equal squares, 12.5 pF
xc1b NC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1s} l={c1s}
xc1c NC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1s} l={c1s}
xc1d NC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1s} l={c1s}
xc1e NC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1s} l={c1s}
xc1f NC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1s} l={c1s}
xc1g NC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1s} l={c1s}
xc1h NC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1s} l={c1s}
xc2  VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w={c2s} l={c2s}    $ C2 = 0.8 pF
* --- preset reference: 17 like units of ~3.1 kOhm, gated at the top by PRESET ---
* enable: PRE = PRESET and not PD; PRB = not PRE = nand(PRESET, PDB)
xdp  PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ PD inverter, minimum
xdn  PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xap1 PRB PRESET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND, minimum (static)
xap2 PRB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xan1 PRB PRESET SA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, 2x
xan2 SA PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xep  PRE PRB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ PRE = not PRB, drives the NMOS gates
xen  PRE PRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpg  RT PRB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ divider on only in preset; ~20 mV drop at 34 uA
xt1  RT  T1  VSS sky130_fd_pr__res_high_po w=0.5 l=3.8   $ top: 9 units (~3.1 kOhm each)
xt2  T1  T2  VSS sky130_fd_pr__res_high_po w=0.5 l=3.8
xt3  T2  T3  VSS sky130_fd_pr__res_high_po w=0.5 l=3.8
xt4  T3  T4  VSS sky130_fd_pr__res_high_po w=0.5 l=3.8
xt5  T4  T5  VSS sky130_fd_pr__res_high_po w=0.5 l=3.8
xt6  T5  T6  VSS sky130_fd_pr__res_high_po w=0.5 l=3.8
xt7  T6  T7  VSS sky130_fd_pr__res_high_po w=0.5 l=3.8
xt8  T7  T8  VSS sky130_fd_pr__res_high_po w=0.5 l=3.8
xt9  T8  VREF VSS sky130_fd_pr__res_high_po w=0.5 l=3.8
xb1  VREF B1 VSS sky130_fd_pr__res_high_po w=0.5 l=3.8   $ bottom: 8 units
xb2  B1  B2  VSS sky130_fd_pr__res_high_po w=0.5 l=3.8
xb3  B2  B3  VSS sky130_fd_pr__res_high_po w=0.5 l=3.8
xb4  B3  B4  VSS sky130_fd_pr__res_high_po w=0.5 l=3.8
xb5  B4  B5  VSS sky130_fd_pr__res_high_po w=0.5 l=3.8
xb6  B5  B6  VSS sky130_fd_pr__res_high_po w=0.5 l=3.8
xb7  B6  B7  VSS sky130_fd_pr__res_high_po w=0.5 l=3.8
xb8  B7  VSS VSS sky130_fd_pr__res_high_po w=0.5 l=3.8
* --- transmission gates: NMOS carries the mid-window level (PMOS is off at 0.85 V), PMOS a high start ---
xtn1 VCTRL PRE VREF VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ ~1 kOhm at 0.85 V
xtp1 VCTRL PRB    VREF VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn2 NC1   PRE VREF VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ C1 directly, bypassing R
xtp2 NC1   PRB    VREF VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw1 NC1 VSS 10f  $ est. wire load
cw2 VREF VSS 5f  $ est. wire load
cw3 PRB VSS 2f   $ est. wire load
cw4 PRE VSS 2f   $ est. wire load
.ends lpf
