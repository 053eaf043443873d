magic
tech sky130A
magscale 1 2
timestamp 0
<< metal4 >>
rect -4200 -16000 -200 0
rect 200 -16000 4200 0
rect -5040 -8000 -4200 -6000
rect 4200 -8000 5040 -6000
rect -20000 -12000 -200 -11600
rect 200 -12000 20000 -11600
<< end >>
