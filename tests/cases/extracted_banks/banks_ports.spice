* banks, extracted by Magic
.subckt banks N P D VDD VSS
X0 P bp sky130_fd_pr__cap_mim_m3_1 l=2 w=4
X1 bp D N VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
C0 P N 2.5e-15
.ends banks
