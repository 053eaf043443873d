# Sizing of the DCO

## Spiral

The choice is 3 turns of 14 um at an outer size of 240 um.

## Bank

Each unit is a MIM of the given side on each tank node, the bottom plates joined by an
nfet_01v8_lvt switch.

| unit | MIM side (um) | switch (um) | corner | C on (fF) | Q on | C off (fF) | step (fF) |
|---|---|---|---|---|---|---|---|
| coarse LSB | 6 | 60 | tt | 30.00 | 80.0 | 10.00 | 20.00 |
| fine | 2 | 8 | tt | 4.00 | 100.0 | 2.00 | 2.00 |
| coarse LSB | 6 | 60 | ss_hot | 34.00 | 40.0 | 11.00 | 23.00 |
| fine | 2 | 8 | ss_hot | 4.50 | 50.0 | 2.50 | 2.00 |
| coarse LSB | 6 | 60 | ff_cold | 26.00 | 150.0 | 9.00 | 17.00 |
| fine | 2 | 8 | ff_cold | 3.50 | 190.0 | 1.50 | 2.00 |

The fixed capacitor is two MIMs of 18.5 um in series across P and N: 300.0 fF at tt, 350.0 fF at ss_hot and 250.0 fF at ff_cold.
Without it the LSB that reaches the bottom of the band would leave the top far above the band.

## Band, loop gain and swing by corner

| corner | fmax (GHz) | fmin (GHz) |
|---|---|---|
| tt | 2.7248 | 2.0682 |
