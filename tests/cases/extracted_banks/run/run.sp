* one core on a small bank
.include cells.spice
VDD vdd 0 1.8
Xa vdd 0 vdd outp outn core
.end
