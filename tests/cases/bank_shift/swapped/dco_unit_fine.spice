.subckt dco_unit_fine P N D VDD VSS
C1 P N 1f
.ends
