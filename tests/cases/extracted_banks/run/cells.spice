* The cells of bench small
.subckt unit P N D VDD VSS
XCP P B sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1 m=1
XMS B D N VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=1
.ends unit

.subckt shared P N VSS
C1 P N 10f
.ends shared

.subckt spare A VSS
R1 A VSS 1k
.ends spare

.subckt banks P N D VDD
+ VSS
XU0 P N D VDD VSS unit
XU1 P N D VDD VSS unit
XS P N VSS shared
.ends banks

.subckt core VDD VSS D OUTP OUTN
XB OUTP OUTN D VDD VSS banks
XS OUTP OUTN VSS shared
.ends core
