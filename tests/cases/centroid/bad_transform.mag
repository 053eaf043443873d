magic
tech sky130A
magscale 1 2
use unit U0
timestamp 1700000000
transform 1 0 0 0 1 12.5
box 0 0 200 100
<< end >>
