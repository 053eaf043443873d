.subckt dco_spiral_3port p n ct sub
LP p ct 0.5n
LN ct n 0.5n
RPN p n 100
.ends dco_spiral_3port
