# POT-RADIX build and checks

PYTHON ?= python3
BUILD := build
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bootswitch dac_array bpdrv preamp latch
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all netlists rtl test check demo sim logic-cosim flow clean

all: netlists rtl layout

# netlist leaf cells
netlists: $(NETLISTS)

# xschem wants a writable HOME of its own, so each run gets one under build
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(BUILD)/home/.xschem
	HOME=$(CURDIR)/$(BUILD)/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/$(BUILD)/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# type out the array from the weights
xschem/dac_array.sch: xschem/gen_dac_array.py rtl/sar_pkg.sv
	$(PYTHON) xschem/gen_dac_array.py

# compile the logic for co-simulation
include rtl/Makefile.inc
include layout/Makefile.inc

rtl: build/rtl/sar_cosim.vvp

test: all logic_tb
	$(PYTHON) -m pytest -q tests

# run the configurations side by side, each into its own log
check: test
	@mkdir -p $(BUILD)/logs; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config > $(BUILD)/logs/$$name.log"; \
	  signoff run $$config > $(BUILD)/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat $(BUILD)/logs/$$name.log; \
	done; \
	exit $$status

# one bench at one corner while designing
sim: all
	signoff sim signoff/pot_radix.toml $(BENCH) --corner $(CORNER)

# a sine on transistors at tt, with a plot of its codes and spectrum
demo: all
	signoff sim signoff/pot_radix.toml top_sine --corner tt
	$(PYTHON) benches/plot_sine.py $(BUILD)/signoff/pot_radix.sim.top_sine/spec/top_sine/tt doc/top_sine_tt.png

# logic through d_cosim with kit cells, outside sign-off
logic-cosim: all
	signoff sim benches/logic_cosim.toml logic_cosim --corner $(CORNER)

# place and route the logic with ORFS, outside sign-off
flow:
	flow/run_flow.sh $(BUILD)/flow

clean:
	rm -rf $(BUILD)

include benches/crossings.mk
