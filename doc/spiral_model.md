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
| L | Greenhouse's sum over the path at DC: Grover's bar for each segment, the mutual of every pair of parallel segments at their geometric mean distance, signed by the two directions of current. Perpendicular segments do not couple. A strapped stretch is two bars, met5 and met4, each carrying its share of the current by sheet conductance. At f, L falls by the reactance that the eddy current's screening takes off (below). | section 2 |
| Rline | squares of met5 and met4 along the centre line, times the kit's sheet resistance at the corner and temperature, times the skin factor of a strip of the layer's thickness; where a strap runs under the turns, that stretch's met5 and met4 in parallel, with the skin of the whole stack | equations 5 and 6 |
| Reddy | the power of equation 7 in each turn, from the field of equations 9 to 12 at that turn, summed over the turns, and screened by the eddy current's own inductance mode by mode of the strip's cross-section; a strapped stretch is one cross-section of met5 over met4 | equations 7 to 12 |
| Cox | the PDK's area capacitance of each layer to the substrate over the drawn area, and its fringe term on every edge that no neighbour shields; a strapped stretch faces the substrate with met4's area and the fringe of both layers' edges | equation 1 |
| Csub, Rsub | a slab of substrate under the drawn area, of the stated resistivity, permittivity and depth; under a shield, Cox goes to the shield, Csub is 0 and Rsub is the shield strips' resistance | equations 2 and 3 |
| Cs | the couplings between points of the winding, each weighted by the square of the two points' difference in path position (the energy method): the met4 to met5 overlap at the crossings (the via pads left out), the fringe of each layer's edges over and under the other there, and the sidewalls of neighbouring turns on met5 and on the strap's met4, all with Magic's own rules from the kit's technology file. The square spiral and the series pair keep the overlap at full weight, as equation 4 has it. | equation 4 |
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
  along the strip, one way on each side of its centre line, and the field of that current holds
  it back once its own reactance is comparable with its resistance. We solve the strip's
  cross-section for that: the right half is cut into 8 cells across (finer toward the edge) and
  one through each layer, each paired with its mirror, with the mutual inductance of every two
  cells per unit length from their geometric mean distance. The generalised eigenproblem
  L v = tau R v gives the modes. A uniform field drives each mode in proportion to its moment, and
  the eddy impedance is equation 7 times the sum over modes of weight / (1 + j w tau). The weights
  add up to 1, so equation 7 is the low-frequency limit. The first mode has the linear profile of
  equation 7 and carries 94 % of the loss on 14 um of met5, with tau 70.8 ps (fc = 2.25 GHz at the
  nominal sheet). A single loop of that profile would have 4 rho / (3 mu0 t w), 2.08 GHz, and the
  single-pole form of commit 21931fa (division by 1 + (f / fc)^2) fell off too early above it.
  The modes hold at every frequency. Over corners each weight stays and each tau scales as the
  sheet conductance k, so the impedance at a corner is k times the nominal one at k f.
- The same modes give the reactance of the eddy current, which L loses at f. This is the current
  crowding of the turns toward their edges. The internal inductance of each strip falls as well,
  through its thickness (the imaginary part of the strip impedance of equations 5 and 6, and of
  the stack below), but by under 0.03 % of L at 2.4 GHz at every corner; the strapped stack's
  part is kept, the bare strips' is left out.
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
  rectangle and those that do not (quality::strapping). A strapped stretch is met5 and met4 joined
  all along. In L it is two bars, each carrying its layer's share of the current by sheet
  conductance at the typical corner (0.626 of it in met5); over the corners the share moves by
  under 1 % of itself and L by under 0.03 %, so L takes the typical share.
- Its line resistance is the two layers in parallel, with the skin effect of the whole stack:
  met4, the oxide between and met5, each metal cut into 10 slices, with the field of the strip's
  own current on the top and bottom faces. The stack's excess over DC is 1.04 % at 2.4 GHz at the
  nominal sheets, where each layer's own skin factor in parallel gives 0.07 %, because the
  current moves from met4 to met5's top and from met5 to met4's bottom. At a corner the excess is
  taken times k^2, the first term of its expansion in the conductivity (2.74 % at ff_cold). The
  comparison with the filament solve below covers it.
- Its eddy loss is met5's equation 7 plus met4's, in the field of the whole winding, screened by
  the modes of the joined cross-section, met5 over met4. The joined section screens more than
  met5 alone (at 2.4 GHz and the nominal sheets 0.33 of equation 7 remains, against 0.49 for bare
  met5). The model of commit 21931fa screened each layer apart with its own corner and read the
  strapped winding 8.96 % high at tt and 11.60 % high at ff_cold at 2.4 GHz.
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

