# Layouts: the DAC array and the drawn leaves

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEAVES := $(basename $(notdir $(filter-out layout/dac_array.tcl,$(wildcard layout/*.tcl))))

.PHONY: layout

layout: $(BUILD)/layout/dac_array.gds $(LEAVES:%=$(BUILD)/layout/%.gds)

# place the halves from the package weights
$(BUILD)/layout/dac_array.place: layout/dac_place.py rtl/sar_pkg.sv xschem/gen_dac_array.py
	$(PYTHON) layout/dac_place.py --output $@

# draw the array; Magic exits 0 on script errors, so the GDS is checked
$(BUILD)/layout/dac_array.gds: layout/dac_array.tcl $(BUILD)/layout/dac_array.place
	@rm -f $@
	cd $(BUILD)/layout && DAC_PLACE=dac_array.place DAC_GDS=dac_array.gds \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/dac_array.tcl > dac_array.log 2>&1
	@grep '^dac_array:' $(BUILD)/layout/dac_array.log
	@test -s $@ || { echo "no layout in $@, see $(BUILD)/layout/dac_array.log"; exit 1; }

# draw a leaf from its script and its schematic's netlist; the script prints a
# line starting with the leaf's name once its GDS is written
$(BUILD)/layout/%.gds: layout/%.tcl $(BUILD)/xschem/%.spice
	@mkdir -p $(BUILD)/layout; rm -f $@
	cd $(BUILD)/layout && LEAF_NETLIST=$(CURDIR)/$(BUILD)/xschem/$*.spice LEAF_GDS=$*.gds \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl > $*.log 2>&1
	@grep '^$*:' $(BUILD)/layout/$*.log || { echo "$* script did not finish, see $(BUILD)/layout/$*.log"; exit 1; }
	@test -s $@ || { echo "no layout in $@, see $(BUILD)/layout/$*.log"; exit 1; }

# the latch and the preamplifier take their rectangles from placers of their own
$(BUILD)/layout/latch.gds: layout/latch_place.py layout/leaf_place.py
$(BUILD)/layout/preamp.gds: layout/preamp_place.py layout/leaf_place.py

# Pictures for the docs, written from the GDS; the marks outline the matched
# devices by the names that each script gives them with identify.
LEAF_MARKS_bpdrv := --mark nmos --mark pmos
LEAF_MARKS_bootswitch := --mark Mswitch --mark Mtop,Mtop_off --mark Mkick_p,Mkick_n
LEAF_MARKS_preamp := --mark M1_1,M1_2 --mark M2_1,M2_2 --mark dummy_1,dummy_2,dummy_3,dummy_4
LEAF_MARKS_latch := --mark M4,M5 --mark M6_1,M6_2 --mark M7_1,M7_2 --mark M8_1,M8_2 --mark M9_1,M9_2 \
  --mark dummy_1,dummy_2,dummy_3,dummy_4,dummy_5,dummy_6,dummy_7,dummy_8
LEAF_PICTURES := $(LEAVES:%=doc/%_layout.png)

.PHONY: pictures

pictures: $(LEAF_PICTURES) doc/dac_array_layout.png

doc/%_layout.png: $(BUILD)/layout/%.gds layout/plot_leaf.py
	$(PYTHON) layout/plot_leaf.py $< $* $@ --title "$* as drawn" $(LEAF_MARKS_$*)

doc/dac_array_layout.png: layout/plot_layout.py rtl/sar_pkg.sv
	$(PYTHON) layout/plot_layout.py --output $@
