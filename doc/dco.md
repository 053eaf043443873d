# The DCO

The DCO is an NMOS-only cross-coupled pair (nfet_01v8_lvt) on the centre-tapped met5 spiral, with
met4 strapped under its turns and a patterned li1 shield under it (doc/spiral_cell.md), whose tap is
tied to VDD. A two-stage mirror sets the tail current from IBIAS, a low-pass filter on the tail
copy's gate keeps the mirror's noise off the tail, and EN gates the tail. A
5-bit binary coarse bank and a 32-unit thermometer fine bank of cap_mim_m3_1 units tune the tank,
beside a fixed capacitor of two MIMs in series. Every device size is in design/dco_sizes.tcl,
written by `make size` with its reasons in design/sizing.md. The core is drawn in xschem
(xschem/dco_core.sch, its banks typed out by xschem/banks.tcl), and xschem/dco.sch places it beside
the spiral cell. `make` netlists both into build/netlist/. The sizing writes its decks from one
description of the core (pespiral::dco::core), which tests/core_cards.test holds to xschem's netlist
of dco_core and its cells device by device. The core is laid out by magic/core.tcl with the banks
as a subcell (Core layout below), and signoff holds its extraction to every row.

| port | direction | function |
|---|---|---|
| VDD | supply | 1.2 V nominal, 1.14 to 1.26 V |
| VSS | supply | ground, substrate and guard ring |
| IBIAS | input | 25 uA sunk into a diode-connected nfet |
| EN | input | 1.2 V logic, high enables the tail; must stay low until VDD has settled |
| C[4:0] | input | coarse code, binary, high adds capacitance |
| F[31:0] | input | fine code, thermometer, high adds capacitance |
| OUTP, OUTN | output | tank nodes |

## Bias mirror

The IBIAS diode (8 by 2 um) drives a copy of two fingers into a 1:1 pfet_01v8_lvt mirror of 32 by
2 um. Its output, 50 uA, biases a unit diode of 8 by 1 um, and the tail copy is 63 such units. The
enable switch sits in the copy's source, and a replica of 1/63 of it, always on, sits in the unit
diode's source. The sizing reads the copy with its drain at the tail node's mean in oscillation,
which lies 39 to 136 mV above its voltage at balance: 2.92 mA at ss_hot, 3.00 at tt and 3.02 at
ff_cold (design/sizing.md).

We first drew a single stage: the tail copied the IBIAS diode 145 times. Its gate then held about
19 pF on a 25 uA diode, and in start-up runs the tail recovered from the EN step in 100 to 400 ns,
with EN either in the copy's source (a slow ramp) or in its drain (a 7 mA overshoot). With the second
stage at twice IBIAS, the start-up bench settles within 60 ns at every corner. The pfet mirror must
be wide. At 8 by 1 um it passed 89 uA of its 100 uA at ss_hot, and the tail of 72 units spread by 9 %
over the corners, against 0.4 % at 32 by 1 um (the sizing's mirror deck run at each width).

The mirror is sized to three rules:

- the tail current at +3 sigma keeps the block under 4 mA at ff_cold,
- the tail current at -3 sigma keeps the swing at or above 0.6 Vpp at ss_hot,
- the copy stays in saturation at the lowest tail-node voltage of the oscillation, so that its mean
  ratio holds.

The startupmc bench holds the first two over 30 mismatch samples with fixed seeds, as the rows
current_mismatch (ff_cold) and swing_mismatch (ss_hot). Its first run, on the mirror of 32 by 1 um
and 8 by 1 um units with the tail sized for 0.69 Vpp (15 % over the row), gave a current of 3.65 to
3.99 mA at ff_cold with a sigma of 0.097 mA, 0.2 % inside the row. We then changed one size at a time
on that design, with its 77 units, and ran the same 30 samples at ff_cold.

| change | current at ff_cold (mA) | sigma (mA) |
|---|---|---|
| none | 3.647 to 3.991 | 0.097 |
| pfet mirror 32 by 2 um | 3.649 to 3.949 | 0.078 |
| pfet mirror 64 by 2 um | 3.696 to 3.998 | 0.079 |
| pfet mirror 32 by 4 um | 3.610 to 3.888 | 0.074 |
| unit 16 by 1 um | 3.754 to 4.079 | 0.093 |
| pfet 32 by 2 um, IBIAS diode 16 by 2 um | 3.657 to 3.951 | 0.077 |
| pfet 32 by 2 um, unit 8 by 2 um | 3.703 to 3.937 | 0.059 |
| pfet 32 by 2 um, unit 16 by 2 um, 79 units | 3.867 to 4.106 | 0.061 |

The pfet mirror and the unit's length carry the spread; the unit's width and the IBIAS diode hardly
do. A longer or larger unit, however, loads the node that drives the tail copy: with 16 by 2 um
units the start-up bench settled in 180 to 199 ns over seven corners, against 54 to 58 ns with
8 by 1 um. We kept the
unit of 8 by 1 um and took the pfet mirror of 32 by 2 um. The sizing now aims 10 % over the swing
row instead of 15 %, because the mismatch rows, now measured, take the place of the rest of that
margin. Over 30 samples the current at ff_cold was then at most 3.899 mA and the swing at ss_hot at
least 0.680 Vpp (signoff run on the schematic, 76 units).

Since then the sizing budgets the two tank rails in series with the spiral, 0.349 ohm each at
ss_hot, and its spiral model carries the eddy term's corner frequency (doc/spiral_model.md). The
tank at the bottom of the band at ss_hot fell from 161 to 153 ohm in the sizing, so the tail rose
to 80 units. Over 30 samples the current at ff_cold was then 3.792 to 4.095 mA, and 4 samples
passed the 4 mA row, while the swing at ss_hot was at least 0.756 Vpp. The benches of the schematic
carried no rails then, so they read the swing about 7 % above what the budgeted rails would leave.

The met4 strap and the li1 shield then raised the tank's Q (the section on tank Q below), and the
sizing took the tail down to 63 units. Over 30 samples the current at ff_cold was then 3.001 to
3.240 mA and the swing at ss_hot at least 0.750 Vpp.

That tail still carried current that no row needed. The sizing's swing runs drove the pair from an
ideal tail with the rest of the tank an ideal capacitance and conductance, and read 0.673 Vpp at
ss_hot where the startup bench, without rails, read 0.777 Vpp. The rails are now in every bench,
and the sizing runs the core as the schematic draws it (mirror, tail units, enable switch, pair,
both banks and the fixed capacitor) on the spiral model and the rails that the benches take, in the
way the startupmc bench runs it. The model's frequency mattered most. The sizing wrote the spiral
model at the bottom of the band, where its series R is lower than in the benches' model at
2.4 GHz. On the sizes of commit bee46a9 with the rails in place, the core's run read 0.742 Vpp
with the model at 1.93 GHz and 0.704 Vpp with it at 2.4 GHz, against 0.705 Vpp from the startup
bench at ss_hot. The sizing now takes the model at 2.4 GHz (bench_hz), and the tail fell from 63 to
60 units (2.905 to 2.778 mA at ss_hot). The spiral model's repair (finding E18 of
doc/design_review.rst) lowered L by 3.3 % at 2.4 GHz, and with more bank capacitance for the same band
the tank's resistance at ss_hot fell, so the resize took the tail to 62 units (2.870 mA at ss_hot).
The sizing reads 0.668 Vpp at ss_hot, and the startup bench 0.669 Vpp. Over 30 samples the current
at ff_cold is 2.954 to 3.192 mA and the swing at ss_hot 0.642 to 0.687 Vpp, both more than 5 % inside
their rows (3.8 mA and 0.63 Vpp), from `signoff run signoff/dco.toml --only spec` on the schematic.

The study of the single stage (benches/study/mirror_mismatch.tcl, 30 samples with seeds 1 to 30, the
copy's drain at 0.3 V) set the IBIAS diode. At 25 uA the diode sits in strong inversion (gm/ID of 3
to 5 at 1 by 1 um), so the ratio error falls as 1/L and hardly depends on W.

