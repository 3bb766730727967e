# ---------------------------------------------------------------------------
# Makefile  Pelta build, tests and sign-off
# ---------------------------------------------------------------------------
BUILD   := build
PYTHON  ?= python3
CONFIG  := signoff/pelta.toml

.PHONY: all setup decoder layout test signoff results pz powerup crossing model-sweep datasheet flow pending clean

all: setup decoder layout

# ------------------------------------------------------------ Python packages
# The packages of requirements.txt, then the project itself in develop mode,
# so that its command pelta-trim runs this clone's code from any folder.
# Develop mode needs only the setuptools already installed, and nothing is
# fetched: pip would build the project as a wheel, which setuptools before
# 70.1 does only with the wheel package, not installed here. pyenv finds a
# new command once it has rehashed its shims.
setup: $(BUILD)/.requirements $(BUILD)/.installed

$(BUILD)/.requirements: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet -r $<
	@touch $@

$(BUILD)/.installed: pyproject.toml $(BUILD)/.requirements
	@$(PYTHON) -c "import setuptools, sys; sys.exit(int(setuptools.__version__.split('.')[0]) < 61)" 2>/dev/null \
		|| { echo "setup: $(PYTHON) needs setuptools 61 or later to install the project"; exit 1; }
	$(PYTHON) -W ignore -c "from setuptools import setup; setup()" --quiet develop --no-deps
	@if command -v pyenv >/dev/null; then pyenv rehash; fi
	@touch $@

# ------------------------------------------------------------ decoder RTL
# The d_cosim image holds the decoder alone, so its ports are the cosim vectors.
decoder: $(BUILD)/decoder.vvp $(BUILD)/decode/table.txt $(BUILD)/decode/words.sp \
	$(BUILD)/gates/pelta_decoder.spice

$(BUILD)/decoder.vvp: rtl/pelta_decoder.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

$(BUILD)/decode/dump.vvp: rtl/pelta_decoder.sv rtl/pelta_decode_dump.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

$(BUILD)/decode/table.txt: $(BUILD)/decode/dump.vvp
	vvp -n $< +table=$@ > $(BUILD)/decode/dump.log || (cat $(BUILD)/decode/dump.log; rm -f $@; exit 1)
	@grep -q "FATAL\|ERROR" $(BUILD)/decode/dump.log && { cat $(BUILD)/decode/dump.log; rm -f $@; exit 1; } || true

$(BUILD)/decode/words.sp: $(BUILD)/decode/table.txt pelta/decode.py
	$(PYTHON) -m pelta.decode --words $< $@

# Gate netlist on the kit's cells at the typical corner, as a SPICE subcircuit
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
KIT_LIB   := $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_SPICE := $(KIT_CELLS)/spice/sg13g2_stdcell.spice
SYNTH     := read_liberty -lib $(KIT_LIB); \
             read_slang rtl/pelta_decoder.sv --top pelta_decoder; \
             synth -top pelta_decoder -flatten; \
             dfflibmap -liberty $(KIT_LIB); \
             abc -liberty $(KIT_LIB); \
             hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
             opt_clean -purge; \
             check -assert -mapped; \
             stat -liberty $(KIT_LIB)

$(BUILD)/gates/pelta_decoder.json: rtl/pelta_decoder.sv
	@mkdir -p $(@D)
	@rm -f $@
	yosys -q -l $(@D)/yosys.log -p "$(SYNTH); write_json $@" || { tail -20 $(@D)/yosys.log; exit 1; }

# Each inner net of the gate netlist carries 2 fF: the routed decoder's nets
# hold 1.7 fF at the median and 2.4 fF on average (the flow bench's SPEF),
# and without a load the inner nodes hold device charge alone.
$(BUILD)/gates/pelta_decoder.spice: $(BUILD)/gates/pelta_decoder.json pelta/gates.py
	$(PYTHON) -m pelta.gates $< $(KIT_SPICE) $@ --top pelta_decoder --ports clk rst_n load code msb tap lsb lsbf \
		--wire-load 2

