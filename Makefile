SIGNOFF ?= signoff
CONFIG := signoff/nastrel.toml

.PHONY: all function test trim signoff layout pictures clean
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

# drawn blocks, one Magic script each in layout/
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(filter-out picture,$(basename $(notdir $(wildcard layout/*.tcl))))

layout: $(LAYOUTS:%=build/layout/%.gds)

# Magic leaves its exit status at 0 when a script fails, so the recipe checks for the GDS.
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 || true
	@test -f $@ || { tail -20 build/layout/$*.log; echo "$< wrote no $@"; exit 1; }

pictures: layout
	for cell in $(LAYOUTS); do tclsh layout/picture.tcl $$cell || exit 1; done

signoff: cosim
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
