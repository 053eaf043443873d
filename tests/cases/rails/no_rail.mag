magic
tech sky130A
magscale 1 2
timestamp 0
<< metal4 >>
rect -4200 -20000 -200 0
<< metal3 >>
rect 200 -20000 4200 0
<< labels >>
rlabel metal4 -2200 -100 -2200 -100 0 OUTP
rlabel metal3 2200 -100 2200 -100 0 OUTN
<< end >>
