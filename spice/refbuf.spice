* refbuf: reference input buffer
.subckt refbuf REF_IN REF VDD VSS
* stage 1: small, so REF_IN sees ~4 fF; 2.4:1 p/n puts the trip point at VDD/2
xp1 n1 REF_IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn1 n1 REF_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* stage 2: fan-out ~3 of stage 1, drives the PFD's REF input (~6 fF) plus wire (~20 fF)
xp2 REF n1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xn2 REF n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* est. wire load
cn1 n1 VSS 1f
.ends refbuf
