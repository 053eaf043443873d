* xschem's netlist of dco_core at sizes.tcl
.subckt dco_core VDD VSS IBIAS EN C[4] C[3] C[2] C[1] C[0] F[31] F[30] F[29] F[28] F[27] F[26] F[25] F[24] F[23] F[22] F[21] F[20]
+ F[19] F[18] F[17] F[16] F[15] F[14] F[13] F[12] F[11] F[10] F[9] F[8] F[7] F[6] F[5] F[4] F[3] F[2] F[1] F[0] OUTP OUTN
*.PININFO VDD:B VSS:B IBIAS:B EN:I C[4:0]:I F[31:0]:I OUTP:B OUTN:B
XMA OUTP OUTN TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=140 nf=28 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMB OUTN OUTP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=140 nf=28 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMD IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2.0 W=8.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMC PB IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2.0 W=16.0 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPD PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2.0 W=32.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPC NB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2.0 W=32.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN NB NB REPLICA VSS sky130_fd_pr__nfet_01v8_lvt L=1.0 W=8.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMR REPLICA VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.87 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMT TAIL NG ENABLED VSS sky130_fd_pr__nfet_01v8_lvt L=1.0 W=496.0 nf=62 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XME ENABLED EN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=240 nf=40 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMF NG END NB NB sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRF NG NB VSS sky130_fd_pr__res_xhigh_po_0p35 L=581.23 mult=1 m=1
XRD EN END VSS sky130_fd_pr__res_xhigh_po_0p35 L=146.11 mult=1 m=1
XCD END VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMK END ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XBANK OUTP OUTN C[4] C[3] C[2] C[1] C[0] F[31] F[30] F[29] F[28] F[27] F[26] F[25] F[24] F[23] F[22] F[21] F[20] F[19] F[18] F[17]
+ F[16] F[15] F[14] F[13] F[12] F[11] F[10] F[9] F[8] F[7] F[6] F[5] F[4] F[3] F[2] F[1] F[0] VDD VSS dco_banks
.ends

