.subckt dco_unit_coarse N P D VDD VSS
C1 P N 1f
.ends
