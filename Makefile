SIGNOFF ?= signoff
CONFIG := signoff/nastrel.toml

include rtl/build.mk

.PHONY: all function test trim signoff clean
all: cosim function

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
