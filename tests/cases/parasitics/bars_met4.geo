pespiral-geometry 1
# Two met4 bars 100 um long and 14 um wide, 2 um apart, pieces A and B; a port at each end stops
# the drawn box there
inner_um 0.000
box -10.000 -10.000 110.000 30.000
seg wire met4 14.000 0.000 0.000 100.000 0.000 +x 0 A
seg wire met4 14.000 0.000 16.000 100.000 16.000 +x 0 B
port A met4 0.000 0.000
port A met4 100.000 0.000
port B met4 0.000 16.000
port B met4 100.000 16.000
