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
| 3 | 12 | 240 | 3.337 | 102253 | yes | 155.4 |
| 4 | 16 | 220 | 2.999 | 91901 | yes | 151.1 |
| 4 | 12 | 200 | 3.288 | 82349 | yes | 150.5 |
| 3 | 14 | 240 | 3.018 | 102253 | yes | 147.3 |
| 3 | 16 | 240 | 2.735 | 102253 | yes | 137.7 |
| 3 | 10 | 220 | 3.210 | 91901 | yes | 133.2 |
| 4 | 14 | 200 | 2.812 | 82349 | yes | 130.0 |
| 4 | 10 | 180 | 3.125 | 73597 | yes | 127.8 |
| 3 | 12 | 220 | 2.874 | 91901 | yes | 127.1 |
| 3 | 14 | 220 | 2.580 | 91901 | yes | 118.9 |

The choice is 3 turns of 12 um at an outer size of 240 um: L = 3.3367 nH, Q at 2.4 GHz (tt, port 2 grounded) 5.34.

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
| coarse LSB | 5.65 | 53.44 | tt | 33.63 | 90.2 | 9.58 | 24.05 |
| fine | 2 | 13.89 | tt | 4.62 | 168.4 | 2.26 | 2.36 |
| coarse LSB | 5.65 | 53.44 | ss_hot | 38.72 | 47.7 | 10.44 | 28.28 |
| fine | 2 | 13.89 | ss_hot | 5.62 | 84.9 | 2.59 | 3.03 |
| coarse LSB | 5.65 | 53.44 | ff_cold | 28.97 | 159.2 | 8.74 | 20.23 |
| fine | 2 | 13.89 | ff_cold | 3.76 | 310.9 | 1.99 | 1.77 |

The fixed capacitor is two MIMs of 16.185 um in series across P and N: 266.8 fF at tt, 301.0 fF at ss_hot and 234.7 fF at ff_cold.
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
| tt | 2.7294 | 2.0552 | 1.383 to 3.473 | 12.8 | 3.44 | 3.816 | 1.554 | 0.875 |
| ss_hot | 2.5974 | 1.9037 | 1.514 to 4.028 | 15.6 | 1.73 | 3.708 | 0.672 | 0.810 |
| ff_cold | 2.8514 | 2.1968 | 1.235 to 2.872 | 9.5 | 6.56 | 3.836 | 2.781 | 1.406 |

The fine step and the overlap are also held at the crossings of signoff/crossings.toml, and the
step's ceiling without any wiring, where the benches of the schematic stand: the step at most
4.545 MHz with the wiring allowance (9 % under the row) and 4.854 MHz without it (3 % under).
Each corner's fine range must cover its own largest coarse step, as the overlap row asks.

| corner | fmax (GHz) | fmin (GHz) | fine step (MHz) | fine step without wiring (MHz) | overlap (MHz) |
|---|---|---|---|---|---|
| tt | 2.7294 | 2.0552 | 1.383 to 3.473 | 3.811 | 12.8 |
| ss_hot | 2.5974 | 1.9037 | 1.514 to 4.028 | 4.392 | 15.6 |
| ff_cold | 2.8514 | 2.1968 | 1.235 to 2.872 | 3.186 | 9.5 |
| ss_cold | 2.6303 | 1.9418 | 1.493 to 4.055 | 4.437 | 15.2 |
| ff_hot_low | 2.8315 | 2.1806 | 1.222 to 2.815 | 3.139 | 9.5 |
| tt_passive_high | 2.6371 | 1.9297 | 1.553 to 4.274 | 4.679 | 15.7 |
| tt_passive_low | 2.8265 | 2.1907 | 1.200 to 2.747 | 3.044 | 9.9 |

Swing and stress come from transient runs of the pair with the mirror's tail at that corner on
the spiral model, the rest of the tank ideal: ss_hot at coarse 31 and fine 32, ff_cold at coarse 0 and
fine 0, tt at coarse 16 and fine 16. The transient frequency differs from the AC resonance by:

- tt: 2.3500 GHz against 2.3129 GHz, 1.60 %
- ss_hot: 1.8909 GHz against 1.8791 GHz, 0.63 %
- ff_cold: 2.8784 GHz against 2.8965 GHz, -0.63 %

## Pair, tail and mirror

The tail is sized for 0.660 Vpp at the bottom of the band at ss_hot, 10 % over the
swing row. doc/dco.md gives the mismatch runs that set that margin and the mirror's sizes.

