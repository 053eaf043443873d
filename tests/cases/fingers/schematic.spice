* the schematic of core.spice: XMA and XMB in upper case, and a subcell whose devices are not named
.subckt core OUTP OUTN TAIL VSS
XMA OUTP OUTN TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=30 nf=6 ad=1 as=1 pd=1 ps=1
+ m=1
XMB TAIL OUTP OUTN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1 as=1 pd=1 ps=1 m=1
XU OUTP OUTN unit
.ends
.subckt unit P N
XS P N P N sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=1 as=1 pd=1 ps=1 m=1
.ends
