# The spiral model

No field solver is available to us, so the tool is the inductor model. It takes the segment list that
`pespiral geometry` writes, the same list from which Magic draws dco_spiral, and turns it into the
elements of Yue's pi model after Substrate Effects of Micromachined Planar Inductor. `pespiral model`
prints the figures over frequency and writes two ngspice subcircuits at one frequency: a two-port pi
model (P, N, SUB) and a three-port model of the centre-tapped spiral (P, N, CT, SUB). The DCO benches
take the three-port model, placed between OUTP, OUTN and VDD with SUB on VSS.

## Elements

| element | how it is computed | reference |
|---|---|---|
| L | Greenhouse's sum over the path: Grover's bar for each segment, the mutual of every pair of parallel segments at their geometric mean distance, signed by the two directions of current. Perpendicular segments do not couple. | section 2 |
| Rline | squares of met5 and met4 along the centre line, times the kit's sheet resistance at the corner and temperature, times the skin factor of a strip of the layer's thickness | equations 5 and 6 |
| Reddy | the power of equation 7 in each turn, from the field of equations 9 to 12 at that turn, summed over the turns | equations 7 to 12 |
| Cox | the PDK's area capacitance of each layer to the substrate over the drawn area, and its fringe term on every edge that no neighbour shields | equation 1 |
| Csub, Rsub | a slab of substrate under the drawn area, of the stated resistivity, permittivity and depth | equations 2 and 3 |
| Cs | the met4 to met5 overlap capacitance of the PDK over the drawn overlap of the winding at the crossings, the via pads left out | equation 4 |
| Q, SRF | Q with port 2 grounded, and the frequency where its last factor falls to zero | equations 13 to 15 |

Each port of the pi model carries half of Cox and Csub and twice Rsub, as in Yue's model, and equations
14 and 15 take those per-port values. Equation 13 is then exact for the pi model with port 2 grounded.

The three-port model cuts the path at the centre tap. Each half has its own L, line and eddy
resistance, the halves are coupled by K = M / sqrt(La Lb), Cs stays across P and N, and each half's
shunt branch is split between its two ends, so that CT carries half of each. The centre-tap exit runs on
met4 under the bottom side of every turn, and that overlap (4.9 fF a turn) goes from CT to the half that
it passes under, at half weight. Both models take L from the path cut at the tap, whose Greenhouse sum
lies 0.4 pH above that of the uncut path, so that the two models agree.

Several choices are our own and not the reference's:

- Equation 7 gives the mean power for a field of peak B. With B from a current of amplitude I the
  resistance is 2 Pa / I^2, and we use that, where equation 8 as printed gives half of it. The plan's
  review took equation 8 as printed (5.72 ohm at 2.4 GHz, which is our line resistance and half our
  eddy resistance).
- The distance d of a turn in equations 10 to 12 is the distance of its sides from the coil's centre.
  That is l/8 for a whole square turn, as the reference has it, and stays right for a half turn.
- Cox has the kit's fringe term as well as equation 1's area term. The fringe is counted on each long
  edge except where another segment of the same layer runs alongside within the layer's height over
  the substrate.
- Cs comes from the drawn overlap, not from n w^2. At each crossing of dco_spiral the met4 underpass
  lies under the met5 jog for one pitch and one width (12 by 26 um), so Cs is 42.6 fF where n w^2
  would give 19.7 fF.

## Corners and temperature

The line resistors of both models are written in terms of the kit's sheet parameters
(sw_sky130_fd_pr__res_generic_m5_rs and its m4 twin), with the kit's tc1 and tc2 parameters and its
tref of 30 C at the bench temperature (`temper`). The skin factor is written out with the same sheet
resistance, so the skin depth also follows the corner. The eddy resistor is computed at the nominal
sheet and tref and scales as 1/rho. Res high and low and the bench temperature therefore move the model
as they move the kit's metal resistors.

L, K, Cs, Cox, Csub and Rsub stay fixed over corners. The kit gives no corner parameter for the metal
capacitances to the substrate or between met4 and met5 (its sw_fox_cap is used by no model), and the
substrate figures are our own.

The series resistance of an emitted model holds at its own frequency only. The Q test therefore emits
the model again at each frequency.