| f (GHz) | L (nH) | Rline (ohm) | Reddy (ohm) | Rs (ohm) | Rp (ohm) | Q |
|---|---|---|---|---|---|---|
| 0.1 | 2.9821 | 3.288 | 0.004 | 3.291 | 111463906 | 0.568 |
| 1.0 | 2.9575 | 3.293 | 0.264 | 3.557 | 1114639 | 5.027 |
| 2.4 | 2.9198 | 3.315 | 0.703 | 4.018 | 193514 | 8.655 |
| 4.0 | 2.9018 | 3.362 | 0.981 | 4.343 | 69665 | 7.066 |
| 6.0 | 2.8917 | 3.446 | 1.210 | 4.656 | 30963 | -6.053 |

L is 2.9820 nH at DC (`bin/pespiral inductance`), where Greenhouse over met5 alone gave 3.0181 nH. Cox is 514.7 fF (to the
shield), Csub 0, Rsub 0.17 ohm (the shield's strips) and Cs 53.5 fF, the couplings within the winding
weighted across the ports (216.9 fF of them in all, Cs of commit 21931fa being the crossings' overlap
of 57.4 fF at full weight). The self-resonance with port 2 grounded is at 5.30 GHz; the shield's
capacitance to VSS brings it down from 9.73 GHz with the strap alone. The halves are 0.949 and
0.951 nH at DC with K = 0.570. The half to N has both met4 underpasses (6.86 squares) and no strap
under them, so at 27 C and DC its line resistance is 11.6 % above the other half's (1.734 against
1.554 ohm).

Q at 2.4 GHz by corner, from the same run:

| corner | res | temperature | Rs (ohm) | L (nH) | Q | SRF (GHz) |
|---|---|---|---|---|---|---|
| tt | nom | 27 C | 4.018 | 2.9198 | 8.655 | 5.300 |
| ss_hot | high | 125 C | 5.834 | 2.9392 | 5.981 | 5.283 |
| ff_cold | low | -40 C | 2.690 | 2.9030 | 12.876 | 5.312 |

With the shield the substrate no longer enters the model, so the report's sweeps of the substrate's
resistivity and permittivity leave Q at 8.655 and the self-resonance at 5.300 GHz.

The hand calculations of the tests use the plan's first-cut spiral (outer 220 um, in
tests/cases/first_cut_sizes.tcl) or a single square turn, so that their figures stay fixed while the
sizing moves the design.

## Checks

