pespiral-geometry 1
inner_um 0.000
box 0.000 -6.000 10000.000 6.000
seg wire met5 12.000 0.000 0.000 10000.000 0.000 +x 0 w1
