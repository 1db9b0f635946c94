# Calibration logic testbench
ROOT := $(abspath $(CURDIR)/../..)
BUILD := $(ROOT)/build/tests/logic

.PHONY: test vvp clean

test: $(BUILD)/cal_logic_tb.vvp
	vvp -n $(BUILD)/cal_logic_tb.vvp

$(BUILD)/cal_logic_tb.vvp: $(ROOT)/rtl/cal_logic.sv cal_logic_tb.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -s cal_logic_tb -o $@ $^

# Compiled logic for the co-simulation
vvp:
	$(ROOT)/scripts/build_logic.sh

clean:
	rm -rf $(BUILD)
