# Choice of spiral

Written by `bin/pespiral choose` for a differential L of 2.9820 nH at DC,
with Q at 2.4 GHz at the typical corner, with the width, spacing and guard ring of
design/dco_sizes.tcl, each winding bare (no strap or shield, which only the symmetric spiral takes).
Q and the self-resonance are differential, from ngspice runs of the tool's own
models with the middle of the winding left open. A pair's coils stand apart by their inner radius,
the least spacing that Modeling and Analysis of CMOS Differential Inductors and Series-Connected
Inductors (sections 3 and 4) takes as safe. K is equation 2 of that reference at the same frequency.
Area is the winding's extent with the guard ring round it.

| kind | turns | outer (um) | L (nH) | Q | SRF (GHz) | K (%) | area (um2) | inner radius (um) | least spacing (um) |
|---|---|---|---|---|---|---|---|---|---|
| symmetric | 2 | 340.090 | 2.9825 | 6.536 | 13.854 |  | 136080 | 140.045 | 140.045 |
| symmetric | 3 | 238.400 | 2.9825 | 6.573 | 12.293 |  | 71396 | 73.200 | 73.200 |
| symmetric | 4 | 205.385 | 2.9826 | 6.195 | 11.433 |  | 54843 | 40.692 | 40.692 |
| pair | 1.5 | 250.820 | 2.9825 | 6.220 | 20.892 | +10.18 | 175000 | 95.410 | 95.410 |
| pair | 2 | 222.620 | 2.9824 | 4.810 | 19.852 | -4.38 | 139626 | 81.310 | 81.310 |
| pair | 2.5 | 171.945 | 2.9825 | 6.113 | 17.933 | +8.17 | 82840 | 39.972 | 39.975 |
| pair | 3 | 170.585 | 2.9824 | 4.990 | 17.468 | -4.81 | 81601 | 39.293 | 39.295 |

The choice is the symmetric spiral of 3 turns and an outer size of
238.400 um, the highest Q within 78000 um2. Its inner radius is
73.200 um, so no other spiral may come closer to it than 73.200 um.