| diode W x L (um) | corner | mean ratio | 3 sigma | gate node | charge over 0.6 V |
|---|---|---|---|---|---|
| 1 x 1 | ss_hot | 103.6 | 4.5 % | 0.76 pF | 18 ns |
| 1 x 1 | ff_cold | 125.3 | 9.0 % | 0.77 pF | 18 ns |
| 4 x 2 | ss_hot | 128.0 | 2.7 % | 6.3 pF | 151 ns |
| 4 x 2 | ff_cold | 134.7 | 4.6 % | 6.4 pF | 154 ns |
| 8 x 2 | ss_hot | 133.3 | 2.5 % | 12.1 pF | 291 ns |
| 8 x 2 | ff_cold | 133.9 | 3.8 % | 12.6 pF | 301 ns |

## Tail gate filter

The tail copy XMT takes its gate from NG, not from the unit diode's node NB. A snake of 0.35 um
xhigh_po (XRF, 32 turns of 18 um, 581.23 um as Magic extracts it) runs from NB to NG, and the copy's
own gate of about 2.7 pF is the filter's capacitor. The snake is 4.29, 4.92 and 3.64 Mohm at tt,
ss_hot and ff_cold, so the corner lies near 14 kHz at tt. Without the filter the bias chain (the
IBIAS diode and its copy, the pfet mirror and the unit diode) gave 98 % of the tail current's noise
at 1 MHz, because the tail copies IBIAS 124 times and the chain's own noise reaches it at gains of
that order. In the upper half of the band the frequency moves with the tail current, so that noise
became phase noise (Phase noise below).

| figure at balance, 1 MHz | tt | ss_hot | ff_cold |
|---|---|---|---|
| tail current noise without the filter (A^2/Hz) | 2.06e-19 | 1.97e-19 | 2.00e-19 |
| devices with the filter (A^2/Hz) | 8.4e-22 | 8.8e-22 | 8.0e-22 |
| the snake's body, 4 k T / R times its gain (A^2/Hz) | 6.6e-21 | 4.7e-21 | 8.9e-21 |
| reduction | 14.4 dB | 15.5 dB | 13.1 dB |
| gain from IBIAS to the tail current | 1.54 | | |

These come from scratch decks that run the noise bench's .noise on the schematic at coarse 6 and
fine 16, with the tail current sensed at the spiral's centre tap and the snake's part from a
current source across it. The kit's xhigh_po model makes the snake's body a behavioural source,
which .noise takes as noiseless, so its thermal noise is added as 4 k T / R times that gain. With
the filter it is the largest part, and most of the rest is the tail copy's own drain noise. The IBIAS source of the benches is noiseless. A reference's own noise reaches the tail
current at 1 MHz with a gain of 1.54 at tt, against 109 without the filter, so a reference of
density S adds 2.4 S to the figures above.

The copy's source falls by about 0.3 V when EN rises and the enable switch closes, and the gate
follows it through Cgs. Through the snake alone the gate would then take tens of microseconds to
return. A pfet_01v8_lvt of 20 by 0.35 um (XMF, four fingers) in its own n-well on NB therefore
bypasses the snake while its gate END is low. While EN is low, an inverter on EN (XMIN and XMIP,
nfet_01v8 and pfet_01v8 of 0.42 and 0.84 by 0.15 um) turns on an nfet_01v8 of 1 by 0.15 um (XMK)
that pulls END to VSS within about 10 ns of EN falling, so the bypass holds the gate at NB however
short the EN low. When EN rises, XMK turns off and END follows EN through a second snake (XRD, 8
turns, 146.11 um) onto a 16 by 16 um MIM (XCD), a time constant of about 0.6 us. END then stays
under 0.34 V for the first 200 ns, and the bypass, free of body effect in its well on NB, conducts
while END lies well under NB, near 0.7 V. In the restart bench on the schematic at tt and ss_hot,
the gate comes back from the enable switch's kick of 210 to 250 mV to within about 5 mV of NB 50 ns
after EN rises.

A start by the supply with EN tied high finds END following VDD through XRD and the bypass off, so
the gate lags NB through the snake and the gate's capacitance, about 12 us (4.3 Mohm on 2.7 pF). EN
must therefore stay low until VDD has settled.

In steady state the snake carries no current, so the gate's mean equals NB. A transient that starts
from the balanced point with EN high finds the bypass off, however, and the gate keeps the charge of
the balanced point while the oscillation builds up. The tail node's rise then lifts it by 3 to 8 mV,
which the filter takes 14 us to remove. The coarse and startupmc benches and the sizing's swing runs
therefore start each transient with END at 0 (.ic), as the core has it after its own start-up. The
gate then follows NB within 0.3 mV, and the current reads 0.2 to 0.6 % above the core without the
filter, from END's ramp through the bypass's gate capacitance. Without the .ic line the same deck read
it 1.6 to 6.6 % high. These figures come from the startupmc deck on the schematic at ss_hot, tt and
ff_cold, with and without its .ic line, against the schematic without the filter.

## Benches

