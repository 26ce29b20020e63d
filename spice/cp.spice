* cp: current-steering charge pump, Icp = 35 uA + 5 uA x ICP, class-AB replica buffer.
* UP = 1 steers the source into VCTRL (else into VREP); DN = 1 steers the sink from VCTRL.
* ICP2..0 switch 5/10/20 uA legs at their gates. Units: bias cell's 10 uA mirrors. PD via NB/PB.
* Design notes: the datasheet, section Design, Charge pump.
.subckt cp UP UPB DN DNB VCTRL NB PB ICP0 ICP1 ICP2 VDD VSS
* --- setting inverters: IBk = not ICPk, for the leg gate switches ---
xi0p IB0 ICP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter (static)
xi0n IB0 ICP0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p IB1 ICP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi1n IB1 ICP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p IB2 ICP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2n IB2 ICP2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* --- source: a base of 3 units and a half (PB), legs of a half, 1 and 2 units whose gates are
* switched: GPk = PB (leg on) or VDD (off). The drains never leave SP: SP sees the same devices
* at every code. Halves only where 5 uA is needed; w fitted so a half is 0.50 of the unit at tt ---
xs1 SP PB  VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ base: unit (10 uA)
xs2 SP PB  VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs3 SP PB  VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs4 SP PB  VDD VDD sky130_fd_pr__pfet_01v8 w=3.35 l=1 nf=1 ad=0.97 as=0.97 pd=7.28 ps=7.28  $ base: half unit (w=3.35: narrow-width, 5.0 uA)
xs5 SP GP0 VDD VDD sky130_fd_pr__pfet_01v8 w=3.35 l=1 nf=1 ad=0.97 as=0.97 pd=7.28 ps=7.28  $ ICP0 leg: half unit
xs6 SP GP1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ ICP1 leg: 1 unit
xs7 SP GP2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ ICP2 leg: 2 units
xs8 SP GP2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgp0n GP0 ICP0 PB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ leg gate switch: PB when on (gates only, minimum)
xgp0p GP0 IB0 PB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgp0u GP0 ICP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ leg off: gate to VDD
xgp1n GP1 ICP1 PB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgp1p GP1 IB1 PB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgp1u GP1 ICP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgp2n GP2 ICP2 PB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgp2p GP2 IB2 PB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgp2u GP2 ICP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* --- sink: the same, mirrored: GNk = NB (leg on) or VSS (leg off) ---
xk1 SN NB  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ base: unit (10 uA)
xk2 SN NB  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk3 SN NB  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk4 SN NB  VSS VSS sky130_fd_pr__nfet_01v8 w=2.03 l=1 nf=1 ad=0.59 as=0.59 pd=4.64 ps=4.64  $ base: half unit (w=2.03, 5.0 uA)
xk5 SN GN0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.03 l=1 nf=1 ad=0.59 as=0.59 pd=4.64 ps=4.64  $ ICP0 leg: half unit
xk6 SN GN1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ ICP1 leg: 1 unit
xk7 SN GN2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ ICP2 leg: 2 units
xk8 SN GN2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgn0n GN0 ICP0 NB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ leg gate switch: NB when on
xgn0p GN0 IB0 NB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgn0d GN0 IB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ leg off: gate to VSS
xgn1n GN1 ICP1 NB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgn1p GN1 IB1 NB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgn1d GN1 IB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgn2n GN2 ICP2 NB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgn2p GN2 IB2 NB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgn2d GN2 IB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* --- steering switches: equal pairs, so the feed-through of UP/UPB (DN/DNB) cancels at SP (SN) ---
xsu  VCTRL UPB SP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ UP path; < 0.1 V drop at 50 uA
xsud VREP  UP  SP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ UP off-path into VREP
xsd  VCTRL DN  SN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ DN path; NMOS is ~2x stronger
xsdd VREP  DNB SN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ DN off-path from VREP
* --- replica buffer, first stage: folded cascode; VREP on the F1 side (the output stage inverts) ---
xbt1 T  NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ tail, 2 units = 20 uA
xbt2 T  NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbip F1 VREP  T VSS sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ native input (-), VREP fed back; l=0.9 for matching
xbin F2 VCTRL T VSS sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ native input (+)
xbf1 F1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ fold source, 2 units = 20 uA a side
xbf2 F1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbf3 F2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbf4 F2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbc1 D1 VCP F1 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ PMOS cascode, 10 uA
xbc2 GA VCP F2 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ PMOS cascode, output branch into GA
xbm1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ mirror diode
xbm2 GB D1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ mirror output, from GB
* cascode gate: a long-l (weak) PMOS diode at 5 uA puts VCP about 2 Vov below the cascode's need
xbvn VCP NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ half unit = 5 uA
xbvp VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ W/L 1/16 of a unit: VCP = VDD - (|Vt| + ~2.8 Vov)
* --- class-AB control: floating pair GA-GB carries the 10 uA output branch, 5 uA each ---
* low-Vt floating devices: the stacks below need VDD > Vgs + Vgs(lvt) + Vdsat at 1.71 V
xfp  GB VBP GA GA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ floating PMOS, as xdp2; own well at its source
xfn  GA VBN GB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ floating NMOS, as xdn2
* translinear stacks: VDD - VBP = Vsg(xop/6) + Vsg(xfp), VBN = Vgs(xon/6) + Vgs(xfn), at 5 uA
xdp1 P1 P1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ 1/6 of xop: Iq = 6 x 5 uA
xdp2 VBP VBP P1 P1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ replica of xfp, own well as xfp
xdpi VBP NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ half unit = 5 uA
xdn1 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ 1/6 of xon
xdn2 VBN VBN N1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ replica of xfn
xdni VBN PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ half unit = 5 uA
* --- output: ~30 uA idle, > 70 uA either way on a long one-sided pulse ---
xop  VREP GA VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16  $ output PMOS, 6 x xdp1: Iq 30 uA, gm for the output pole
xon  VREP GB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ output NMOS, 6 x xdn1
xrza VREP ZA VSS sky130_fd_pr__res_high_po w=0.35 l=5          $ ~5 kohm nulling resistor: moves the Miller zero to the left
xcca ZA GA sky130_fd_pr__cap_mim_m3_1 w=15 l=15               $ ~0.5 pF Miller, the PMOS side
xrzb VREP ZB VSS sky130_fd_pr__res_high_po w=0.35 l=5          $ ~5 kohm, as xrza
xccb ZB GB sky130_fd_pr__cap_mim_m3_1 w=15 l=15               $ ~0.5 pF Miller, the NMOS side
xcrep VREP VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11           $ ~0.25 pF: holds VREP through a switch edge, output pole well above the GBW
cw1 SP VSS 5f   $ est. wire load
cw2 SN VSS 5f   $ est. wire load
cw3 VREP VSS 5f $ est. wire load
cw4 F1 VSS 2f   $ est. wire load
cw5 F2 VSS 2f   $ est. wire load
cw6 D1 VSS 2f   $ est. wire load
cw7 T VSS 2f    $ est. wire load
cw8 GA VSS 2f   $ est. wire load
cw9 GB VSS 2f   $ est. wire load
.ends cp
