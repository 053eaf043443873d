v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cross-coupled pair} 640 -420 0 0 0.4 0.4 {}
T {Bias, tail mirror and the filter on the tail copy's gate} 20 -100 0 0 0.4 0.4 {}
T {Coarse and fine banks and the fixed capacitor} 1180 -420 0 0 0.4 0.4 {}
T {Sizes come from design/dco_sizes.tcl through xschem/sizes.tcl} 20 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 -200 0 1 {name=MA
L="tcleval([sz pair l])"
W="tcleval([sz pair w])"
nf="tcleval([sz pair nf])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 950 -200 0 0 {name=MB
L="tcleval([sz pair l])"
W="tcleval([sz pair w])"
nf="tcleval([sz pair nf])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 200 0 1 {name=MD
L="tcleval([sz tail diode_l])"
W="tcleval([sz tail diode_w])"
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 330 200 0 0 {name=MC
L="tcleval([sz tail diode_l])"
W="tcleval([stage_copy_w])"
nf="tcleval([sz tail stage_fingers])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 370 60 0 1 {name=MPD
L="tcleval([sz tail pmirror_l])"
W="tcleval([sz tail pmirror_w])"
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 60 0 0 {name=MPC
L="tcleval([sz tail pmirror_l])"
W="tcleval([sz tail pmirror_w])"
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 200 0 1 {name=MN
L="tcleval([sz tail unit_l])"
W="tcleval([sz tail unit_w])"
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 320 0 1 {name=MR
L="tcleval([sz tail enable_l])"
W="tcleval([sz tail replica_w])"
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 830 200 0 0 {name=MT
L="tcleval([sz tail unit_l])"
W="tcleval([tail_copy_w])"
nf="tcleval([sz tail copies])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 830 320 0 0 {name=ME
L="tcleval([sz tail enable_l])"
W="tcleval([sz tail enable_w])"
nf="tcleval([sz tail enable_nf])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 150 0 0 {name=MF
L="tcleval([sz tail bypass_l])"
W="tcleval([sz tail bypass_w])"
nf="tcleval([sz tail bypass_nf])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 150 0 0 {name=RF
L="tcleval([sz tail filter_l])"
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 740 270 0 0 {name=RD
L="tcleval([sz tail delay_l])"
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 690 270 0 0 {name=CD
W="tcleval([sz tail delay_mim])"
L="tcleval([sz tail delay_mim])"
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 730 -230 730 -260 {}
N 730 -260 730 -300 {}
N 650 -300 730 -300 {}
N 970 -230 970 -260 {}
N 970 -260 970 -300 {}
N 970 -300 1050 -300 {}
N 770 -200 790 -200 {}
N 790 -200 910 -260 {}
N 910 -260 970 -260 {}
N 930 -200 910 -200 {}
N 910 -200 790 -260 {}
N 790 -260 730 -260 {}
N 730 -170 730 -140 {}
N 730 -140 850 -140 {}
N 850 -140 970 -140 {}
N 970 -140 970 -170 {}
N 850 -140 850 170 {}
N 20 0 350 0 {}
N 350 0 600 0 {}
N 350 0 350 30 {}
N 350 30 350 60 {}
N 600 0 600 30 {}
N 600 30 600 60 {}
N 350 90 350 120 {}
N 350 120 350 170 {}
N 350 120 410 120 {}
N 410 120 410 60 {}
N 390 60 410 60 {}
N 410 60 560 60 {}
N 600 90 600 120 {}
N 600 120 600 170 {}
N 600 120 660 120 {}
N 660 120 660 200 {}
N 640 200 660 200 {}
N 660 120 700 120 {}
N 700 120 780 120 {}
N 780 120 800 120 {}
N 800 120 800 150 {}
N 780 150 800 150 {}
N 700 180 700 200 {}
N 700 200 780 200 {}
N 780 200 810 200 {}
N 780 180 780 200 {}
N 740 150 740 240 {}
N 690 240 740 240 {}
N 740 300 740 320 {}
N 740 320 770 320 {}
N 20 140 100 140 {}
N 100 140 170 140 {}
N 100 140 100 170 {}
N 170 140 170 200 {}
N 140 200 170 200 {}
N 170 200 310 200 {}
N 600 230 600 290 {}
N 850 230 850 290 {}
N 770 320 810 320 {}
N 100 200 100 230 {}
N 100 230 100 420 {}
N 350 200 350 230 {}
N 350 230 350 420 {}
N 600 320 600 350 {}
N 600 350 600 420 {}
N 850 320 850 350 {}
N 850 350 850 420 {}
N 20 420 100 420 {}
N 100 420 350 420 {}
N 350 420 500 420 {}
N 500 420 600 420 {}
N 600 420 850 420 {}
N 850 420 980 420 {}
N 1250 -260 1320 -260 {}
N 1250 -240 1320 -240 {}
N 730 -200 620 -200 {}
N 970 -200 1080 -200 {}
N 600 200 500 200 {}
N 500 200 500 420 {}
N 850 200 980 200 {}
N 980 200 980 420 {}
C {devices/lab_wire.sym} 850 40 3 0 {name=l1 lab=TAIL}
C {devices/lab_wire.sym} 480 60 0 0 {name=l2 lab=PB}
C {devices/lab_wire.sym} 680 120 0 0 {name=l3 lab=NB}
C {devices/lab_wire.sym} 800 200 0 0 {name=l15 lab=NG}
C {devices/lab_wire.sym} 720 240 0 0 {name=l16 lab=END}
C {devices/lab_pin.sym} 680 150 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 720 270 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 690 300 0 0 {name=l19 lab=VSS}
C {devices/lab_wire.sym} 600 260 0 0 {name=l4 lab=REPLICA}
C {devices/lab_wire.sym} 850 260 0 0 {name=l5 lab=ENABLED}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 1080 -200 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 640 320 0 1 {name=l10 lab=VDD}
C {dco_banks.sym} 1400 -300 0 0 {name=XBANK}
C {devices/lab_pin.sym} 1320 -300 0 0 {name=l11 lab=OUTP}
C {devices/lab_pin.sym} 1320 -280 0 0 {name=l12 lab=OUTN}
C {devices/lab_pin.sym} 1320 -220 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1320 -200 0 0 {name=l14 lab=VSS}
C {devices/iopin.sym} 20 0 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 20 420 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 20 140 0 1 {name=p3 lab=IBIAS}
C {devices/ipin.sym} 770 320 0 0 {name=p4 lab=EN}
C {devices/ipin.sym} 1250 -260 0 0 {name=p5 lab=C[4:0]}
C {devices/ipin.sym} 1250 -240 0 0 {name=p6 lab=F[31:0]}
C {devices/iopin.sym} 650 -300 0 1 {name=p7 lab=OUTP}
C {devices/iopin.sym} 1050 -300 0 0 {name=p8 lab=OUTN}
T {Clear of the bypass's gate while EN is low} 1160 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MIP
L="tcleval([sz tail inverter_l])"
W="tcleval([sz tail inverter_p_w])"
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 350 0 0 {name=MIN
L="tcleval([sz tail inverter_l])"
W="tcleval([sz tail inverter_n_w])"
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 350 0 0 {name=MK
L="tcleval([sz tail clear_l])"
W="tcleval([sz tail clear_w])"
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l32 lab=ENB}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l33 lab=EN}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l34 lab=ENB}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1220 380 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l37 lab=EN}
C {devices/lab_pin.sym} 1400 320 0 1 {name=l38 lab=END}
C {devices/lab_pin.sym} 1400 350 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1400 380 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 1360 350 0 0 {name=l41 lab=ENB}
