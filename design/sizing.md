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
| 3 | 14 | 240 | 3.018 | 102253 | yes | 196.8 | 10.52 | 7.65 | 14.94 |
| 4 | 16 | 220 | 2.999 | 91901 | yes | 190.9 | 9.74 | 7.27 | 13.64 |
| 3 | 10 | 220 | 3.210 | 91901 | yes | 185.1 | 9.46 | 6.72 | 13.47 |
| 3 | 16 | 240 | 2.735 | 102253 | yes | 179.4 | 10.62 | 7.76 | 15.14 |
| 3 | 12 | 220 | 2.874 | 91901 | yes | 171.9 | 9.78 | 7.04 | 13.87 |
| 4 | 10 | 180 | 3.125 | 73597 | yes | 171.6 | 8.76 | 6.34 | 12.21 |
| 4 | 14 | 200 | 2.812 | 82349 | yes | 166.0 | 9.18 | 6.82 | 12.79 |
| 3 | 8 | 200 | 3.095 | 82349 | yes | 156.4 | 8.42 | 5.88 | 12.17 |
| 3 | 14 | 220 | 2.580 | 91901 | yes | 156.4 | 9.92 | 7.21 | 14.09 |
| 3 | 10 | 200 | 2.735 | 82349 | yes | 147.3 | 8.94 | 6.35 | 12.74 |

The choice is 3 turns of 14 um at an outer size of 240 um: L = 3.0181 nH, Q at 2.4 GHz (tt, port 2 grounded) 8.14.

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
| coarse LSB | 5.9 | 58.14 | tt | 36.60 | 90.2 | 10.36 | 26.24 |
| fine | 2 | 8.1 | tt | 4.62 | 97.6 | 1.87 | 2.75 |
| coarse LSB | 5.9 | 58.14 | ss_hot | 42.07 | 47.8 | 11.28 | 30.79 |
| fine | 2 | 8.1 | ss_hot | 5.62 | 49.0 | 2.09 | 3.52 |
| coarse LSB | 5.9 | 58.14 | ff_cold | 31.56 | 159.0 | 9.45 | 22.11 |
| fine | 2 | 8.1 | ff_cold | 3.76 | 181.8 | 1.65 | 2.10 |

The fixed capacitor is two MIMs of 18.735 um in series across P and N: 356.6 fF at tt, 401.7 fF at ss_hot and 314.2 fF at ff_cold.
Without it the LSB that reaches the bottom of the band would leave the top far above the band, and the fine
range at the bottom, which shrinks as f cubed, would no longer cover the coarse step at the top.

## Band, loop gain and swing by corner

The band comes from the spiral model's admittance (three-port, CT grounded) with the pair at balance, the bank
units above, 60 fF of wiring and the next stage
(19 fF and 200 uS a side).
Each tank rail is budgeted as 100 um of 20 um met4 from the spiral's pin to the far end of the banks, taken
whole, at the kit's met4 sheet and temperature terms: 0.228 at tt, 0.349 at ss_hot, 0.148 at ff_cold ohm a rail. The rails sit in series with
P and N in every run of the sizing, so the core's layout must keep each rail at or under that figure.
The loop gain is the pair's negative conductance at balance (gm / 2 less gds / 2) against the tank's
conductance, at the top and the bottom of the band, the lesser of the two; the fine bench measures
the same ratio from the tank's admittance with the tail biased and off.
The coarse rows are at fine code 16. The sizing aims 4 % inside the rows,
at 2.600 and 2.208 GHz.

