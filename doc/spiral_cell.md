# The spiral cell

dco_spiral is the DCO's tank inductor: a symmetric met5 spiral with a centre tap, drawn by Magic from
the segment list that `pespiral geometry` writes. The same list gives the inductance and the cell's
schematic, so the model, the layout and the netlist cannot drift apart. The sizing (design/sizing.md)
chose 3 turns, 240 um outer, 14 um wide and 2 um apart, which leaves an opening of 148 um (inner
radius 74 um), with met4 strapped under the turns and a patterned li1 shield under the spiral. The
plan's first cut had an outer size of 220 um.

## Ports

| port | layer | place | function |
|---|---|---|---|
| P | met5 | bottom edge, x = -8 um | tank terminal, to OUTP |
| N | met5 | bottom edge, x = +8 um | tank terminal, to OUTN |
| CT | met4 | bottom edge, x = +31 um | centre tap, to VDD |
| VSS | met1 | guard ring | guard ring and substrate |

Coordinates are from the centre of the spiral. All three winding ports leave at the bottom, where
the core abuts.

## Winding

P and N leave ring 0 at the bottom. Ring k and ring k + 1 cross at the top for even k and at the
bottom for odd k, and the innermost ring closes at the centre tap. At each crossing one path jogs
on met5 and the other passes under it on a met4 Z with a via4 array at each end. The met4 run of the
Z lies under the met5 jog for one pitch, so each crossing adds about 29 fF of met4 to met5 overlap
(14 um by 30 um at 68.33 aF/um2) between two distant points of the winding.

The centre-tap exit is a 6 um met4 line. It runs from the tap down through the opening and leaves
under the bottom turns at x = 31 um, clear of the crossing and the ports. It carries the tail's DC
current and no differential current, so it is left out of the inductance.

## Markers

A 2 um res_generic_m5 marker (14 um wide) sits on every half-turn: on the terminal stubs (RP, RN),
on both paths of each crossing (RX0A, RX0B, RX1A, RX1B) and either side of the centre tap (RCP,
RCN). Every piece of winding between two markers is a net of its own (w1 to w6), and the schematic
is the chain of those eight devices.

Netgen merges resistors in series, so LVS compares two merged devices, P to CT and CT to N, each
8 um long. A via that bridges two pieces gives them a third connection, which stops the merge and
fails LVS. A dropped marker shortens the merged length to 6 um, which fails the size comparison.

## Strap

met4 runs under every met5 wire segment of the winding, joined to it by via4 over all of it but a
0.5 um rim, so that the turns carry their current in both layers. The strap keeps 2 um (strap_gap)
from every marker, from the met4 of the crossings and the centre-tap exit, and from every via pad:
met4 under a marker would join the pieces on both sides of it and short the marker, and met4 next to
an underpass would join two pieces of the winding. The port stubs outside RP and RN are left bare.
On dco_spiral the strap is 22 pieces and covers 2117 um of the 2419 um path. The fault
strap_across_marker (tests/faults/strap_across_marker.patch) drops the markers' keep-out, and
signoff's lvs of dco_spiral fails on it.

## Shield

A patterned ground shield of li1 lies under the spiral. In each of the four triangles between the
diagonals, 1.5 um strips at 0.5 um gaps run at right angles to the turns above them, so that no loop
of the shield encircles the field, and stop 1.5 um short of the diagonals. The strips join a 2 um bar
under the outer edge of the outermost turn. The bottom, right and top bars meet at their corners and
the left bar meets the bottom one, but the top bar stops 4 um (guard_cut) short of the left one, so
the bars form no ring. A 2 um li1 tie at x = -60 um joins the bottom bar to the guard ring's li1:
the shield is on VSS, tied at one point, and neither it nor the guard ring is a closed turn.
magic/spacing.tcl looks for the guard ring outside the winding's extent, where only the tie meets it.

## Guard ring

A p-tap ring on VSS sits 12 um outside the winding and is 2.4 um wide. Tap, local interconnect and
met1 are each cut once, by a 4 um gap at the top centre, so the ring is no shorted turn. The licon
and mcon rows run side by side along the ring, because Magic does not stack the two contacts.

## Figures

| figure | value | run |
|---|---|---|
| L, P to N, Greenhouse, met4 strapped under met5 | 2.982 nH | `bin/pespiral inductance -sizes design/dco_sizes.tcl` |
| self terms (each layer of a strapped stretch a bar of its own, weighted by its share of the current) | 0.827 nH | the same run |
| mutual terms, aiding and opposing (aiding holds the met5 to met4 mutual within each strapped stretch) | 2.906 and -0.751 nH | the same run |
| winding length, P to N | 2418.8 um | `bin/pespiral geometry -sizes design/dco_sizes.tcl` |
| strap pieces, shield rectangles | 22 and 461 | the same run |
| cell area | 72388 um2 | `signoff run signoff/dco.toml` |
| wiring capacitance (pex, c only, the sum of every capacitor) | 839.0 fF | the same run |
| Greenhouse against modified Wheeler, first-cut spiral (n = 3, 220 and 140 um) | 2.873 and 2.957 nH | tests/inductance.test |

On the first-cut spiral the Greenhouse sum lies 2.8 % under the Wheeler estimate, which serves only to
catch a gross error such as a factor of 2 or a wrong sign of the mutual terms. The independent check
of the inductance is the Neumann integration of doc/spiral_model.md.
