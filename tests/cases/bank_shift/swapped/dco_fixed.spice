.subckt dco_fixed P N VDD VSS
C1 P N 1f
.ends
