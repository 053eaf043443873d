magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< metal1 >>
rect 0 450 50 500
use unit A
timestamp 1700000000
transform 1 0 0 0 1 0
box 0 0 200 100
use unit M
timestamp 1700000000
transform -1 0 600 0 1 0
box 0 0 200 100
use unit R
timestamp 1700000000
transform 0 1 100 -1 0 400
box 0 0 200 100
use unit Q
timestamp 1700000000
transform 0 -1 300 1 0 -100
box 0 0 200 100
<< end >>