| check | result | run |
|---|---|---|
| Greenhouse against the Neumann integral (tests/neumann.py, 6 x 3 filaments), square spiral of 3 turns | -0.28 % | `tclsh tests/neumann.test` |
| the same, square spiral of 2.5 turns | -0.29 % | the same run |
| the same, dco_spiral with its strap taken out (3 turns of 14 um) | -0.04 % | the same run |
| the same, dco_spiral as drawn, met4 strapped under met5 (neumann.py splits each strapped stretch between the layers by their sheets at nom and 27 C) | +0.23 % (2.9820 and 2.9751 nH) | the same run |
| the same, series pair of 5 turns at d = 20 um | -0.12 % | the same run |
| the same, series pair at d = 100 um | -0.13 % | the same run |
| Neumann on dco_spiral with 12 x 6 filaments and twice the Gauss points | -0.26 % from 6 x 3 | the same run |
| the same on the strapped dco_spiral | -0.25 % from 6 x 3 | the same run |
| Neumann on two aiding bars strapped all along, one filament a layer (hand 0.2006415 nH) | within 0.01 % | the same run |
| Q of equation 13 against ngspice AC, 10 frequencies from 0.1 to 8.78 GHz, first-cut spiral | worst 0.0001 % | `tclsh tests/quality.test` |
| the self-resonance of the formula between ngspice points at 0.99 and 1.01 of it | Q 0.99: positive, 1.01: negative | the same run |
| L from P to N of the three-port model (CT open) against the pi model at 0.1 GHz, first-cut spiral | 2.8703 and 2.8696 nH | the same run |
| Cox, Csub and Rsub of a single square turn against hand values | within 0.5 % | `tclsh tests/parasitics.test` |
| Cs of the first-cut spiral against the hand overlap of 2 x 312 um2 | within 0.5 % | the same run |
| Cox of dco_spiral (strap and shield) against Magic's extraction of the winding nets to VSS | 514.7 and 556.5 fF, -7.5 % | the same run |
| Cox of a segment over the shield against a hand calculation (15.8325 fF, 341.33 ohm) | exact to the digits shown | the same run |
| Cox of a strapped stretch: met4's area and both layers' fringe against a hand calculation | exact to the digits shown | the same run |
| the coupling within the winding (overlap, fringe and sidewalls) and the tap exit against Magic's coupling between the nets of dco_spiral (limit 25 %) | 244.9 and 245.3 fF, -0.2 % | the same run |
| each part of the coupling against Magic on small geometries: two met5 bars, two met4 bars, one crossing (limit 25 %) | +0.00, -0.00 and +1.26 % | the same run |
| sidewall of two met5 and of two met4 bars, overlap and fringe of one crossing, each weighted across the ports, against hand calculations | exact to the digits shown | the same run |
| DC line resistance of the single turn at 27 C (1.26014 ohm) | within 0.2 % | `tclsh tests/loss.test` |
| skin factor of met5 at 2.4 GHz (excess 0.0010689) and of a 5 um strip (1.23831) | within 2 % and 0.1 % | the same run |
| eddy resistance of the single turn at 10 MHz, where nothing screens it, against equation 7 (3.79101e-8 ohm) | within 0.05 % | the same run |
| equation 7 of the single turn at 2.4 GHz (2.18362 mohm) and its single-loop corner frequency (2.88719 GHz) | to the digits shown | the same run |
| first eddy mode of a 10 um met5 strip against the single loop's L / R (54.546 ps) | 48.526 ps, weight 0.9457 (limit 15 %, weight over 0.9) | the same run |
| one mode at w tau k = 1 keeps half its weight as resistance and gives minus half as reactance | 0.400000 and -0.400000 of 0.8 | the same run |
| the weights of a strip's eddy modes, bare and strapped, add up to 1 | within 1e-5 | the same run |
| series R of the emitted model in ngspice at ss_hot (hand 1.96493 ohm) | 1.96493 ohm | the same run |
| series R of the emitted model in ngspice at ff_cold (hand 0.77189 ohm) | 0.77189 ohm | the same run |
| series R against the filament solve, three bare spirals and the strapped dco_spiral, three corners, 1, 2.4 and 5 GHz (limit 10 %) | -5.58 to +4.02 %, every case passes | `tclsh tests/filament.test` |
| DC resistance of the strapped dco_spiral against the filament solve, three corners | within 0.01 % | the same run |
| L of dco_spiral at 2.4 GHz against the filament solve (16 x 4 filaments), bare and strapped, three corners (limit 1 %) | +0.10 to +0.32 % | `tclsh tests/peec.test` |
| series R of the same at 2.4 GHz (limit 3 %) | -1.76 to +1.26 % | the same run |
| Q of the strapped and shielded pi model (first-cut winding) against ngspice AC, 5 frequencies | worst 0.0004 % | `tclsh tests/quality.test` |
| mutual of two opposite sides of the single turn (hand -0.009206 nH) | within 0.5 % | `tclsh tests/inductance.test` |
| L read back from the layout of dco_spiral (met4, met5 and via4 of the .mag, the strap read apart) against the geometry's | 2.9827 and 2.9820 nH, +0.02 %, 43 segments each | `tclsh tests/readback.test` |
| the strap read back from a drawn layout of the design's winding with strap and shield: area and strapped length | 29638 um2 and 2117 um, equal to the geometry's | the same run |
| the same readback of a layout drawn at a 4 um spacing, against the design's geometry | 2.7840 nH, -6.6 %, fails | the same run |
| the same readback with a via4 bridging the outer crossing | 0.6054 nH on the shortest route, fails | the same run |

The Neumann integral is not yet converged at 6 x 3 filaments: on the first-cut spiral 12 x 6 moved it by
-0.19 % and 24 x 12 by -0.28 %. Every geometry stays well inside 3 % at the finest count. The tool takes
0.07 s to compute L of the strapped dco_spiral (`bin/pespiral inductance`) and 0.61 to 0.66 s for the
whole model report with its corner and substrate sweeps (`bin/pespiral model -f 2.4 -corners
signoff/dco.limits.toml`, three runs on one core; 3.04 s before the strap's eddy modes and the pair
distances were cached), where tests/neumann.py takes 0.65 s for L alone (one run).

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

