# Sizing of the DCO

Written by `make size` (bin/pespiral size) from signoff/dco.limits.toml, the gm/ID tables of
build/gmid and the tool's spiral model. Every figure below comes from that run. The sizes are in
design/dco_sizes.tcl.

## Spiral

Each candidate is a symmetric spiral with the spacing, markers, guard ring, strap (met4)
and shield (li1) of the previous sizes.
A candidate must fit 90 % of the area row with a core of 30000 um2,
and a bank built from the reference unit must reach the bottom of the band at ff_cold while
keeping the top at ss_hot. The wiring allowance of 60 fF may move the top of the band by at most
3 %, which bounds L from above: a tank of little capacitance is at the mercy of
the extraction. Of the candidates left, the spiral with the highest tank resistance at the bottom
of the band at ss_hot wins, because that corner sets the tail current.

| turns | width (um) | outer (um) | L (nH) | area (um2) | feasible | R tank at ss_hot (ohm) | spiral Q tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|---|---|
| 3 | 14 | 240 | 2.982 | 102253 | yes | 195.2 | 11.03 | 7.72 | 16.31 |

The choice is 3 turns of 14 um at an outer size of 240 um: L at 2.4 GHz (tt) = 2.9198 nH, Q at 2.4 GHz (tt, port 2 grounded) 8.66.

## Bank

Each unit is a MIM of the given side on each tank node, the bottom plates joined by an
nfet_01v8_lvt switch, with pfet_01v8 pull-ups and nfet_01v8 pull-downs of
0.42 by 1.0 um. The switch is sized for Q 40.0 at
2.5 GHz at ss_hot. The figures are differential, from AC runs of one unit.

No MIM side is under 2 um, the least side of the kit's Magic generator for
cap_mim_m3_1, which raises a smaller side with only a note. Where a unit of that side would step
more than the bank needs, the side stays and the switch is widened past the Q rule: its junctions
raise the off-capacitance and so lower the step.

| unit | MIM side (um) | switch (um) | corner | C on (fF) | Q on | C off (fF) | step (fF) |
|---|---|---|---|---|---|---|---|
| coarse LSB | 6.05 | 52.15 | tt | 38.43 | 76.4 | 9.82 | 28.61 |
| fine | 2 | 8.67 | tt | 4.62 | 105.1 | 1.92 | 2.70 |
| coarse LSB | 6.05 | 52.15 | ss_hot | 44.14 | 40.2 | 10.68 | 33.47 |
| fine | 2 | 8.67 | ss_hot | 5.62 | 52.8 | 2.15 | 3.46 |
| coarse LSB | 6.05 | 52.15 | ff_cold | 33.17 | 136.0 | 8.97 | 24.19 |
| fine | 2 | 8.67 | ff_cold | 3.76 | 195.5 | 1.70 | 2.06 |

The fixed capacitor is two MIMs of 18.385 um in series across P and N: 343.5 fF at tt, 387.0 fF at ss_hot and 302.6 fF at ff_cold.
Without it the LSB that reaches the bottom of the band would leave the top far above the band, and the fine
range at the bottom, which shrinks as f cubed, would no longer cover the coarse step at the top.

## Band, loop gain and swing by corner

The band comes from the spiral model's admittance (three-port, CT grounded) with the pair at balance, the bank
units above, 60 fF of wiring and the next stage
(19 fF and 200 uS a side).
Each tank rail is budgeted as 100 um of 20 um met4 from the spiral's pin to the far end of the banks, 2 um
from the other, taken whole at the kit's met4 sheet and temperature terms: 0.228 at tt, 0.349 at ss_hot, 0.148 at ff_cold ohm a rail.
Each rail is 56.6 pH, 29.7 pH of it shared with the other, so the pair adds 53.9 pH to the tank. The
rails' subcircuit (pespiral rails) sits between the spiral and P and N in every run of the sizing and
in every bench, so the core's layout must keep each rail at or under that figure.
The loop gain is the pair's negative conductance at balance (gm / 2 less gds / 2) against the tank's
conductance, at the top and the bottom of the band, the lesser of the two; the fine bench measures
the same ratio from the tank's admittance with the tail biased and off.
The coarse rows are at fine code 16. The sizing aims 4 % inside the rows,
at 2.600 and 2.208 GHz.

