magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< metal1 >>
rect 0 0 20 20
use unit U0
timestamp 1700000000
transform 1 0 0 0 1 0
box 0 0 200 100
use unit U1
timestamp 1700000000
transform 1 0 0 0 1 100
box 0 0 200 100
use unit U2
timestamp 1700000000
transform 1 0 0 0 1 200
box 0 0 200 100
use unit U3
timestamp 1700000000
transform 1 0 0 0 1 300
box 0 0 200 100
use unit U4
timestamp 1700000000
transform 1 0 0 0 1 400
box 0 0 200 100
use unit U5
timestamp 1700000000
transform 1 0 0 0 1 500
box 0 0 200 100
use unit U6
timestamp 1700000000
transform 1 0 0 0 1 600
box 0 0 200 100
use unit U7
timestamp 1700000000
transform 1 0 0 0 1 700
box 0 0 200 100
<< labels >>
rlabel metal1 0 0 20 20 0 VSS
port 1 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 200 802
<< end >>
