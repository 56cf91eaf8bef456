MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG = signoff/sram6t.toml
JOBS ?= $(shell nproc)

CELL = asaki_sram6t
SIZES = layout/sizes.tcl

.PHONY: all model schematic layout sets lef views bitline benches sweep libs test signoff bench clean

all: model schematic layout lef signoff

# the device model and its fit, a Tcl extension against the stubs library
TCL_CONFIG ?= $(firstword $(wildcard /usr/lib/x86_64-linux-gnu/tcl8.6/tclConfig.sh /usr/lib/tcl8.6/tclConfig.sh /usr/lib/tclConfig.sh))
TCL_INCLUDE = $(shell . $(TCL_CONFIG) && echo $$TCL_INCLUDE_SPEC)
TCL_STUB = $(shell . $(TCL_CONFIG) && echo $$TCL_STUB_LIB_SPEC)
CFLAGS = -O2 -std=c99 -Wall -Wextra -fPIC -pthread -DUSE_TCL_STUBS
MODEL_SOURCES = csrc/ekv.c csrc/fit.c csrc/cell.c csrc/signals.c csrc/asaki.c
# the version of the model, its fit and their Tcl commands, which a library or device file records
METHOD = $(shell cat csrc/ekv.h csrc/ekv.c csrc/fit.h csrc/fit.c csrc/asaki.c | sha256sum | cut -c1-16)

model: build/lib/asakimodel.so

build/lib/asakimodel.so: $(MODEL_SOURCES) csrc/ekv.h csrc/fit.h csrc/cell.h csrc/signals.h
	@test -n "$(TCL_CONFIG)" || { echo "no tclConfig.sh: install tcl-dev"; exit 1; }
	mkdir -p build/lib
	$(CC) $(CFLAGS) -DASAKI_METHOD='"$(METHOD)"' $(TCL_INCLUDE) -shared -o $@.tmp $(MODEL_SOURCES) $(TCL_STUB) -lm -pthread
	mv $@.tmp $@

schematic: build/cells/$(CELL).spice

build/cells/$(CELL).spice: layout/schematic.tcl $(SIZES)
	mkdir -p build/cells
	tclsh layout/schematic.tcl $(SIZES) > $@.tmp
	mv $@.tmp $@

layout: build/layout/$(CELL).gds build/layout/$(CELL)_2x2.gds

build/layout/$(CELL).gds build/lef/$(CELL).lef &: layout/$(CELL).tcl layout/geometry.tcl layout/magic.tcl $(SIZES)
	mkdir -p build/layout build/lef
	$(MAGIC) layout/$(CELL).tcl > build/layout/$(CELL).magic.log 2>&1 </dev/null || { tail -20 build/layout/$(CELL).magic.log; exit 1; }
	test -s build/layout/$(CELL).gds && test -s build/lef/$(CELL).lef

# the 2x2 array in its four orientations, with its schematic
build/layout/$(CELL)_2x2.gds build/layout/$(CELL)_2x2.spice &: layout/array.tcl layout/magic.tcl build/layout/$(CELL).gds
	$(MAGIC) layout/array.tcl > build/layout/$(CELL)_2x2.magic.log 2>&1 </dev/null || { tail -20 build/layout/$(CELL)_2x2.magic.log; exit 1; }
	test -s build/layout/$(CELL)_2x2.gds && test -s build/layout/$(CELL)_2x2.spice

