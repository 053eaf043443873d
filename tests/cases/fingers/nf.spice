.subckt core A B
X0 A B A B sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.4 ps=2.6 w=10 l=0.15 nf=2
.ends
