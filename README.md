# pespiral

pespiral is a Tcl tool that sizes on-chip spiral inductors and the LC tanks built on them, and the
blocks that it carries to sign-off on SKY130. The first block is a cross-coupled LC DCO near 2.4 GHz
at 1.2 V for an all-digital PLL. Its symmetric met5 spiral with a centre tap is described by the tool,
drawn by Magic from that description and judged by `signoff`.

## Commands

| command | does |
|---|---|
| `make` | writes the spiral geometry, its pi and three-port models at 2.4 GHz with the model report, the tank rails' subcircuit, the spiral cell's schematic and its layout (Magic, .mag and GDS), the layouts of the bank cells (dco_unit_coarse, dco_unit_fine, dco_fixed and dco_banks, drawn by magic/units.tcl and magic/banks.tcl with the kit's device generators) and of dco_core (magic/core.tcl), the core's extraction with its fingers joined, and the xschem netlists of dco_core and dco into build/ from design/dco_sizes.tcl |
| `make test` | runs the unit tests (tests/all.tcl, the test files side by side on every core that the process may use, or PESPIRAL_JOBS of them), the spacing check (magic/spacing.tcl) on the spiral's layout and our own centroid check of the coarse bits in dco_banks and of the pair and the tail copy in dco_core, then `signoff run signoff/dco.toml` on what `make` built |

`make test` needs `make` first; it runs it itself. .ci/run installs the Debian packages, then runs
both and prints signoff/pending.

The tool itself:

```
bin/pespiral geometry -sizes design/dco_sizes.tcl -o build/spiral/dco_spiral.geo
bin/pespiral inductance -sizes design/dco_sizes.tcl
bin/pespiral netlist -geometry build/spiral/dco_spiral.geo -cell dco_spiral -o build/netlist/dco_spiral.spice
bin/pespiral model -geometry build/spiral/dco_spiral.geo -f 2.4 -corners signoff/dco.limits.toml -o build/spiral
bin/pespiral rails -layout build/layout/dco_core.mag -f 2.4 -o build/spiral/dco_rails.spice
bin/pespiral readback -layout build/layout/dco_spiral.mag -geometry build/spiral/dco_spiral.geo
bin/pespiral centroid -layout build/layout/dco_banks.mag -sets magic/dco_banks.sets -axis y
bin/pespiral centroid -layout build/layout/dco_core.mag -sets magic/dco_core.sets -axis x
bin/pespiral fingers -netlist build/extracted/dco_core.spice -schematic build/netlist/dco_core.spice -cell dco_core -o build/extracted/dco_core_fingers.spice
bin/pespiral pair -fitted tests/fixtures/series_pair_table2.txt
bin/pespiral pair -sizes design/dco_sizes.tcl turns 5 outer 256 width 10 spacing 2 -distances "20 100"
bin/pespiral choose -sizes design/dco_sizes.tcl -f 2.4 -area 78000 -o design/spiral_choice.md
```

`model` prints L, the series resistance, Cox, Csub, Rsub, Cs, Q and the self-resonance over frequency,
then Q at each corner of the limits file and with the substrate swept, and writes the subcircuits
CELL_pi.spice and, for a centre-tapped spiral, CELL_3port.spice. `rails` writes the two tank rails
between the spiral and the core as one subcircuit, dco_rails, that every bench places between the
spiral model and OUTP and OUTN. With -layout it reads the met4 under the OUTP and OUTN labels of the
core's layout, through its subcells, and with -sizes it takes the sizes file's rails group (met4
length, width and gap), which stays the sizing's budget.
`readback` recomputes L from the drawn
layout and fails when it differs from the model's by more than 1 %. doc/spiral_model.md describes the
model and its checks. `centroid` reads a Magic layout, groups the instances of each set named in a
sets file, and fails when a set's centroid lies off the cell's axis by more than half the unit pitch;
doc/dco.md gives the bank's and the core's figures. `fingers` joins the fingers of each MOSFET
in Magic's extraction into one device with m, at each side's mean area and perimeter, and names
each joined device as the schematic does where its nets match; `make` writes the core's extraction
(`signoff extract`) and that joined netlist, which signoff/dco.toml gives the benches. `pair` runs the series-pair crosstalk model, on the reference's fitted set or
on our own coils at each spacing, and prints the differential resonance and K over frequency. `choose`
compares a symmetric spiral with a series pair for a target L and frequency (`make choose` writes
design/spiral_choice.md). doc/series_pair.md describes both.

`make crossings` runs the fine bench, outside CI, at the corners that signoff/crossings.toml adds to
the specification's: ss at -40 C, ff at 125 C and 1.14 V, and tt transistors with the passives at
either end.

`make size` sizes the DCO from the locked limits, the gm/ID tables of nfet_01v8_lvt and
pfet_01v8_lvt (`make gmid`, into build/gmid/) and the spiral model, and rewrites
design/dco_sizes.tcl and design/sizing.md. It holds the fine step and the overlap at the crossings
of signoff/crossings.toml too, and takes the least MIM side from the kit's Magic generator. It
keeps the sizes file's winding (turns, width, outer size, strap and shield) and sizes the rest
around it; `make size WINDING=search` searches the turns, width and outer size again. `make` never
runs it, so the sizes are committed.

The spiral's geometry takes `strap met4` (met4 under the turns, joined by via4 all along, kept clear
of the markers, underpasses and via pads) and `shield li1` (a patterned li1 ground shield under the
spiral, tied to the guard ring at one point); doc/spiral_cell.md draws them and doc/spiral_model.md
models them. The design has both; doc/dco.md records the attempts that chose them.

