SIGNOFF ?= signoff
CONFIG := signoff/nastrel.toml

.PHONY: all function test trim signoff clean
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

signoff: cosim
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
