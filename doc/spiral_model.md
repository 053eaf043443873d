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
| Rline | squares of met5 and met4 along the centre line, times the kit's sheet resistance at the corner and temperature, times the skin factor of a strip of the layer's thickness; where a strap runs under the turns, that stretch's met5 and met4 in parallel | equations 5 and 6 |
| Reddy | the power of equation 7 in each turn, from the field of equations 9 to 12 at that turn, summed over the turns and divided by 1 + (f / fc)^2 for the eddy loop's own inductance; a strap adds its own term, met4's equation 7 in the same field with met4's fc | equations 7 to 12 |
| Cox | the PDK's area capacitance of each layer to the substrate over the drawn area, and its fringe term on every edge that no neighbour shields; a strapped stretch faces the substrate with met4's area and the fringe of both layers' edges | equation 1 |
| Csub, Rsub | a slab of substrate under the drawn area, of the stated resistivity, permittivity and depth; under a shield, Cox goes to the shield, Csub is 0 and Rsub is the shield strips' resistance | equations 2 and 3 |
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
  resistance is 2 Pa / I^2, and we use that, where equation 8 as printed gives half of it. The
  filament solve below bears this out where equation 7 holds: at 0.3 GHz the model's excess over DC
  lies 16 to 21 % above the solve's on the two 3-turn spirals and 52 % above on the 4-turn one,
  where half of it would lie 40 % and 24 % under.
- Equation 7 holds only while the eddy current is set by the strip's resistance. The current runs
  along the strip, one way on each side of its centre line, with a density that rises linearly
  across the width w. That loop has a resistance of w^3 / (12 sigma t) and an inductance of
  mu0 w^4 / (32 pi) per unit length, so its reactance equals its resistance at
  fc = 4 rho / (3 mu0 t w). Each turn's power is divided by 1 + (f / fc)^2, the response of such a
  loop, and equation 7 stays the form used below fc. For 12 um of met5, fc is 2.41 GHz at tt,
  3.77 GHz at ss_hot and 1.46 GHz at ff_cold. Because fc moves with rho, the eddy resistance
  scales as 1/rho only well below fc, which is why the unscreened form was most wrong at ff_cold.
- The distance d of a turn in equations 10 to 12 is the distance of its sides from the coil's centre.
  That is l/8 for a whole square turn, as the reference has it, and stays right for a half turn.
- Cox has the kit's fringe term as well as equation 1's area term. The fringe is counted on each long
  edge except where another segment of the same layer runs alongside within the layer's height over
  the substrate.
- Cs comes from the drawn overlap, not from n w^2. At each crossing of dco_spiral the met4 underpass
  lies under the met5 jog for one pitch and one width (12 by 26 um), so Cs is 42.6 fF where n w^2
  would give 19.7 fF.

## Strap and shield

Two parameters of the geometry lower the spiral's loss (doc/dco.md records the attempts):

