COSIM_SOURCES := rtl/miyupulse_cal.sv rtl/miyupulse_cal_cosim.sv rtl/cal_table.svh

.PHONY: cosim

cosim: build/cosim/miyupulse_cal_cosim.so

# vlnggen names its output after the first argument that ends in .v, so the
# wrapper is passed through a link with that extension
build/cosim/miyupulse_cal_cosim.so: $(COSIM_SOURCES) rtl/cosim.mk
	@mkdir -p build/cosim
	rm -rf build/cosim/miyupulse_cal_cosim_obj_dir $@
	ln -sf $(abspath rtl/miyupulse_cal_cosim.sv) build/cosim/miyupulse_cal_cosim.v
	cd build/cosim && ngspice vlnggen -- --top-module miyupulse_cal_cosim \
	  -I$(abspath rtl) miyupulse_cal_cosim.v $(abspath rtl/miyupulse_cal.sv) >vlnggen.log 2>&1
	@test -f $@ || { echo "vlnggen failed, see build/cosim/vlnggen.log"; exit 1; }
