* vwin: VCTRL window detector (HI above 14/18, LO below 3/18 of VDD, clocked by REF)
.subckt vwin VCTRL CLK PD HI LO VDD VSS
* --- input isolation ---
xri1 VCTRL VS1 VSS sky130_fd_pr__res_high_po w=0.35 l=100   $ 100 kOhm, first section (tau 50 ns, > 20 ns clock period)
xcs1 VS1 VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7        $ 0.5 pF
xri2 VS1 VS VSS sky130_fd_pr__res_high_po w=0.35 l=100      $ 100 kOhm, second section: one section left 0.66 mV p-p on VCTRL
xcs  VS VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7         $ 0.5 pF: the kick-back (~6 fC a decision) lands here
* --- reference ladder, 18 units of ~19.7 kOhm ---
xlpd LT PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ladder off in PD; ~5 mV at 5 uA (1.4 mV on REFL)
xl1  LT   L1   VSS sky130_fd_pr__res_high_po w=0.35 l=19   $ top 4 units: VDD .. REFH (14/18 of VDD)
xl2  L1   L2   VSS sky130_fd_pr__res_high_po w=0.35 l=19
xl3  L2   L3   VSS sky130_fd_pr__res_high_po w=0.35 l=19
xl4  L3   REFH VSS sky130_fd_pr__res_high_po w=0.35 l=19
xl5  REFH L5   VSS sky130_fd_pr__res_high_po w=0.35 l=19   $ middle 11 units: REFH .. REFL
xl6  L5   L6   VSS sky130_fd_pr__res_high_po w=0.35 l=19
xl7  L6   L7   VSS sky130_fd_pr__res_high_po w=0.35 l=19
xl8  L7   L8   VSS sky130_fd_pr__res_high_po w=0.35 l=19
xl9  L8   L9   VSS sky130_fd_pr__res_high_po w=0.35 l=19
xl10 L9   L10  VSS sky130_fd_pr__res_high_po w=0.35 l=19
xl11 L10  L11  VSS sky130_fd_pr__res_high_po w=0.35 l=19
xl12 L11  L12  VSS sky130_fd_pr__res_high_po w=0.35 l=19
xl13 L12  L13  VSS sky130_fd_pr__res_high_po w=0.35 l=19
xl14 L13  L14  VSS sky130_fd_pr__res_high_po w=0.35 l=19
xl15 L14  REFL VSS sky130_fd_pr__res_high_po w=0.35 l=19
xl16 REFL L16  VSS sky130_fd_pr__res_high_po w=0.35 l=19   $ bottom 3 units: REFL .. VSS (3/18 of VDD)
xl17 L16  L17  VSS sky130_fd_pr__res_high_po w=0.35 l=19
xl18 L17  VSS  VSS sky130_fd_pr__res_high_po w=0.35 l=19
xch  REFH VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7       $ 0.5 pF, as on VS: equal kick-back on both inputs
xcl  REFL VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7       $ 0.5 pF
* --- HI comparator: + = VS, - = REFH; QH = 1 when VS > REFH ---
xh0  HS  CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ tail switch
xh1  HX1 VS   HS VSS sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ native input, small: low kick-back
xh2  HX2 REFH HS VSS sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xh3  HON HOP HX1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ latch NMOS
xh4  HOP HON HX2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xh5  HON HOP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ latch PMOS
xh6  HOP HON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xh7  HON CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ reset high
xh8  HOP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh9  HX1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ reset of the input drains
xh10 HX2 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* equal inverters on both outputs: each side sees the same load whatever the latch holds (a NAND SR
* directly on HON/HOP loads them by the latch's state and gave ~30 mV of hysteresis)
xh11 HSET HON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ set = not HON
xh12 HSET HON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh13 HRST HOP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ reset = not HOP
xh14 HRST HOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* NOR SR latch: QHB = nor(set, QH), QH = nor(reset, QHB); holds while both are 0 (CLK low)
xh15 HSP1 HSET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xh16 QHB QH HSP1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xh17 QHB HSET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh18 QHB QH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh19 HSP2 HRST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xh20 QH QHB HSP2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xh21 QH HRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh22 QH QHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh23 HI QHB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ output inverter, drives the logic
xh24 HI QHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* --- LO comparator: + = REFL, - = VS; QL = 1 when VS < REFL ---
xk0  LS  CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ tail switch
xk1  LX1 REFL LS VSS sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ native input: on at 0.5 V
xk2  LX2 VS   LS VSS sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xk3  LON LOP LX1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ latch NMOS
xk4  LOP LON LX2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xk5  LON LOP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ latch PMOS
xk6  LOP LON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xk7  LON CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ reset high
xk8  LOP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk9  LX1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ reset of the input drains
xk10 LX2 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* equal inverters on both outputs: each side sees the same load whatever the latch holds (a NAND SR
* directly on LON/LOP loads them by the latch's state and gave ~30 mV of hysteresis)
xk11 LSET LON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ set = not LON
xk12 LSET LON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk13 LRST LOP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ reset = not LOP
xk14 LRST LOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* NOR SR latch: QLB = nor(set, QL), QL = nor(reset, QLB); holds while both are 0 (CLK low)
xk15 LSP1 LSET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xk16 QLB QL LSP1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xk17 QLB LSET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk18 QLB QL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk19 LSP2 LRST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xk20 QL QLB LSP2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xk21 QL LRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk22 QL QLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk23 LO QLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ output inverter, drives the logic
xk24 LO QLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
cw1 VS VSS 5f     $ est. wire load
cw14 VS1 VSS 5f   $ est. wire load
cw2 HON VSS 1f    $ est. wire load
cw3 HOP VSS 1f    $ est. wire load
cw4 LON VSS 1f    $ est. wire load
cw5 LOP VSS 1f    $ est. wire load
cw6 HSET VSS 1f   $ est. wire load
cw7 HRST VSS 1f   $ est. wire load
cw8 LSET VSS 1f   $ est. wire load
cw9 LRST VSS 1f   $ est. wire load
cw10 QH VSS 1f    $ est. wire load
cw11 QHB VSS 1f   $ est. wire load
cw12 QL VSS 1f    $ est. wire load
cw13 QLB VSS 1f   $ est. wire load
.ends vwin
