magic
tech sky130A
magscale 1 2
timestamp 0
<< metal4 >>
rect -4200 -4000 -200 0
rect 200 -4000 4200 0
<< labels >>
rlabel metal4 -2200 -100 -2200 -100 0 OUTP
rlabel metal4 2200 -100 2200 -100 0 OUTN
use bank bank_0
timestamp 0
transform 1 0 0 0 1 -4000
box -20000 -16000 20000 0
<< end >>
