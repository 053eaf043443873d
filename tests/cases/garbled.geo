pespiral-geometry 1
param shape symmetric
param turns 3
inner_um 70.000
box -124.400 -124.400 124.400 124.400
seg wire met5 12.000 -7.000 -124.400 -7.000 -113.000 +y 0 P
seg marker met5 12.000 -7.000 {-113.000 -7.000 -111.000 +y 0 RP P w1
seg wire met5 12.000 -7.000 -111.000 -7.000 -104.000 +y 0 w1
