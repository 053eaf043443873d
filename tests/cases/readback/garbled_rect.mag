magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< metal4 >>
rect 5200 0 6000 3300
rect 5200 3300 5300 3900
rect 5900 3300 6000 3900
rect 5200 3900 6000 4000
<< via4 >>
rect 5300 3300 5900 3900
<< metal5 >>
rect 0 0 800 2000
rect 0 2400 800
rect 0 4000 800 8000
rect 800 4000 2400 4800
rect 400 7200 3000 8000
rect 2000 7200 6000 8000
rect 5200 3200 6000 3300
rect 5200 3300 5300 3900
rect 5900 3300 6000 3900
rect 5200 3900 6000 7400
<< rm5 >>
rect 0 2000 800 2400
<< labels >>
rlabel metal5 0 0 800 100 0 P
port 1 nsew signal bidirectional
rlabel metal4 5200 0 6000 100 0 N
port 2 nsew signal bidirectional
<< end >>