Parameters can be given after the options as name and value pairs (`turns 2 outer 180`). A bad
parameter is refused with a message that names the parameter and the rule.

## Tools

The project needs, on PATH: tclsh 8.6, make, patch, python3 with NumPy, xschem, Magic, Netgen, KLayout, ngspice and `signoff`,
with the SKY130 PDK under `$PDK_ROOT` (default /opt/pdk, `$PDK` sky130A).

`signoff` is the project's sign-off. Its configuration is signoff/dco.toml, which includes
signoff/dco.limits.toml, the locked specification. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason.

## Layout of the repository

| folder | holds |
|---|---|
| bin/ | the `pespiral` command |
| lib/pespiral/ | the Tcl package: tech, geometry, inductance, netlist, parasitics, loss, quality, pimodel, corners, readback, pair, choose, gmid, rails, centroid, fingers, and the DCO's sizing in dco/ (the design's figures, the core's devices and cards, the ngspice runs, the tank and band, the bank, the sizing, and the report with its template report.md.in) |
| magic/ | Magic generators and the spacing check |
| xschem/ | the schematics of dco_core and dco; xschem/banks.tcl types out the bank's schematics and symbols (`tclsh xschem/banks.tcl`, into xschem/ or the folder given), and xschem/sizes.tcl gives the schematics their sizes from design/dco_sizes.tcl, or from the file that make's SIZES names |
| benches/ | the DCO's startup, coarse, fine, tank and noise decks and the mismatch decks finemc and startupmc, with their post scripts (doc/dco.md) |
| benches/gmid/ | the gm/ID sweep of the kit's low-Vt devices |
| benches/study/ | studies run by hand: the bias-mirror mismatch (`tclsh benches/study/mirror_mismatch.tcl`), the reference's 7.5-turn example (`tclsh benches/study/planar_example.tcl`) and the spiral's own Q over the sizing's grid of windings, bare, strapped and shielded (`tclsh benches/study/spiral_q_grid.tcl`) |
| design/ | the sizes of the DCO, the sizing report and the choice of spiral |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests (tcltest, tests/neumann.py for the inductance and tests/peec.py, a filament solve of the series resistance), their cases and the planted faults; `make check-model` runs the model's tests alone and `make filament` the comparison with the filament solve |
| doc/ | design notes and the review table |
