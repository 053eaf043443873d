magic
tech sky130A
timestamp 1700000000
<< metal5 >>
rect 0 0 2000 400
rect 2000 100 4000 300
<< labels >>
rlabel metal5 0 0 50 400 0 P
rlabel metal5 3950 100 4000 300 0 N
<< end >>
