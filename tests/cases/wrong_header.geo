pespiral-geometry 2
param shape symmetric
inner_um 70.000
box -124.400 -124.400 124.400 124.400
seg wire met5 12.000 -7.000 -124.400 -7.000 -113.000 +y 0 P
