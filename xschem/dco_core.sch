v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cross-coupled pair} -20 -260 0 0 0.4 0.4 {}
T {Tail: IBIAS diode and copy, pfet mirror, unit diode with its enable replica, tail copy and enable switch} -20 120 0 0 0.4 0.4 {}
T {Coarse and fine banks and the fixed capacitor} 820 -260 0 0 0.4 0.4 {}
T {Sizes come from design/dco_sizes.tcl through xschem/sizes.tcl} -20 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -100 0 0 {name=MA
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
C {devices/lab_pin.sym} 120 -130 0 0 {name=l1 lab=OUTP}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l2 lab=OUTN}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=MB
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
C {devices/lab_pin.sym} 420 -130 0 0 {name=l5 lab=OUTN}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l6 lab=OUTP}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 300 0 0 {name=MD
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
C {devices/lab_pin.sym} 120 270 0 0 {name=l9 lab=IBIAS}
C {devices/lab_pin.sym} 80 300 0 0 {name=l10 lab=IBIAS}
C {devices/lab_pin.sym} 120 330 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 120 300 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=MC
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
C {devices/lab_pin.sym} 320 270 0 0 {name=l13 lab=PB}
C {devices/lab_pin.sym} 280 300 0 0 {name=l14 lab=IBIAS}
C {devices/lab_pin.sym} 320 330 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 300 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 300 0 0 {name=MPD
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
C {devices/lab_pin.sym} 520 270 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 480 300 0 0 {name=l18 lab=PB}
C {devices/lab_pin.sym} 520 330 0 0 {name=l19 lab=PB}
C {devices/lab_pin.sym} 520 300 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 300 0 0 {name=MPC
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
C {devices/lab_pin.sym} 720 270 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 680 300 0 0 {name=l22 lab=PB}
C {devices/lab_pin.sym} 720 330 0 0 {name=l23 lab=NB}
C {devices/lab_pin.sym} 720 300 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 460 0 0 {name=MN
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
C {devices/lab_pin.sym} 120 430 0 0 {name=l25 lab=NB}
C {devices/lab_pin.sym} 80 460 0 0 {name=l26 lab=NB}
C {devices/lab_pin.sym} 120 490 0 0 {name=l27 lab=REPLICA}
C {devices/lab_pin.sym} 120 460 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 460 0 0 {name=MR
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
C {devices/lab_pin.sym} 320 430 0 0 {name=l29 lab=REPLICA}
C {devices/lab_pin.sym} 280 460 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 320 490 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 320 460 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 460 0 0 {name=MT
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
C {devices/lab_pin.sym} 520 430 0 0 {name=l33 lab=TAIL}
C {devices/lab_pin.sym} 480 460 0 0 {name=l34 lab=NB}
C {devices/lab_pin.sym} 520 490 0 0 {name=l35 lab=ENABLED}
C {devices/lab_pin.sym} 520 460 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 460 0 0 {name=ME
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
C {devices/lab_pin.sym} 720 430 0 0 {name=l37 lab=ENABLED}
C {devices/lab_pin.sym} 680 460 0 0 {name=l38 lab=EN}
C {devices/lab_pin.sym} 720 490 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 720 460 0 0 {name=l40 lab=VSS}
C {dco_banks.sym} 900 -100 0 0 {name=XBANK}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l41 lab=OUTP}
C {devices/lab_pin.sym} 820 -80 0 0 {name=l42 lab=OUTN}
C {devices/lab_pin.sym} 820 -60 0 0 {name=l43 lab=C[4:0]}
C {devices/lab_pin.sym} 820 -40 0 0 {name=l44 lab=F[31:0]}
C {devices/lab_pin.sym} 820 -20 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 820 0 0 0 {name=l46 lab=VSS}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -160 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -120 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -200 -80 0 0 {name=p4 lab=EN}
C {devices/ipin.sym} -200 -40 0 0 {name=p5 lab=C[4:0]}
C {devices/ipin.sym} -200 0 0 0 {name=p6 lab=F[31:0]}
C {devices/iopin.sym} -200 40 0 0 {name=p7 lab=OUTP}
C {devices/iopin.sym} -200 80 0 0 {name=p8 lab=OUTN}
