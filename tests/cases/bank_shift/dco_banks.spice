.subckt dco_banks P N
.ends