- pass 1: pair 190.0 um at 3.500 mA, tail node 0.427 V, bottom of the band 1.8259 GHz; the swing target needs 3.812 mA
- pass 2: pair 160.0 um at 3.656 mA, tail node 0.413 V, bottom of the band 1.9049 GHz; the swing target needs 3.590 mA
- pass 3: pair 170.0 um at 3.623 mA, tail node 0.417 V, bottom of the band 1.8742 GHz; the swing target needs 3.675 mA
- Pair: two nfet_01v8_lvt of 170 um by 0.15 um (34 fingers). At ss_hot and balance gm = 23.67 mS, gds = 1.307 mS, VGS = 0.724 V, tail node 0.416 V.
- Tail: 3.675 mA at ss_hot. The 8.0 by 2.0 um IBIAS diode drives a copy of 2 fingers into a 1:1 pfet_01v8_lvt mirror of 32.0 by 2.0 um, whose output biases a unit diode of 8.0 by 1.0 um; the tail copy is 80 such units (ratio 160 to IBIAS).
- The second stage runs at 2 times IBIAS so that the tail copy's gate is driven from a stiffer node than the IBIAS diode: the tail then settles within tens of nanoseconds when EN switches, where a single stage took hundreds.
- Enable switch: 280 um by 0.15 um (56 fingers) in the copy's source, 24.7 mV at ss_hot, with a replica of 1 / 80 of it, always on, in the unit diode's source.
- tt: the copy gives 3.816 mA with its drain at the tail node's mean in oscillation (0.622 V, 0.482 V at balance) and its source 15.5 mV up, 427 mV over its vdsat.
- ss_hot: the copy gives 3.708 mA with its drain at the tail node's mean in oscillation (0.451 V, 0.416 V at balance) and its source 24.9 mV up, 195 mV over its vdsat.
- ff_cold: the copy gives 3.836 mA with its drain at the tail node's mean in oscillation (0.655 V, 0.557 V at balance) and its source 10.2 mV up, 505 mV over its vdsat.
- Current row: 4.163 mA at ff_cold, the tail with the mirror's 3 sigma (6.0 %) added and the mirror's own 0.097 mA from VDD, against 4.0 mA.

## Budget

The plan's first cut beside the tool's figures. The setting corner is the worst of tt, ss_hot and
ff_cold for the row, and the margin is to the specification's row where there is one.

| quantity | first cut | tool | setting corner | margin to the row |
|---|---|---|---|---|
| L, differential | 3.0 nH | 3.337 nH | - | - |
| inductor series R at 2.4 GHz | 6.5 ohm tt, 8.6 to 10 ss_hot, 3.9 ff_cold | 6.33 tt, 9.49 ss_hot, 4.02 ff_cold | ss_hot | - |
| tank rails at 2.4 GHz, each | 0.47 ohm tt (100 um of 10 um met4) | 0.228 tt, 0.349 ss_hot, 0.148 ff_cold (100 um of 20 um met4) | ss_hot | - |
| tank C, differential | 1.16 to 1.88 pF | 1.019 to 1.797 pF at tt | tt | - |
| coarse range | 2.12 to 2.70 GHz at tt | 2.055 to 2.729 GHz at tt; fmax 2.5974 GHz, fmin 2.1968 GHz | ss_hot (fmax), ff_cold (fmin) | +3.9 % (fmax), +4.5 % (fmin) |
| coarse LSB | 23 fF differential | 24.05 fF at tt | ff_cold | - |
| fine step | 2.45 fF, 1.4 to 2.9 MHz | 2.36 fF at tt, 1.235 to 4.028 MHz | ff_cold (least), ss_hot (greatest) | +147 % (least), +19 % (greatest) |
| overlap of fine range and coarse step | above 0 with 30 % DNL | 9.5 MHz; at ff_cold the fine range is 31 % over the largest coarse step | ff_cold | 9.5 MHz over 0 |
| tank R, differential | 165 ohm ss_hot, 270 tt, 520 ff_cold | 153 ss_hot (coarse 31), 311 tt (16), 584 ff_cold (0); 163 at ss_hot without the rails | ss_hot | - |
| tail current | 3.5 mA, 3.7 at most | 3.836 mA, 4.163 with 3 sigma and the mirror's branches | ff_cold | -4.1 % |
| swing | 0.7 Vpp ss_hot, at most 2.3 ff_cold | 0.672 Vpp ss_hot, 1.554 tt, 2.781 ff_cold | ss_hot | +12.1 % |
| small-signal loop gain | at least 1.65 ss_hot | 1.73 ss_hot, 3.44 tt, 6.56 ff_cold; 1.83 at ss_hot without the rails | ss_hot | +15 % |
| start-up | under 50 ns ss_hot | 8.2 ns from the thermal level | ss_hot | - |
| device voltage | at most 1.4 V ff_cold | 1.406 V | ff_cold | +22 % |
| area | 0.093 mm2 | 0.1023 mm2 (spiral field and a 30000 um2 core) | - | +15 % |
| tank Q (stretch) | not reached | 6.55 at tt, 2.399 GHz (code 12), tail off | tt | -18 % |
| phase noise at 1 MHz | -116 dBc/Hz by Leeson, F = 3 | -120.8 dBc/Hz by Leeson, F = 3, at tt | tt | +15.8 dB |

## Differences from the first cut

- The tank R at ff_cold is 584 ohm against 520. The eddy loss of the tool's spiral is held back by the eddy loop's own inductance, most at ff_cold, where the first cut scaled it as 1/rho.
- The swing at ff_cold is 2.781 Vpp against up to 2.3. The tail is set by the swing at ss_hot, and the tank at ff_cold is more resistive than the first cut's.


## Tank Q and a met4 strap

The loaded tank Q with the tail off is 6.55 at tt and 2.399 GHz, against the stretch row's 8.
With met4 strapped under every met5 turn, joined all along, the turns' line resistance is that of
the two layers in parallel and met4 faces the substrate. In the pi model's closed form (CT open) the
tank Q goes from 6.40 to 8.20 at the same frequency, with the same bank and load. Nothing is
drawn for the strap yet.

