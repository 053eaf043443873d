# The DCO

The DCO is an NMOS-only cross-coupled pair (nfet_01v8_lvt) on the centre-tapped met5 spiral, whose
tap is tied to VDD. A two-stage mirror sets the tail current from IBIAS, and EN gates the tail. A
5-bit binary coarse bank and a 32-unit thermometer fine bank of cap_mim_m3_1 units tune the tank,
beside a fixed capacitor of two MIMs in series. Every device size is in design/dco_sizes.tcl,
written by `make size` with its reasons in design/sizing.md. The core is drawn in xschem
(xschem/dco_core.sch, its banks typed out by xschem/banks.tcl), and xschem/dco.sch places it beside
the spiral cell. `make` netlists both into build/netlist/. Neither is laid out yet, so signoff holds
the core's schematic to every row.

| port | direction | function |
|---|---|---|
| VDD | supply | 1.2 V nominal, 1.14 to 1.26 V |
| VSS | supply | ground, substrate and guard ring |
| IBIAS | input | 25 uA sunk into a diode-connected nfet |
| EN | input | 1.2 V logic, high enables the tail |
| C[4:0] | input | coarse code, binary, high adds capacitance |
| F[31:0] | input | fine code, thermometer, high adds capacitance |
| OUTP, OUTN | output | tank nodes |

## Bias mirror

The IBIAS diode (8 by 2 um) drives a copy of two fingers into a 1:1 pfet_01v8_lvt mirror of 32 by
1 um. Its output, 50 uA, biases a unit diode of 8 by 1 um, and the tail copy is 77 such units. The
enable switch sits in the copy's source, and a replica of 1/77 of it, always on, sits in the unit
diode's source. The tail comes out at 3.59 mA at ss_hot, 3.63 at tt and 3.67 at ff_cold (sizing).

We first drew a single stage: the tail copied the IBIAS diode 145 times. Its gate then held about
19 pF on a 25 uA diode, and in start-up runs the tail recovered from the EN step in 100 to 400 ns,
with EN either in the copy's source (a slow ramp) or in its drain (a 7 mA overshoot). With the second
stage at twice IBIAS and a unit of half the length, the start-up bench settles within 60 ns at every
corner. The pfet mirror must be wide. At 8 by 1 um it passed 89 uA of its 100 uA at ss_hot, and the tail
of 72 units spread by 9 % over the corners, against 0.4 % at 32 by 1 um (the sizing's mirror deck
run at each width).

The mirror is sized to three rules:

- the tail current at +3 sigma keeps the block under 4 mA at ff_cold,
- the tail current at -3 sigma keeps the swing at or above 0.6 Vpp at ss_hot,
- the copy stays in saturation at the lowest tail-node voltage of the oscillation, so that its mean
  ratio holds.

