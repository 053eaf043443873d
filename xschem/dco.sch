v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The DCO: the core beside its spiral, joined at the tank pins; the spiral's centre tap is VDD} -100 -160 0 0 0.4 0.4 {}
C {dco_core.sym} 200 0 0 0 {name=XCORE}
C {devices/lab_pin.sym} 100 0 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 100 20 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 100 40 0 0 {name=l3 lab=IBIAS}
C {devices/lab_pin.sym} 100 60 0 0 {name=l4 lab=EN}
C {devices/lab_pin.sym} 100 80 0 0 {name=l5 lab=C[4:0]}
C {devices/lab_pin.sym} 100 100 0 0 {name=l6 lab=F[31:0]}
C {devices/lab_pin.sym} 300 40 0 0 {name=l7 lab=OUTP}
C {devices/lab_pin.sym} 300 80 0 0 {name=l8 lab=OUTN}
C {dco_spiral.sym} 600 0 0 0 {name=XL}
C {devices/lab_pin.sym} 520 -20 0 0 {name=l9 lab=OUTP}
C {devices/lab_pin.sym} 520 0 0 0 {name=l10 lab=OUTN}
C {devices/lab_pin.sym} 520 20 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 520 40 0 0 {name=l12 lab=VSS}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -60 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -20 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -200 20 0 0 {name=p4 lab=EN}
C {devices/ipin.sym} -200 60 0 0 {name=p5 lab=C[4:0]}
C {devices/ipin.sym} -200 100 0 0 {name=p6 lab=F[31:0]}
C {devices/iopin.sym} -200 140 0 0 {name=p7 lab=OUTP}
C {devices/iopin.sym} -200 180 0 0 {name=p8 lab=OUTN}
