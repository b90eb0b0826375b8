NGSPICE ?= ngspice

cosim_dir := build/cosim
cosim_sources := rtl/trim_cosim.sv rtl/trim_fsm.sv

.PHONY: cosim
cosim: $(cosim_dir)/trim_cosim.so

# vlnggen names its library after the first .v source, and these are .sv, so
# it writes a bare .so that is renamed here. vlnggen exits with 0 even when
# Verilator fails, so the missing library is what stops the build.
$(cosim_dir)/trim_cosim.so: $(cosim_sources) rtl/build.mk
	rm -rf $(cosim_dir)
	mkdir -p $(cosim_dir)
	cd $(cosim_dir) && $(NGSPICE) vlnggen -- --top-module trim_cosim -j 2 \
	  $(abspath $(cosim_sources)) < /dev/null > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f $(cosim_dir)/.so || { cat $(cosim_dir)/vlnggen.log; exit 1; }
	mv $(cosim_dir)/.so $@
