# Choice of spiral

Written by `bin/pespiral choose` for a differential L of 3.0177 nH at
2.4 GHz, at the typical corner, with the width, spacing and guard ring of
design/dco_sizes.tcl, each winding bare (no strap or shield, which only the symmetric spiral takes).
Q and the self-resonance are differential, from ngspice runs of the tool's own
models with the middle of the winding left open. A pair's coils stand apart by their inner radius,
the least spacing that Modeling and Analysis of CMOS Differential Inductors and Series-Connected
Inductors (sections 3 and 4) takes as safe. K is equation 2 of that reference at the same frequency.
Area is the winding's extent with the guard ring round it.

| kind | turns | outer (um) | L (nH) | Q | SRF (GHz) | K (%) | area (um2) | inner radius (um) | least spacing (um) |
|---|---|---|---|---|---|---|---|---|---|
| symmetric | 2 | 342.880 | 3.0182 | 6.608 | 13.366 |  | 138146 | 141.440 | 141.440 |
| symmetric | 3 | 240.000 | 3.0181 | 6.634 | 10.497 |  | 72253 | 74.000 | 74.000 |
| symmetric | 4 | 206.500 | 3.0182 | 6.207 | 8.872 |  | 55366 | 41.250 | 41.250 |
| pair | 1.5 | 252.925 | 3.0181 | 6.299 | 20.632 | +10.15 | 177801 | 96.463 | 96.465 |
| pair | 2 | 224.350 | 3.0181 | 4.897 | 19.553 | -4.42 | 141682 | 82.175 | 82.175 |
| pair | 2.5 | 173.080 | 3.0181 | 6.266 | 17.667 | +8.13 | 83882 | 40.540 | 40.545 |
| pair | 3 | 171.600 | 3.0181 | 5.158 | 17.143 | -4.83 | 82525 | 39.800 | 39.800 |

The choice is the symmetric spiral of 3 turns and an outer size of
240.000 um, the highest Q within 78000 um2. Its inner radius is
74.000 um, so no other spiral may come closer to it than 74.000 um.
