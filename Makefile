# Celsius-Ladder: build, tests and sign-off.
#   make test      everything CI runs: build, unit tests, logic tests, sign-off
#   make convert   one whole conversion on transistors at tt (prints code, f1, f2, I2/I1, power)
#   make signoff   signoff run, whole, on signoff/celsius.toml
PYTHON ?= python3
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RTL := rtl/celsius_logic.sv

.PHONY: all build cosim netlist unit rtl-test signoff test convert pending clean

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

signoff: build
	signoff run signoff/celsius.toml

test: build unit rtl-test signoff pending

convert: build
	signoff sim signoff/celsius.toml convert --corner tt

pending:
	@echo "== signoff/pending =="
	@cat signoff/pending

clean:
	rm -rf build
