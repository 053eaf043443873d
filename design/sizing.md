# Sizing of the DCO

Written by `make size` (bin/pespiral size) from signoff/dco.limits.toml, the gm/ID tables of
build/gmid and the tool's spiral model. Every figure below comes from that run. The sizes are in
design/dco_sizes.tcl.

## Spiral

Each candidate is a symmetric spiral with the spacing, markers and guard ring of the previous sizes.
A candidate must fit 90 % of the area row with a core of 30000 um2,
and a bank built from the reference unit must reach the bottom of the band at ff_cold while
keeping the top at ss_hot. The wiring allowance of 60 fF may move the top of the band by at most
3 %, which bounds L from above: a tank of little capacitance is at the mercy of
the extraction. Of the candidates left, the spiral with the highest tank resistance at the bottom
of the band at ss_hot wins, because that corner sets the tail current.

| turns | width (um) | outer (um) | L (nH) | area (um2) | feasible | R tank at ss_hot (ohm) |
|---|---|---|---|---|---|---|
| 3 | 12 | 240 | 3.337 | 102253 | yes | 163.2 |
| 4 | 12 | 200 | 3.288 | 82349 | yes | 157.4 |
| 4 | 16 | 220 | 2.999 | 91901 | yes | 155.3 |
| 3 | 14 | 240 | 3.018 | 102253 | yes | 154.8 |
| 3 | 16 | 240 | 2.735 | 102253 | yes | 144.3 |
| 3 | 10 | 220 | 3.210 | 91901 | yes | 140.3 |
| 4 | 14 | 200 | 2.812 | 82349 | yes | 135.9 |
| 3 | 12 | 220 | 2.874 | 91901 | yes | 134.6 |
| 4 | 10 | 180 | 3.125 | 73597 | yes | 134.5 |
| 3 | 14 | 220 | 2.580 | 91901 | yes | 126.2 |

The choice is 3 turns of 12 um at an outer size of 240 um: L = 3.3367 nH, Q at 2.4 GHz (tt, port 2 grounded) 5.01.

## Bank

Each unit is a MIM of the given side on each tank node, the bottom plates joined by an
nfet_01v8_lvt switch, with pfet_01v8 pull-ups and nfet_01v8 pull-downs of
0.42 by 1.0 um. The switch is sized for Q 40.0 at
2.5 GHz at ss_hot. The figures are differential, from AC runs of one unit.

| unit | MIM side (um) | switch (um) | corner | C on (fF) | Q on | C off (fF) | step (fF) |
|---|---|---|---|---|---|---|---|
| coarse LSB | 5.6 | 52.52 | tt | 33.06 | 90.1 | 9.43 | 23.63 |
| fine | 1.9 | 6.69 | tt | 4.20 | 86.6 | 1.67 | 2.53 |
| coarse LSB | 5.6 | 52.52 | ss_hot | 38.07 | 47.6 | 10.27 | 27.79 |
| fine | 1.9 | 6.69 | ss_hot | 5.13 | 43.5 | 1.87 | 3.26 |
| coarse LSB | 5.6 | 52.52 | ff_cold | 28.46 | 159.1 | 8.59 | 19.87 |
| fine | 1.9 | 6.69 | ff_cold | 3.40 | 162.1 | 1.48 | 1.92 |

The fixed capacitor is two MIMs of 17.27 um in series across P and N: 303.5 fF at tt, 342.1 fF at ss_hot and 267.1 fF at ff_cold.
Without it the LSB that reaches the bottom of the band would leave the top far above the band, and the fine
range at the bottom, which shrinks as f cubed, would no longer cover the coarse step at the top.

## Band, loop gain and swing by corner

The band comes from the spiral model's admittance (three-port, CT grounded) with the pair at balance, the bank
units above, 60 fF of wiring and the next stage
(19 fF and 200 uS a side).
The loop gain is the pair's negative conductance at balance (gm / 2 less gds / 2) against the tank's
conductance, at the top and the bottom of the band, the lesser of the two; the fine bench measures
the same ratio from the tank's admittance with the tail biased and off.
The coarse rows are at fine code 16. The sizing aims 4 % inside the rows,
at 2.600 and 2.208 GHz.