## Substrate

The PDK gives no substrate data. tech.tcl states 10 ohm cm, eps_r 11.9 and a slab depth of 50 um. The
depth enters only as rho times depth and eps over depth, so the report's sweeps of rho and eps_r by a
factor of 3 each way also cover a factor of 3 in depth.

## Figures of dco_spiral

The spiral of design/dco_sizes.tcl has 3 turns of 12 um at 2 um, an outer size of 240 um and an
inner radius of 80 um. From `make` (build/spiral/dco_spiral_model.txt), at the typical corner:

| f (GHz) | Rline (ohm) | Reddy (ohm) | Rs (ohm) | Rp (ohm) | Q |
|---|---|---|---|---|---|
| 0.1 | 5.758 | 0.002 | 5.760 | 406055 | 0.363 |
| 1.0 | 5.759 | 0.196 | 5.955 | 4563 | 3.378 |
| 2.4 | 5.764 | 1.129 | 6.893 | 1212 | 5.006 |
| 4.0 | 5.774 | 3.137 | 8.911 | 761 | 3.566 |
| 6.0 | 5.795 | 7.058 | 12.852 | 621 | 1.879 |

L is 3.3367 nH, Cox 272.8 fF, Csub 62.8 fF, Rsub 167.8 ohm and Cs 42.6 fF. The self-resonance with port
2 grounded is at 9.89 GHz. The halves are 1.057 and 1.058 nH with K = 0.578. The half to N has both met4
underpasses (7 squares), so at 27 C its line resistance is 4.6 % above the other half's.

Q at 2.4 GHz by corner, from the same run:

| corner | res | temperature | Rs (ohm) | Q | SRF (GHz) |
|---|---|---|---|---|---|
| tt | nom | 27 C | 6.893 | 5.006 | 9.888 |
| ss_hot | high | 125 C | 9.698 | 3.799 | 9.909 |
| ff_cold | low | -40 C | 5.379 | 6.033 | 9.813 |

With the substrate swept at the typical corner, Q at 2.4 GHz lies between 4.88 (eps_r / 3) and 5.63
(rho x 3), and the self-resonance between 7.61 GHz (rho / 3) and 10.93 GHz (eps_r / 3).

The hand calculations of the tests use the plan's first-cut spiral (outer 220 um, in
tests/cases/first_cut_sizes.tcl) or a single square turn, so that their figures stay fixed while the
sizing moves the design.

## Checks

| check | result | run |
|---|---|---|
| Greenhouse against the Neumann integral (tests/neumann.py, 6 x 3 filaments), square spiral of 3 turns | -0.28 % | `tclsh tests/neumann.test` |
| the same, square spiral of 2.5 turns | -0.29 % | the same run |
| the same, dco_spiral | +0.02 % | the same run |
| the same, series pair of 5 turns at d = 20 um | -0.12 % | the same run |
| the same, series pair at d = 100 um | -0.13 % | the same run |
| Neumann on dco_spiral with 12 x 6 filaments and twice the Gauss points | -0.18 % from 6 x 3 | the same run |
| Q of equation 13 against ngspice AC, 10 frequencies from 0.1 to 8.78 GHz, first-cut spiral | worst 0.0001 % | `tclsh tests/quality.test` |
| the self-resonance of the formula between ngspice points at 0.99 and 1.01 of it | Q 0.99: positive, 1.01: negative | the same run |
| L from P to N of the three-port model (CT open) against the pi model at 0.1 GHz, first-cut spiral | 2.8703 and 2.8696 nH | the same run |
| Cox, Csub and Rsub of a single square turn against hand values | within 0.5 % | `tclsh tests/parasitics.test` |
| Cs of the first-cut spiral against the hand overlap of 2 x 312 um2 | within 0.5 % | the same run |
| Cox of dco_spiral against Magic's extraction of the winding nets to VSS | 272.8 and 276.5 fF, -1.3 % | the same run |
| Cs and the tap overlap against Magic's coupling between the nets of dco_spiral (limit 25 %) | 57.4 and 172.0 fF, -66.6 %, a listed miss | the same run |
| DC line resistance of the single turn at 27 C (1.26014 ohm) | within 0.2 % | `tclsh tests/loss.test` |
| skin factor of met5 at 2.4 GHz (excess 0.0010689) and of a 5 um strip (1.23831) | within 2 % and 0.1 % | the same run |
| eddy resistance of the single turn at 2.4 GHz (2.18362 mohm) | within 0.2 % | the same run |
| series R of the emitted model in ngspice at ss_hot (hand 1.96518 ohm) | 1.96517 ohm | the same run |
| series R of the emitted model in ngspice at ff_cold (hand 0.77394 ohm) | 0.77394 ohm | the same run |
| mutual of two opposite sides of the single turn (hand -0.009206 nH) | within 0.5 % | `tclsh tests/inductance.test` |
| L read back from the layout of dco_spiral (met4, met5 and via4 of the .mag) against the geometry's | 3.3364 and 3.3364 nH, 43 segments each | `tclsh tests/readback.test` |
| the same readback of a layout drawn at a 4 um spacing, against the design's geometry | 3.1110 nH, -6.8 %, fails | the same run |
| the same readback with a via4 bridging the outer crossing | 0.6508 nH on the shortest route, fails | the same run |

