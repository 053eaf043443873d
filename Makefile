PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
TOOL = bin/pespiral lib/pespiral/pkgIndex.tcl $(wildcard lib/pespiral/*.tcl lib/pespiral/dco/*.tcl) \
	lib/pespiral/dco/report.md.in
SIZES = design/dco_sizes.tcl

XSCHEM = PESPIRAL_SIZES=$(abspath $(SIZES)) \
	xschem -n -s -q -x --rcfile $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc \
	--tcl "set top_is_subckt 1; set undo_type memory; source sizes.tcl"
SCHEMATICS = $(wildcard xschem/*.sch xschem/*.sym) xschem/sizes.tcl $(SIZES)

UNITS = dco_unit_coarse dco_unit_fine dco_fixed

all: layouts build/extracted/dco_core_fingers.spice

# Everything but the core's extraction, which refuses a layout that does not match its schematic
layouts: build/netlist/dco_spiral.spice build/layout/dco_spiral.mag build/spiral/dco_spiral_model.txt \
	build/spiral/dco_rails.spice build/netlist/dco_core.spice build/netlist/dco.spice \
	$(UNITS:%=build/layout/%.mag) build/layout/dco_banks.mag build/layout/dco_core.mag

build/spiral/dco_spiral.geo: $(SIZES) $(TOOL)
	bin/pespiral geometry -sizes $(SIZES) -o $@

build/netlist/dco_spiral.spice: build/spiral/dco_spiral.geo $(TOOL)
	bin/pespiral netlist -geometry $< -cell dco_spiral -o $@

# xschem exits 0 where it could not netlist: with no netlist, with "IS MISSING" for an instance
# whose symbol it did not find, and with "=?" for a size that its tcleval could not evaluate. The
# netlist is therefore removed first and looked at after.
build/netlist/dco_core.spice build/netlist/dco.spice: build/netlist/%.spice: $(SCHEMATICS)
	mkdir -p build/netlist
	rm -f $@
	cd xschem && $(XSCHEM) -o ../build/netlist $*.sch >../build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; echo "xschem wrote no $@"; exit 1; }
	@! grep -n 'IS MISSING' $@ || { rm -f $@; echo "xschem found no symbol for the instances above in $@"; exit 1; }
	@! grep -n '=?' $@ || { rm -f $@; echo "xschem could not evaluate the sizes above in $@"; exit 1; }

# The report on stdout, the pi and three-port models at 2.4 GHz beside it
build/spiral/dco_spiral_model.txt: build/spiral/dco_spiral.geo signoff/dco.limits.toml $(TOOL)
	bin/pespiral model -geometry $< -f 2.4 -corners signoff/dco.limits.toml -cell dco_spiral \
		-o build/spiral >$@.tmp
	mv $@.tmp $@

# The two tank rails between the spiral model and the core, for every bench, as the core's layout
# draws them. The sizes file's budget stays the sizing's.
build/spiral/dco_rails.spice: build/layout/dco_core.mag $(TOOL)
	bin/pespiral rails -layout $< -f 2.4 -o $@

# Magic exits 0 after a script error, so the layout is removed first and looked for after
build/layout/dco_spiral.mag: build/spiral/dco_spiral.geo magic/spiral.tcl magic/draw.tcl lib/pespiral/geometry.tcl
	mkdir -p build/layout
	rm -f $@ build/gds/dco_spiral.gds
	PESPIRAL_GEOMETRY=$< PESPIRAL_CELL=dco_spiral PESPIRAL_OUT=build \
		$(MAGIC) magic/spiral.tcl </dev/null >build/layout/dco_spiral.log 2>&1
	@test -s $@ && test -s build/gds/dco_spiral.gds || \
		{ tail -20 build/layout/dco_spiral.log; echo "magic did not write $@"; exit 1; }

# The bank's cells, drawn from the sizes with the kit's device generators. The units share the kit
# cells that they place, so they are drawn one at a time.
$(UNITS:%=build/layout/%.mag): build/layout/%.mag: $(SIZES) magic/units.tcl magic/draw.tcl lib/pespiral/mag.tcl
	mkdir -p build/layout build/gds
	rm -f $@ build/gds/$*.gds
	PESPIRAL_SIZES=$(SIZES) PESPIRAL_CELL=$* PESPIRAL_OUT=build \
		$(MAGIC) magic/units.tcl </dev/null >build/layout/$*.log 2>&1
	@test -s $@ && test -s build/gds/$*.gds || \
		{ tail -20 build/layout/$*.log; echo "magic did not write $@"; exit 1; }

build/layout/dco_unit_fine.mag: | build/layout/dco_unit_coarse.mag
build/layout/dco_fixed.mag: | build/layout/dco_unit_fine.mag

build/layout/dco_banks.mag: $(UNITS:%=build/layout/%.mag) $(SIZES) magic/banks.tcl magic/draw.tcl \
		lib/pespiral/mag.tcl
	rm -f $@ build/gds/dco_banks.gds
	PESPIRAL_SIZES=$(SIZES) PESPIRAL_OUT=build $(MAGIC) magic/banks.tcl </dev/null >build/layout/dco_banks.log 2>&1
	@test -s $@ && test -s build/gds/dco_banks.gds || \
		{ tail -20 build/layout/dco_banks.log; echo "magic did not write $@"; exit 1; }

# The core beside the spiral cell: the pair, the tail and bias rows, and dco_banks as a subcell on
# the rails from the spiral's pins, placed from the spiral's geometry
build/layout/dco_core.mag: build/layout/dco_banks.mag build/spiral/dco_spiral.geo $(SIZES) magic/core.tcl \
		magic/draw.tcl lib/pespiral/geometry.tcl lib/pespiral/mag.tcl
	rm -f $@ build/gds/dco_core.gds
	PESPIRAL_SIZES=$(SIZES) PESPIRAL_GEOMETRY=build/spiral/dco_spiral.geo PESPIRAL_OUT=build \
		$(MAGIC) magic/core.tcl </dev/null >build/layout/dco_core.log 2>&1
	@test -s $@ && test -s build/gds/dco_core.gds || \
		{ tail -20 build/layout/dco_core.log; echo "magic did not write $@"; exit 1; }

# The core's extraction for the benches: signoff's own, with each device's fingers joined
build/extracted/dco_core.spice: build/layout/dco_core.mag build/netlist/dco_core.spice signoff/dco.toml
	rm -f $@
	signoff extract -D core_extracted= --out build/extract signoff/dco.toml dco_core
	@test -s $@ || { echo "signoff extract wrote no $@"; exit 1; }

build/extracted/dco_core_fingers.spice: build/extracted/dco_core.spice $(TOOL)
	bin/pespiral fingers -netlist $< -schematic build/netlist/dco_core.spice -cell dco_core -o $@

# Each part prints its own time for the CI log
unit: gmid
	@start=$$(date +%s); tclsh tests/all.tcl; status=$$?; \
		echo "time: unit tests $$(( $$(date +%s) - start )) s"; exit $$status

# The choice between a symmetric spiral and a series pair for the DCO's L, committed like the sizes.
# The spiral's share of the area is the sizing's: 90 % of the 120000 um2 row less a 30000 um2 core.
choose:
	bin/pespiral choose -sizes $(SIZES) -f 2.4 -area 78000 -o design/spiral_choice.md

# gm/ID tables of the low-Vt devices for the DCO's sizing, run by hand
gmid: build/gmid/stamp

build/gmid/stamp: $(wildcard benches/gmid/*.tcl) lib/pespiral/gmid.tcl \
		$(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice
	@rm -f $@; start=$$(date +%s); tclsh benches/gmid/sweep.tcl -out build/gmid; status=$$?; \
		echo "time: gmid $$(( $$(date +%s) - start )) s"; test $$status -eq 0 && touch $@

# The sizing rewrites the committed sizes and report; make never runs it
# The winding is kept as the sizes file has it, because the strap and shield were chosen by the tank
# Q attempts of doc/dco.md and the spiral cell is drawn from it. WINDING=search searches it again.
WINDING ?= keep

size: gmid
	@start=$$(date +%s); bin/pespiral size -limits signoff/dco.limits.toml -gmid build/gmid -sizes $(SIZES) \
		-crossings signoff/crossings.toml -winding $(WINDING) -o $(SIZES) -report design/sizing.md -work build/size; status=$$?; \
		echo "time: size $$(( $$(date +%s) - start )) s"; exit $$status

# The spiral model's own tests, which the fault cox_csub_swapped must fail
check-model:
	@tclsh tests/all.tcl -files "parasitics loss quality pimodel"

# The series R of the model against our own filament solve, with the solve's own checks
filament:
	@tclsh tests/all.tcl -files "peec filament"

# The spacing and guard-ring check of every layout that holds the spiral. Magic exits 0 after a
# script error, so a layout passes only on exit status 0 with the check's PASS line last in its log.
SPIRAL_LAYOUTS = build/layout/dco_spiral.mag

spacing: all
	@start=$$(date +%s); status=0; \
	for layout in $(SPIRAL_LAYOUTS); do \
		log=$${layout%.mag}.spacing.log; \
		PESPIRAL_LAYOUT=$$layout $(MAGIC) magic/spacing.tcl </dev/null >$$log 2>&1; code=$$?; \
		grep '^spacing:' $$log; \
		test $$code -eq 0 && tail -1 $$log | grep -q '^spacing: PASS' || \
			{ echo "$$layout fails the spacing check (exit status $$code, log $$log)"; status=1; }; \
	done; \
	echo "time: spacing $$(( $$(date +%s) - start )) s"; exit $$status

# Our own centroid check of the coarse bits along the bank's rails, and of the pair and the tail
# copy across the core
centroid: build/layout/dco_banks.mag build/layout/dco_core.mag
	@bin/pespiral centroid -layout build/layout/dco_banks.mag -sets magic/dco_banks.sets -axis y
	@bin/pespiral centroid -layout build/layout/dco_core.mag -sets magic/dco_core.sets -axis x

test: all unit spacing centroid
	@start=$$(date +%s); signoff run signoff/dco.toml; status=$$?; \
		echo "time: signoff $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf build

.PHONY: all layouts unit check-model filament choose gmid size spacing centroid test clean crossings

# The crossings of the specification's ranges, outside CI: the fine bench, the shortest that judges
# binding rows, at each corner that signoff/crossings.toml adds
CROSSINGS = ss_cold ff_hot_low tt_passive_high tt_passive_low

# A corner that misses a row does not stop the others; the target fails at the end
crossings: all
	@status=0; for corner in $(CROSSINGS); do \
		signoff sim signoff/crossings.toml fine --corner $$corner --schematic || status=1; \
	done; exit $$status
