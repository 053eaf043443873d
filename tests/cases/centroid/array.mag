magic
tech sky130A
magscale 1 2
use unit U0
array 0 3 200 0 0 100
timestamp 1700000000
transform 1 0 0 0 1 0
box 0 0 200 100
<< end >>
