# DAC array layout

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout

layout: $(BUILD)/layout/dac_array.gds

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