Every bench instantiates dco_core, places the tool's three-port spiral model with its centre tap on
VDD, and puts the two tank rails (build/spiral/dco_rails.spice, written by `pespiral rails` from the
core's layout) between the model's ends and OUTP and OUTN. Each rail is a resistor in the kit's met4
sheet with its corner and temperature terms, as the spiral model's own lines are, in series with the
rail's inductance, and the two inductances are coupled. The drawn rails equal the sizing's budget,
100 um of 20 um met4 each, 2 um apart: 0.228, 0.349 and 0.148 ohm at tt, ss_hot and ff_cold, and
56.6 pH each with 29.7 pH mutual, so the pair adds 53.9 pH in series with the spiral's 2.920 nH at
2.4 GHz and tt (tests/rails.test holds these to hand values).

Each output is loaded with the next stage, a 7 by 7 um MIM (about 100 fF) into a self-biased inverter
of 4 um nfet_01v8_lvt and pfet_01v8_lvt gates with a 20 kohm feedback resistor, which every deck
includes from benches/next_stage.spice. The codes are sources of their own, which the control blocks
alter. The coarse, fine and tank benches include benches/coarse_code.spice inside their loops, and
its control lines set the five coarse sources from the code.

| bench | analysis | prints | time a corner on the extracted core |
|---|---|---|---|
| startup | transient of 230 ns at 10 ps, two copies: coarse 31 with fine 32, and coarse 0 with fine 0 | settle_ns, swing_vpp, current_ma, stress_v, each per copy and as the worst | 347 to 380 s |
| coarse | AC at every coarse code with fine 0, 16 and 32, then two transients of 32 ns at 5 ps | fmin_ghz, fmax_ghz, overlap_mhz | 60 to 81 s |
| fine | AC at every fine code, coarse 0 and 31; Re(1/Z) with the tail on and off | step_min_mhz, step_max_mhz, monotonic, loop_gain | 4.9 to 14.9 s |
| tank | AC with the tail off at every coarse code, fine 16 | q at the code nearest 2.4 GHz | 3.5 to 8.4 s |
| finemc | AC at coarse 16, fine 0 on the whole grid and each later code on a 0.25 MHz grid near the last | monotonic, step_min_mhz, step_max_mhz | 2.8 to 3.3 s a sample, 30 samples at tt |
| startupmc | transient of 32 ns at 10 ps from near the final swing, coarse 31 with fine 32 | swing_vpp, current_ma over 22 to 32 ns | 14.4 to 23.5 s a sample, 30 at ss_hot and 30 at ff_cold |
| restart | two transients at 10 ps of one copy at coarse 31 with fine 32: a steady run of 70 ns with EN high, then a restart of 327 ns with EN low from 2 to 102 ns | settle_ns against the steady run's last cycles, the restart's swing, current and frequency against it, the gate's offset from NB, END at EN's rise | 372 to 438 s |
| restart_top | the same at coarse 0 with fine 0, the restart 627 ns long with EN low from 2 to 402 ns | as restart | 615 s, tt only |
| noise | at coarse 7, fine 16 and coarse 2, fine 32: AC with the tail off, .noise at the operating point, transient of 160 ns at 5 ps with trrandom sources, two transients of 30 ns for the pushing | pn_1mhz_dbc, each code's total, white and tail parts and the figures under them | 792 s, tt only, on one core outside CI |

The times are those of each run folder in the CI run of commit 8414651 held to two cores, one
ngspice thread a run (doc/design_review.rst, CI time budget). Those of restart and restart_top come
from `signoff sim` runs on the extracted core of commit ab1a06b, each on a core of its own with
seven other runs beside it.

The AC benches take the resonance as the zero of Im(1/Z) across OUTP and OUTN, interpolated on a
5 MHz grid from 1.4 to 3.6 GHz, and benches/tuning_post.py turns the lines that they echo into
figures. After the first sweep of a coarse code (fine bench) or of the whole loop (coarse and tank
benches) only the 61 points of that grid round the last zero are run. Each point of an AC run is
solved on its own, so the zero comes from the same two points as before. The three benches echoed
the same lines to the last digit at all three corners (a spec run on the whole grid against the CI
run of commit 891082c), and took 41.7, 3.6 and 2.8 s of ngspice at tt against about 51, 9 and 5 s. The loop gain is (G_off - G_on) / G_off at the resonance with the tail on, at fine 16 of coarse 0
and 31, the least of the two. The loaded Q is f0 / (2 G) dB/df with the tail off.

Note that an ngspice analysis after a transient starts from the state that the transient left. An
AC run there found +15 mS at coarse 0 where a fresh one finds -9.9 mS, and a second transient began
9 MHz off and still moved 0.2 MHz between its last two windows of 40 cycles, near 150 ns. The
coarse bench therefore runs its AC sweep first and resets before each transient.

## Start-up bench

Swing is least at the lowest frequency and stress is greatest at the highest, so no single code is
worst for both. The start-up bench runs at both ends of the tuning range in one transient, and
prints the least swing and the largest settling time, current and stress of the two copies. EN rises
at 5 ns, and a kick of 4e-17 C sits below the thermal level of either tank. Settled means that the
differential envelope stays within 5 % of its final value and the frequency over each 8 cycles
within 2 MHz of its final value until the end of the run. A run that never settles prints the run
length after EN, 225 ns, which fails the 200 ns row.

## Restart bench

A core that has been enabled for long has END at VDD and the bypass off, so a start after a short
EN low differs from a first start. The restart benches run one copy twice. The steady run starts
from the operating point with EN high and END at 0, so the bypass holds the gate at NB, and a pulse
of 2 mA for 0.3 ns puts the tank near its final swing, as in the startupmc bench. Its last 16
cycles, at 70 ns, give the steady state. The restart starts from the operating point with EN high
and END at VDD, as after a long enable. EN falls at 2 ns and rises again 100 ns later at coarse 31
with fine 32 (restart, at every corner), or 400 ns later at coarse 0 with fine 0 (restart_top, at
tt). From the rising edge a kick of 4e-17 C crosses the tank every 5 ns. benches/restart_post.py
judges the restart by the start-up bench's tolerances, but against the steady state, not against
the restart's own last cycles, which a slow drift of the tail current would pass. A restart that
never settles prints its run length after EN, 225 ns, which fails the rows restart_settle and
restart_settle_top (at most 200 ns, as startup_settle). The post fails when the steady run has not
settled for 32 cycles at its end.

## Small-signal and large-signal frequency

tests/bench_compare.test runs coarse code 16 at tt by AC and by transient (5 ps steps, 40 cycles
from 28 ns). The fine step from 15 to 16 is 2.240 MHz by AC and 2.298 MHz by transient, and at fine
16 the oscillation lies at 2.4100 GHz against a resonance of 2.3751 GHz, 1.47 % above it (the plan's
review saw 2.6 %). On the stand-in cores of tests/bench_known.test a transient reads low by the
trapezoid's step error, (wh)^2/12: 0.07 % at 5 ps and 0.28 % at 10 ps. The coarse rows take the
transient frequency, and the fine rows the AC steps, which the transient confirms within 3 % (the
test allows 15 %). The same test holds the startup bench's swing at ss_hot, 0.6747 Vpp, against
(4/pi) I R = 0.7039 Vpp (2.778 mA on 199 ohm) and against the sizing's 0.673 Vpp within 3 %, and its
current, 2.896 mA, against the tail and the mirror's two 50 uA branches, 2.878 mA. The fine bench's
loop gain at ss_hot, 1.659, is held to the sizing's 1.70 within 5 %. Both the sizing and the
benches carry the rails.

## Rows after extraction

signoff runs every bench on the extracted core: Magic's extraction of dco_core with capacitance
only, its fingers joined (Core layout), the rails as drawn in dco_rails and the spiral model. The
table gives each row at the three corners after extraction (`signoff run signoff/dco.toml --only
spec` on commit 2fc5dd5, the noise bench from `signoff sim signoff/dco.toml noise --corner tt` on
its own) beside the schematic at the same sizes (`signoff sim signoff/dco.toml startup coarse fine
tank --schematic` before the clear of END was drawn, and restart and restart_top on the schematic of
commit 2fc5dd5), the shift at the row's worst corner after extraction and the margin left there.
The noise bench's codes lie inside the band only after extraction, so it has no schematic figure.

| row | limit | schematic tt / ss_hot / ff_cold | extracted tt / ss_hot / ff_cold | shift | margin after extraction |
|---|---|---|---|---|---|
| startup_settle | at most 200 ns | 68.7 / 68.8 / 69.6 | 61.4 / 81.2 / 65.3 | +18.1 % (ss_hot) | +59.4 % |
| startup_gain | at least 1.5 | 3.311 / 1.669 / 6.143 | 3.064 / 1.545 / 5.712 | -7.4 % (ss_hot) | +3.0 % |
| coarse_fmin | at most 2.30 GHz | 2.1249 / 1.9641 / 2.2559 | 2.0141 / 1.8659 / 2.1267 | -5.7 % (ff_cold) | +7.5 % |
| coarse_fmax | at least 2.50 GHz | 2.8728 / 2.7714 / 2.9478 | 2.5479 / 2.4559 / 2.5995 | -11.4 % (ss_hot) | -1.8 %, missed |
| coarse_overlap | at least 0 MHz | 8.6 / 11.2 / 6.1 | 8.3 / 10.7 / 6.2 | +0.1 MHz (ff_cold) | +6.2 MHz |
| fine_step_min | at least 0.5 MHz | 1.440 / 1.550 / 1.325 | 1.003 / 1.113 / 0.892 | -32.7 % (ff_cold) | +78.4 % |
| fine_step_max | at most 5 MHz | 4.000 / 4.580 / 3.433 | 2.188 / 2.576 / 1.830 | -43.8 % (ss_hot) | +48.5 % |
| fine_monotonic | at least 1 | 1 / 1 / 1 | 1 / 1 / 1 | none | met |
| core_current | at most 4 mA | 3.044 / 2.985 / 3.083 | 3.050 / 2.965 / 3.105 | +0.7 % (ff_cold) | +22.4 % |
| swing | at least 0.6 Vpp | 1.275 / 0.662 / 2.104 | 1.201 / 0.600 / 1.997 | -9.3 % (ss_hot) | +0.02 % |
| device_voltage | at most 1.8 V | 1.216 / 0.952 / 1.605 | 1.071 / 0.891 / 1.404 | -12.5 % (ff_cold) | +22.0 % |
| phase_noise (stretch) | at most -105 dBc/Hz | | -114.3 at tt | | 9.3 dB |
| tank_q (stretch) | at least 8 | 8.75 / 6.07 / 12.47 | 9.09 / 6.47 / 12.81 | +6.5 % (ss_hot) | missed at ss_hot |
| bank_q | at least 40 | | 102.7 / 53.5 / 184.6 | | +33.7 % |
| restart_settle | at most 200 ns | 45.7 / 53.5 / 46.2 | 47.6 / 75.5 / 46.5 | +41.1 % (ss_hot) | +62.2 % |
| restart_settle_top (tt) | at most 200 ns | 66.2 | 59.7 | -9.8 % (tt) | +70.1 % |

Over 30 mismatch samples after extraction the fine code stays monotonic at tt, with a least step of
1.343 MHz (sample 4). The swing at ss_hot falls to 0.578 Vpp (sample 4), and 15 of the 30 samples lie
under the 0.6 Vpp of swing_mismatch. The current at ff_cold reaches 3.416 mA (sample 26, +14.6 %
under current_mismatch). These come from the same spec run, whose startupmc runs 30 samples at
ss_hot and ff_cold and finemc 30 at tt on the joined netlist with mult (Core layout). On the
schematic at the same sizes the 30 samples read at least 0.640 Vpp (sample 3) and at most 3.214 mA
(sample 9, `signoff sim signoff/dco.toml startupmc --schematic --samples 30`), and the fine step at
least 2.077 MHz (sample 12). The filter's devices take their own mismatch draws, so a sample of the
extracted core is not the sample of the same number before the filter was drawn.

The extraction adds each tank node's wiring: the bank's feeders and the units' plates, the pair's
drains and the lines under the rails. That lowers the whole band by 4 to 11 %, most at the top, where
the fixed and unit capacitance is least. coarse_fmax misses at ss_hot and swing_mismatch at ss_hot,
and swing and startup_gain keep 0.02 % and 3.0 %. The fine step falls by a third or more, because each
fine unit's step is a smaller part of a larger tank. The sizing allows 60 fF for all the block's
wiring, so the resize on the extraction ("The DCO sized on its own extraction") mends these rows.
The rails read back from the layout equal the sizing's budget, so the tank's series loss is as the
schematic runs had it.

## Tank Q: strap and shield

The stretch row tank_q asks for a loaded tank Q of at least 8 with the tail off at every corner. On
the met5 spiral of the sizes of commit 2381f14 (3 turns of 12 um, outer 240 um, no strap) the tank bench read
6.48 at tt, 4.47 at ss_hot and 9.52 at ff_cold. The same Q sets the tail: the sizing picks the tail
for the swing at ss_hot, and the current at ff_cold follows. Three attempts raised it, each sized
whole by the sizing and run on the schematic benches.

| attempt | winding | tank Q tt | ss_hot | ff_cold | swing ss_hot (Vpp) | current ff_cold (mA) | L (nH) | SRF (GHz) | area (um2) |
|---|---|---|---|---|---|---|---|---|---|
| before | 3 turns, 12 um, 240 um, met5 alone | 6.48 | 4.47 | 9.52 | 0.779 | 3.944 | 3.3367 | 9.96 | 72388 |
| 1: met4 strap | 3 turns, 12 um, 240 um (kept) | 7.67 | 5.76 | 10.07 | 0.770 | 3.080 | 3.3367 | 9.94 | 72388 |
| 2: strap, winding searched | 3 turns, 12 um, 240 um (chosen again) | 7.67 | 5.76 | 10.07 | 0.770 | 3.080 | 3.3367 | 9.94 | 72388 |
| 3: strap and li1 shield, winding searched | 3 turns, 14 um, 240 um | 9.04 | 6.62 | 12.40 | 0.777 | 3.125 | 3.0181 | 5.16 | 72388 |

How each row was made:

- Before: `signoff run signoff/dco.toml --only spec` on the sizes of commit 2381f14 (doc/dco.md of
  that commit), the model and spiral as they were then.
- Attempt 1: the sizes of commit 2381f14 with `strap met4` added, sized by `bin/pespiral size ... -winding
  keep` (the candidate search held to the sizes file's turns, width and outer size), then
  `signoff sim signoff/dco.toml tank --corner C --schematic` at tt, ss_hot and ff_cold and
  `signoff sim signoff/dco.toml startup --corner C --schematic` at ss_hot and ff_cold. L and the
  self-resonance (port 2 grounded, tt) come from `bin/pespiral model` on its geometry, the area from
  `signoff run signoff/dco.toml --only drc,lvs,pex`, which passed drc, lvs and pex of dco_spiral.
- Attempt 2: the same sizes file searched over 2 to 4 turns, 8 to 16 um and 160 to 260 um
  (`make size`). The search kept 3 turns of 12 um at 240 um, because it ranks the candidates by the
  tank resistance at the bottom of the band at ss_hot, which sets the tail: 200.5 ohm there against
  188.6 for the next (4 turns of 12 um at 200 um). The sizes it wrote equal attempt 1's byte for
  byte, so the bench figures are attempt 1's. Of the candidates, 3 turns of 16 um has the highest
  spiral Q (8.05 at tt, 6.29 at ss_hot, closed form, CT open) but 169.1 ohm at the bottom of the
  band: a tank's parallel resistance is its Q times omega L, and its L is 2.735 nH.
- Attempt 3: `strap met4` and `shield li1`, searched by `make size` (the design now), then the
  whole `signoff run signoff/dco.toml --only spec` (rows below) and the drc, lvs and pex run. The
  shield raises Cox of 3 turns of 12 um at 240 um from 392 to 473 fF (the kit's capacitance to li1
  is above that to the substrate), all of it now to VSS. That winding then fails the search's
  wiring test: 60 fF of wiring would move the top of the band by 3.003 %, over the 3 % bound
  (pespiral::dco::spiral_score on that winding). The search takes 3 turns of 14 um (L 3.018 nH).

Attempt 3 holds every binding row and has the highest tank Q at every corner, so it is the design.
Its tail is 2.91 mA at ss_hot against 3.675 mA before, which brings the current over mismatch at
ff_cold from 4.095 mA (a listed miss) to 3.240 mA.

The shield's loss is modelled, not measured: the model takes the substrate path away and puts the
strips' resistance (0.17 ohm for the whole winding) in its place. Magic's extraction (`tclsh
tests/parasitics.test`) puts the winding's capacitance to VSS with the strap and the shield at
556.5 fF against the model's 514.7 fF (-7.5 %, within the test's 10 %), so the capacitance is held.
That extraction is of capacitance only, so the shield's resistance is not checked, and the
schematic benches take the model. The self-resonance with port 2 grounded falls from 9.28 GHz
(strap alone on this winding) to 5.16 GHz with the shield, still 1.8 times the top of the band.

### Why tank_q stays under 8 at ss_hot

At ss_hot the met5 and met4 sheets are at their high corner and 125 C (0.032 and 0.053 ohm a square
at 30 C, 1.33 times that at 125 C). `tclsh benches/study/spiral_q_grid.tcl` gives the spiral's own
differential Q at 2.4 GHz (the pi model's closed form, CT open, no bank or load) for every winding of
the sizing's grid under the area row's share. With the strap and the shield the highest at ss_hot is
8.02 (4 turns of 14 um at 240 um, 4.14 nH, which the search's wiring test rules out), and 7.65 for the
chosen winding. The rest of the tank (the banks' switches and MIMs, the pair with the tail off and
the next stage) has a Q near 49 at ss_hot on the chosen winding (1 / (1 / 6.62 - 1 / 7.65)), so even
the best spiral of the grid would give a tank Q near 6.9 (1 / (1 / 8.02 + 1 / 49)).

A third layer strapped under met4, met3 (0.047 ohm a square at 30 C), would put three sheets in
parallel in the strapped stretches: at ss_hot their line resistance would fall by about 27 %
(1 / (1 + 0.6 + 0.6) against 1 / (1 + 0.6) of met5's, met4 and met3 each carrying 0.6 of met5's
conductance). On the chosen winding, with the eddy and other terms left as they are, that would
lift the spiral's Q at ss_hot from 7.65 to about 9.2 and the tank Q to about 7.7, still under 8,
while met3's lower height raises the capacitance to the shield and narrows the band. That estimate
is a hand calculation; no met3 strap was modelled or drawn. The row stays on signoff/pending with its
best figure, 6.62 at ss_hot (attempt 3), and names these records. The benches now carry the tank
rails, which take 0.698 ohm in series at ss_hot, and on the present sizes the tank bench reads 8.78,
6.15 and 12.61 at tt, ss_hot and ff_cold. Whether it is out of reach is for
the locked limits to record.

## Phase noise

The noise bench runs one copy of the core, loaded as the other benches, at two codes inside the
band at tt on the extracted core: coarse 7, fine 16, the code nearest 2.40 GHz, and coarse 2, fine
32, between 2.45 and 2.50 GHz. benches/noise_post.py fails the run when either code oscillates
outside 2.395 to 2.405 GHz or 2.45 to 2.50 GHz. Each code's figure is the power sum of a white part
and a tail part, and pn_1mhz_dbc is the worse of the two codes. The figure includes the bias chain's
noise. It assumes a noiseless IBIAS: a reference's own noise density S reaches the tail current at
1 MHz with a gain of 1.54 at tt (Tail gate filter), and adds 2.4 S to the tail current's density below.

The white part comes from the tank and the devices' thermal noise near the carrier. An AC run with
the tail off gives the resonance, G = Re(1/Z) and the slope of Im(1/Z), as in the tank bench. Three
.noise runs at that frequency give the thermal drain noise of each device of the pair and of the
tail copy, each referred to the device's own nodes through a current source placed there. The
spiral model's series resistors follow the temperature, so ngspice makes them behavioural sources,
which .noise takes as noiseless, and the tank's noise is taken as 4kTG of its loss with the tail off.
Four trrandom current sources carry these densities, each raised by a factor of 100, through a
transient of 160 ns at 5 ps that starts near the final swing. Each holds a Gaussian value for 10 ps,
whose one-sided density 2 NA^2 NT sinc^2(pi f NT) lies 0.2 % under 2 NA^2 NT at 2.4 GHz. The post
takes the rising zero crossings of v(OUTP) - v(OUTN) from 30 ns on, about 315 cycles. For white
noise the crossing times wander as sigma_t^2 = c t, and L(df) = 10 log10(f0^2 c / df^2). We estimate
c T0 as the period variance plus twice the lag-1 covariance, after a linear trend is removed, so
white timing noise on each crossing cancels, and the factor is then taken off (20 dB). trrandom
draws from the generator that the seed in signoff's header starts, so a run repeats to the last
digit. Over the seeds 1 to 8 an earlier bench at coarse 16 and fine 16 read a standard deviation of
0.85 dB at 315 cycles.

The tail part is the tail current's noise as frequency noise, L = (df/dI)^2 S_I / (2 fm^2) at
fm = 1 MHz, which lies far under the tank's own bandwidth, so the quasi-static form holds. S_I is the
density at 1 MHz and balance of the current through the spiral's centre tap (VCT, copied onto a node
by a CCVS for .noise), less the tail copy's own drain noise, which the transient's source at the
tail already carries. The filter's snake adds 4kT/R times the squared gain from a current across it
to the tail current, because the kit model's body is a behavioural source that .noise leaves out;
an AC run at 1 Hz gives R. df/dI comes from two runs of 30 ns at 5 ps with IBIAS 5 % under and over
25 uA, each from its operating point with the same kick, the sources silent: the mean frequency and
the mean tail current over whole cycles of the last 10 ns. Runs of 40 ns at 4 ps gave a pushing 0.8
and 1.1 % away (scratch decks of the bench on the core of commit 86fc5fa). Every transient starts
with END at 0 (Tail gate filter).

| figure at tt | coarse 7, fine 16 | coarse 2, fine 32 |
|---|---|---|
| pn_1mhz_dbc | -115.90 dBc/Hz | -114.27 dBc/Hz |
| white part | -118.48 dBc/Hz | -116.99 dBc/Hz |
| tail part | -119.38 dBc/Hz | -117.59 dBc/Hz |
| oscillation | 2.4004 GHz, 1.806 Vpp | 2.4744 GHz, 1.922 Vpp |
| pushing | -19.27 MHz/mA | -23.66 MHz/mA |
| tail current density at 1 MHz, devices / tail copy's own / snake | 8.24e-22 / 7.08e-22 / 6.10e-21 A^2/Hz | the same |
| Leeson figure | -116.90 dBc/Hz | -116.91 dBc/Hz |
| noise factor F, loaded Q | 13.8, 9.00 | 14.8, 9.39 |

These come from `signoff sim signoff/dco.toml noise --corner tt` on the extracted core of commit
2fc5dd5 with the bench as it stands, seed 1. On the core of commit 7d480bc, before the clear of END
was drawn, the same run read -114.83 and -114.09 dBc/Hz, the white parts -116.71 and -116.66 dBc/Hz
and every other figure of the table the same. The white part is the estimate of one random run of
311 and 320 cycles, and it moved by 1.8 and 0.3 dB with the circuit. Before the filter (the core of
commit 86fc5fa) the same bench read -104.05 and -102.33 dBc/Hz, with tail parts of -104.27 and
-102.43 dBc/Hz from a density of 2.08e-19 A^2/Hz. Referring that noise through IBIAS instead,
df/dIBIAS in oscillation (-2.589 MHz/uA at coarse 2, fine 32) times the density referred to IBIAS at
balance (gain 109.05), gave a tail part of -102.34 dBc/Hz there, 0.09 dB from the bench (scratch
decks).

The Leeson figure is 10 log10(2 F k T / P_sig (f0 / (2 Q df))^2), with Q the loaded Q of the tail-off
AC run, P_sig = A^2 G / 2 from the measured swing, and F = 1 + (S_A + S_B + S_T) / (4 S_tank). A
drain source of the pair reaches the tank at a quarter of its density at balance, and so does the
tail's once the pair commutates it. The sources are stationary at the densities of the balanced
point, while a device of the pair is noisy only while it conducts, so the pair's share is overstated
in both figures, which err on the safe side.

tests/noise_post.test holds the estimator to a known answer: an LC tank of 2 nH with 300 ohm across,
held by a tanh negative conductance, at two capacitances, whose only noise at the tank is the
resistor's. A tail current of 2.5 mA, set from IBIAS through a behavioural resistor that stands for
the snake, adds 36.7 fF per mA, so the pushing and the tail part have hand values too. The formula
gives white parts of -122.74 and -122.21 dBc/Hz at the two codes. Over the seeds 1 to 10 the deck read
means of -122.88 and -122.37 dBc/Hz with standard deviations of 0.34 and 0.33 dB (ngspice on
tests/cases/noise/lc.sp with its seed line changed, then benches/noise_post.py).

## Crossings

signoff/crossings.toml includes the block's configuration and adds four corners: ss_cold (ss, 1.14 V,
-40 C, passives high), ff_hot_low (ff, 1.14 V, 125 C, passives low) and tt transistors at 1.2 V and
27 C with the passives high (tt_passive_high) and low (tt_passive_low). `make crossings` runs the
fine bench there, outside CI. The fine, tank, coarse and startup benches were run at each of the
four crossings on the present sizes (`signoff sim signoff/crossings.toml BENCH --corner C
--schematic`).

| row | limit | worst crossing | figure | margin |
|---|---|---|---|---|
| startup_settle | at most 200 ns | ss_cold | 84.1 ns | +58.0 % |
| startup_gain | at least 1.5 | tt_passive_high | 2.588 | +72.5 % |
| coarse_fmin | at most 2.30 GHz | tt_passive_low | 2.2637 GHz | +1.6 % |
| coarse_fmax | at least 2.50 GHz | ss_cold | 2.7440 GHz | +9.8 % |
| coarse_overlap | at least 0 MHz | ff_hot_low | 10.45 MHz | +10.45 MHz |
| fine_step_min | at least 0.5 MHz | tt_passive_low | 1.335 MHz | +167.0 % |
| fine_step_max | at most 5 MHz | tt_passive_high | 4.719 MHz | +5.6 % |
| fine_monotonic | at least 1 | all four | 1 | met |
| core_current | at most 4 mA | ff_hot_low | 3.086 mA | +22.8 % |
| swing | at least 0.6 Vpp | tt_passive_high | 0.965 Vpp | +60.8 % |
| device_voltage | at most 1.8 V | tt_passive_low | 1.365 V | +24.2 % |

The sizing holds the fine step at the four crossings and without wiring as well; its own figure at
tt_passive_high without wiring is 4.697 MHz against the bench's 4.719 MHz. tank_q (stretch) reads
7.77 at tt_passive_high, 8.12 at ff_hot_low, 10.19 at ss_cold and 10.31 at tt_passive_low. The
crossings are outside the specification's corners, so no row holds them.

## Bank layout

The banks are drawn first, as four cells that the core will place: dco_unit_coarse, dco_unit_fine,
dco_fixed and dco_banks. magic/units.tcl draws the two units and the fixed capacitor from
design/dco_sizes.tcl, and magic/banks.tcl arrays them into dco_banks. Every device comes from the
kit's Magic generators. The generators run the kit's own check on each size first and stop on any
size that the kit would raise, because gencell_makecell does not run that check. `make` writes the
cells into build/layout/ and their GDS into build/gds/.

A unit is one row of the bank, drawn for the left side of the bank: the far MIM (N), the four pull
devices, the switch and the near MIM (P) from the outer edge to the rail side. The MIMs and the
switch are centred on the row. The switch draws met1 on the upper part of its source stripes (BP)
and the lower part of its drain stripes (BN) only, which halves the BP to BN coupling that
full-length stripes give (5.8 fF against 11.9 fF in the coarse unit's extraction).

The MIMs and the switch are placed from the kit cells themselves. The generator saves each kit
cell and reads it back: the MIM's bottom plate, capm and top plate, and the switch's stripe metal1
and gate pads. The vias on the switch's stripes, the BP and BN straps and the gate lines are drawn
on that metal, so they keep the kit's own spacing to each other at any finger width. The straps
keep 0.15 um from the middle of the stripes, and a finger whose stripe metal then cannot hold a
via2 on each half is refused with an error (1 um fingers are, 1.2 um fingers are drawn).

A unit's row is the least height at which it stacks on itself:

- bottom plates 1.2 um apart (capm.2b), counting the BP and BN straps on met3 as bottom plate,
- each capm 1.34 um from the next row's metal3 (capm.11),
- the switch's poly pads 0.21 um apart, and met1 and met2 at their spacing of 0.14 um.

The unit's FIXED_BBOX is that row. The bank's pitch is the taller unit's row, and the shorter unit
is centred on it. With design/dco_sizes.tcl the coarse unit's MIM of 6.05 um sets a pitch of
7.65 um.

The bank is laid out as follows:

- The P and N rails run along y on met4, as wide and as far apart as the sizes' rails (20 um and
  2 um), over the whole depth of the cell, and leave it at the top edge toward the pair and the
  spiral.
- The fixed capacitor sits under the rails at the middle of the rows, its top plates inside the
  rails and the kit's bottom-plate tabs 0.4 um outside them.
- Each side has four columns of eight rows: two coarse columns next to the rails and two fine
  columns outside them. The right side is the mirror of the left. The fine units stand in
  four columns of eight along the rails rather than one row of 32, which would be 240 um long and
  take the rails well past the 100 um that the sizing budgets.
- A column's rail-side net is a met4 strip and its far net a met5 strip over the far MIMs. Both are
  fed from the rails by feeders above and below the rows. The left side's met5 feeder is at the top
  and the right side's at the bottom, so they never cross.
- Each column's channel carries its supply straps (met3) and its control lines (met2) down to the
  bottom edge, where C[4:0] and F[31:0] are pins. The lines of one coarse bit are joined on met1.
  VDD (met1) and VSS (met3) run along the bottom as straps. The lines are 0.26 um wide at a pitch
  of 0.40 um, each via1 on them drawn no wider than the line.
- The inner coarse column stands as close to the rails as the fixed capacitor allows: its near
  capm 1.34 um from the fixed capacitor's met3 joint (capm.11). Every other column keeps its near
  capm 1.34 um from the channel's met3 and its box 0.14 um from the channel's last line.
- Bit k of the coarse bank is 2^k units placed symmetrically about the middle of the rows (bit 4 in
  rows 0, 1, 6 and 7, bit 3 in rows 2 and 5, bit 2 and bit 1 in rows 3 and 4, bit 0 in row 4). The
  slot in row 3 of the right inner column is empty. The cell's box is centred on the rows, so the
  cell's axis is the rails' midpoint along y.

The boxes and the checks below come from `signoff run signoff/dco.toml --only drc,lvs,pex` on the
cells that `make` draws from design/dco_sizes.tcl at this change.

| cell | box (um) | area (um2) | drc | lvs | wiring (fF) |
|---|---|---|---|---|---|
| dco_unit_coarse | 29.455 x 7.65 | 225.3 | no violation | 7 devices, 5 ports | 36.61 |
| dco_unit_fine | 16.075 x 6.54 | 105.1 | no violation | 7 devices, 5 ports | 14.91 |
| dco_fixed | 45.4 x 23.51 | 1067.4 | no violation | 3 devices, 4 ports | 86.96 |
| dco_banks | 260.68 x 88.8 | 23148 | no violation | 444 devices, 41 ports | 2465 |

The bank's width follows the sizes. The same generators draw it 257.16 um wide at a pitch of
7.45 um from the sizes of commit 21931fa, and 253.0 um wide from sizes whose coarse switch has
nine fingers of 5.79 um (52.15 um). Each is clean in drc and lvs.

The spiral cell measures 72388 um2 in the same run (268.8 um wide in Magic's box), so the area row
leaves 47612 um2 for the core, a strip as wide as the spiral cell and 177.0 um deep. The bank takes
260.68 um of the width and 88.8 um of the depth, 49 % of that share, and leaves 88.2 um for the
pair, the tail and the bias. The sizing assumed a core of 30000 um2 when it chose the winding, and
the bank alone takes 23148 um2 of it.

### Centroid

Our own centroid check (`pespiral centroid`, run by `make test`) reads dco_banks.mag, groups the
units of each bit by the sets in magic/dco_banks.sets, and fails when a bit's centroid lies off the
cell's axis along the rails by more than half the unit pitch (3.825 um at a pitch of 7.65 um).

| bit | units | offset (um) |
|---|---|---|
| 0 | 1 | 3.825 |
| 1 | 2 | 0.000 |
| 2 | 4 | 0.000 |
| 3 | 8 | 0.000 |
| 4 | 16 | 0.000 |

Bit 0 is a single unit, so it lies half a pitch off the axis, exactly at the limit.

### Bank bench

The banks bench (benches/banks.py) drives dco_banks alone differentially about VDD and reads its
admittance at 2.4 GHz in four states: every unit off, the coarse LSB on, one fine unit on and every
unit on. It runs the same deck on the schematic's subcircuit and prints each state's shift. The
sizing's figures are its unit and fixed capacitor figures at 2.5 GHz added up, where C moves by
less than 0.02 fF from 2.4 GHz. The figures come from `signoff sim signoff/dco.toml banks` at each
corner on the cells of this change (extracted), with the schematic and its shift from the same runs.

| state | corner | extracted C (fF) | Q | schematic C (fF) | sizing C (fF) | shift (fF) |
|---|---|---|---|---|---|---|
| every unit off | tt | 984.99 | 163.8 | 724.44 | 724.23 | 260.55 |
| coarse LSB on | tt | 1008.6 | 159.7 | 750.22 | 750.03 | 258.38 |
| one fine unit on | tt | 987.23 | 164.6 | 727.14 | 726.93 | 260.09 |
| every unit on | tt | 1784.5 | 121.3 | 1610.52 | 1610.43 | 173.98 |
| every unit off | ss_hot | 1075.2 | 180.9 | 804.01 | 803.60 | 271.19 |
| coarse LSB on | ss_hot | 1103.1 | 163.5 | 834.31 | 833.89 | 268.79 |
| one fine unit on | ss_hot | 1078.2 | 179.9 | 807.56 | 807.06 | 270.64 |
| every unit on | ss_hot | 2027.4 | 63.3 | 1853.55 | 1853.63 | 173.85 |
| every unit off | ff_cold | 897.99 | 142.3 | 648.11 | 648.30 | 249.88 |
| coarse LSB on | ff_cold | 917.8 | 143.7 | 669.85 | 670.03 | 247.95 |
| one fine unit on | ff_cold | 899.69 | 143.5 | 650.18 | 650.36 | 249.51 |
| every unit on | ff_cold | 1561.8 | 216.9 | 1387.81 | 1387.85 | 173.99 |

The coarse LSB step falls from 25.80 to 23.64 fF at tt and the fine step from 2.70 to 2.24 fF,
because the added capacitance across each switch raises the off capacitance. The own row bank_q
holds the extracted bank's Q with every unit on at 40 or more, the unit Q that the sizing sizes each
switch for, and so has signoff run the bench at the three corners. The least is 63.3 at ss_hot.

Every state's shift splits into two parts, which benches/study/bank_shift.py measures with the
same bench. The units' part runs the schematic's dco_banks over the units as each was extracted
alone (signoff's pex netlists) against the schematic, and the wiring part runs the extracted bank
against that. The figures come from `python3 benches/study/bank_shift.py --corner C` on the cells
of this change.

| corner | units, every unit off (fF) | units, every unit on (fF) | bank wiring, off (fF) | bank wiring, on (fF) |
|---|---|---|---|---|
| tt | 203.72 | 111.29 | 56.83 | 62.70 |
| ss_hot | 214.71 | 111.24 | 56.46 | 62.70 |
| ff_cold | 192.66 | 111.29 | 57.21 | 62.70 |

At every corner and state the two parts add up to the bench's own shift within 0.1 fF.

The bank's own wiring (rails, strips, feeders and channels) therefore takes 56 to 63 fF, all of the
60 fF that the sizing allows for the block's wiring, and more with every unit on. The units as drawn
add three to four times as much again over the sizing's schematic units:

- Magic counts met4 over met3 through each kit MIM's capm, so every MIM carries a parallel
  capacitance that the schematic lacks. A lone 5.85 um MIM of the kit's generator extracts with
  3.5 fF from plate to plate, and each fixed MIM with 30.8 fF in dco_fixed and 38.9 fF under its
  rail in dco_banks.
- Each tank node has 77.5 fF to VSS and 10.8 fF to VDD in the extracted bank, most of it from the
  MIMs' own plates and the units' met4 and met5, and 33.8 fF to the other node.
- The switch stripes still couple BP to BN by 5.8 fF in a coarse unit, which raises the off
  capacitance.

The sizing takes its unit figures from AC runs of the schematic units, so it sees none of this.
signoff/pending carries the miss (pespiral:budget:bank_wiring), and the sizing must take the units'
extracted capacitance before the core's layout is signed off.

### Start-up with the extracted banks

benches/study/extracted_banks.tcl runs the start-up deck that signoff writes at ss_hot with the
extracted dco_banks in place of its schematic subcircuit, and the same deck unchanged, each as one
ngspice run of one thread under `taskset -c 0,1`. The unchanged deck gives exactly the figures of
signoff's own run. The extracted banks take the run from 147.1 s to
453.2 s (3.08 times). They also move the figures: the top of the band falls from 2.792 to
2.490 GHz, under the 2.50 GHz of coarse_fmax, the bottom from 1.952 to 1.872 GHz, and the least
swing from 0.675 to 0.604 Vpp against the 0.6 Vpp of the swing row. The settle time at the bottom
of the band grows from 56.9 to 64.5 ns.

## Core layout

magic/core.tcl draws dco_core from design/dco_sizes.tcl and places dco_banks as a subcell. Every
device comes from the kit's Magic generators through the same checked call as the bank's, and the
generator reads each kit cell's stripes and gate pads back from the cell as saved, so that nothing
of the kit's drawing is retyped. `make` writes build/layout/dco_core.mag after dco_banks.

The core's frame is the spiral's. x = 0 is the spiral's axis and y = 0 is the edge that the spiral
cell's bottom edge abuts, so a top cell places dco_spiral at (0, 134.4) over the core and the two
cells meet at the tank pins. The generator reads the leads from build/spiral/dco_spiral.geo:

- P and N land on met5 pads as wide as the winding's leads, with via4 down to the met4 rails.
- CT lands on met4 and drops to met3, which runs under the N rail to the VDD lines. A mirror of
  that met3 lies under the P rail, so both rails see the same load.
- VSS reaches the guard ring's bottom side through one metal1 stub from the pair's right tap. It
  is the ring's only tie.

The rails are 20 um of met4 2 um apart, as in the sizes file, and run 100 um from the pins to the
far end of the bank's rails, 20.4 um of them in the core above the bank. When a larger pair needs
more room above the bank, the generator lengthens the rails and says so in its log.

`make` reads the rails back from the drawn core (`pespiral rails -layout`, through lib/pespiral/mag.tcl)
and writes dco_rails from them, so every bench takes the rails as drawn. The reader follows the met4
under the OUTP and OUTN labels along the rail, into dco_banks, for as long as it stays joined. A
slice counts at most as wide as the rail's body, because the bank's feeders and the units' pads widen
it without carrying rail current along it. The drawn core reads 100.000 um of 20.000 um met4, 2.000 um
apart, the sizes file's budget exactly, so each rail is 5 squares: 0.228, 0.349 and 0.148 ohm at tt,
ss_hot and ff_cold. tests/rails.test holds one drawn rail to the hand value at ss_hot, a neck to its
own squares, and fails a layout without met4 under a label.

The benches run Magic's extraction of the core (`signoff extract`) with the fingers of each device
joined into one device with m (`pespiral fingers`, in `make`). Magic writes one MOSFET a finger:
780 fingers join into 335 devices. A joined device has the finger's width and length and each side's
mean area and perimeter, a finger whose drain is the first finger's source giving its areas to the
other side. Junction charge and current are linear in area and perimeter, so the m fingers of the
mean carry the fingers' sum. The kit's models divide the threshold's mismatch by sqrt(l w mult), so
the joined device also takes mult = m and varies as its fingers do together. Without it each joined
device varied as one finger does, sqrt(m) times too much, and the swing of the 30 samples at ss_hot
spread from 0.563 to 0.638 Vpp against 0.574 to 0.634 Vpp with it. The start-up bench at ss_hot (`signoff sim signoff/dco.toml startup
--corner ss_hot`, one core each, side by side) read the same settle time (73.755 ns), current
(2.9649 mA) and frequencies on both netlists, and a swing of 0.60096 against 0.60095 Vpp, in 350 s
against 678 s on Magic's netlist. Joining the fingers into one device of nf fingers instead moved
the same bench by 4.9 % in settle time and 0.8 % in swing (on the core of commit 57e76d8), so that
form is not used. Each joined
device takes the schematic's name where its model, length, gate, body and drain and source nets match
one of the core's own devices, so the noise bench finds the pair and the tail copy by the names it
uses on the schematic. tests/fingers.test holds the means to a hand calculation.

The table gives each group's devices as placed (their kit cells' boxes, taps and wiring aside), from
build/layout/dco_core.mag at the sizes of design/dco_sizes.tcl.

| group | x (um) | y (um) |
|---|---|---|
| core | -131.96 to 131.96 | -146.87 to 0 |
| pair, two rows with their dummies | -9.48 to 9.48 | -13.96 to -1.20 |
| dco_banks | -131.96 to 131.96 | -108.00 to -20.40 |
| tail row, copy, unit diode and dummies | -44.25 to 44.25 | -118.38 to -109.50 |
| enable row, switch, replica and dummies | -12.04 to 12.04 | -127.76 to -120.88 |
| bias row, IBIAS diode, copy and dummies | 46.75 to 62.85 | -142.47 to -133.59 |
| pfet mirror and dummies | 68.52 to 81.60 | -142.49 to -109.48 |
| filter snake XRF with its guard ring | -43.21 to -15.58 | -143.27 to -121.03 |
| bypass XMF | 17.06 to 20.27 | -128.17 to -122.16 |
| MIM XCD | 21.00 to 38.86 | -137.38 to -120.98 |
| delay snake XRD with its guard ring | 36.48 to 44.20 | -143.27 to -121.03 |

### Pair

The pair sits in two rows under the rails, nearest the pins. The top row is A BB A and the lower
row the same with A and B exchanged, with a dummy at each end of each row. The sizing gives the pair
its fingers in fours (pair_blocks in lib/pespiral/dco/design.tcl), so each device of 28 fingers has 7 at
each end of one row and 14 in the middle of the other, and the two devices share one centroid in x
and in y. `make centroid` holds the pair and the tail copy to the core's axis in x (magic/dco_core.sets);
each reads an offset of 0.000 um.

In every row the top metal2 band is OUTN, the middle one TAIL and the bottom one OUTP. A's gates
(OUTN) reach down from their top gate strip to the OUTN band and B's gates (OUTP) up from their
bottom strip to the OUTP band, by stubs of one length. OUTN rises to its rail and OUTP to its own
through via2 and via3 at mirrored places, so both sides of the cross-coupling see the same layers
and lengths. A's drains carry metal1 on their lower 40 % only and B's on their upper 40 %, where
their bands run. In signoff's pex of the core that took each tank node's coupling to TAIL from
39.9 to 33.6 fF against full stripes.

TAIL, VSS and VDD cross the bank on metal2 under each rail, where the bank leaves metal2 free from
top to bottom. They are set in from the rail's outer edge (VDD 18.5 to 20.5 um, VSS 17 to 18 um
and TAIL 14.5 to 16.5 um from the axis on each side) and are as narrow as their current allows,
because each line under a rail loads the tank through its edges. VDD and VSS take the bank's
straps on their way, and switch to met3 below the bank to reach the far edge.

### Tail, enable and bias

- The tail copy and its unit diode form one row, the diode between the two halves of the copy and
  a dummy at each end. The row's bands carry TAIL, REPLICA and ENABLED. The copy's bottom gate strip
  (NG) runs on under the unit diode, whose gate is contacted on its top side only. NB leaves the
  diode's own top strip on met4, along the row's top edge, to the met3 route from the pfet mirror.
- The filter's snake XRF lies left of the enable row, with NG down on metal2 from the copy's bottom
  strip and NB down on met4. The bypass XMF, in its own well, the delay snake XRD and the MIM XCD
  over it lie right of the enable row, and EN reaches XRD on met4. Both snakes' guard rings go to
  the VSS strap.
- The inverter on EN (XMIP over XMIN) and the clear XMK sit at x = 14.94 um, from y = -136.6 to
  -131.5 um, below XMF's well. XMIP's own well takes an n-tap that reaches the met3 VDD line on
  metal1, and the nfets' sources go to the enable row's right tap (VSS), with a p-tap beside them.
  EN comes up on metal2 from its met4 line, ENB joins the drains to XMK's gate on metal1, and XMK's
  drain reaches END's metal2 line on metal1.
- The enable switch lies below the tail row with the replica switch beside it, again with a
  dummy at each end. ENABLED reaches it on met3 straps from the tail row's sources.
- The IBIAS diode lies between the two halves of its copy, a dummy at each end, and the pfet mirror
  beside it in one well, with a dummy at each end and a tap on each side.
- IBIAS, EN, C[4:0] and F[31:0] are pins on metal2 on the far edge, with VSS (metal1) and VDD
  (met3) as straps along it. OUTP and OUTN are labelled on the rails at the pins.

No conductor of the core comes within 10 um of the guard ring's cut (cut_clearance in
magic/core.tcl). A core shape that reached both ends of the cut would close the ring into a shorted
turn that no bench or LVS sees, and 10 um is two and a half cuts. The generator measures the core's
box against the cut and stops below that figure. With the core below the spiral the cut is 266.4 um
away.