# the size sets of layout/sets/, each drawn as CELL_NAME with its 2x2 array and
# schematic in build/sets/NAME/, which the signoff configuration lists
SETS = $(basename $(notdir $(wildcard layout/sets/*.tcl)))
sets: $(foreach set,$(SETS),build/sets/$(set)/$(CELL)_$(set)_2x2.gds)

define set_rule
build/sets/$(1)/$(CELL)_$(1)_2x2.gds: layout/sets/$(1).tcl layout/$(CELL).tcl layout/array.tcl layout/magic.tcl layout/geometry.tcl layout/schematic.tcl
	mkdir -p build/sets/$(1)
	tclsh layout/schematic.tcl layout/sets/$(1).tcl $(CELL)_$(1) > build/sets/$(1)/$(CELL)_$(1).spice
	ASAKI_SIZES=layout/sets/$(1).tcl ASAKI_CELL=$(CELL)_$(1) ASAKI_OUT=build/sets/$(1) $(MAGIC) layout/$(CELL).tcl > build/sets/$(1)/magic.log 2>&1 </dev/null || { tail -20 build/sets/$(1)/magic.log; exit 1; }
	ASAKI_SIZES=layout/sets/$(1).tcl ASAKI_CELL=$(CELL)_$(1) ASAKI_OUT=build/sets/$(1) $(MAGIC) layout/array.tcl > build/sets/$(1)/array.log 2>&1 </dev/null || { tail -20 build/sets/$(1)/array.log; exit 1; }
	test -s build/sets/$(1)/$(CELL)_$(1).gds && test -s build/sets/$(1)/$(CELL)_$(1)_2x2.gds
endef
$(foreach set,$(SETS),$(eval $(call set_rule,$(set))))

lef: build/lef/$(CELL).lef

# copies the generated views over the committed ones after a change of sizes or layout
views: schematic layout
	cp build/cells/$(CELL).spice cells/$(CELL).spice
	cp build/lef/$(CELL).lef lef/$(CELL).lef

# the bit-line capacitance of one extracted cell
bitline: layout
	tclsh benches/bitline.tcl

# the bit-line capacitance of one cell inside a column of each drawn set, BL0 of
# two stacked 2x2 arrays less BL0 of one, for the estimate's tests in tests/bitline.test
.PHONY: bitline-sets
bitline-sets: layout sets
	tclsh benches/bitline.tcl -array -cell $(CELL) -sizes $(SIZES) -extract build/bitline-sets/shipped/extract -dir build/bitline-sets/shipped/run \
		-output tests/cases/bitline/shipped.bitline
	for set in $(SETS); do \
		tclsh benches/bitline.tcl -array -cell $(CELL)_$$set -sizes layout/sets/$$set.tcl -extract build/bitline-sets/$$set/extract \
			-dir build/bitline-sets/$$set/run -output tests/cases/bitline/$$set.bitline || exit 1; \
	done

benches: schematic layout
	signoff run $(CONFIG) --only spec

sweep:
	mkdir -p build/sweep
	tclsh benches/sweep.tcl benches/plans/write_corner.tcl -jobs $(JOBS) -dir build/sweep/write_corner > build/sweep/write_corner.txt
	tclsh benches/sweep.tcl benches/plans/finalists.tcl -jobs $(JOBS) -dir build/sweep/finalists > build/sweep/finalists.txt
	tclsh benches/sweep.tcl benches/plans/margin.tcl -jobs $(JOBS) -dir build/sweep/margin > build/sweep/margin.txt

# the device libraries committed as test fixtures, outside CI. A library whose
# rejected samples exceed the limit is still written and copied, and make fails.
libs: model
	mkdir -p tests/fixtures/lib
	rm -rf build/libs
	status=0; \
	bin/asaki lib build -dev nfet_01v8_lvt -w 0.42 -l 0.15 -samples 200 -seed 11 -jobs $(JOBS) -dir build/libs || status=1; \
	bin/asaki lib build -dev pfet_01v8_lvt -w 0.42 -l 0.35 -samples 200 -seed 12 -jobs $(JOBS) -dir build/libs || status=1; \
	cp build/libs/lib/*.csv tests/fixtures/lib/; \
	exit $$status

test: model schematic layout sets
	tclsh tests/all.tcl

signoff: schematic layout sets
	signoff run $(CONFIG)

# lib build against its parse bound on every core, cell eval on one job and on every core
# beside the ngspice loop, check of 40 samples on every core, then the CPU time of a whole
# CI run on two cores. Each goes on when one before it fails or is over its budget
bench: model
	mkdir -p build/bench
	status=0; \
	tclsh benches/speed/lib_build.tcl -jobs $(JOBS) -dir build/bench/lib > build/bench/lib_build.txt || status=1; \
	tail -3 build/bench/lib_build.txt; \
	tclsh benches/speed/cell_eval.tcl -jobs $(JOBS) -dir build/bench/cell > build/bench/cell_eval.txt || status=1; \
	cat build/bench/cell_eval.txt; \
	tclsh benches/speed/check.tcl -jobs $(JOBS) -dir build/bench/check > build/bench/check.txt || status=1; \
	cat build/bench/check.txt; \
	/usr/bin/time -v -o build/bench/ci.time taskset -c 0,1 bash .ci/run > build/bench/ci.out 2>&1 || status=1; \
	grep -E 'User time|System time|Elapsed' build/bench/ci.time; \
	exit $$status

clean:
	rm -rf build