# ------------------------------------------------------------ drawn array
# Magic reports an unknown layer or a failed command in its log only, so the
# log is searched as well as the exit code checked.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# The kit's deck passes an N+ active shape with any part near a substrate
# tie; tools/latchup.py holds every part of it to the 20 um of rule LU.b.
layout: $(BUILD)/layout/pelta_array.gds
	$(PYTHON) tools/latchup.py $<

# The placement and routing tables are committed; this writes them again
# from the schematic, and tests/test_array_tables.py compares the two.
.PHONY: tables
tables:
	$(PYTHON) tools/array_tables.py layout/pelta_array_tables.tcl

$(BUILD)/layout/pelta_array.gds: layout/pelta_array.tcl layout/pelta_array_tables.tcl layout/extblock.py
	@mkdir -p $(@D)
	@rm -f $@ $(@D)/pelta_array_magic.gds
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/pelta_array.tcl \
		< /dev/null > magic.log 2>&1 || { cat magic.log; exit 1; }
	@! grep -i "unrecognized\|error\|couldn't\|cannot\|invalid" $(@D)/magic.log
	@grep "^centroid" $(@D)/magic.log
	cd $(@D) && klayout -zz -r ../../layout/extblock.py -rd source=pelta_array_magic.gds -rd target=pelta_array.gds

# ------------------------------------------------------------ checks
test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)
	signoff run signoff/pelta_array.toml

# Headline table of README.md from the report of the last whole sign-off run
results:
	$(PYTHON) tools/results_table.py $(BUILD)/signoff/pelta/report.json README.md

# ------------------------------------------------------------ recorded runs, outside CI
# Pole-zero placement of the buffer loop at tt
pz: all
	signoff sim $(CONFIG) pz --corner tt --out $(BUILD)/signoff/record.pz

# Whole macro with DVDD ramped over 1 ms after AVDD, and with DVDD browned
# out for 1 ms with RST_N low, at each corner of POWERUP_CORNERS
POWERUP_CORNERS ?= tt slow fast
powerup: decoder layout
	for corner in $(POWERUP_CORNERS); do \
		signoff sim $(CONFIG) slowdvdd --corner $$corner --samples 0 --out $(BUILD)/powerup/$$corner || exit 1; \
	done

# Block benches at the crossings of tools/crossings.toml and the whole-macro step
# at the slow corner with AVDD 3.6 V, one run at a time, into build/crossing/
crossing: all
	$(PYTHON) -m pelta.crossings run

# Model over 100 mismatch samples at each corner at its own AVDD, and at fast
# with AVDD 3.0 V, summarised for the datasheet
SWEEP_JOBS ?= 4
SWEEP_AT   := tt:3.3 slow:3.0 fast:3.6,3.0
model-sweep: all
	for point in $(SWEEP_AT); do \
		corner=$${point%%:*}; \
		signoff sim $(CONFIG) model --corner $$corner --samples 100 -j $(SWEEP_JOBS) \
			--at vdd=$${point#*:} --out $(BUILD)/sweep/model_$$corner || exit 1; \
	done
	$(PYTHON) tools/datasheet.py sweep

# Datasheet curves: the runs they need at tt (and the model at each corner),
# then the plots and the picture of the drawn array, into doc/
DATASHEET := $(BUILD)/datasheet
datasheet: all
	signoff sim $(CONFIG) transfer --corner tt --samples 0 --out $(DATASHEET)/transfer
	signoff sim $(CONFIG) step --corner tt --samples 0 --out $(DATASHEET)/step
	signoff sim $(CONFIG) loop --corner tt --samples 0 --out $(DATASHEET)/loop
	for corner in tt slow fast; do \
		signoff sim $(CONFIG) model --corner $$corner --samples 0 --out $(DATASHEET)/model_$$corner || exit 1; \
	done
	$(PYTHON) tools/datasheet.py plots
	klayout -zz -r tools/plot_layout.py

# Decoder through the stock flow, timed at slow and fast, into build/flow/
flow: all
	$(PYTHON) -m pelta.flowbench

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
