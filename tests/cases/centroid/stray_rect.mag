magic
tech sky130A
magscale 1 2
<< metal1 >>
rect 0 0 20 20
rectangle 0 0 10 10
use unit U0
timestamp 1700000000
transform 1 0 0 0 1 0
box 0 0 200 100
<< end >>
