pespiral-geometry 1
inner_um 0.000
box 0.000 -6.000 100.000 26.000
via via4 -6.000 -6.000 6.000 6.000 CT
seg tap met4 6.000 0.000 0.000 0.000 -30.000 -y 0 CT
port CT met4 0.000 -30.000