The sizing allows 6 % for the mirror's 3 sigma. A mismatch study on the kit's own models
(benches/study/mirror_mismatch.tcl, 30 samples with seeds 1 to 30, the copy's drain at 0.3 V) was
run on the single stage, and its figures below are that stage's. At 25 uA the diode sits in strong
inversion (gm/ID of 3 to 5 at 1 by 1 um), so the ratio error falls as 1/L and hardly depends on W.

| diode W x L (um) | corner | mean ratio | 3 sigma | gate node | charge over 0.6 V |
|---|---|---|---|---|---|
| 1 x 1 | ss_hot | 103.6 | 4.5 % | 0.76 pF | 18 ns |
| 1 x 1 | ff_cold | 125.3 | 9.0 % | 0.77 pF | 18 ns |
| 4 x 2 | ss_hot | 128.0 | 2.7 % | 6.3 pF | 151 ns |
| 4 x 2 | ff_cold | 134.7 | 4.6 % | 6.4 pF | 154 ns |
| 8 x 2 | ss_hot | 133.3 | 2.5 % | 12.1 pF | 291 ns |
| 8 x 2 | ff_cold | 133.9 | 3.8 % | 12.6 pF | 301 ns |

In the two-stage mirror the unit diode of 8 by 1 um carries the largest share of the error. The
rows swing_mismatch and current_mismatch hold the block over 30 mismatch samples with fixed seeds,
and their benches will give the two-stage figure.

## Benches

Every bench instantiates dco_core, places the tool's three-port spiral model between OUTP, OUTN and
VDD, and loads each output with the next stage: a 7 by 7 um MIM (about 100 fF) into a self-biased
inverter of 4 um nfet_01v8_lvt and pfet_01v8_lvt gates with a 20 kohm feedback resistor. The codes
are sources of their own, which the control blocks alter.

| bench | analysis | prints | time a corner |
|---|---|---|---|
| startup | transient of 230 ns at 10 ps, two copies: coarse 31 with fine 32, and coarse 0 with fine 0 | settle_ns, swing_vpp, current_ma, stress_v, each per copy and as the worst | 148 to 173 s |
| coarse | AC at every coarse code with fine 0, 16 and 32, then two transients of 32 ns at 5 ps | fmin_ghz, fmax_ghz, overlap_mhz | 43 to 52 s |
| fine | AC at every fine code, coarse 0 and 31; Re(1/Z) with the tail on and off | step_min_mhz, step_max_mhz, monotonic, loop_gain | 11 to 15 s |
| tank | AC with the tail off at every coarse code, fine 16 | q at the code nearest 2.4 GHz | 6 to 8 s |

The times come from a whole signoff run of this design on the schematic, the corners and benches
run side by side on an 8-core machine, one ngspice thread a run. The
AC benches take the resonance as the zero of Im(1/Z) across OUTP and OUTN, interpolated on a 5 MHz
grid from 1.4 to 3.6 GHz, and benches/tuning_post.py turns the lines that they echo into figures.
The loop gain is (G_off - G_on) / G_off at the resonance with the tail on, at fine 16 of coarse 0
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

## Small-signal and large-signal frequency

tests/bench_compare.test runs coarse code 16 at tt by AC and by transient (5 ps steps, 40 cycles
from 28 ns). The fine step from 15 to 16 is 2.320 MHz by AC and 2.445 MHz by transient, and at fine
16 the oscillation lies at 2.4209 GHz against a resonance of 2.3703 GHz, 2.13 % above it (the plan's
review saw 2.6 %). On the stand-in cores of tests/bench_known.test a transient reads low by
the trapezoid's step error, (wh)^2/12: 0.07 % at 5 ps and 0.28 % at 10 ps. The coarse rows take the
transient frequency, and the fine rows the AC steps, which the transient confirms within 6 %.

## Rows on the schematic

From `signoff run signoff/dco.toml` on the schematic of dco_core, every binding row that has a bench
is met at all three corners.

| row | limit | tt | ss_hot | ff_cold | margin at the worst corner |
|---|---|---|---|---|---|
| startup_settle | at most 200 ns | 58.2 | 57.3 | 53.8 | +70.9 % (tt) |
| startup_gain | at least 1.5 | 3.105 | 1.659 | 4.953 | +10.6 % (ss_hot) |
| coarse_fmin | at most 2.30 GHz | 2.1336 | 1.9606 | 2.2782 | +0.9 % (ff_cold) |
| coarse_fmax | at least 2.50 GHz | 2.8606 | 2.7440 | 2.9541 | +9.8 % (ss_hot) |
| coarse_overlap | at least 0 MHz | 15.3 | 18.7 | 12.2 | +12.2 MHz (ff_cold) |
| fine_step_min | at least 0.5 MHz | 1.559 | 1.693 | 1.425 | +185.0 % (ff_cold) |
| fine_step_max | at most 5 MHz | 4.146 | 4.768 | 3.549 | +4.6 % (ss_hot) |
| fine_monotonic | at least 1 | 1 | 1 | 1 | met (every corner) |
| core_current | at most 4 mA | 3.777 | 3.740 | 3.825 | +4.4 % (ff_cold) |
| swing | at least 0.6 Vpp | 1.279 | 0.711 | 1.841 | +18.4 % (ss_hot) |
| device_voltage | at most 1.8 V | 1.143 | 0.952 | 1.351 | +24.9 % (ff_cold) |

The thinnest margin is coarse_fmin at ff_cold, 0.9 %. The sizing aimed 4 % inside the row at the
AC resonance, and the oscillation lies about 2 % above it, with the bench's load and wiring besides.
The layout's wiring capacitance will lower the band, which widens that margin and narrows the one of
coarse_fmax. The tank_q stretch row is missed: 4.34 at ss_hot, 6.01 at tt and 7.47 at ff_cold.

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
