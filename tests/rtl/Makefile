# ==========================================================================
# Makefile: Icarus benches of the conversion logic
# ==========================================================================
ROOT  := ../..
BUILD := $(ROOT)/build/rtl
RTL   := $(ROOT)/rtl/celsius_logic.sv
IVERILOG := iverilog -g2012

.PHONY: all logic reset clean

all: logic reset

$(BUILD):
	mkdir -p $@

$(BUILD)/%.vvp: %.sv $(RTL) | $(BUILD)
	$(IVERILOG) -o $@ $(RTL) $<

logic: $(BUILD)/tb_celsius_logic.vvp
	vvp -n $< > $(BUILD)/logic.log 2>&1 || true
	@grep -E "^(FAIL|checks|failures)|passed" $(BUILD)/logic.log || true
	@grep -qx "failures = 0" $(BUILD)/logic.log || { echo "logic bench: failed or no result"; exit 1; }

reset: $(BUILD)/tb_celsius_reset.vvp
	vvp -n $< > $(BUILD)/reset.log 2>&1 || true
	@grep -E "^(unknown|x_outputs)|passed" $(BUILD)/reset.log || true
	@grep -qx "x_outputs = 0" $(BUILD)/reset.log || { echo "reset test: failed or no result"; exit 1; }

clean:
	rm -rf $(BUILD)