| corner | fmax (GHz) | fmin (GHz) | fine step (MHz) | overlap (MHz) | loop gain | tail (mA) | swing (Vpp) | stress (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.7718 | 2.0562 | 1.375 to 3.643 | 9.7 | 3.40 | 2.973 | 1.694 | 0.920 |
| ss_hot | 2.6444 | 1.9183 | 1.481 to 4.204 | 12.2 | 1.72 | 2.869 | 0.665 | 0.812 |
| ff_cold | 2.8985 | 2.1960 | 1.261 to 3.087 | 7.3 | 6.40 | 2.964 | 3.114 | 1.565 |

The fine step and the overlap are also held at the crossings of signoff/crossings.toml, and the
step's ceiling without any wiring, where the benches of the schematic stand: the step at most
4.545 MHz with the wiring allowance (9 % under the row) and 4.854 MHz without it (3 % under).
Each corner's fine range must cover its own largest coarse step, as the overlap row asks.

| corner | fmax (GHz) | fmin (GHz) | fine step (MHz) | fine step without wiring (MHz) | overlap (MHz) |
|---|---|---|---|---|---|
| tt | 2.7718 | 2.0562 | 1.375 to 3.643 | 3.967 | 9.7 |
| ss_hot | 2.6444 | 1.9183 | 1.481 to 4.204 | 4.555 | 12.2 |
| ff_cold | 2.8985 | 2.1960 | 1.261 to 3.087 | 3.398 | 7.3 |
| ss_cold | 2.6736 | 1.9441 | 1.490 to 4.279 | 4.640 | 12.2 |
| ff_hot_low | 2.8740 | 2.1799 | 1.239 to 3.010 | 3.313 | 7.2 |
| tt_passive_high | 2.6784 | 1.9345 | 1.515 to 4.384 | 4.759 | 11.8 |
| tt_passive_low | 2.8708 | 2.1891 | 1.216 to 2.934 | 3.228 | 7.5 |

Swing and stress come from transient runs of the core as the schematic draws it, the mirror, the
tail units, the enable switch, the pair, both banks and the fixed capacitor, on the spiral model and its
rails with the next stage's budget across P and N, as the startupmc bench runs it: EN high from the start,
a 2 mA pulse of 0.3 ns, and the window from 22 to 32 ns. ss_hot is at coarse 31 and fine 32, ff_cold at
coarse 0 and fine 0, tt at coarse 16 and fine 16. The transient frequency differs from the AC resonance by:

- tt: 2.4120 GHz against 2.3255 GHz, 3.72 %
- ss_hot: 1.9334 GHz against 1.8941 GHz, 2.07 %
- ff_cold: 2.9901 GHz against 2.9469 GHz, 1.47 %

## Pair, tail and mirror

The tail is sized for 0.660 Vpp at the bottom of the band at ss_hot, 10 % over the
swing row, on the core's swing runs above. Each pass sizes the bank and the pair for its tail current, then
runs the core with counts of tail units round it and reads the current at the target swing.
doc/dco.md gives the mismatch runs that set that margin and the mirror's sizes.

- pass 1: pair 100.0 um at 3.500 mA, tail node 0.381 V, bottom of the band 1.8876 GHz; the swing target needs 2.968 mA
- pass 2: pair 140.0 um at 2.968 mA, tail node 0.418 V, bottom of the band 1.8687 GHz; the swing target needs 2.929 mA
- Pair: two nfet_01v8_lvt of 140 um by 0.15 um (28 fingers). At ss_hot and balance gm = 19.04 mS, gds = 1.052 mS, VGS = 0.721 V, tail node 0.419 V.
- Tail: 2.869 mA at ss_hot. The 8.0 by 2.0 um IBIAS diode drives a copy of 2 fingers into a 1:1 pfet_01v8_lvt mirror of 32.0 by 2.0 um, whose output biases a unit diode of 8.0 by 1.0 um; the tail copy is 62 such units (ratio 124 to IBIAS).
- The second stage runs at 2 times IBIAS so that the tail copy's gate is driven from a stiffer node than the IBIAS diode: the tail then settles within tens of nanoseconds when EN switches, where a single stage took hundreds.
- The tail copy's gate takes the unit diode's voltage through a low-pass filter, a 581.23 um snake of 0.35 um xhigh_po on the gate's own capacitance, so that the bias chain's thermal noise does not reach the tail at 1 MHz. A pfet_01v8_lvt of 20 by 0.35 um bypasses the snake while its gate END is low: END follows EN through a 146.11 um snake onto a 16 by 16 um MIM, so the gate recovers from the EN step through the bypass before the filter takes over. While EN is low, an inverter on EN turns on a 1.0 by 0.15 um nfet_01v8 that holds END at VSS, so the bypass is on at every rise of EN. The sizing's runs hold EN high, where the filter carries no current.
- Enable switch: 240 um by 0.15 um (40 fingers) in the copy's source, 23.5 mV at ss_hot, with a replica of 1 / 62 of it, always on, in the unit diode's source.
- tt: the copy gives 2.973 mA with its drain at the tail node's mean in oscillation (0.639 V, 0.483 V at balance) and its source 14.2 mV up, 446 mV over its vdsat.
- ss_hot: the copy gives 2.869 mA with its drain at the tail node's mean in oscillation (0.459 V, 0.419 V at balance) and its source 22.9 mV up, 205 mV over its vdsat.
- ff_cold: the copy gives 2.964 mA with its drain at the tail node's mean in oscillation (0.614 V, 0.558 V at balance) and its source 9.1 mV up, 465 mV over its vdsat.
- Current row: 3.239 mA at ff_cold, the tail with the mirror's 3 sigma (6.0 %) added and the mirror's own 0.097 mA from VDD, against 4.0 mA.

## Budget

The plan's first cut beside the tool's figures. The setting corner is the worst of tt, ss_hot and
ff_cold for the row, and the margin is to the specification's row where there is one.

| quantity | first cut | tool | setting corner | margin to the row |
|---|---|---|---|---|
| L, differential | 3.0 nH | 2.920 nH | - | - |
| inductor series R at 2.4 GHz | 6.5 ohm tt, 8.6 to 10 ss_hot, 3.9 ff_cold | 4.02 tt, 5.83 ss_hot, 2.69 ff_cold | ss_hot | - |
| tank rails at 2.4 GHz, each | 0.47 ohm tt (100 um of 10 um met4) | 0.228 tt, 0.349 ss_hot, 0.148 ff_cold (100 um of 20 um met4) | ss_hot | - |
| tank C, differential | 1.16 to 1.88 pF | 1.129 to 2.052 pF at tt | tt | - |
| coarse range | 2.12 to 2.70 GHz at tt | 2.056 to 2.772 GHz at tt; fmax 2.6444 GHz, fmin 2.1960 GHz | ss_hot (fmax), ff_cold (fmin) | +5.8 % (fmax), +4.5 % (fmin) |
| coarse LSB | 23 fF differential | 28.61 fF at tt | ff_cold | - |
| fine step | 2.45 fF, 1.4 to 2.9 MHz | 2.70 fF at tt, 1.261 to 4.204 MHz | ff_cold (least), ss_hot (greatest) | +152 % (least), +16 % (greatest) |
| overlap of fine range and coarse step | above 0 with 30 % DNL | 7.3 MHz; at ff_cold the fine range is 21 % over the largest coarse step | ff_cold | 7.3 MHz over 0 |
| tank R, differential | 165 ohm ss_hot, 270 tt, 520 ff_cold | 190 ss_hot (coarse 31), 392 tt (16), 758 ff_cold (0) | ss_hot | - |
| tail current | 3.5 mA, 3.7 at most | 2.973 mA, 3.248 with 3 sigma and the mirror's branches | tt | +18.8 % |
| swing | 0.7 Vpp ss_hot, at most 2.3 ff_cold | 0.665 Vpp ss_hot, 1.694 tt, 3.114 ff_cold | ss_hot | +10.9 % |
| small-signal loop gain | at least 1.65 ss_hot | 1.72 ss_hot, 3.40 tt, 6.40 ff_cold | ss_hot | +15 % |
| start-up | under 50 ns ss_hot | 11.5 ns from the thermal level | ss_hot | - |
| device voltage | at most 1.4 V ff_cold | 1.565 V | ff_cold | +13 % |
| area | 0.093 mm2 | 0.1023 mm2 (spiral field and a 30000 um2 core) | - | +15 % |
| tank Q (stretch) | not reached | 9.38 at tt, 2.393 GHz (code 13), tail off | tt | +17 % |
| phase noise at 1 MHz | -116 dBc/Hz by Leeson, F = 3 | -123.6 dBc/Hz by Leeson, F = 3, at tt | tt | +18.6 dB |

## Differences from the first cut

- The series R at ff_cold is 2.69 ohm against 3.9. Its eddy part (0.60 ohm) would grow as 1/rho, but at ff_cold the eddy loop's own inductance holds it back above about 1.5 GHz; the first cut scaled the whole resistance with the sheet.
- The fine unit steps 2.70 fF against 2.45 fF. Its MIM is the kit's least side, and the step is set by its switch, which the fine step's ceiling at seven corners bounds from above and the overlap at each corner from below.
- The tank R at ff_cold is 758 ohm against 520. The eddy loss of the tool's spiral is held back by the eddy loop's own inductance, most at ff_cold, where the first cut scaled it as 1/rho.
- The swing at ff_cold is 3.114 Vpp against up to 2.3. The tail is set by the swing at ss_hot, and the tank at ff_cold is more resistive than the first cut's.
- The stress is 1.565 V against 1.4 V, from the larger swing at ff_cold.


## Tank Q

The loaded tank Q with the tail off is 9.38 at tt and 2.393 GHz (code 13), against the stretch row's 8;
the pi model's closed form (CT open) with the same bank and load gives 9.74. The spiral's strap is met4
and its shield li1 (doc/dco.md records the attempts).

