SIGNOFF ?= signoff
CONFIG := signoff/nastrel.toml

.PHONY: all function test trim signoff layout pictures clean
all: cosim function

MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
drawn := v2t

# drawn blocks, one Magic script a cell
layout: $(drawn:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 \
	  || { tail -20 build/layout/$*.log; exit 1; }
	test -f $@ || { tail -20 build/layout/$*.log; exit 1; }

pictures: $(drawn:%=doc/%.png)

doc/%.png: build/layout/%.gds layout/picture.tcl
	tclsh layout/picture.tcl $*

include rtl/build.mk

# whole circuit at typical, gain and held outputs
function:
	$(SIGNOFF) sim $(CONFIG) function --corner tt

test: cosim
	tclsh tests/all.tcl

# production trim at typical
trim: cosim
	$(SIGNOFF) sim $(CONFIG) trim --corner tt

signoff: cosim
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
