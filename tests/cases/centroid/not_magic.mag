version 1
tech sky130A
<< end >>
