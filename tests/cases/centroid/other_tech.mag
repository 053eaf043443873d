magic
tech nokit
magscale 1 2
use unit U0
timestamp 1700000000
transform 1 0 0 0 1 0
box 0 0 200 100
use unit U1
timestamp 1700000000
transform 1 0 0 0 1 100
box 0 0 200 100
<< end >>
