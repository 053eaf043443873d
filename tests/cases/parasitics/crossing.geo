pespiral-geometry 1
# A met5 bar of piece A (100 by 14 um) across a met4 bar of piece B (14 by 100 um), crossing at
# right angles over 14 by 14 um; a port at each end stops the drawn box there
inner_um 0.000
box -10.000 -60.000 110.000 60.000
seg wire met5 14.000 0.000 7.000 100.000 7.000 +x 0 A
seg wire met4 14.000 50.000 -50.000 50.000 50.000 +y 0 B
port A met5 0.000 7.000
port A met5 100.000 7.000
port B met4 50.000 -50.000
port B met4 50.000 50.000