* expanding   symbol:  dco_banks.sym # of pins=6
.subckt dco_banks P N C[4] C[3] C[2] C[1] C[0] F[31] F[30] F[29] F[28] F[27] F[26] F[25] F[24] F[23] F[22] F[21] F[20] F[19] F[18]
+ F[17] F[16] F[15] F[14] F[13] F[12] F[11] F[10] F[9] F[8] F[7] F[6] F[5] F[4] F[3] F[2] F[1] F[0] VDD VSS
*.PININFO P:B N:B C[4:0]:I F[31:0]:I VDD:B VSS:B
XC0 P N C[0] VDD VSS dco_unit_coarse
XC1 P N C[1] VDD VSS dco_unit_coarse
XC2 P N C[1] VDD VSS dco_unit_coarse
XC3 P N C[2] VDD VSS dco_unit_coarse
XC4 P N C[2] VDD VSS dco_unit_coarse
XC5 P N C[2] VDD VSS dco_unit_coarse
XC6 P N C[2] VDD VSS dco_unit_coarse
XC7 P N C[3] VDD VSS dco_unit_coarse
XC8 P N C[3] VDD VSS dco_unit_coarse
XC9 P N C[3] VDD VSS dco_unit_coarse
XC10 P N C[3] VDD VSS dco_unit_coarse
XC11 P N C[3] VDD VSS dco_unit_coarse
XC12 P N C[3] VDD VSS dco_unit_coarse
XC13 P N C[3] VDD VSS dco_unit_coarse
XC14 P N C[3] VDD VSS dco_unit_coarse
XC15 P N C[4] VDD VSS dco_unit_coarse
XC16 P N C[4] VDD VSS dco_unit_coarse
XC17 P N C[4] VDD VSS dco_unit_coarse
XC18 P N C[4] VDD VSS dco_unit_coarse
XC19 P N C[4] VDD VSS dco_unit_coarse
XC20 P N C[4] VDD VSS dco_unit_coarse
XC21 P N C[4] VDD VSS dco_unit_coarse
XC22 P N C[4] VDD VSS dco_unit_coarse
XC23 P N C[4] VDD VSS dco_unit_coarse
XC24 P N C[4] VDD VSS dco_unit_coarse
XC25 P N C[4] VDD VSS dco_unit_coarse
XC26 P N C[4] VDD VSS dco_unit_coarse
XC27 P N C[4] VDD VSS dco_unit_coarse
XC28 P N C[4] VDD VSS dco_unit_coarse
XC29 P N C[4] VDD VSS dco_unit_coarse
XC30 P N C[4] VDD VSS dco_unit_coarse
XF0 P N F[0] VDD VSS dco_unit_fine
XF1 P N F[1] VDD VSS dco_unit_fine
XF2 P N F[2] VDD VSS dco_unit_fine
XF3 P N F[3] VDD VSS dco_unit_fine
XF4 P N F[4] VDD VSS dco_unit_fine
XF5 P N F[5] VDD VSS dco_unit_fine
XF6 P N F[6] VDD VSS dco_unit_fine
XF7 P N F[7] VDD VSS dco_unit_fine
XF8 P N F[8] VDD VSS dco_unit_fine
XF9 P N F[9] VDD VSS dco_unit_fine
XF10 P N F[10] VDD VSS dco_unit_fine
XF11 P N F[11] VDD VSS dco_unit_fine
XF12 P N F[12] VDD VSS dco_unit_fine
XF13 P N F[13] VDD VSS dco_unit_fine
XF14 P N F[14] VDD VSS dco_unit_fine
XF15 P N F[15] VDD VSS dco_unit_fine
XF16 P N F[16] VDD VSS dco_unit_fine
XF17 P N F[17] VDD VSS dco_unit_fine
XF18 P N F[18] VDD VSS dco_unit_fine
XF19 P N F[19] VDD VSS dco_unit_fine
XF20 P N F[20] VDD VSS dco_unit_fine
XF21 P N F[21] VDD VSS dco_unit_fine
XF22 P N F[22] VDD VSS dco_unit_fine
XF23 P N F[23] VDD VSS dco_unit_fine
XF24 P N F[24] VDD VSS dco_unit_fine
XF25 P N F[25] VDD VSS dco_unit_fine
XF26 P N F[26] VDD VSS dco_unit_fine
XF27 P N F[27] VDD VSS dco_unit_fine
XF28 P N F[28] VDD VSS dco_unit_fine
XF29 P N F[29] VDD VSS dco_unit_fine
XF30 P N F[30] VDD VSS dco_unit_fine
XF31 P N F[31] VDD VSS dco_unit_fine
XK P N VDD VSS dco_fixed
.ends


* expanding   symbol:  dco_unit_coarse.sym # of pins=5
.subckt dco_unit_coarse P N D VDD VSS
*.PININFO P:B N:B D:I VDD:B VSS:B
XCP P BP sky130_fd_pr__cap_mim_m3_1 W=6.05 L=6.05 MF=1 m=1
XCN N BN sky130_fd_pr__cap_mim_m3_1 W=6.05 L=6.05 MF=1 m=1
XMS BP D BN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=52.15 nf=9 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMUP BP D VDD VDD sky130_fd_pr__pfet_01v8 L=1.0 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMUN BN D VDD VDD sky130_fd_pr__pfet_01v8 L=1.0 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMDP BP D VSS VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMDN BN D VSS VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends


* expanding   symbol:  dco_unit_fine.sym # of pins=5
.subckt dco_unit_fine P N D VDD VSS
*.PININFO P:B N:B D:I VDD:B VSS:B
XCP P BP sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCN N BN sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XMS BP D BN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8.67 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMUP BP D VDD VDD sky130_fd_pr__pfet_01v8 L=1.0 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMUN BN D VDD VDD sky130_fd_pr__pfet_01v8 L=1.0 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMDP BP D VSS VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMDN BN D VSS VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends


* expanding   symbol:  dco_fixed.sym # of pins=4
.subckt dco_fixed P N VDD VSS
*.PININFO P:B N:B VDD:B VSS:B
XCP P M sky130_fd_pr__cap_mim_m3_1 W=18.385 L=18.385 MF=1 m=1
XCN N M sky130_fd_pr__cap_mim_m3_1 W=18.385 L=18.385 MF=1 m=1
XMDM M VDD VSS VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

