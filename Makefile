# tauheat build and checks
PYTHON ?= python3
RTL := rtl/tauheat_digital.sv rtl/tauheat_ctrl.sv rtl/tauheat_count.sv
COSIM := benches/cosim/tauheat_logic.sv
CONFIG := signoff/tauheat.toml

.PHONY: all deps rtl tables main test signoff pending blocks clean crossings flow logic-delays

all: rtl

# tools on PATH and the Python packages of requirements.txt
TOOLS := ngspice iverilog openroad yosys signoff
deps:
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# logic for ngspice's d_cosim
rtl: build/rtl/tauheat_logic.vvp

build/rtl/tauheat_logic.vvp: $(COSIM) $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(COSIM) $(RTL)

# the logic through ORFS, in build/flow
flow:
	$(PYTHON) scripts/flow.py

# routed delays for the transistor benches
logic-delays:
	$(PYTHON) scripts/flow.py --write-delays

# sizing tables at tt
tables:
	$(PYTHON) scripts/gmid_tables.py --out tables
	$(PYTHON) scripts/delay_tables.py --out tables

# drawn core
.PHONY: layout
layout: build/gds/cap_array.gds

build/gds/cap_array.gds: scripts/draw_cap_array.py
	$(PYTHON) scripts/draw_cap_array.py --out $@

# datasheet plots from the last sign-off run
.PHONY: plots
plots: layout
	$(PYTHON) scripts/datasheet_plots.py --run build/signoff/tauheat --out doc/plots

# the whole circuit at the typical corner
main: deps rtl layout
	signoff sim $(CONFIG) whole --corner tt

test: deps rtl
	$(PYTHON) -m pytest -q tests

signoff: deps rtl layout
	signoff run $(CONFIG)

pending:
	cat signoff/pending

clean:
	rm -rf build

# block benches at the crossings of the specification's ranges, outside CI
CROSSINGS := tt,ss_cold,ss_hot,ff_hot,ff_hot_low,sf_cold,fs_cold,sf_hot,fs_hot,ss_cold_rc_low,ff_hot_rc_high
JOBS ?= 1
crossings: rtl layout
	for bench in pulse reset source startup comparator ramp output output_supply pwm testmode model; do \
	  signoff sim benches/crossings/crossings.toml $$bench --corner $(CROSSINGS) -j $(JOBS) \
	    --out build/crossings/$$bench || exit 1; \
	done
