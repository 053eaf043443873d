pespiral-geometry 1
inner_um 80.000
box -134.400 -134.400 134.400 134.400
strap met4 -120.000 1x0 -108.000 120.000 w1
