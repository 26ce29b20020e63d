* vreg: regulated supply (about 1.60 V) for the ring and its V-to-I
* VREG = 1.96 VBF, VBF = VBG low-passed (~16 kHz; SETTLE = 1 bypasses it). PMOS pass device,
* lvt NMOS-input OTA, Miller capacitor to the pass gate. PD = 1: pass gate to VDD, OTA tail open.
.subckt vreg PD SETTLE VBG NB VREG VDD VSS
* ---- reference low-pass: VBG's noise (~300 nV/rtHz to 1 MHz) kept off VREG above ~16 kHz ----
xrf  VBG VBF VSS sky130_fd_pr__res_high_po w=0.35 l=1000    $ ~1 Mohm, no DC current (a gate); its kT noise also filtered above the corner
xcf1 VBF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50            $ ~5 pF
xcf2 VBF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50            $ as xcf1: 10 pF, 1/(2 pi R C) ~ 16 kHz, far below the loop's ~1.8 MHz
xsfn VBG SETTLE VBF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ bypass while SETTLE = 1: tau ~ 0.1 us against the 2 us bias wait
xsfp VBG SETB VBF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ complementary half: release charge mostly cancels
xisp SETB SETTLE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ SETTLE inverter
xisn SETB SETTLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- the regulator ----
xmp  VREG G VDD VDD sky130_fd_pr__pfet_01v8 w=1000 l=0.15 nf=40 ad=145 as=152.25 pd=1011.6 ps=1062.18  $ 10 mA at 60 mV dropout (ss, 1.66 V); regular Vt: PD leakage
xra  VREG FB VSS sky130_fd_pr__res_high_po w=4 l=216          $ 24 units (w=4 l=9, ~18 kohm): VREG = 1.96 VBF; w=4 quarters the divider's kT noise
xrb  FB VSS VSS sky130_fd_pr__res_high_po w=4 l=225           $ 25 units; ~45 uA
xcf3 VREG FB sky130_fd_pr__cap_mim_m3_1 w=47 l=47            $ ~4.4 pF across xra: above ~1 MHz FB follows VREG, so the divider's kT noise and
xcf4 VREG FB sky130_fd_pr__cap_mim_m3_1 w=47 l=47            $ the OTA's gain of 1.96 fall near the loop's bandwidth; a lower zero soft-starts VREG (tau = Rb C)
xm1  G  VBF T VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74   $ VBF side drives G: FB up, G up, VREG down
xm2  D  FB  T VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74   $ as xm1; 40 uA each, gm ~0.6 mS
xm3  D  D  VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16    $ mirror diode, l=1: its pole far above unity gain
xm4  G  D  VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16    $ output: G follows VDD (supply rejection)
xt1  T  NB TS VSS sky130_fd_pr__nfet_01v8 w=67.2 l=1 nf=4 ad=9.744 as=14.616 pd=68.36 ps=102.54  $ tail 84 uA: 8.4 NB units (w=4 l=1) as an l=2 stack
xt2  TS NB TP VSS sky130_fd_pr__nfet_01v8 w=67.2 l=1 nf=4 ad=9.744 as=14.616 pd=68.36 ps=102.54  $ as xt1
xts  TP PDB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ PD switch, ~20 mV at 84 uA
xcc  G VREG sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4   $ ~2.5 pF: twice attempt 3's, for the loop's doubled feedback above xcf3's zero
xco1 VSS VREG VSS VSS sky130_fd_pr__nfet_01v8 w=175 l=4 nf=14 ad=25.375 as=29 pd=179.06 ps=204.64  $ 6 pF; l=4 keeps its channel resistance a few ohms
xco2 VSS VREG VSS VSS sky130_fd_pr__nfet_01v8 w=175 l=4 nf=14 ad=25.375 as=29 pd=179.06 ps=204.64  $ as xco1: 12 pF hold VREG over load steps
xipp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ PD inverter
xipn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpg  G  PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ pass gate to VDD in PD
cw1 G VSS 5f     $ est. wire load
cw2 FB VSS 2f    $ est. wire load
cw3 VREG VSS 20f $ est. wire load
cw4 VBF VSS 2f   $ est. wire load
.ends vreg
