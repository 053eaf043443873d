* four fingers of one device, drain and source alternating, fingers of another gate, length and width, a capacitor
.subckt core OUTP OUTN tail VSS
X0 OUTP OUTN tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=5.3 as=0.4 ps=2.6 w=5 l=0.15
X1 tail OUTN OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=2.6 as=0.8 ps=5.3 w=5 l=0.15
X2 OUTP OUTN tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=5.3 as=0.4 ps=2.6
+ w=5 l=0.15
X3 OUTP OUTN tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5.2 as=0.5 ps=2.7 w=5 l=0.15
X4 OUTN OUTP tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=5.3 as=0.4 ps=2.6 w=5 l=0.15
X5 OUTP OUTN tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=5.3 as=0.4 ps=2.6 w=5 l=0.3
X7 OUTP OUTN tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=5.3 as=0.4 ps=2.6 w=4 l=0.15
C0 OUTP tail 1.5e-15
X8 OUTP bp sky130_fd_pr__cap_mim_m3_1 l=2 w=2
.ends
