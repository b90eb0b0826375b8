SIGNOFF ?= signoff
CONFIG := signoff/nastrel.toml

.PHONY: all function test trim trim_seeds mismatch crossings signoff layout pictures clean
all: cosim function

include rtl/build.mk

# whole circuit at typical, gain and held outputs
function:
	$(SIGNOFF) sim $(CONFIG) function --corner tt

test: cosim
	tclsh tests/all.tcl

# production trim at typical
trim: cosim
	$(SIGNOFF) sim $(CONFIG) trim --corner tt

# production trim at typical on twelve mismatch seeds, with the gain one code either side of
# the stored one; a seed outside the trim_gain band ends the target with an error
TRIM_SEEDS ?= 12
trim_seeds: cosim
	rm -rf build/signoff/nastrel.sim.trim
	-TRIM_NEIGHBOURS=1 $(SIGNOFF) sim $(CONFIG) trim --corner tt --samples $(TRIM_SEEDS) -j 4
	tclsh bench/trim_seeds.tcl build/signoff/nastrel.sim.trim/spec/trim $(TRIM_SEEDS)

# trimmed gain at -20, 25 and 85 C on 20 mismatch seeds at typical, one production trim a seed
mismatch:
	rm -rf build/signoff/nastrel.sim.gain
	GAIN_TEMPERATURES="-20 25 85" $(SIGNOFF) sim $(CONFIG) gain --corner tt \
		--at temp=25 --at vdd=1.8 --samples 20 -j 4
	tclsh bench/mismatch.tcl build/signoff/nastrel.sim.gain/spec/gain 20

# each block's shortest bench at the crossings of the ranges; a missed row or a failed
# run ends the target with an error once every corner has run
crossing_corners := slow fast_low_supply slow_low_passives fast_high_passives
crossing_benches := sampler strongarm v2t held stop_time power
crossings:
	mkdir -p build/crossings
	missed=0; for corner in $(crossing_corners); do \
		$(SIGNOFF) sim bench/crossings.toml $(crossing_benches) --corner $$corner -j 2 \
			> build/crossings/$$corner.log 2>&1 || missed=1; \
		cat build/crossings/$$corner.log; \
	done; test $$missed -eq 0

# drawn blocks, one Magic script each in layout/
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(filter-out picture extract,$(basename $(notdir $(wildcard layout/*.tcl))))

layout: $(LAYOUTS:%=build/layout/%.gds) build/layout/cdl_core.spice

# Magic leaves its exit status at 0 when a script fails, so the recipe checks for the GDS.
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 || true
	@test -f $@ || { tail -20 build/layout/$*.log; echo "$< wrote no $@"; exit 1; }

# cdl_core's schematic carries the kit's junction models, which Magic extracts as
# linear well capacitance only, so its simulated netlist is put together here
build/layout/cdl_core.spice: build/layout/cdl_core.gds spice/cdl_core.spice layout/extract.tcl layout/lvs.toml
	tclsh layout/extract.tcl cdl_core

pictures: layout
	for cell in $(LAYOUTS); do tclsh layout/picture.tcl $$cell || exit 1; done

signoff: cosim
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
