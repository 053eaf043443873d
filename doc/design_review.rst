Design review
=============

The plan of the DCO was reviewed before any design work, and a second review of the plan and the
specification followed. This table holds every finding, the fix that the design took, and the test
or run that covers it. A row whose test comes with a later part says so. Findings 1 to 10 are the
first review's, S1 to S3 the second's, 11 onward those of the review of the layout plan, and E18
onward those of the review of the sizing on the extracted layout, numbered as that review numbers
them. N1 and N2 were found on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - The spiral model is written once at nominal met5 and 27 C and serves every corner. At
       ss_hot the real series R is 8.6 to 10 ohm against 6.5 ohm in the model, so the benches see
       a Q of 7 where the corner has 4.5 to 5.2.
     - high
     - The model writes its line resistance in terms of the kit's met5 sheet parameter
       (sw_sky130_fd_pr__res_generic_m5_rs) with the kit's tc1, tc2 and tref, and the eddy part as
       its own element scaled as 1/rho. tech.tcl reads those figures from the kit's SPICE files
       (27.5, 32.0 and 22.0 mohm/sq, tc1 3.5e-3, tc2 -7.5e-7, tref 30 C).
     - tests/tech.test checks the figures read from the kit. tests/loss.test runs the emitted pi
       model in ngspice at ss_hot (res high, 125 C) and ff_cold (res low, -40 C) and holds its
       series R to a hand value within 0.2 %.
   * - 2
     - With markers only at the two tank terminals the winding is one net, so a via4 that bridges
       the halves at a crossing leaves about 0.55 nH between OUTP and OUTN and passes every check.
     - high
     - A res_generic_m5 marker on every half-turn: both paths at each crossing, each tank
       terminal and either side of the centre tap (8 markers on the 3-turn spiral), so every piece
       of winding is a net of its own. pespiral readback rebuilds the drawn path and its L.
     - signoff lvs on dco_spiral. The fault crossing_bridged (tests/faults/crossing_bridged.patch)
       fails lvs. Note that netgen merges the series markers, so a dropped marker is caught by the
       merged length and not by the net count. tests/readback.test holds the L read back from
       the layout to the model's within 1 %.
   * - 3
     - At ss_hot the tank is 165 to 175 ohm, and a transistor-level pair with a 2.9 mA tail gives
       0.584 Vpp against the 0.6 Vpp row. The plan's 0.74 Vpp came from (4/pi) I R.
     - high
     - The tank is budgeted at res high, 125 C and the lowest in-band frequency, and the swing is
       taken from a transistor-level run with 10 % margin at ss_hot (15 % until the mismatch rows
       were measured), raising the inductor Q before the current.
     - design/sizing.md (`make size`) takes the swing from transient runs of the pair on the spiral
       model: 0.672 Vpp at ss_hot at the bottom of the band. The startup bench on the schematic of
       the core gives 0.704 Vpp there, and tests/bench_compare.test holds it between 0.85 and 1.05
       of (4/pi) I R. The row after extraction comes with the layout.
   * - 4
     - A pair of a quarter of the width still starts at ss_hot, so the start-up fault is not
       caught, and on a lossier tank a dead oscillator voids the run instead of failing it.
     - high
     - A run that never settles prints its run length as settle_ns. The binding row startup_gain
       holds the loop gain at 1.5 or more at every corner, with a second fault entry on it.
     - The faults pair_width_quartered_settle and pair_width_quartered_gain in signoff/dco.toml.
       On the schematic the quartered pair gives a loop gain of 0.92 at ss_hot and never starts
       there, so both entries catch it. tests/bench_known.test runs the benches on a dead stand-in
       core, whose settle_ns is the run length.
   * - 5
     - Phase noise from an FFT needs 5 to 10 us at picosecond steps, 25 to 109 min for each corner,
       past the CI budget and the 30 minute run limit. trnoise does not repeat.
     - high
     - The noise row is measured at tt only, with the reason in the limits. The bench raises the
       device densities by a stated factor in trrandom sources, which follow the seed, and fits
       the phase diffusion over about 300 cycles.
     - benches/noise.sp at tt: -114.0 dBc/Hz on the schematic at seed 1, 0.1 dB under the Leeson
       figure that the bench prints beside it; -113.5 dBc/Hz on the mean of seeds 1 to 8.
       tests/noise_post.test holds the estimator within 3 dB of the formula on an LC tank with a
       noisy resistor.
   * - 6
     - A closed 2 um met1 ring round the spiral is a shorted turn that reflects 1.37 ohm (24 % of
       Rs) at 2.4 GHz, and nothing in sign-off sees it.
     - medium
     - The guard ring of dco_spiral is cut once at the top, in tap, li and met1 alike (a 4 um
       gap), and sits on VSS 12 um outside the winding.
     - The layout passes signoff drc and lvs with the cut ring. magic/spacing.tcl fails a missing,
       a closed and a twice-cut ring and a ring off VSS (tests/spacing.test), and `make test` runs it
       on every layout of ours.
   * - 7
     - A pi model emitted at one frequency freezes its series R, so the formula and the AC run
       differ by 9 % at 0.1 GHz and about 65 % near 7 GHz, and a correct tool fails the 2 % test.
     - medium
     - The Q test emits the subcircuit again at each frequency.
     - tests/quality.test emits the pi model again at each of 10 frequencies from 0.1 GHz to 0.8
       of the self-resonance and holds the formula's Q within 2 % of ngspice's.
   * - 8
     - The spacing check finds spirals only by their property, so a spiral read back from GDS is
       not seen. In Tcl a garbled property such as nan or 70um compares false or as a string.
     - medium
     - Spirals are found from the layout (met5 ending in markers), and the property must parse as
       a positive number equal to the drawn inner radius. dco_spiral carries pespiral_inner_um
       (70.000 um for the first cut).
     - tests/spacing.test: a missing, a nan, an unparseable (70um), an infinite and a negative
       property, properties 6 nm either side of the drawn radius, and a spiral read back from GDS,
       each failing with its own message.
   * - 9
     - At ff_cold and code 0 the swing reaches 2.25 to 2.44 Vpp and a tank node 1.87 to 1.94 V,
       signoff does not check device voltages, and a floating bottom plate would swing below VSS.
     - medium
     - The binding row device_voltage holds the pair's largest Vgd and Vds at 1.8 V. The load is
       AC-coupled, and off bank units hold their bottom plates at VDD.
     - The device_voltage row at every corner, 1.327 V at worst (ff_cold) on the schematic.
   * - 10
     - The CI shares did not close. On a stand-in of 277 transistors a 400 ns start-up took 261 s,
       so the plan's CI came to about 71 min against 60.
     - medium
     - Short forms of the benches. The shares are reset once the first extracted core is timed,
       and CI prints the time of each part.
     - .ci/run prints the time of install, make, the unit tests and signoff, and signoff prints
       each check's time. On the schematic of the core the startup bench takes 148 to 173 s a
       corner and the other three benches 60 to 75 s together (doc/dco.md). A CI run on a clean
       clone of commit e41b4ca, held to two cores, took 19 min 27 s: 363 s of unit tests, 113 s
       of drc, lvs and pex, 496 s of spec with the mismatch samples and the noise bench, and
       283 s of faults. The section on the CI time budget below holds the latest run held to two
       cores (31 min 2 s on commit 891082c) and the projection for the extracted core.
   * - S1
     - The tail copies one 25 uA diode 140 times, so the diode's mismatch passes whole into the
       tail. The case took a 1 um2 diode at a ratio sigma of 4.8 %, enough to take the swing under
       0.6 Vpp at ss_hot or the current over 4 mA while every nominal row passes. On the kit's
       models the 1 by 1 um diode gives 3 sigma of 4.5 % at ss_hot and 9.0 % at ff_cold, so the
       current half of the case holds (3.7 mA becomes 4.0 to 4.1 mA) and the swing half does not.
       The study found a worse fault: at a 0.3 V tail node the copy is in triode and gives a mean
       ratio of 104 instead of 140 at ss_hot.
     - high
     - The mirror keeps 3 sigma inside the swing and current margins and its copy in saturation at
       the lowest tail voltage. The smallest diode that does both is 8 by 2 um, whose gate node
       needs about 0.3 us from 25 uA. The tail is therefore a second stage at twice IBIAS, whose
       unit of 8 by 1 um drives the tail copy. doc/dco.md states the rule. Own rows
       swing_mismatch (ss_hot) and current_mismatch (ff_cold) hold the block over 30 mismatch
       samples.
     - benches/study/mirror_mismatch.tcl, 30 samples at ss_hot and ff_cold. The rows
       swing_mismatch and current_mismatch, measured by benches/startupmc.sp: on the schematic
       at least 0.680 Vpp at ss_hot and at most 3.899 mA at ff_cold over 30 samples. doc/dco.md
       gives the runs that set the pfet mirror at 32 by 2 um.
   * - S2
     - The start-up bench names no tuning code. Swing is least at the low band edge and stress is
       greatest at the high one, so a bench at coarse code 0 passes a swing of 0.70 Vpp that is
       about 0.57 Vpp at 2.30 GHz.
     - high
     - The start-up bench runs at both ends of the tuning range (coarse 0 with fine 0, and coarse
       31 with all 32 fine units on) and prints the least swing and the largest settling time,
       current and stress.
     - The startup bench (benches/startup.sp), two copies in one run. doc/dco.md states the rule.
   * - S3
     - A plain lef write obstructs only the metal that is drawn, so the router sees the spiral's
       opening and most of its field as free and may run wires or a closed power grid there.
     - medium
     - The LEF of dco obstructs every routing layer over the whole spiral field, pins aside, and
       the datasheet states the area where neither routing nor fill may go. A probe on dco_spiral
       showed that lef write -hide is not enough on its own (see doc/dco.md), so the field is
       also drawn with Magic's obstruction layers.
     - pespiral:view:dco_lef in signoff/pending until the top cell exists.
   * - 11
     - The fine MIM was sized at 1.9 um, under the 2.00 um least side of the kit's Magic generator
       for cap_mim_m3_1, which raises a smaller side with only a note. The drawn unit would not
       match its schematic, and at 2.0 um the fine step grows by about 13 %.
     - high
     - The sizing reads the least and greatest side from the generator's defaults
       (pespiral::tech::mim_sides) and never writes a side outside them. A unit that would need a
       smaller MIM keeps the least side and widens its switch, whose junctions raise the
       off-capacitance and lower the step. The fine unit is now 2.0 um with a 13.89 um switch.
     - tests/tech.test reads the sides from the kit and refuses a script without lmin, a garbled
       side and a script of another device. tests/dco.test sizes a fine unit for a 3.2 fF step at
       ss_hot, which keeps 2.0 um (and 2.5 um when that is the least side) with a wider switch, and
       refuses a 1 fF step. lvs of the fine unit comes with the bank's layout.
   * - 12
     - Both tank rails carry the full tank current. 100 um of a pair of 10 um met4 rails is
       0.94 ohm at tt and about 1.4 ohm at ss_hot, 10 to 15 % of the spiral's resistance, and
       Magic extracts every corner at the nominal met4 sheet.
     - high
     - The two rails are one subcircuit, dco_rails, that `pespiral rails` writes from the sizes
       file: each rail a resistor in the kit's met4 sheet with its corner and temperature terms,
       in series with its inductance, the two coupled. The budget is 100 um of 20 um met4, 2 um
       apart (0.228 ohm at tt, 0.349 ohm at ss_hot and 0.148 ohm at ff_cold a rail, 56.6 pH with
       29.7 pH mutual). The sizing and every bench place it between the spiral model and OUTP and
       OUTN, so the schematic's runs and the extracted ones see the same rails. design/sizing.md
       states the budget, which the core's layout must meet. The extracted rails and the "rc"
       comparison come with the core's layout.
     - tests/rails.test runs the subcircuit in ngspice at ss_hot and ff_cold and holds one rail's
       R to a hand value within 0.2 %, and its self and mutual inductance to Greenhouse's forms.
       tests/dco.test holds the sizing's rail at tt and ss_hot to a hand value. The rows after
       extraction come with the core's layout.
   * - 16
     - Our own filament solve put the model's series R at 2.4 GHz 8 % high at tt, 2 % at ss_hot and
       29 % at ff_cold, with the eddy term near twice the whole excess over DC. The eddy term was
       held only to a hand calculation of its own formula.
     - medium
     - tests/peec.py is the project's filament solve, the second simulation of the series R. It
       showed that equation 7 holds at 0.3 GHz, so the factor of 2 in equation 8 stands, and that
       the gap was the eddy loop's own inductance. Each turn's eddy power is now divided by
       1 + (f / fc)^2 with fc = 4 rho / (3 mu0 t w), 2.41 GHz for 12 um of met5 at tt
       (doc/spiral_model.md).
     - tests/filament.test compares three bare spirals and the strapped design winding at three
       corners and 1, 2.4 and 5 GHz within 10 %. With the eddy modes of finding E18 every case
       passes, the worst at -5.58 % (strapped, ff_cold, 5 GHz, doc/spiral_model.md).
       tests/peec.test holds the solve to a round wire's exact skin ratio and to its own mesh
       doubled.
   * - 17
     - The stretch row tank_q was missed at tt (6.48) and ss_hot (4.47), and the same loss set a
       tail whose current over mismatch at ff_cold reached 4.095 mA, a listed miss of the own row
       current_mismatch; the tank rails of finding 12 take more.
     - medium
     - The spiral takes a met4 strap under its turns, joined by via4 and kept 2 um clear of the
       markers, underpasses and via pads, and a patterned li1 shield tied to the guard ring at one
       point. The model puts met4 in parallel with its own skin and eddy terms, faces the
       substrate from met4, and puts the shield's capacitance in place of the substrate path.
       Three attempts are recorded in doc/dco.md; the third (strap and shield, 3 turns of 14 um)
       is the design: tank Q 9.04, 6.62 and 12.40 at tt, ss_hot and ff_cold, and 3.240 mA at most
       over mismatch. With the rails in the benches (finding 18) and the model of finding E18 the
       tank bench reads 8.78, 6.15 and 12.61.
     - tests/geometry.test holds the strap's clearances and the shield's single piece and open
       bars; tests/readback.test reads the strap back from the drawn layout (area and strapped
       length equal to the geometry's); tests/parasitics.test holds the shield's capacitance to a
       hand calculation and the capacitance of the whole winding to Magic's extraction;
       tests/filament.test and tests/peec.test hold the strapped series R to the filament solve.
       The fault strap_across_marker fails signoff's lvs of dco_spiral. tank_q stays on
       signoff/pending at ss_hot.
   * - 18
     - The sizing's swing runs drove the pair from an ideal tail on the spiral model, with the rest
       of the tank ideal, and read 0.673 Vpp at ss_hot where the startup bench read 0.777 Vpp. The
       benches carried no tank rails. The tail therefore carried current that no row needed, which
       ff_cold paid for in core_current and current_mismatch.
     - medium
     - The rails are one subcircuit in every bench (finding 12). The sizing runs the core as the
       schematic draws it on the benches' spiral model at 2.4 GHz and the rails, the bank at coarse
       31 and fine 32, in the way the startupmc bench runs it, and picks the least count of tail
       units that reaches 0.66 Vpp. Most of the gap was the model's frequency: the sizing wrote the
       model at the bottom of the band, where its series R is lower. The tail fell from 63 to 60
       units.
     - tests/bench_compare.test holds the startup bench's swing at ss_hot to the sizing's within
       3 % (0.6633 against 0.663 Vpp on the present sizes). tests/dco.test runs the core's
       swing against (4/pi) I R and against more and fewer tail units, and the tail search on a
       stand-in core. Over 30 samples current_mismatch reads at most 3.196 mA and swing_mismatch at
       least 0.637 Vpp on the schematic, and 3.309 mA and 0.574 Vpp after extraction (doc/dco.md).
   * - E18
     - The tool's L of the strapped winding was Greenhouse over met5 alone, 3.018 nH at every
       frequency, where our own filament solve gives 2.963 nH at DC and 2.913 nH at 2.4 GHz and tt,
       so every bench frequency read about 2 % low and coarse_fmin at ff_cold (1.4 % margin) hid a
       block over 2.30 GHz. The strap's eddy term nearly doubled the model's AC resistance excess,
       where the solve adds 13 %, so the series R was 5 to 12 % high.
     - high
     - A strapped stretch is two bars in the self and mutual terms, met5 and met4 each carrying its
       share of the current by sheet conductance (0.626 on met5), so L at DC is 2.982 nH. The eddy
       loss is a sum over the odd eddy modes of the strip's cross-section (met5 alone, or met5 over
       met4), each screened by its own time constant, and the reactance that the screening takes
       off is written into L at the model's frequency as a factor with the kit's temperature terms.
       The strapped stack's own skin takes the place of met4's loop beside met5. The sizing was rerun
       with the winding kept: the tail went from 60 to 62 units, the coarse MIM from 5.85 to 6.05 um
       and the fixed MIM from 18.475 to 18.705 um.
     - tests/peec.test holds L at 2.4 GHz within 1 % (+0.10 to +0.32 %) and the series R within
       3 % (-1.76 to +1.26 %) of the filament solve, bare and strapped, at tt, ss_hot and ff_cold.
       tests/neumann.test holds the strapped winding within 3 % of the Neumann integral (+0.23 %)
       and a strapped pair of bars to a hand value. tests/loss.test holds the first eddy mode to a
       single loop's L / R. On the schematic coarse_fmin at ff_cold reads 2.2568 GHz (+1.9 %) after
       the resize, and every binding row is met at the three corners (doc/dco.md).
   * - E19
     - With the extracted core, CI on two cores was projected at about 69 minutes even with KLU and
       every cut that moves no figure, because a fault on spec:startup_settle runs the start-up
       bench at all three corners.
     - high
     - The quartered pair's start-up fault runs on the own row startup_settle_ss_hot, with the
       limit of startup_settle, which still runs at every corner. Every deck takes KLU, and the
       benches run Magic's extraction of the core with the fingers of each MOSFET joined into one
       device with m and mult, 331 devices in place of 773, each change compared on the start-up
       bench at ss_hot before and after with the same figures.
     - The CI time budget below, from .ci/run on the extracted core: 44 min 7 s on two cores, the
       settle fault 357 s. tests/fingers.test holds the joined areas to a hand calculation.
   * - E23
     - The model coupled the winding by 74.6 fF against 245.3 fF in Magic's extraction of
       dco_spiral. About 50 fF of the difference lay across the tank, some 2 % of fmax at ss_hot.
     - medium-low
     - The coupling within the winding takes Magic's own rules from the kit's technology file: the
       overlap at the crossings, the fringe round them and the sidewall between neighbouring turns
       on met5 and on the strap's met4, with Magic's halo and shielding. Each coupling between two
       pieces of the winding is weighted across P and N by the square of the two pieces' difference
       in path position, which gives 53.5 fF across the tank out of 216.9 fF in all.
     - tests/parasitics.test holds the model's coupling between the nets of dco_spiral within 25 %
       of Magic's (244.9 against 245.3 fF, -0.2 %), each part within 25 % on a small geometry, and
       the sidewall, overlap and fringe to hand values. The coarse bench reads the band after the
       resize (coarse_fmax at ss_hot 2.7268 GHz, +9.1 %).
   * - N1
     - Bias chain noise reached the tail unfiltered: -102.3 dBc/Hz at 1 MHz inside the band.
     - low
     - RC filter on the tail copy's gate, bypassed while END is low.
     - Noise bench at two codes in the band: -114.3 dBc/Hz.
   * - N2
     - After a short EN low, END stayed high and the bypass off, so the core did not start again
       within 200 ns.
     - high
     - An inverter on EN drives an nfet that clears END.
     - Restart benches: 75.5 ns at worst, none settled before.