The figures below come from `signoff run signoff/dco.toml --only drc,lvs,pex` on the cells that
`make` draws at commit ab1a06b.

| cell | box (um) | area (um2) | drc | lvs | wiring (fF) |
|---|---|---|---|---|---|
| dco_core | 253.00 x 146.87 | 37158 | no violation | 461 devices, 43 ports | 3268 |

A top cell that places the spiral cell over the core has a Magic box of 268.8 by 415.67 um,
111732 um2 against the 120000 um2 of the area row. Each tank node carries 377 fF of wiring in the
extracted core against 314 fF in dco_banks alone. The core adds 32 fF to TAIL, 15 fF to the other
node, 10 fF to VSS and 5 fF to VDD.

That top cell passes Magic's full DRC, and its flattened extraction puts the spiral's P on OUTP,
N on OUTN, CT on VDD and the ring on VSS. magic/spacing.tcl on that cell counts the core's taps, li
and met1 inside its search frame (the inner radius round the winding) as pieces of the ring, and
the met1 of the bank units' D lines as on the ring's net. The check must follow the ring's own
conductors, as the top cell's plan has it, before it can judge the top cell.

### Core capacitance bench

The core_c bench (benches/core_c.py) runs the extracted dco_core with EN low, IBIAS fed with 25 uA
and no spiral, OUTP and OUTN driven differentially about VDD, and reads the differential capacitance
at 2.4 GHz in the banks bench's four states. It runs the same deck on the schematic's dco_core and
prints each figure's shift. On the schematic the core adds 120.7 fF at tt to the bank's own
709.3 fF, all of it from the pair, whose sources float up to 1.645 V with the tail off.
tests/core_c.test works that figure out from the pair's capacitances at that point. The figures
below come from `signoff sim signoff/dco.toml core_c --corner C` on the cells of commit 3cc4924.

