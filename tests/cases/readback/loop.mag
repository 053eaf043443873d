magic
tech sky130A
timestamp 1700000000
<< metal5 >>
rect 0 0 4000 400
rect 1000 400 1400 3600
rect 3000 400 3400 3600
rect 0 3600 4000 4000
<< labels >>
rlabel metal5 0 0 100 400 0 P
rlabel metal5 0 3600 100 4000 0 N
<< end >>