CI time budget
--------------

CI must end within 60 minutes on a 2-core machine. The figures below come from ``.ci/run`` on a clean
clone of commit 8414651 with an empty HOME, held to two cores of this 8-core machine
(``taskset -c 0,1``), with every bench on the extracted core. A bench's time is that of its run
folder, from the deck being written to its last file being closed, so runs that shared the two
cores are counted whole. The run took 44 min 7 s. Its fault bank_bit_miswired stopped in its build,
because the core's extraction refused the miswired bank; that fault now builds the layouts alone,
which takes about 10 s.

.. list-table::
   :header-rows: 1

   * - part of CI
     - seconds
   * - install and make, with the core's extraction
     - 13
   * - gm/ID tables (make gmid)
     - 37
   * - unit tests, two files at a time
     - 702
   * - spacing and centroid checks
     - 1
   * - signoff: drc, lvs and pex of every cell, beside spec
     - 18
   * - signoff: spec on the extracted core
     - 1488
   * - signoff: faults
     - 405
   * - signoff, whole
     - 1894
   * - total
     - 2647

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - seconds a run
     - seconds in all
   * - startup (230 ns, two copies)
     - 3
     - 347 to 380
     - 1090
   * - startupmc (32 ns, mismatch samples at ss_hot and ff_cold)
     - 60
     - 14.4 to 23.5
     - 1092
   * - noise (tt only)
     - 1
     - 402
     - 402
   * - coarse
     - 3
     - 60 to 81
     - 201
   * - finemc (mismatch samples at tt)
     - 30
     - 2.8 to 3.3
     - 90
   * - banks (the extracted bank in four states)
     - 3
     - 10.0 to 13.8
     - 35
   * - fine
     - 3
     - 4.9 to 14.9
     - 25
   * - tank
     - 3
     - 3.5 to 8.4
     - 16