The model of commit 21931fa screened each turn's eddy loss by a single pole at fc and gave the
strap an eddy term of its own beside met5's. On the design's winding it lay -13.20 % under the solve
at ff_cold and 5 GHz bare, and +8.96 to +11.60 % over at 2.4 GHz strapped, and its L was
Greenhouse over met5 alone at every frequency (3.018 nH, 3.6 to 4.2 % over the solve's L at 2.4 GHz
strapped). The present model takes the strap into L, screens each cross-section by its own modes and
takes the strapped stack's skin (Elements, and Strap and shield, above).

tests/peec.test holds the model's L within 1 % and its series R within 3 % of the solve at 2.4 GHz,
on the design's winding bare and strapped (no shield, which neither the model's series impedance nor
the solve sees), at the three corners. From `tclsh tests/peec.test`:

| winding | corner | L model (nH) | L solve (nH) | error | R model (ohm) | R solve (ohm) | error |
|---|---|---|---|---|---|---|---|
| bare | tt | 2.9749 | 2.9712 | +0.12 % | 5.4871 | 5.4528 | +0.63 % |
| bare | ss_hot | 2.9923 | 2.9858 | +0.22 % | 8.1177 | 8.0517 | +0.82 % |
| bare | ff_cold | 2.9558 | 2.9528 | +0.10 % | 3.5555 | 3.5866 | -0.87 % |
| strapped | tt | 2.9198 | 2.9128 | +0.24 % | 4.0182 | 4.0009 | +0.43 % |
| strapped | ss_hot | 2.9392 | 2.9300 | +0.32 % | 5.8342 | 5.7617 | +1.26 % |
| strapped | ff_cold | 2.9030 | 2.8954 | +0.26 % | 2.6895 | 2.7378 | -1.76 % |

At DC the solve gives 3.0057 nH bare and 2.9634 nH strapped, and Greenhouse 3.0177 and 2.9820 nH
(+0.40 and +0.63 %), so most of what is left in L is Greenhouse's own error at DC.
tests/filament.test runs the model's series R against the solve on four geometries at 1, 2.4 and
5 GHz and the three corners, within 10 %. From `tclsh tests/filament.test`:

| geometry | corner | 1.0 GHz | 2.4 GHz | 5.0 GHz |
|---|---|---|---|---|
| dco | tt | +0.55 % | +0.63 % | -2.07 % |
| dco | ss_hot | +0.28 % | +0.82 % | -0.06 % |
| dco | ff_cold | +0.84 % | -0.87 % | -5.20 % |
| first_cut | tt | +0.39 % | +0.63 % | -1.54 % |
| first_cut | ss_hot | +0.19 % | +0.64 % | +0.17 % |
| first_cut | ff_cold | +0.67 % | -0.48 % | -4.52 % |
| four_turn | tt | +1.79 % | +4.02 % | +2.59 % |
| four_turn | ss_hot | +0.87 % | +3.06 % | +3.95 % |
| four_turn | ff_cold | +3.24 % | +3.47 % | -0.11 % |
| dco_strapped | tt | +1.10 % | +0.43 % | -3.21 % |
| dco_strapped | ss_hot | +0.65 % | +1.26 % | -0.85 % |
| dco_strapped | ff_cold | +1.23 % | -1.76 % | -5.58 % |

Every point lies within 6 %. The worst are at 5 GHz and ff_cold (-5.58 % strapped, -5.20 % bare),
where f is twice the first mode's corner, and the 4-turn spiral lies 3 to 4 % over at 2.4 GHz. The
model drives every turn with a field uniform across its width, and we have not split the rest
between that and other causes. The strapped winding's DC resistance equals the solve's within
0.01 %.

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

- The eddy current is driven by the field at each turn's centre line (equations 9 to 12), taken as
  uniform across the turn. The field's gradient across the width, from the neighbouring turns, and
  the substrate's eddy loss (the reference calls it negligible) are left out. The model lies up to
  5.6 % under the solve at 5 GHz and ff_cold.
- The via4 arrays are left out of the series resistance. Each crossing's landing is about 8 mohm and
  the path has four, under 1 % of Rs; the strap's rows of via4 are taken as a perfect join, which
  the solve also assumes.
- The kit's width correction of met5 (0.09 um) is left out, 0.6 % of a 14 um line.
- The coupling within the winding takes Magic's own rules, so parasitics-4.2 compares like with
  like (244.9 fF against Magic's 245.3 fF between the pieces). Across the ports it is weighted by
  the energy method, which assumes the potential to fall evenly along the path; the tap exit's
  fringe and sidewall (10.8 fF to the winding) stay out of the three-port model, which has its
  overlap alone.
- The shield's loss is the strips' resistance alone, an estimate: Magic's extraction gives its
  capacitance (within 10 %) but no resistance, and the model has no eddy current in the strips.
