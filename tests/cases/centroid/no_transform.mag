magic
tech sky130A
magscale 1 2
use unit U0
timestamp 1700000000
box 0 0 200 100
<< end >>
