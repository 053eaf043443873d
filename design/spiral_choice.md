# Choice of spiral

Written by `bin/pespiral choose` for a differential L of 3.3364 nH at
2.4 GHz, at the typical corner, with the width, spacing and guard ring of
design/dco_sizes.tcl. Q and the self-resonance are differential, from ngspice runs of the tool's own
models with the middle of the winding left open. A pair's coils stand apart by their inner radius,
the least spacing that Modeling and Analysis of CMOS Differential Inductors and Series-Connected
Inductors (sections 3 and 4) takes as safe. K is equation 2 of that reference at the same frequency.
Area is the winding's extent with the guard ring round it.

| kind | turns | outer (um) | L (nH) | Q | SRF (GHz) | K (%) | area (um2) | inner radius (um) | least spacing (um) |
|---|---|---|---|---|---|---|---|---|---|
| symmetric | 2 | 352.750 | 3.3368 | 6.144 | 14.242 |  | 145580 | 150.375 | 150.375 |
| symmetric | 3 | 240.000 | 3.3367 | 6.348 | 11.376 |  | 72253 | 80.000 | 80.000 |
| symmetric | 4 | 201.435 | 3.3370 | 6.082 | 9.678 |  | 53008 | 46.718 | 46.718 |
| pair | 1.5 | 260.905 | 3.3367 | 5.787 | 21.187 | +9.55 | 189776 | 104.453 | 104.455 |
| pair | 2 | 227.850 | 3.3367 | 4.527 | 20.069 | -4.66 | 146913 | 87.925 | 87.925 |
| pair | 2.5 | 172.605 | 3.3367 | 5.924 | 18.594 | +7.32 | 84654 | 46.302 | 46.305 |
| pair | 3 | 168.630 | 3.3367 | 4.898 | 18.013 | -4.97 | 81020 | 44.315 | 44.315 |

The choice is the symmetric spiral of 3 turns and an outer size of
240.000 um, the highest Q within 78000 um2. Its inner radius is
80.000 um, so no other spiral may come closer to it than 80.000 um.
