# SAR logic: co-simulation image and logic tests

SAR_RTL = rtl/sar_pkg.sv rtl/sar_logic.sv

build/rtl/sar_cosim.vvp: $(SAR_RTL) tb/cosim/sar_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(SAR_RTL) tb/cosim/sar_cosim.sv

# testbench and reset test, as sign-off runs them, into build/logic
.PHONY: logic_tb
logic_tb:
	$(PYTHON) benches/logic_tb.py --require-zero failures --require-zero unknown_after_reset