| corner | fmax (GHz) | fmin (GHz) | fine step (MHz) | overlap (MHz) | loop gain | tail (mA) | swing (Vpp) | stress (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.7311 | 2.0639 | 1.489 to 3.731 | 17.1 | 3.23 | 3.618 | 1.452 | 0.857 |
| ss_hot | 2.6025 | 1.9179 | 1.630 to 4.337 | 20.4 | 1.70 | 3.519 | 0.672 | 0.813 |
| ff_cold | 2.8529 | 2.2030 | 1.355 to 3.158 | 13.9 | 5.30 | 3.662 | 2.087 | 1.071 |

Swing and stress come from transient runs of the pair with the mirror's tail at that corner on
the spiral model, the rest of the tank ideal: ss_hot at coarse 31 and fine 32, ff_cold at coarse 0 and
fine 0, tt at coarse 16 and fine 16. The transient frequency differs from the AC resonance by:

- tt: 2.3540 GHz against 2.3198 GHz, 1.48 %
- ss_hot: 1.9026 GHz against 1.8913 GHz, 0.60 %
- ff_cold: 2.9304 GHz against 2.9021 GHz, 0.97 %

## Pair, tail and mirror

The tail is sized for 0.660 Vpp at the bottom of the band at ss_hot, 10 % over the
swing row. doc/dco.md gives the mismatch runs that set that margin and the mirror's sizes.

- pass 1: pair 160.0 um at 3.500 mA, tail node 0.416 V, bottom of the band 1.8432 GHz; the swing target needs 3.619 mA
- pass 2: pair 150.0 um at 3.559 mA, tail node 0.410 V, bottom of the band 1.8966 GHz; the swing target needs 3.465 mA
- pass 3: pair 155.0 um at 3.512 mA, tail node 0.413 V, bottom of the band 1.8887 GHz; the swing target needs 3.480 mA
- Pair: two nfet_01v8_lvt of 155 um by 0.15 um (31 fingers). At ss_hot and balance gm = 22.17 mS, gds = 1.225 mS, VGS = 0.726 V, tail node 0.414 V.
- Tail: 3.480 mA at ss_hot. The 8.0 by 2.0 um IBIAS diode drives a copy of 2 fingers into a 1:1 pfet_01v8_lvt mirror of 32.0 by 2.0 um, whose output biases a unit diode of 8.0 by 1.0 um; the tail copy is 76 such units (ratio 152 to IBIAS).
- The second stage runs at 2 times IBIAS so that the tail copy's gate is driven from a stiffer node than the IBIAS diode: the tail then settles within tens of nanoseconds when EN switches, where a single stage took hundreds.
- Enable switch: 280 um by 0.15 um (56 fingers) in the copy's source, 23.3 mV at ss_hot, with a replica of 1 / 76 of it, always on, in the unit diode's source.
- tt: the copy gives 3.618 mA with its drain at the tail node's mean in oscillation (0.610 V, 0.479 V at balance) and its source 14.7 mV up, 416 mV over its vdsat.
- ss_hot: the copy gives 3.519 mA with its drain at the tail node's mean in oscillation (0.449 V, 0.414 V at balance) and its source 23.6 mV up, 193 mV over its vdsat.
- ff_cold: the copy gives 3.662 mA with its drain at the tail node's mean in oscillation (0.707 V, 0.555 V at balance) and its source 9.7 mV up, 557 mV over its vdsat.
- Current row: 3.979 mA at ff_cold, the tail with the mirror's 3 sigma (6.0 %) added and the mirror's own 0.097 mA from VDD, against 4.0 mA.

## Budget

The plan's first cut beside the tool's figures. The setting corner is the worst of tt, ss_hot and
ff_cold for the row, and the margin is to the specification's row where there is one.

| quantity | first cut | tool | setting corner | margin to the row |
|---|---|---|---|---|
| L, differential | 3.0 nH | 3.337 nH | - | - |
| inductor series R at 2.4 GHz | 6.5 ohm tt, 8.6 to 10 ss_hot, 3.9 ff_cold | 6.89 tt, 9.70 ss_hot, 5.38 ff_cold | ss_hot | - |
| tank C, differential | 1.16 to 1.88 pF | 1.018 to 1.782 pF at tt | tt | - |
| coarse range | 2.12 to 2.70 GHz at tt | 2.064 to 2.731 GHz at tt; fmax 2.6025 GHz, fmin 2.2030 GHz | ss_hot (fmax), ff_cold (fmin) | +4.1 % (fmax), +4.2 % (fmin) |
| coarse LSB | 23 fF differential | 23.63 fF at tt | ff_cold | - |
| fine step | 2.45 fF, 1.4 to 2.9 MHz | 2.53 fF at tt, 1.355 to 4.337 MHz | ff_cold (least), ss_hot (greatest) | +171 % (least), +13 % (greatest) |
| overlap of fine range and coarse step | above 0 with 30 % DNL | 13.9 MHz, the least fine range 31 % over the largest coarse step | ff_cold | 13.9 MHz over 0 |
| tank R, differential | 165 ohm ss_hot, 270 tt, 520 ff_cold | 161 ss_hot (coarse 31), 310 tt (16), 511 ff_cold (0) | ss_hot | - |
| tail current | 3.5 mA, 3.7 at most | 3.662 mA, 3.979 with 3 sigma and the mirror's branches | ff_cold | +0.5 % |
| swing | 0.7 Vpp ss_hot, at most 2.3 ff_cold | 0.672 Vpp ss_hot, 1.452 tt, 2.087 ff_cold | ss_hot | +12.0 % |
| small-signal loop gain | at least 1.65 ss_hot | 1.70 ss_hot, 3.23 tt, 5.30 ff_cold | ss_hot | +13 % |
| start-up | under 50 ns ss_hot | 8.8 ns from the thermal level | ss_hot | - |
| device voltage | at most 1.4 V ff_cold | 1.071 V | ff_cold | +40 % |
| area | 0.093 mm2 | 0.1023 mm2 (spiral field and a 30000 um2 core) | - | +15 % |
| tank Q (stretch) | not reached | 6.51 at tt, 2.405 GHz (code 12), tail off | tt | -19 % |
| phase noise at 1 MHz | -116 dBc/Hz by Leeson, F = 3 | -120.1 dBc/Hz by Leeson, F = 3, at tt | tt | +15.1 dB |

## Differences from the first cut

- The series R at ff_cold is 5.38 ohm against 3.9. Its eddy part (1.86 ohm) grows as 1/rho, so it is largest where the metal is least resistive; the first cut scaled the whole resistance with the sheet.
- The stress is 1.071 V against 1.4 V, from the smaller swing at ff_cold.


## Tank Q and a met4 strap

The loaded tank Q with the tail off is 6.51 at tt and 2.405 GHz, against the stretch row's 8.
With met4 strapped under every met5 turn, joined all along, the turns' line resistance is that of
the two layers in parallel and met4 faces the substrate. In the pi model's closed form (CT open) the
tank Q goes from 5.98 to 7.49 at the same frequency, with the same bank and load. Nothing is
drawn for the strap yet.

