# ==========================================================================
# Makefile: build, tests and sign-off of Celsius-Ladder
# ==========================================================================
PYTHON ?= python3
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RTL := rtl/celsius_logic.sv

.PHONY: all build cosim netlist unit rtl-test signoff test convert loops duty crossings pending clean

all: build

build: cosim netlist

# The logic as RTL for ngspice's d_cosim (Icarus).
cosim: build/celsius_cosim.vvp
build/celsius_cosim.vvp: $(RTL) rtl/celsius_cosim.sv
	mkdir -p build
	iverilog -g2012 -s celsius_cosim -o $@ $(RTL) rtl/celsius_cosim.sv

# The logic mapped to the kit's cells, for its power estimate.
netlist: build/celsius_logic.json
build/celsius_logic.json: $(RTL)
	mkdir -p build
	TMPDIR=/tmp $(PYTHON) -c "from celsius.logic_power import synthesise; synthesise('$(RTL)', '$(LIBERTY)', '$@')"

unit:
	$(PYTHON) -m pytest -q tests

rtl-test:
	$(MAKE) -C tests/rtl

# Signoff builds nothing: the drawn core comes first.
signoff: build layout
	signoff run signoff/cgen.toml
	signoff run signoff/celsius.toml

test: build unit rtl-test signoff pending

convert: build
	signoff sim signoff/celsius.toml convert --corner tt

# Runs outside CI, on benches/extra.toml: both loops' spread at tt, the
# scr's charge at both lock frequencies, the rings' duty over mismatch,
# and each block's shortest bench at the crossings of the ranges.
CROSSINGS := x_ss_cold_typ_rc,x_ff_hot_low_vdd,x_ss_low_rc,x_ff_high_rc
loops:
	signoff sim benches/extra.toml loops --corner tt --out build/loops
	signoff sim benches/extra.toml scr_charge --corner tt,ss_cold,ff_hot -j 3 --out build/scr_charge

# Both rings' duty over 30 mismatch seeds at tt (design review R20).
duty:
	signoff sim benches/extra.toml vco_duty --corner tt --samples 30 -j 2 --out build/duty

crossings:
	signoff sim benches/extra.toml cgen_dc cgen_loop startup fll_loop --samples 0 \
	  --corner $(CROSSINGS) -j 4 --out build/crossings

pending:
	@echo "== signoff/pending =="
	@cat signoff/pending

clean:
	rm -rf build

include layout/cgen.mk
include doc/datasheet.mk
include flow/flow.mk
