PYTHON ?= python3
CORNER ?= typical
export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2

# the tools in /usr/bin are older builds, so these are called by full path
VERILATOR ?= /usr/local/bin/verilator
IVERILOG ?= /usr/local/bin/iverilog
VVP ?= /usr/local/bin/vvp
YOSYS ?= /usr/local/bin/yosys
NGSPICE ?= /usr/local/bin/ngspice
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen

# the layout runs on the python that holds klayout's module, with gdstk in a venv of its own
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_VENV = build/venv
GDSTK_VERSION = 1.0.2

RTL_PACKAGE = rtl/pll_logic_pkg.sv
RTL_MODULES = $(filter-out $(RTL_PACKAGE) rtl/pll_logic_cosim.sv,$(wildcard rtl/*.sv))
RTL = $(RTL_PACKAGE) $(RTL_MODULES)
COSIM_DIR ?= build/cosim
LOGIC_DIR ?= build/logic

.PHONY: build test tables loop lockstep supply-ring tuning trim-spread bands core crossings crossings-vco
.PHONY: signoff signoff-loop signoff-lockstep lockstep-fallback clean
.PHONY: layout extracted merged-extraction extraction-effect datasheet flow flow-plot two-mode
.PHONY: rtl-lint rtl-read cosim cosim-test logic-harness logic-bench reset-test trim

build: cosim logic-harness layout extracted

test:
	$(PYTHON) -m pytest -q tests

layout: $(LAYOUT_VENV)/bin/python
	$(LAYOUT_VENV)/bin/python layout/vco.py

$(LAYOUT_VENV)/bin/python:
	$(PYTHON_EXE) -m venv --system-site-packages $(LAYOUT_VENV)
	$(LAYOUT_VENV)/bin/pip install -q gdstk==$(GDSTK_VERSION)

DRAWN_CELLS = vco_core cap_bank tail_filter

# the benches simulate the merged netlists, which signoff's extracted keys name, so
# merged= is set empty to have signoff extract write Magic's own
extracted: layout
	signoff extract signoff/vco.toml -D merged= $(DRAWN_CELLS)
	$(PYTHON) layout/merge_extracted.py $(DRAWN_CELLS:%=build/extracted/%.spice)

merged-extraction: extracted
	$(PYTHON) -m scripts.merged_extraction

# reads the reports of the last signoff run of signoff/pll.toml and signoff/vco.toml
datasheet:
	$(PYTHON) -m scripts.datasheet --signoff build/signoff

flow:
	bash flow/run.sh

FLOW_GDS = build/flow/orfs/results/ihp-sg13g2/pll_logic/base/6_final.gds

flow-plot:
	klayout -zz -r layout/plot.py -rd gds=$(FLOW_GDS) -rd png=doc/plots/pll_logic_layout.png \
		-rd lyp=$${FLOW_HOME:-/opt/orfs/flow}/platforms/ihp-sg13g2/sg13g2.lyp

extraction-effect: layout
	signoff extract signoff/vco.toml -D merged=
	$(PYTHON) -m scripts.extraction_effect

# the fallback deterministic jitter comes from the records of make lockstep-fallback
REPORT ?= build/signoff/pll/report.json
FALLBACK_DJ ?= $(wildcard build/modes/lockstep_fallback_*.json)
two-mode:
	$(PYTHON) -m scripts.two_mode --report $(REPORT) $(if $(FALLBACK_DJ),--fallback-dj $(FALLBACK_DJ))

tables:
	$(PYTHON) -m scripts.gmid_tables --out build/tables

loop:
	$(PYTHON) -m fabclk.loop --corner $(CORNER)

lockstep:
	$(PYTHON) -m fabclk.lockstep --corner $(CORNER)

supply-ring:
	$(PYTHON) -m scripts.supply_ring --corner $(CORNER)

tuning:
	$(PYTHON) -m scripts.tuning_curves $(CORNER)

crossings:
	$(PYTHON) -m scripts.crossings

trim-spread:
	$(PYTHON) -m scripts.trim_spread --codes

bands:
	$(PYTHON) -m fabclk.bands --corner $(CORNER)

core:
	$(PYTHON) -m fabclk.core --corner $(CORNER)

crossings-vco:
	$(PYTHON) -m scripts.crossings_vco --bands

signoff:
	signoff run signoff/pll.toml

signoff-loop:
	signoff sim signoff/pll.toml loop --corner $(CORNER)

rtl-lint:
	$(VERILATOR) --lint-only -Wall --top-module pll_logic $(RTL)
	$(VERILATOR) --lint-only -Wall --top-module pll_logic_cosim $(RTL) rtl/pll_logic_cosim.sv

rtl-read:
	$(YOSYS) -q -p "read_slang $(RTL) rtl/pll_logic_cosim.sv --top pll_logic_cosim; hierarchy -check -top pll_logic_cosim"

# vlnggen names its library after the first .v file it is given and finds none
# among .sv files, so the library comes out as .so and is renamed; --x-initial-edge
# lets the asynchronous reset act on an rst_n that is low from the start
cosim: $(COSIM_DIR)/pll_logic.so

$(COSIM_DIR)/pll_logic.so: $(RTL) rtl/pll_logic_cosim.sv Makefile
	rm -rf $(COSIM_DIR) && mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && PATH=/usr/local/bin:$$PATH $(NGSPICE) -b $(VLNGGEN) -- --top-module pll_logic_cosim --x-initial-edge \
		$(addprefix $(CURDIR)/,$(RTL) rtl/pll_logic_cosim.sv) > vlnggen.log 2>&1 \
		|| { tail -20 vlnggen.log; exit 1; }
	mv $(COSIM_DIR)/.so $@

cosim-test: cosim
	$(PYTHON) -m fabclk.cosim_check --out build/runs/cosim_check

logic-harness: $(LOGIC_DIR)/Vpll_logic

$(LOGIC_DIR)/Vpll_logic: $(RTL) tests/logic/harness.cpp
	mkdir -p $(LOGIC_DIR)
	$(VERILATOR) --cc --exe --build -j 1 -Wall --top-module pll_logic --public-flat-rw --Mdir $(LOGIC_DIR)/obj \
		-o $(abspath $@) $(RTL) tests/logic/harness.cpp > $(LOGIC_DIR)/harness.log 2>&1 || { tail -20 $(LOGIC_DIR)/harness.log; exit 1; }

logic-bench:
	$(PYTHON) -m fabclk.logic_bench --out build/runs/logic_bench

reset-test:
	mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -g2012 -o $(LOGIC_DIR)/reset_test.vvp -s pll_logic_reset_test $(RTL) tests/logic/reset_test.sv
	$(VVP) -n $(LOGIC_DIR)/reset_test.vvp

trim:
	$(PYTHON) -m fabclk.trim --corner $(CORNER)

signoff-lockstep:
	signoff sim signoff/pll.toml lockstep --corner $(CORNER)

# the lockstep bench at the preset trim code, on the extracted core and bank, for the two-mode comparison
lockstep-fallback:
	signoff sim signoff/pll.toml lockstep --corner $(CORNER) -D lockstep_mode=fallback \
		--out build/modes/lockstep_fallback_$(CORNER)
	cp build/modes/lockstep_fallback_$(CORNER)/spec/lockstep/$(CORNER)/lockstep_fallback.json \
		build/modes/lockstep_fallback_$(CORNER).json

clean:
	rm -rf build