| corner | fmax (GHz) | fmin (GHz) | fine step (MHz) | overlap (MHz) | loop gain | tail (mA) | swing (Vpp) | stress (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.7263 | 2.0688 | 1.440 to 3.588 | 16.2 | 3.23 | 2.998 | 1.475 | 0.864 |
| ss_hot | 2.6075 | 1.9368 | 1.567 to 4.122 | 19.0 | 1.69 | 2.916 | 0.673 | 0.816 |
| ff_cold | 2.8456 | 2.2034 | 1.322 to 3.047 | 13.3 | 5.85 | 3.022 | 2.603 | 1.320 |

The fine step and the overlap are also held at the crossings of signoff/crossings.toml, and the
step's ceiling without any wiring, where the benches of the schematic stand: the step at most
4.545 MHz with the wiring allowance (9 % under the row) and 4.854 MHz without it (3 % under).
Each corner's fine range must cover its own largest coarse step, as the overlap row asks.

| corner | fmax (GHz) | fmin (GHz) | fine step (MHz) | fine step without wiring (MHz) | overlap (MHz) |
|---|---|---|---|---|---|
| tt | 2.7263 | 2.0688 | 1.440 to 3.588 | 3.900 | 16.2 |
| ss_hot | 2.6075 | 1.9368 | 1.567 to 4.122 | 4.465 | 19.0 |
| ff_cold | 2.8456 | 2.2034 | 1.322 to 3.047 | 3.353 | 13.3 |
| ss_cold | 2.6254 | 1.9540 | 1.578 to 4.196 | 4.546 | 19.0 |
| ff_hot_low | 2.8315 | 2.1951 | 1.302 to 2.999 | 3.271 | 13.3 |
| tt_passive_high | 2.6351 | 1.9484 | 1.584 to 4.311 | 4.673 | 18.6 |
| tt_passive_low | 2.8228 | 2.1997 | 1.291 to 2.901 | 3.189 | 13.4 |

Swing and stress come from transient runs of the pair with the mirror's tail at that corner on
the spiral model, the rest of the tank ideal: ss_hot at coarse 31 and fine 32, ff_cold at coarse 0 and
fine 0, tt at coarse 16 and fine 16. The transient frequency differs from the AC resonance by:

- tt: 2.3464 GHz against 2.3215 GHz, 1.07 %
- ss_hot: 1.9197 GHz against 1.9112 GHz, 0.44 %
- ff_cold: 2.8887 GHz against 2.8933 GHz, -0.16 %

## Pair, tail and mirror

The tail is sized for 0.660 Vpp at the bottom of the band at ss_hot, 10 % over the
swing row. doc/dco.md gives the mismatch runs that set that margin and the mirror's sizes.

- pass 1: pair 95.0 um at 3.500 mA, tail node 0.377 V, bottom of the band 1.9059 GHz; the swing target needs 2.965 mA
- pass 2: pair 105.0 um at 3.233 mA, tail node 0.391 V, bottom of the band 1.8990 GHz; the swing target needs 2.953 mA
- pass 3: pair 115.0 um at 3.093 mA, tail node 0.401 V, bottom of the band 1.8983 GHz; the swing target needs 2.931 mA
- pass 4: pair 120.0 um at 3.012 mA, tail node 0.406 V, bottom of the band 1.9001 GHz; the swing target needs 2.915 mA
- pass 5: pair 125.0 um at 2.964 mA, tail node 0.410 V, bottom of the band 1.8992 GHz; the swing target needs 2.908 mA
- pass 6: pair 125.0 um at 2.936 mA, tail node 0.411 V, bottom of the band 1.9112 GHz; the swing target needs 2.875 mA
- Pair: two nfet_01v8_lvt of 125 um by 0.15 um (25 fingers). At ss_hot and balance gm = 18.32 mS, gds = 1.013 mS, VGS = 0.729 V, tail node 0.411 V.
- Tail: 2.905 mA at ss_hot. The 8.0 by 2.0 um IBIAS diode drives a copy of 2 fingers into a 1:1 pfet_01v8_lvt mirror of 32.0 by 2.0 um, whose output biases a unit diode of 8.0 by 1.0 um; the tail copy is 63 such units (ratio 126 to IBIAS).
- The second stage runs at 2 times IBIAS so that the tail copy's gate is driven from a stiffer node than the IBIAS diode: the tail then settles within tens of nanoseconds when EN switches, where a single stage took hundreds.
- Enable switch: 240 um by 0.15 um (48 fingers) in the copy's source, 22.7 mV at ss_hot, with a replica of 1 / 63 of it, always on, in the unit diode's source.
- tt: the copy gives 2.998 mA with its drain at the tail node's mean in oscillation (0.613 V, 0.477 V at balance) and its source 14.2 mV up, 419 mV over its vdsat.
- ss_hot: the copy gives 2.916 mA with its drain at the tail node's mean in oscillation (0.450 V, 0.411 V at balance) and its source 22.8 mV up, 196 mV over its vdsat.
- ff_cold: the copy gives 3.022 mA with its drain at the tail node's mean in oscillation (0.671 V, 0.553 V at balance) and its source 9.4 mV up, 522 mV over its vdsat.
- Current row: 3.301 mA at ff_cold, the tail with the mirror's 3 sigma (6.0 %) added and the mirror's own 0.097 mA from VDD, against 4.0 mA.

## Budget

The plan's first cut beside the tool's figures. The setting corner is the worst of tt, ss_hot and
ff_cold for the row, and the margin is to the specification's row where there is one.

| quantity | first cut | tool | setting corner | margin to the row |
|---|---|---|---|---|
| L, differential | 3.0 nH | 3.018 nH | - | - |
| inductor series R at 2.4 GHz | 6.5 ohm tt, 8.6 to 10 ss_hot, 3.9 ff_cold | 4.36 tt, 6.05 ss_hot, 3.06 ff_cold | ss_hot | - |
| tank rails at 2.4 GHz, each | 0.47 ohm tt (100 um of 10 um met4) | 0.228 tt, 0.349 ss_hot, 0.148 ff_cold (100 um of 20 um met4) | ss_hot | - |
| tank C, differential | 1.16 to 1.88 pF | 1.129 to 1.961 pF at tt | tt | - |
| coarse range | 2.12 to 2.70 GHz at tt | 2.069 to 2.726 GHz at tt; fmax 2.6075 GHz, fmin 2.2034 GHz | ss_hot (fmax), ff_cold (fmin) | +4.3 % (fmax), +4.2 % (fmin) |
| coarse LSB | 23 fF differential | 26.24 fF at tt | ff_cold | - |
| fine step | 2.45 fF, 1.4 to 2.9 MHz | 2.75 fF at tt, 1.322 to 4.122 MHz | ff_cold (least), ss_hot (greatest) | +164 % (least), +18 % (greatest) |
| overlap of fine range and coarse step | above 0 with 30 % DNL | 13.3 MHz; at ff_cold the fine range is 44 % over the largest coarse step | ff_cold | 13.3 MHz over 0 |
| tank R, differential | 165 ohm ss_hot, 270 tt, 520 ff_cold | 193 ss_hot (coarse 31), 382 tt (16), 712 ff_cold (0); 212 at ss_hot without the rails | ss_hot | - |
| tail current | 3.5 mA, 3.7 at most | 3.022 mA, 3.301 with 3 sigma and the mirror's branches | ff_cold | +17.5 % |
| swing | 0.7 Vpp ss_hot, at most 2.3 ff_cold | 0.673 Vpp ss_hot, 1.475 tt, 2.603 ff_cold | ss_hot | +12.1 % |
| small-signal loop gain | at least 1.65 ss_hot | 1.69 ss_hot, 3.23 tt, 5.85 ff_cold; 1.85 at ss_hot without the rails | ss_hot | +13 % |
| start-up | under 50 ns ss_hot | 11.7 ns from the thermal level | ss_hot | - |
| device voltage | at most 1.4 V ff_cold | 1.320 V | ff_cold | +27 % |
| area | 0.093 mm2 | 0.1023 mm2 (spiral field and a 30000 um2 core) | - | +15 % |
| tank Q (stretch) | not reached | 8.91 at tt, 2.406 GHz (code 12), tail off | tt | +11 % |
| phase noise at 1 MHz | -116 dBc/Hz by Leeson, F = 3 | -122.0 dBc/Hz by Leeson, F = 3, at tt | tt | +17.0 dB |

## Differences from the first cut

- The series R at ff_cold is 3.06 ohm against 3.9. Its eddy part (1.00 ohm) would grow as 1/rho, but at ff_cold the eddy loop's own inductance holds it back above about 1.5 GHz; the first cut scaled the whole resistance with the sheet.
- The fine unit steps 2.75 fF against 2.45 fF. Its MIM is the kit's least side, and the step is set by its switch, which the fine step's ceiling at seven corners bounds from above and the overlap at each corner from below.
- The tank R at ff_cold is 712 ohm against 520. The eddy loss of the tool's spiral is held back by the eddy loop's own inductance, most at ff_cold, where the first cut scaled it as 1/rho.
- The swing at ff_cold is 2.603 Vpp against up to 2.3. The tail is set by the swing at ss_hot, and the tank at ff_cold is more resistive than the first cut's.


## Tank Q

The loaded tank Q with the tail off is 8.91 at tt and 2.406 GHz (code 12), against the stretch row's 8;
the pi model's closed form (CT open) with the same bank and load gives 9.41. The spiral's strap is met4
and its shield li1 (doc/dco.md records the attempts).