- `strap met4` draws met4 under every met5 wire segment of the winding, joined to it by via4 over
  all of it but a 0.5 um rim. The strap keeps strap_gap (2 um) from every res_generic_m5 marker,
  every met4 segment (the crossings' underpasses and the centre-tap exit) and every via pad, so that
  LVS still keeps the pieces of the winding apart and no piece is joined to another through met4.
  Segments that end at a port are left bare, and so is any piece shorter than strap_least (4 um).
- `shield li1` draws a patterned ground shield of li1 under the spiral: in each of the four
  triangles between the diagonals, strips of shield_strip (1.5 um) at shield_gap (0.5 um) run at
  right angles to the turns above them and stop shield_strip short of the diagonals. The strips
  join a bar of shield_bar (2 um) under the outer edge of the outermost turn. The bars form no ring
  (the top bar stops guard_cut short of the left one), and one li1 tie joins the bottom bar to the
  guard ring, so the shield is tied to VSS at one point and neither it nor the ring is a closed turn.

The model reads the strap and the shield from the geometry's records, so a layout read back gives
the same model:

- Each met5 wire record is cut along its centre line into the stretches that lie inside a strap
  rectangle and those that do not (quality::strapping). A strapped stretch has the met5 and met4
  line resistances in parallel, each with its own skin factor. Its eddy loss is met5's equation 7
  plus met4's, each in the field of the whole winding and each divided by 1 + (f / fc)^2 with its
  own layer's fc (fc is 4 rsh / (3 mu0 w), so met4's is 1.67 times met5's). Taking the two layers'
  eddy loops as one, as the via4 rows might suggest, lowers fc to that of the two sheets in
  parallel; the filament solve puts that form 2 % under at 1 GHz but 12 % under at 2.4 GHz and 25 %
  under at 5 GHz at ff_cold, so the separate terms stay.
- A strapped stretch faces the substrate with met4's area capacitance and the fringe of both met4's
  and met5's edges, as Magic's extraction counts them (with met4's fringe alone the model lay 20 %
  under Magic's on the strapped winding).
- Under a shield, Cox is the kit's overlap capacitance of each layer to li1 over the strips' share
  of the area (shield_strip / (shield_strip + shield_gap)), the layer's own area capacitance to the
  substrate over the gaps, and the kit's fringe to li1 on the exposed edges. The substrate path is
  gone: Csub is 0 and Rsub is the strips' resistance, each a distributed RC line grounded at its bar
  (a third of its li1 resistance), the strips in parallel, scaled by the records' share of the area
  as the substrate's is.

## Corners and temperature

The line resistors of both models are written in terms of the kit's sheet parameters
(sw_sky130_fd_pr__res_generic_m5_rs and its m4 twin), with the kit's tc1 and tc2 parameters and its
tref of 30 C at the bench temperature (`temper`). The skin factor is written out with the same sheet
resistance, so the skin depth also follows the corner. The eddy resistor is computed at the nominal
sheet and tref. With k = rho_nom / rho it is written as r k / (1 + (f0 / fc k)^2), because equation 7
scales as 1/rho and fc as rho. Res high and low and the bench temperature therefore move the model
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

The spiral of design/dco_sizes.tcl has 3 turns of 14 um at 2 um, an outer size of 240 um and an
inner radius of 74 um, with the met4 strap and the li1 shield. From `make`
(build/spiral/dco_spiral_model.txt), at the typical corner:

| f (GHz) | Rline (ohm) | Reddy (ohm) | Rs (ohm) | Rp (ohm) | Q |
|---|---|---|---|---|---|
| 0.1 | 3.288 | 0.004 | 3.291 | 111463906 | 0.575 |
| 1.0 | 3.288 | 0.307 | 3.595 | 1114639 | 5.069 |
| 2.4 | 3.290 | 1.069 | 4.359 | 193514 | 8.144 |
| 4.0 | 3.294 | 1.661 | 4.955 | 69665 | 5.983 |
| 6.0 | 3.302 | 2.036 | 5.339 | 30963 | -6.979 |

L is 3.0181 nH, Cox 514.7 fF (to the shield), Csub 0, Rsub 0.17 ohm (the shield's strips) and Cs
57.4 fF. The self-resonance with port 2 grounded is at 5.16 GHz; the shield's capacitance to VSS
brings it down from 9.28 GHz with the strap alone. The halves are 0.966 and 0.967 nH with K = 0.561.
The half to N has both met4 underpasses (6.86 squares) and no strap under them, so at 27 C and DC its
line resistance is 11.6 % above the other half's (1.734 against 1.554 ohm).

Q at 2.4 GHz by corner, from the same run:

| corner | res | temperature | Rs (ohm) | Q | SRF (GHz) |
|---|---|---|---|---|---|
| tt | nom | 27 C | 4.359 | 8.144 | 5.156 |
| ss_hot | high | 125 C | 6.049 | 5.859 | 5.149 |
| ff_cold | low | -40 C | 3.055 | 11.622 | 5.160 |

With the shield the substrate no longer enters the model, so the report's sweeps of the substrate's
resistivity and permittivity leave Q at 8.144 and the self-resonance at 5.156 GHz. Without the shield
(the strap alone, `bin/pespiral model -sizes design/dco_sizes.tcl -f 2.4 -corners
signoff/dco.limits.toml shield none`) Q at 2.4 GHz and tt is 5.57, between 5.33 (eps_r / 3) and 7.11
(rho x 3) over the sweeps.

The hand calculations of the tests use the plan's first-cut spiral (outer 220 um, in
tests/cases/first_cut_sizes.tcl) or a single square turn, so that their figures stay fixed while the
sizing moves the design.

## Checks

| check | result | run |
|---|---|---|
| Greenhouse against the Neumann integral (tests/neumann.py, 6 x 3 filaments), square spiral of 3 turns | -0.28 % | `tclsh tests/neumann.test` |
| the same, square spiral of 2.5 turns | -0.29 % | the same run |
| the same, dco_spiral (3 turns of 14 um; the strap is left out of L) | -0.04 % | the same run |
| the same, series pair of 5 turns at d = 20 um | -0.12 % | the same run |
| the same, series pair at d = 100 um | -0.13 % | the same run |
| Neumann on dco_spiral with 12 x 6 filaments and twice the Gauss points | -0.26 % from 6 x 3 | the same run |
| Q of equation 13 against ngspice AC, 10 frequencies from 0.1 to 8.78 GHz, first-cut spiral | worst 0.0001 % | `tclsh tests/quality.test` |
| the self-resonance of the formula between ngspice points at 0.99 and 1.01 of it | Q 0.99: positive, 1.01: negative | the same run |
| L from P to N of the three-port model (CT open) against the pi model at 0.1 GHz, first-cut spiral | 2.8703 and 2.8696 nH | the same run |
| Cox, Csub and Rsub of a single square turn against hand values | within 0.5 % | `tclsh tests/parasitics.test` |
| Cs of the first-cut spiral against the hand overlap of 2 x 312 um2 | within 0.5 % | the same run |
| Cox of dco_spiral (strap and shield) against Magic's extraction of the winding nets to VSS | 514.7 and 556.5 fF, -7.5 % | the same run |
| Cox of a segment over the shield against a hand calculation (15.8325 fF, 341.33 ohm) | exact to the digits shown | the same run |
| Cox of a strapped stretch: met4's area and both layers' fringe against a hand calculation | exact to the digits shown | the same run |
| Cs and the tap overlap against Magic's coupling between the nets of dco_spiral (limit 25 %) | 74.6 and 245.3 fF, -69.6 %, a listed miss | the same run |
| DC line resistance of the single turn at 27 C (1.26014 ohm) | within 0.2 % | `tclsh tests/loss.test` |
| skin factor of met5 at 2.4 GHz (excess 0.0010689) and of a 5 um strip (1.23831) | within 2 % and 0.1 % | the same run |
| eddy resistance of the single turn at 2.4 GHz (equation 7 2.18362 mohm, fc 2.88719 GHz, 1.29133 mohm) | within 0.2 % | the same run |
| series R of the emitted model in ngspice at ss_hot (hand 1.96486 ohm) | 1.96487 ohm | the same run |
| series R of the emitted model in ngspice at ff_cold (hand 0.77160 ohm) | 0.77160 ohm | the same run |
| series R against the filament solve, three bare spirals and the strapped dco_spiral, three corners, 1, 2.4 and 5 GHz (limit 10 %) | -13.20 to +11.60 %, six cases listed | `tclsh tests/filament.test` |
| DC resistance of the strapped dco_spiral against the filament solve, three corners | within 0.01 % | the same run |
| Q of the strapped and shielded pi model (first-cut winding) against ngspice AC, 5 frequencies | worst 0.0004 % | `tclsh tests/quality.test` |
| mutual of two opposite sides of the single turn (hand -0.009206 nH) | within 0.5 % | `tclsh tests/inductance.test` |
| L read back from the layout of dco_spiral (met4, met5 and via4 of the .mag, the strap read apart) against the geometry's | 3.0177 and 3.0177 nH, 43 segments each | `tclsh tests/readback.test` |
| the strap read back from a drawn layout of the design's winding with strap and shield: area and strapped length | 29638 um2 and 2117 um, equal to the geometry's | the same run |
| the same readback of a layout drawn at a 4 um spacing, against the design's geometry | 2.8171 nH, -6.6 %, fails | the same run |
| the same readback with a via4 bridging the outer crossing | 0.6180 nH on the shortest route, fails | the same run |

The Neumann integral is not yet converged at 6 x 3 filaments: on the first-cut spiral 12 x 6 moved it by
-0.19 % and 24 x 12 by -0.28 %. Every geometry stays well inside 3 % at the finest count. The tool takes
0.07 s to compute L of dco_spiral (`bin/pespiral inductance`) and 0.75 s for the whole model report
with its corner and substrate sweeps (`bin/pespiral model`), where tests/neumann.py takes 0.28 s for L
alone (one run each).

The fault cox_csub_swapped (tests/faults/cox_csub_swap.patch) swaps Cox and Csub in parasitics.tcl. The
AC comparison of Q cannot see it, because the formula and the netlist share the swapped values, but the
hand values of Cox and Csub fail, and signoff's fault check runs `make check-model` on the patched copy.

## The filament solve

tests/peec.py is our own solve of the series impedance from P to N, written with numpy and sharing no
code with the tool. It reads the winding of a geometry file, cuts each segment's cross-section into
16 by 4 filaments graded finer toward the edges and faces, and takes the partial inductance of every
pair of parallel filaments from the exact formula for two straight filaments, at the exact geometric
mean distance of the two rectangles for close pairs. The filaments of a segment are in parallel and
the segments in series. It reads each layer's sheet resistance and temperature terms from the kit's
SPICE files itself. Its own checks (`tclsh tests/peec.test`) are a round wire against the exact
Bessel ratio (+0.02 to +0.33 % for a/delta of 1 to 4), the low-frequency rise of a strip against its
second-order expansion, the DC limit against squares times sheet, and the single turn at 5 GHz and
ff_cold with the mesh doubled (+0.195 %). On dco_spiral the mesh doubled to 32 by 8 moves R by at most
+0.19 % (5 GHz, ff_cold) and L by under 0.005 %.

One solve of dco_spiral at the nine points (three corners, 1, 2.4 and 5 GHz) takes 11.4 s at 16 by 4
filaments and 618 s at 32 by 8, where `pespiral model` writes its whole report with the corner and
substrate sweeps in 1.2 s (one run each, on this machine).

The table sets the model's series R against the solve. "Before" is the model of commit 121d94c, whose
eddy term is equation 7 alone, run on the same geometries. "After" is the model with the eddy loop's
corner frequency, from `tclsh tests/filament.test` at commit 2381f14, when dco_spiral was 3 turns of
12 um with no strap. The first cut is tests/cases/first_cut_sizes.tcl, and the 4-turn spiral had the
DCO's width and spacing at an outer size of 200 um.

| geometry | corner | f (GHz) | solve (ohm) | model before (ohm) | model after (ohm) |
|---|---|---|---|---|---|
| dco | tt | 1.0 | 5.9122 | 5.9552 (+0.7 %) | 5.9264 (+0.24 %) |
| dco | tt | 2.4 | 6.3784 | 6.8933 (+8.1 %) | 6.3301 (-0.76 %) |
| dco | tt | 5.0 | 7.1379 | 10.6847 (+49.7 %) | 6.7051 (-6.06 %) |
| dco | ss_hot | 1.0 | 9.0745 | 9.0959 (+0.2 %) | 9.0876 (+0.14 %) |
| dco | ss_hot | 2.4 | 9.4727 | 9.6976 (+2.4 %) | 9.4872 (+0.15 %) |
| dco | ss_hot | 5.0 | 10.3486 | 12.1295 (+17.2 %) | 10.1180 (-2.23 %) |
| dco | ff_cold | 1.0 | 3.7286 | 3.8351 (+2.9 %) | 3.7322 (+0.10 %) |
| dco | ff_cold | 2.4 | 4.1814 | 5.3793 (+28.6 %) | 4.0232 (-3.78 %) |
| dco | ff_cold | 5.0 | 4.7612 | 11.6208 (+144.1 %) | 4.1875 (-12.05 %) |
| first_cut | tt | 1.0 | 5.3503 | 5.3923 (+0.8 %) | 5.3662 (+0.30 %) |
| first_cut | tt | 2.4 | 5.7648 | 6.2411 (+8.3 %) | 5.7315 (-0.58 %) |
| first_cut | tt | 5.0 | 6.4446 | 9.6722 (+50.1 %) | 6.0708 (-5.80 %) |
| first_cut | ss_hot | 1.0 | 8.2139 | 8.2354 (+0.3 %) | 8.2279 (+0.17 %) |
| first_cut | ss_hot | 2.4 | 8.5670 | 8.7799 (+2.5 %) | 8.5895 (+0.26 %) |
| first_cut | ss_hot | 5.0 | 9.3480 | 10.9806 (+17.5 %) | 9.1603 (-2.01 %) |
| first_cut | ff_cold | 1.0 | 3.3733 | 3.4737 (+3.0 %) | 3.3806 (+0.22 %) |
| first_cut | ff_cold | 2.4 | 3.7775 | 4.8711 (+29.0 %) | 3.6439 (-3.54 %) |
| first_cut | ff_cold | 5.0 | 4.2983 | 10.5193 (+144.7 %) | 3.7924 (-11.77 %) |
| four_turn | tt | 1.0 | 5.8955 | 5.9982 (+1.7 %) | 5.9604 (+1.10 %) |
| four_turn | tt | 2.4 | 6.3793 | 7.2243 (+13.2 %) | 6.4872 (+1.69 %) |
| four_turn | tt | 5.0 | 7.1870 | 12.1800 (+69.5 %) | 6.9714 (-3.00 %) |
| four_turn | ss_hot | 1.0 | 9.0433 | 9.1035 (+0.7 %) | 9.0926 (+0.55 %) |
| four_turn | ss_hot | 2.4 | 9.4493 | 9.8899 (+4.7 %) | 9.6146 (+1.75 %) |
| four_turn | ss_hot | 5.0 | 10.3712 | 13.0687 (+26.0 %) | 10.4359 (+0.62 %) |
| four_turn | ff_cold | 1.0 | 3.7281 | 3.9306 (+5.4 %) | 3.7959 (+1.82 %) |
| four_turn | ff_cold | 2.4 | 4.2066 | 5.9490 (+41.4 %) | 4.1741 (-0.77 %) |
| four_turn | ff_cold | 5.0 | 4.8225 | 14.1071 (+192.5 %) | 4.3783 (-9.21 %) |

Before the change the model's eddy term was near twice the solve's whole excess over DC at tt and
2.4 GHz, and near three times at ff_cold. At 0.3 GHz, where equation 7 should hold, the two agreed
within 16 to 21 % on the 3-turn spirals, so neither the factor of 2 in equation 8 nor the field of
equations 9 to 12 accounts for the gap. The cause was the eddy current's own inductance: above fc the
induced current no longer grows as f, and equation 7's 1/rho growth overstates the loss most where rho
is least. Dividing by 1 + (f / fc)^2 brings every point at 1 and 2.4 GHz within 4 %.

Two points stayed outside 10 %, both at 5 GHz and ff_cold, where f is 3.4 times fc: dco_spiral at
-12.05 % and the first cut at -11.77 %. A single loop's response levels off above fc, while in the
solve the current keeps crowding toward the strip's edges and the excess keeps rising.

The design is now 3 turns of 14 um with the met4 strap. tests/filament.test runs the design's winding
bare (dco), the 4-turn spiral of its width (four_turn) and the strapped winding (dco_strapped); the
first cut is as above. From `tclsh tests/filament.test` on the present sizes:

| geometry | corner | f (GHz) | model (ohm) | filament solve (ohm) | error (%) |
|---|---|---|---|---|---|
| dco | tt | 1.0 | 5.0166 | 4.9963 | +0.41 |
| dco | tt | 2.4 | 5.4025 | 5.4528 | -0.92 |
| dco | tt | 5.0 | 5.6959 | 6.1222 | -6.96 |
| dco | ss_hot | 1.0 | 7.6547 | 7.6356 | +0.25 |
| dco | ss_hot | 2.4 | 8.0743 | 8.0517 | +0.28 |
| dco | ss_hot | 5.0 | 8.6256 | 8.8649 | -2.70 |
| dco | ff_cold | 1.0 | 3.1807 | 3.1744 | +0.20 |
| dco | ff_cold | 2.4 | 3.4264 | 3.5866 | -4.47 |
| dco | ff_cold | 5.0 | 3.5465 | 4.0860 | -13.20 |
| four_turn | tt | 1.0 | 4.9633 | 4.8853 | +1.60 |
| four_turn | tt | 2.4 | 5.4602 | 5.3544 | +1.98 |
| four_turn | tt | 5.0 | 5.8334 | 6.0628 | -3.78 |
| four_turn | ss_hot | 1.0 | 7.5219 | 7.4602 | +0.83 |
| four_turn | ss_hot | 2.4 | 8.0628 | 7.8778 | +2.35 |
| four_turn | ss_hot | 5.0 | 8.7709 | 8.7282 | +0.49 |
| four_turn | ff_cold | 1.0 | 3.1895 | 3.1148 | +2.40 |
| four_turn | ff_cold | 2.4 | 3.5044 | 3.5480 | -1.23 |
| four_turn | ff_cold | 5.0 | 3.6503 | 4.0770 | -10.47 |
| dco_strapped | tt | 1.0 | 3.5954 | 3.5180 | +2.20 |
| dco_strapped | tt | 2.4 | 4.3593 | 4.0009 | +8.96 |
| dco_strapped | tt | 5.0 | 5.1816 | 4.6549 | +11.32 |
| dco_strapped | ss_hot | 1.0 | 5.3117 | 5.2650 | +0.89 |
| dco_strapped | ss_hot | 2.4 | 6.0491 | 5.7617 | +4.99 |
| dco_strapped | ss_hot | 5.0 | 7.3012 | 6.5617 | +11.27 |
| dco_strapped | ff_cold | 1.0 | 2.4477 | 2.3288 | +5.10 |
| dco_strapped | ff_cold | 2.4 | 3.0554 | 2.7378 | +11.60 |
| dco_strapped | ff_cold | 5.0 | 3.4574 | 3.2737 | +5.61 |

The bare spirals stay within 4.5 % at 1 and 2.4 GHz at every corner; at 5 GHz and ff_cold dco
(-13.20 %), the first cut (-11.77 %) and four_turn (-10.47 %) fall outside 10 % for the reason above.
The strapped winding's DC resistance equals the solve's within 0.01 %, which holds the split into
strapped and bare stretches and the two layers in parallel. With frequency the model lies over the
solve, by up to 11.6 % at ff_cold and 2.4 GHz and 11.3 % at 5 GHz: met4's eddy term of its own
overstates the loss of two layers joined all along, while one loop of both understates it
(2 % under at 1 GHz, 12 % at 2.4 GHz and 25 % at 5 GHz, at ff_cold). The model errs high, so the
benches see more loss than the solve. The cases filament-1.9, 2.9, 3.9, 6.3, 6.6 and 6.8 are listed
in signoff/pending. tests/peec.test holds the solve's strapped winding at 1 Hz to the squares of the
bare stretches times their sheets plus the strapped squares at the two sheets in parallel.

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

- There is no current crowding across the width other than the reference's eddy term with its
  corner frequency, and no substrate eddy loss (the reference calls it negligible). Above about
  twice fc the model falls under the filament solve on the bare spirals (-13 % at 5 GHz and
  ff_cold).
- The strap's eddy loss is met4's own term beside met5's, which the filament solve puts up to 12 %
  high on the strapped winding; the via4 rows that join the two layers are not modelled otherwise,
  and the two layers' line currents share out by their DC resistances and skin factors alone.
- The via4 arrays are left out of the series resistance. Each crossing's landing is about 8 mohm and
  the path has four, under 1 % of Rs; the strap's rows of via4 are taken as a perfect join.
- The kit's width correction of met5 (0.09 um) is left out, 0.6 % of a 14 um line.
- Lateral capacitance between neighbouring turns is not in the model, which has only Cs at the
  crossings, as the reference does. Magic's extraction of dco_spiral finds 245.3 fF of coupling
  between the pieces of the winding, where the model has 74.6 fF (Cs and the tap overlap). On the
  12 um winding of commit 2381f14 (172.0 against 57.4 fF) about half of the difference was the fringe
  round the two crossings and the rest the sidewalls of neighbouring turns; the strap adds met4's
  sidewalls. The case parasitics-4.2 fails and is listed in signoff/pending until the model carries
  it.
- The shield's loss is the strips' resistance alone, an estimate: Magic's extraction gives its
  capacitance (within 10 %) but no resistance, and the model has no eddy current in the strips.
