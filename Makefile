XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(if $(HOME),$(HOME),/tmp)

CELLS := delay_cell input_stage pulse_former bpsk_crossbar tx_driver ring_divider trim_buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists sim test plots clean

all: netlists cosim

include rtl/cosim.mk

netlists: $(NETLISTS)

# xschem writes a top-level deck, so the subcircuit lines are uncommented
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1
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

# datasheet curves from the top run of make sim; needs gnuplot
plots:
	tclsh tools/plot_pulse.tcl -wave build/signoff/miyupulse.sim.top/spec/top/typical/top_wave.txt \
	  -start 1001e-9 -period 4e-9 -out build/plots
	cp build/plots/pulse.png build/plots/spectrum.png doc/
