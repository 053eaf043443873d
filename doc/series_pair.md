# The series pair and the choice of spiral

A differential inductor can be a symmetric spiral with a centre tap, as in the DCO, or two single coils
in series (a series pair). The tool models both, compares them for a target L and frequency, and holds
every layout of ours to the spacing rule of Modeling and Analysis of CMOS Differential Inductors and
Series-Connected Inductors, which takes a spiral's inner radius as the safe distance to its neighbour.

## Geometry of our pair

`shape pair` draws two square coils of the same turns, outer size, width and spacing, `distance` um
apart between their facing outer edges. The right coil is the mirror image of the left, so the current
turns the same way in both. Each inner end leaves on a met4 underpass, and a met4 link joins the two
exits outside the coils, `lead` um below their bottom edge. P is the left coil's outer lead and N the
right one's.

## Crosstalk model

`pair.tcl` holds the model of section 3 of the reference. Its figure of the model did not survive, so
the topology is our reading of Table 2 and of the text:

- each coil is L_self in series with R_self, R_self bridged by R_p in series with L_p (the skin
  branch), and C_p across the coil;
- P reaches coil A through the lead L1 and R1, coil B reaches N through L2 and R2, and the coils meet at
  a junction;
- each outer port has the primed shunt (C_ox1', C_sub1', R_sub1'), which is about four times C_ox1 and
  is read as a coil's port with its 32 um lead, and the junction has each coil's C_ox2 branch;
- C_d joins the two outer ports, C_c with R_c in parallel joins their substrate nodes, and K_m couples
  the two L_self so as to oppose, because coils that turn the same way side by side lower each
  other's L.

Two readings were tried against the resonances that the reference measured. With R_p and L_p as a
second R-L branch in parallel with the first, the lone coil resonates at 7.29 GHz against the 6.4 GHz
measured; with the skin branch above, at 6.56 GHz. With the primed shunt at the junction the pair
resonates at 6.03 GHz against 5.4 GHz; at the outer ports, at 5.56 GHz. We keep the closer of each.

For our own coils at a spacing d the same topology is filled from the tool's model. The path is cut at
the middle of the link into two coils. Each coil has its own L, line and eddy resistors and shunt
branch, the coils are coupled by K = M / sqrt(La Lb), and the interconnect is part of the coils. The
coupling across the spacing is:

- C_d, the kit's met5 sidewall term (155 aF / (d + 0.5 um) per um) along the facing side of one coil.
  Magic drops this term beyond its 8 um halo, so past that it is our own extrapolation.
- C_c and R_c, a slab of substrate of the stated depth, as wide as a coil, between the coils' centres.
  C_c R_c is rho eps_si, as for Csub and Rsub.

## The fitted set of the reference

Table 2 is taken from the text of the reference by `tests/fixtures/series_pair_table2.tcl`, which wrote
tests/fixtures/series_pair_table2.txt. From `bin/pespiral pair -fitted tests/fixtures/series_pair_table2.txt
-freqs "0.5 1 2 3 4 5"`:

| figure | model in ngspice | measured by the reference |
|---|---|---|
| differential self-resonance of the pair R70_d100 | 5.560 GHz | 5.4 GHz |
| differential self-resonance of the lone coil R70 | 6.560 GHz | 6.4 GHz |
| Cpara / Ceq by equation 1 | 0.1962 | 0.2023 |

The differential impedance of the pair in ngspice was compared with a nodal solve of the same network in
numpy (tests/pair_check.py) in `tclsh tests/pair.test`. At ngspice's resonance the nodal impedance has
Im/|Z| of -3e-7, and at 1 GHz both give 13.5194 nH. The resonance also lies between the hand bounds of
4.41 GHz (both primed oxide branches in series across the pair) and 6.49 GHz (no shunts).

K of equation 2 over frequency, from the same run:

| f (GHz) | Ldiff (nH) | Qdiff | Lse of the lone coil (nH) | K |
|---|---|---|---|---|
| 0.5 | 13.245 | 1.64 | 6.549 | +1.13 % |
| 1 | 13.519 | 3.14 | 6.616 | +2.17 % |
| 2 | 15.072 | 4.97 | 7.167 | +5.15 % |
| 3 | 18.260 | 4.62 | 8.299 | +10.01 % |

The reference finds K within 1 % over its usable range once the spacing exceeds the inner radius. The
fitted set stays near that at 0.5 GHz and rises as the pair nears its resonance, which the reference
puts down to the interconnect.

## Our own pair at d = 20 to 100 um

Coils of the reference's R70 (5 turns, 10 um wide, 2 um apart, inner radius 70 um, outer 256 um), from
`bin/pespiral pair -sizes design/dco_sizes.tcl turns 5 outer 256 width 10 spacing 2 -freqs "0.5 1 2 3 4"`:

| d (um) | L (nH) | K_m | C_d (fF) | C_c (fF) | R_c (ohm) | differential SRF (GHz) | K at 0.5 GHz | K at 2 GHz |
|---|---|---|---|---|---|---|---|---|
| 20 | 14.193 | -0.0535 | 1.936 | 4.89 | 2156 | 5.647 | -8.99 % | -8.05 % |
| 40 | 14.412 | -0.0391 | 0.980 | 4.56 | 2313 | 5.677 | -7.57 % | -6.62 % |
| 60 | 14.558 | -0.0297 | 0.656 | 4.27 | 2469 | 5.681 | -6.62 % | -5.62 % |
| 80 | 14.664 | -0.0231 | 0.493 | 4.01 | 2625 | 5.681 | -5.93 % | -4.88 % |
| 100 | 14.748 | -0.0182 | 0.395 | 3.79 | 2781 | 5.681 | -5.39 % | -4.31 % |

The lone coil is 7.785 nH. L rises and the coupling terms fall as the coils move apart, as the
reference reports. Greenhouse's L of the pair lies within 0.13 % of the Neumann integral at d = 20 and
100 um (`tclsh tests/neumann.test`). K stays about 5 % negative even at 100 um, well outside the 1 % that
the reference reports. At 100 um the coils' coupling accounts for -1.8 % (K_m times La over the lone
coil's L). The rest comes from each coil of the pair, cut at the middle of the link, being 3.5 % below
the lone coil (7.511 against 7.785 nH): our link runs 15 um under the bottom side of both coils against
their current, where the lone coil's exit runs straight out. A longer `lead` moves the link away from
the coils.

## The choice for the DCO

`make choose` runs `bin/pespiral choose` for the DC L of the spiral in design/dco_sizes.tcl, with Q at
2.4 GHz, and writes design/spiral_choice.md. For each number of turns it finds the outer size that gives the target
L, with the width, spacing and guard ring of the sizes. A pair's coils stand apart by their inner
radius. Q and the self-resonance are differential and come from ngspice runs of the tool's models. The
candidate of highest Q wins within the area that the sizing leaves the spiral: 90 % of the 120000 um2
area row less a 30000 um2 core, 78000 um2.

At 2.982 nH, the L of the design's strapped winding, the bare symmetric spiral of 3 turns (outer
238.4 um, Q 6.57, 71396 um2) wins, the turns that the sizing chose. The windings are compared bare,
because the pair takes no strap or shield, so the bare winding that reaches the strapped L is 1.6 um
smaller than the drawn 240 um. No pair fits in 78000 um2: the pair of 3 turns needs 81601 um2 for a Q
of 4.99, and the pair of 2.5 turns 82840 um2 for 6.11 (design/spiral_choice.md). This agrees with the
reference, which found the differential spiral to have the higher Q in the same area. The pairs
resonate higher (17 to 21 GHz against 12.3 GHz), which is the reference's reason to use a pair, but
the DCO runs at 2.4 GHz and does not need it.

The least spacing from the DCO's spiral to any other spiral is its inner radius, 74 um as drawn.

## Spacing check

magic/spacing.tcl holds every layout of ours to the rule. It finds each spiral from the layout itself,
as met5 that ends in res_generic_m5 markers, reads its inner radius from the cell property
pespiral_inner_um and fails:

- two spirals whose facing edges are closer than the larger of their inner radii;
- a spiral whose property is missing, is not a positive number, or differs from the drawn inner radius;
- a spiral whose guard ring is missing, is not on VSS, or is not cut exactly once in each of tap, li
  and met1.

`make test` runs it on every layout in build/layout/ before signoff.