The Neumann integral is not yet converged at 6 x 3 filaments: on the first-cut spiral 12 x 6 moved it by
-0.19 % and 24 x 12 by -0.28 %. Every geometry stays well inside 3 % at the finest count. The tool takes
0.07 s to compute L of dco_spiral (`bin/pespiral inductance`) and 0.75 s for the whole model report
with its corner and substrate sweeps (`bin/pespiral model`), where tests/neumann.py takes 0.28 s for L
alone (one run each).

The fault cox_csub_swapped (tests/faults/cox_csub_swap.patch) swaps Cox and Csub in parasitics.tcl. The
AC comparison of Q cannot see it, because the formula and the netlist share the swapped values, but the
hand values of Cox and Csub fail, and signoff's fault check runs `make check-model` on the patched copy.

## The reference's 7.5-turn example

`tclsh benches/study/planar_example.tcl` computes the example of section 3 (7.5 turns round a 20 um
opening, t = 3 um, W = 13 um) on a stack of its own. The text gives no more of the stack, so the script
states aluminium of 2.8 uohm cm, 2 um between turns, 4 um of oxide, a 1 um underpass 1 um below the
winding and 10 ohm cm silicon, and takes equation 1 without a fringe term. The plot of the reference did
not survive, so only its text can be set beside our figures:

| width (um) | L (nH) | SRF (GHz) | Q at 0.5 GHz | Q at 1 GHz | Q at 3 GHz |
|---|---|---|---|---|---|
| 10 | 6.509 | 6.92 | 4.97 | 6.91 | 2.38 |
| 13 | 7.774 | 4.48 | 5.77 | 6.32 | 0.93 |
| 20 | 10.744 | 2.12 | 6.28 | 3.64 | -0.61 |

The text says that at 1 GHz the 20 um coil is best, with Q near 5, and that at 3 GHz and above the 10 um
coil is. Our figures agree at 3 GHz. At 1 GHz the 20 um coil of ours is already past its peak, because
eight turns of 20 um round the same opening give 10.7 nH and a self-resonance of 2.1 GHz, and the widest
coil is best only up to about 0.5 GHz. The reference does not say which sizes it held fixed between
widths, so this is compared only.

## Limits of the model

- There is no current crowding across the width other than the reference's eddy term, and no
  substrate eddy loss (the reference calls it negligible).
- The via4 arrays are left out of the series resistance. Each landing is 49 cuts of 0.38 ohm (about
  8 mohm), and the path has four, 0.5 % of Rs.
- The kit's width correction of met5 (0.09 um) is left out, 0.8 % of a 12 um line.
- Lateral capacitance between neighbouring turns is not in the model, which has only Cs at the
  crossings, as the reference does. Magic's extraction of dco_spiral finds 172.0 fF of coupling
  between the pieces of the winding, where the model has 57.4 fF (Cs and the tap overlap). About
  half of the difference is the fringe round the two crossings (49.7 and 47.1 fF in Magic's netlist
  against the model's 21.3 fF each) and the rest the sidewalls of neighbouring turns. The case
  parasitics-4.2 fails and is listed in signoff/pending until the model carries it.
