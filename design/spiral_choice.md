# Choice of spiral

Written by `bin/pespiral choose` for a differential L of 2.8733 nH at
2.4 GHz, at the typical corner, with the width, spacing and guard ring of
design/dco_sizes.tcl. Q and the self-resonance are differential, from ngspice runs of the tool's own
models with the middle of the winding left open. A pair's coils stand apart by their inner radius,
the least spacing that Modeling and Analysis of CMOS Differential Inductors and Series-Connected
Inductors (sections 3 and 4) takes as safe. K is equation 2 of that reference at the same frequency.
Area is the winding's extent with the guard ring round it.

| kind | turns | outer (um) | L (nH) | Q | SRF (GHz) | K (%) | area (um2) | inner radius (um) | least spacing (um) |
|---|---|---|---|---|---|---|---|---|---|
| symmetric | 2 | 317.635 | 2.8737 | 5.940 | 15.784 |  | 120017 | 132.817 | 132.817 |
| symmetric | 3 | 220.005 | 2.8738 | 5.877 | 12.472 |  | 61904 | 70.002 | 70.002 |
| symmetric | 4 | 187.585 | 2.8740 | 5.465 | 10.565 |  | 46822 | 39.793 | 39.793 |
| pair | 1.5 | 234.375 | 2.8736 | 5.542 | 23.595 | +9.87 | 154942 | 91.188 | 91.190 |
| pair | 2 | 206.250 | 2.8736 | 4.297 | 22.421 | -4.16 | 121856 | 77.125 | 77.125 |
| pair | 2.5 | 158.420 | 2.8737 | 5.419 | 20.475 | +7.75 | 72053 | 39.210 | 39.215 |
| pair | 3 | 156.040 | 2.8738 | 4.419 | 19.881 | -4.66 | 70036 | 38.020 | 38.020 |

The choice is the symmetric spiral of 3 turns and an outer size of
220.005 um, the highest Q within 62500 um2. Its inner radius is
70.002 um, so no other spiral may come closer to it than 70.002 um.
