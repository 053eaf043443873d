.subckt dco_rails p n outp outn
RP p outp 1m
RN n outn 1m
.ends dco_rails
