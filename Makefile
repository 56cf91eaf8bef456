MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG = signoff/sram6t.toml
JOBS ?= $(shell nproc)

CELL = asaki_sram6t
SIZES = layout/sizes.tcl

.PHONY: all schematic layout lef views benches sweep test signoff bench clean

all: schematic layout lef signoff

schematic: build/cells/$(CELL).spice

build/cells/$(CELL).spice: layout/schematic.tcl $(SIZES)
	mkdir -p build/cells
	tclsh layout/schematic.tcl $(SIZES) > $@.tmp
	mv $@.tmp $@

layout: build/layout/$(CELL).gds

build/layout/$(CELL).gds build/lef/$(CELL).lef &: layout/$(CELL).tcl layout/geometry.tcl $(SIZES)
	mkdir -p build/layout build/lef
	$(MAGIC) layout/$(CELL).tcl > build/layout/$(CELL).magic.log 2>&1 </dev/null || { tail -20 build/layout/$(CELL).magic.log; exit 1; }
	test -s build/layout/$(CELL).gds && test -s build/lef/$(CELL).lef

lef: build/lef/$(CELL).lef

# copies the generated views over the committed ones after a change of sizes or layout
views: schematic layout
	cp build/cells/$(CELL).spice cells/$(CELL).spice
	cp build/lef/$(CELL).lef lef/$(CELL).lef

benches: schematic layout
	signoff run $(CONFIG) --only spec

sweep:
	mkdir -p build/sweep
	tclsh benches/sweep.tcl benches/plans/write_corner.tcl -jobs $(JOBS) -dir build/sweep/write_corner > build/sweep/write_corner.txt
	tclsh benches/sweep.tcl benches/plans/finalists.tcl -jobs $(JOBS) -dir build/sweep/finalists > build/sweep/finalists.txt
	tclsh benches/sweep.tcl benches/plans/margin.tcl -jobs $(JOBS) -dir build/sweep/margin > build/sweep/margin.txt

test: schematic layout
	tclsh tests/all.tcl

signoff: schematic layout
	signoff run $(CONFIG)

# CPU time of a whole CI run on two cores
bench:
	mkdir -p build/bench
	/usr/bin/time -v -o build/bench/ci.time taskset -c 0,1 bash .ci/run > build/bench/ci.out 2>&1
	grep -E 'User time|System time|Elapsed' build/bench/ci.time

clean:
	rm -rf build
