magic
tech sky130A
magscale 1 2
timestamp 1700000000
use unit G00 $PDKPATH/unit.mag
timestamp 1700000000
transform 1 0 0 0 1 0
box 0 0 200 100
use unit G01 $PDKPATH/unit.mag
timestamp 1700000000
transform 1 0 0 0 1 100
box 0 0 200 100
use unit G02 $PDKPATH/unit.mag
timestamp 1700000000
transform 1 0 0 0 1 200
box 0 0 200 100
use unit G10 $PDKPATH/unit.mag
timestamp 1700000000
transform 1 0 200 0 1 0
box 0 0 200 100
use unit G11 $PDKPATH/unit.mag
timestamp 1700000000
transform 1 0 200 0 1 100
box 0 0 200 100
use unit G12 $PDKPATH/unit.mag
timestamp 1700000000
transform 1 0 200 0 1 200
box 0 0 200 100
use unit G20 $PDKPATH/unit.mag
timestamp 1700000000
transform 1 0 400 0 1 0
box 0 0 200 100
use unit G21 $PDKPATH/unit.mag
timestamp 1700000000
transform 1 0 400 0 1 100
box 0 0 200 100
use unit G22 $PDKPATH/unit.mag
timestamp 1700000000
transform 1 0 400 0 1 200
box 0 0 200 100
<< properties >>
<< end >>