The spec runs took 2951 s on the two cores together. Of the faults, pair_width_quartered_settle
took 357 s, a single start-up run at ss_hot on its own row (finding 19), pair_width_quartered_gain
47 s and the layout and model faults 3 to 38 s each.

What was changed, each compared on one bench before and after
   - The benches run Magic's extraction of the core with the fingers of each MOSFET joined into
     one device with m and mult (``pespiral fingers``, doc/dco.md, Core layout): 773 devices
     become 331. The start-up bench at ss_hot printed the same figures as on Magic's netlist
     (swing 0.60096 against 0.60095 Vpp, every other figure equal) in 350 s against 678 s.
   - KLU (``.options klu`` from signoff/dco.toml) in every deck. The start-up bench at ss_hot on
     the schematic printed the same figures as with Sparse (settle 58.0483 against 58.0484 ns,
     every other figure equal) in 292 s against 324 s, the two on one core each side by side.
     ngspice's noise analysis runs only on Sparse, so the noise bench takes Sparse for its three
     .noise runs and KLU again for its transient.
   - The quartered pair's start-up fault runs on the own row startup_settle_ss_hot, the corner the
     specification names for it, with the limit of startup_settle, which still runs at every
     corner.

What was not cut
   - startupmc: its window of 22 to 32 ns moved to 14 to 24 ns would cut a quarter of each run,
     but over the 60 samples the swing moved by up to 2.7 mV at ss_hot and 13 mV at ff_cold, and
     the current by up to 3.6 uA and 7.6 uA, more than the 1 mV and 1 uA that the rows print
     (measured on the schematic).
   - startup: 230 ns is the 200 ns row plus the 32 cycles that a settled copy must hold, so a dead
     core still fails the row. Its 10 ps step and the coarse bench's 5 ps set the transient
     frequency to within 0.28 % and 0.07 %.
   - The mismatch rows hold 30 samples each, and the noise bench's 160 ns sets its 290 cycles.
   - ngspice's device bypass moved the settle time by 6 ns on the extracted bank, so it is not used.
