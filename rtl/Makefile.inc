# SAR logic: co-simulation image and logic check

SAR_RTL = rtl/sar_pkg.sv rtl/sar_logic.sv

build/rtl/sar_cosim.vvp: $(SAR_RTL) tb/cosim/sar_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(SAR_RTL) tb/cosim/sar_cosim.sv

build/rtl/sar_check.vvp: $(SAR_RTL) tb/cosim/sar_check.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(SAR_RTL) tb/cosim/sar_check.sv

.PHONY: sar_check
sar_check: build/rtl/sar_check.vvp
	vvp -n build/rtl/sar_check.vvp
