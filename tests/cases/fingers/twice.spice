.subckt core A B
XM1 A B A B sky130_fd_pr__nfet_01v8 L=0.15 W=1
XM2 A B A B sky130_fd_pr__nfet_01v8 L=0.15 W=2
.ends
