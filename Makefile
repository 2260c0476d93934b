XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(if $(HOME),$(HOME),/tmp)

CELLS := delay_cell trim_dac input_stage pulse_former tap_load bpsk_crossbar tx_driver ring_divider logic_buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists sim test plots clean crossings cal_table

all: netlists cosim

include rtl/cosim.mk

netlists: $(NETLISTS)

# xschem writes a top-level deck, so the subcircuit lines are uncommented; it runs
# in xschem/ because that is where it finds the project's own symbols
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym xschem/*.sch)
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	cd xschem && HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/netlist -N $*.spice $*.sch >$(CURDIR)/build/netlist/$*.log 2>&1
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* has a missing symbol"; exit 1; }
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e 's/^\*+ /+ /' -e '/^\.end$$/d' $@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; exit 1; }

clean:
	rm -rf build

sim: all
	signoff sim signoff/miyupulse.toml top --corner typical

# tcl tests, then every configuration in signoff/, with one closing count
test: all
	@mkdir -p build
	@passed=0; failed=0; \
	tclsh tests/all.tcl 2>&1 | tee build/tcltest.log; \
	set -- $$(sed -n 's/.*Total[[:space:]]*\([0-9]*\)[[:space:]]*Passed[[:space:]]*\([0-9]*\)[[:space:]]*Skipped[[:space:]]*\([0-9]*\)[[:space:]]*Failed[[:space:]]*\([0-9]*\).*/\2 \4/p' build/tcltest.log); \
	if [ $$# -ne 2 ]; then echo "tcl tests printed no totals"; failed=$$((failed + 1)); \
	else passed=$$((passed + $$1)); failed=$$((failed + $$2)); fi; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  if signoff run $$config; then passed=$$((passed + 1)); else failed=$$((failed + 1)); fi; \
	done; \
	echo "open rows (signoff/pending):"; grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending; \
	echo "test: $$passed passed, $$failed failed"; \
	[ $$failed -eq 0 ]

# calibration table from the ring's typical run, with K = fc / f_ring from the ratio
# bench at the typical calibrated code; both outputs are committed
RING_TABLE := build/signoff/miyupulse.sim.ring/spec/ring/typical/ring_table.txt
cal_table:
	@test -n "$(K)" || { echo "usage: make cal_table K=ratio (after signoff sim of ring at typical)"; exit 1; }
	tclsh tools/cal_table.tcl -ring $(RING_TABLE) -k $(K) -sv rtl/cal_table.svh -spice spice/cal_table.spice

# datasheet curves from the top run of make sim; needs gnuplot
plots:
	tclsh tools/plot_pulse.tcl -wave build/signoff/miyupulse.sim.top/spec/top/typical/top_wave.txt \
	  -start 1001e-9 -period 4e-9 -out build/plots
	cp build/plots/pulse.png build/plots/spectrum.png doc/

# crossings beyond the locked corners, outside ci; results go into doc/design_notes.rst
CROSSINGS := ss_cold ff_hot_low ff_hot_high sf_hot_low fs_hot_low sf_cold_high fs_cold_high ss_cold_bcs ff_cold_wcs
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,ring core ratio,build/crossings/$(bench).$(corner).log))

crossings: $(CROSSING_RUNS)
	@grep -H -E '^row |^[a-z]+ [a-z_]+: ' $(CROSSING_RUNS) >build/crossings/figures.txt || true
	@grep -L -E '^[a-z]+ [a-z_]+: .*=' $(CROSSING_RUNS) | sed 's/^/no figures: /'

build/crossings/%.log: all
	@mkdir -p build/crossings
	signoff sim crossings/crossings.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
	  --samples 0 --out build/crossings/$* >$@ 2>&1 || echo "$* failed, see $@"

# drawn core: magic draws it from one script, and lvs compares it with the schematic
# netlist less the estimated wire loads
LAYOUT_CELLS := delay_cell input_stage pulse_former tap_load
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-plot

all: layout

layout: build/layout/pulse_core.gds build/layout/pulse_core.spice

build/layout/pulse_core.gds: layout/pulse_core.tcl
	@mkdir -p build/layout
	rm -f $@ build/layout/*.mag
	LAYOUT_DIR=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/pulse_core.tcl \
	  >build/layout/magic.log 2>&1 </dev/null
	@! grep -q '^Error' build/layout/magic.log || { rm -f $@; echo "magic stopped, see build/layout/magic.log"; exit 1; }
	@test -s $@ || { echo "magic wrote no gds, see build/layout/magic.log"; exit 1; }

build/layout/pulse_core.spice: spice/pulse_core.spice $(LAYOUT_CELLS:%=build/netlist/%.spice)
	@mkdir -p build/layout
	cat $(LAYOUT_CELLS:%=build/netlist/%.spice) >$@
	sed '/^cw_/d' spice/pulse_core.spice >>$@

layout-plot: doc/pulse_core_layout.png

# the flat .mag comes with the gds
doc/pulse_core_layout.png: build/layout/pulse_core.gds layout/plot.tcl
	tclsh layout/plot.tcl build/layout/pulse_core_flat.mag $@
