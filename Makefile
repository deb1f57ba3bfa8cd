# ----------------------------------------------------------------------------
# Makefile  Build targets of the tundra-sar macro
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
YOSYS    ?= yosys

.PHONY: all
all: logic

# ----------------------------------------------------------------------------
# Set-up, main job and tests
# ----------------------------------------------------------------------------

PYTEST_VERSION  := 9.0.2
KLAYOUT_VERSION := 0.30.12
CONFIG         := signoff/sar_adc.toml

.PHONY: setup convert test unit signoff
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest==$(PYTEST_VERSION)
	$(PYTHON) -c "import klayout.db" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check klayout==$(KLAYOUT_VERSION)

# Eight DC inputs at the typical corner, codes printed
convert: logic
	signoff sim $(CONFIG) adc_dc --corner tt
	@cat build/signoff/sar_adc.sim.adc_dc/spec/adc_dc/tt/post.log

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, the drawn comparator first
signoff: logic layout
	signoff run signoff/comparator.toml
	signoff run $(CONFIG)

test: unit signoff

# ----------------------------------------------------------------------------
# Records outside CI
# ----------------------------------------------------------------------------
# Each prints its table and leaves its runs under build/. The results are
# copied by hand into the README or doc/crossings.rst, failures too.

CORNERS       := tt slow fast
SEEDS         := 200

# Eight conversions again with the time step halved and reltol = 1e-5
.PHONY: accuracy
accuracy: logic
	$(PYTHON) scripts/adc_accuracy.py $(CORNERS)

# Trim search over many mismatch seeds
.PHONY: mismatch
mismatch:
	mkdir -p build
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) cmp_search --corner $$corner --samples $(SEEDS) \
	    --out build/mismatch/$$corner > build/mismatch.$$corner.log 2>&1 || exit 1; \
	  tail -n 4 build/mismatch.$$corner.log; \
	done

# Short benches at the crossings of the supply, temperature and R and C ranges
CROSSING_BENCHES := switch_ron cmp_trim cmp_decision cmp_kickback stress
CROSSING_CONFIG  := build/crossings/sar_adc.toml

.PHONY: crossings
crossings: logic
	$(PYTHON) scripts/crossings.py --config $(CONFIG) --scratch $(CROSSING_CONFIG) --jobs 3 $(CROSSING_BENCHES)

# ----------------------------------------------------------------------------
# Logic synthesis and transistor netlist
# ----------------------------------------------------------------------------

LOGIC_CELLS   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC_LIB     := $(LOGIC_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_KIT     := $(LOGIC_CELLS)/spice/sky130_fd_sc_hd.spice
LOGIC_BUILD   := build/logic
LOGIC_RTL     := rtl/sar_logic.sv

# Clock gates, power-management cells and probes are never mapped. Cells
# without a kit subcircuit are added from the generated list.
LOGIC_AVOID   := *dlclkp* *lpflow* *probe*
LOGIC_DONT    = $(foreach cell,$(LOGIC_AVOID) $(file < $(LOGIC_BUILD)/dont_use.txt),-dont_use $(cell))

.PHONY: logic
logic: $(LOGIC_BUILD)/sar_logic.sp

$(LOGIC_BUILD)/dont_use.txt: scripts/logic_to_spice.py $(LOGIC_LIB) $(LOGIC_KIT)
	mkdir -p $(@D)
	$(PYTHON) scripts/logic_to_spice.py dont-use --liberty $(LOGIC_LIB) --kit $(LOGIC_KIT) > $@.tmp
	mv $@.tmp $@

$(LOGIC_BUILD)/sar_logic.json $(LOGIC_BUILD)/sar_logic.v &: $(LOGIC_RTL) $(LOGIC_BUILD)/dont_use.txt Makefile
	TMPDIR=/tmp $(YOSYS) -q -l $(LOGIC_BUILD)/yosys.log -p " \
	  read_liberty -lib $(LOGIC_LIB); \
	  read_slang $(LOGIC_RTL); \
	  hierarchy -check -top sar_logic; \
	  synth -flatten -top sar_logic; \
	  dfflibmap -liberty $(LOGIC_LIB) $(LOGIC_DONT); \
	  abc -liberty $(LOGIC_LIB) $(LOGIC_DONT); \
	  opt_clean; \
	  rename -enumerate; \
	  hierarchy -purge_lib -top sar_logic; \
	  check -assert; \
	  tee -o $(LOGIC_BUILD)/stat.txt stat -liberty $(LOGIC_LIB); \
	  write_verilog -noattr $(LOGIC_BUILD)/sar_logic.v; \
	  write_json $(LOGIC_BUILD)/sar_logic.json"

$(LOGIC_BUILD)/sar_logic.sp: $(LOGIC_BUILD)/sar_logic.json scripts/logic_to_spice.py $(LOGIC_KIT)
	$(PYTHON) scripts/logic_to_spice.py netlist --json $< --kit $(LOGIC_KIT) --top sar_logic --output $@

.PHONY: clean-logic
clean-logic:
	rm -rf $(LOGIC_BUILD)

# ----------------------------------------------------------------------------
# Comparator layout
# ----------------------------------------------------------------------------
# The drawing script needs the klayout module, which make setup installs.

KLAYOUT_PYTHON ?= $(PYTHON)
LAYOUT_BUILD   := build/layout

.PHONY: layout layout-png
layout: $(LAYOUT_BUILD)/comparator.gds $(LAYOUT_BUILD)/comparator_lvs.sp

$(LAYOUT_BUILD)/comparator.gds: layout/comparator.py
	mkdir -p $(@D)
	$(KLAYOUT_PYTHON) layout/comparator.py $@

# LVS reads the schematic without its wire-load estimates, which the circuit
# files keep until the extracted comparator is simulated in the converter.
$(LAYOUT_BUILD)/comparator_lvs.sp: circuits/trim_bank.sp circuits/comparator.sp
	mkdir -p $(@D)
	sed '/^Cw/d' $^ > $@

layout-png: $(LAYOUT_BUILD)/comparator.gds
	$(KLAYOUT_PYTHON) layout/comparator.py $< --png doc/comparator_layout.png
