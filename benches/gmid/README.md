# gm/ID tables

The DCO is sized from gm/ID tables of the kit's nfet_01v8_lvt and pfet_01v8_lvt. `make gmid` runs
`tclsh benches/gmid/sweep.tcl` into build/gmid/, and lib/pespiral/gmid.tcl reads and looks up the
tables.

## Sweep

We run one ngspice deck per device, corner (tt, ss, ff) and temperature (-40, 27, 125 C), each in
its own folder under build/gmid/runs/ with one thread, and spread the runs over `nproc` jobs. A
deck loads the kit's combined/sky130.lib.spice once and holds one single-finger instance per
length and VDS, all on one gate source that is swept from 0 to 1.2 V in 10 mV. The nfet's source
and bulk are at ground, the pfet's at a 1.2 V rail, and for the pfet the swept voltages are VSG
and VSD. The full sweep takes about 15 s on 8 cores.

| option | default |
|---|---|
| `-out DIR` | build/gmid |
| `-work DIR` | OUT/runs |
| `-finger_w UM` | 5 |
| `-jobs N` | `nproc` |
| `-devices` | nfet_01v8_lvt pfet_01v8_lvt |
| `-corners` | tt ss ff |
| `-temps` | -40 27 125 |
| `-lengths` | nfet 0.15 0.18 0.25 0.5 1 2, pfet least 0.5 1 2 |
| `-vds` | 0.3 0.6 0.9 |

`least` stands for the device's least length in the kit's model bins. Those of pfet_01v8_lvt
start at L 0.35 um, so the pfet has no table at 0.15 um. Every length and the finger width must
fall in a bin of the kit's models, or the driver stops before any run.

Each run's folder holds the kit's spinit as .spiceinit. Its hsa mode makes ngspice bin a device
by its finger width, so a device of 4 fingers of 5 um uses the same bin as the table's single
5 um finger. Without it the 20 um device falls into the W >= 7 um bins and carries about 11 %
more current at VGS 0.8 V. A run whose log lacks the hsa note fails.

A run that fails, a missing or non-finite value, or a table that does not read back fails the
driver, and no table of that sweep is written.

## Tables

A table is named DEVICE_CORNER_TEMP.tbl, with -40 C written as n40. Its header gives the kit,
device, corner, temperature and finger width, and its rows run by length, then VDS, then VGS.

| column | unit | taken from |
|---|---|---|
| `l_um` | um | |
| `vds` | V | VSD for the pfet |
| `vgs` | V | VSG for the pfet |
| `id_per_w` | A/um | BSIM4 `id` over the finger width |
| `gm_id` | 1/V | `gm` / `id` |
| `gm_gds` | | `gm` / `gds` |
| `cgg_per_w` | F/um | `cgg + cgso + cgdo + cgbo` over the width |
| `cdd_per_w` | F/um | `cdd + cgdo + capbd` over the width |

The pfet's values are magnitudes.

Note the following when using the tables:

- gm and gds are those of the inner BSIM4 device. The kit places 0.14/W squares of diffusion in
  series with source and drain, so the gm seen at the terminals is lower. At tt, 27 C and the
  least length it is below by less than 1 % at VGS 0.5 V, 2 to 3 % at 0.8 V and 4 % at 1.2 V.
- The instances keep the kit's default ad = as = pd = ps = 0. Cdd therefore holds the intrinsic
  and overlap capacitance and the junction along the gate edge only. The drain diffusion's area
  and outer perimeter must be added from the layout.
- The finger width sets the bin. Devices with much narrower fingers use other bins and are not
  described by the 5 um tables.
- gm/ID peaks at VGS 0 in every table, so the whole VGS range is the branch that `vgs_for` and
  `size` search.

## Library

| call | returns |
|---|---|
| `pespiral::gmid::read PATH` | table dict: header figures, `lengths`, `vds`, `vgs` and the data |
| `pespiral::gmid::load DIR DEVICE CORNER TEMP` | the table of DIR/DEVICE_CORNER_TEMP.tbl, header checked |
| `pespiral::gmid::at TABLE L VDS VGS` | dict of the five quantities, linear in VGS and VDS |
| `pespiral::gmid::vgs_for TABLE L VDS GM_ID` | VGS on the falling side of the gm/ID peak |
| `pespiral::gmid::size TABLE L VDS GM_ID ID` | dict `w_um vgs` |
| `pespiral::gmid::gm_id_for TABLE L VDS ID_PER_W` | gm/ID at a current density |

L must be one of the table's lengths. A lookup outside the table is an error that names the table
and the bound, and a table with a bad header, a garbled or short line, a row off the grid, a
missing row, a value that is not a positive finite number or another kit is refused with its file
and line. tests/gmid.test checks one point of each device against a separate 4-finger simulation.
