* NEXT STAGE: a 100 fF MIM into a self-biased inverter of 4 um gates
.subckt next_stage in vdd
XCC in g sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XMN d g 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP d g vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
RF g d 20k
.ends next_stage