| corner | every unit off (fF) | every unit on (fF) | coarse LSB step (fF) | fine step (fF) |
|---|---|---|---|---|
| tt | 1139.3 | 2023.8 | 26.45 | 2.210 |
| ss_hot | 1231.4 | 2280.2 | 31.08 | 2.868 |
| ff_cold | 1053.8 | 1791.5 | 22.25 | 1.671 |

| corner | off shift (fF) | on shift (fF) | LSB step shift (fF) | fine step shift (fF) |
|---|---|---|---|---|
| tt | 309.3 | 220.4 | -2.17 | -0.487 |
| ss_hot | 319.6 | 220.2 | -2.40 | -0.589 |
| ff_cold | 299.3 | 220.9 | -1.95 | -0.390 |

The schematic's steps are those of the sizing within 0.02 fF at every corner. The layout lowers
the LSB step by 7.6 % and the fine step by 18 % at tt, and adds 299 to 320 fF with every unit off.

## LEF of the top cell

The spiral's field must stay free of the user's wires, power grid and fill, because a loop under the
winding takes loss and lowers L. The LEF of dco therefore obstructs li1 and met1 to met5 over the
whole spiral field and guard ring, leaving only the pins, and the datasheet states that area as a
keep-out for routing and fill.

A plain `lef write` of dco_spiral obstructs only met4 and met5 where they are drawn. With `-hide`,
Magic covers li1 and met1 over the whole cell but still leaves met2 and met3 free and obstructs met4
only over the box of the underpasses, because it hides only the layers that the cell draws. The top
cell therefore draws Magic's obstruction layers over the field as well. These figures come from
`lef write` and `lef write -hide` on the dco_spiral of design/dco_sizes.tcl.
