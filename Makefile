# ---------------------------------------------------------------------------
# Makefile  Pelta build, tests and sign-off
# ---------------------------------------------------------------------------
BUILD   := build
PYTHON  ?= python3
CONFIG  := signoff/pelta.toml

.PHONY: all setup decoder test signoff pz crossing pending clean

all: setup decoder

# ------------------------------------------------------------ Python packages
setup: $(BUILD)/.requirements

$(BUILD)/.requirements: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet -r $<
	@touch $@

# ------------------------------------------------------------ decoder RTL
# The d_cosim image holds the decoder alone, so its ports are the cosim vectors.
decoder: $(BUILD)/decoder.vvp $(BUILD)/decode/table.txt $(BUILD)/decode/sweep.sp

$(BUILD)/decoder.vvp: rtl/pelta_decoder.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

$(BUILD)/decode/dump.vvp: rtl/pelta_decoder.sv rtl/pelta_decode_dump.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

$(BUILD)/decode/table.txt: $(BUILD)/decode/dump.vvp
	vvp -n $< +table=$@ > $(BUILD)/decode/dump.log || (cat $(BUILD)/decode/dump.log; rm -f $@; exit 1)
	@grep -q "FATAL\|ERROR" $(BUILD)/decode/dump.log && { cat $(BUILD)/decode/dump.log; rm -f $@; exit 1; } || true

$(BUILD)/decode/sweep.sp: $(BUILD)/decode/table.txt pelta/decode.py
	$(PYTHON) -m pelta.decode $< $@

# ------------------------------------------------------------ checks
test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# ------------------------------------------------------------ recorded runs, outside CI
# Pole-zero placement of the buffer loop at tt
pz: all
	signoff sim $(CONFIG) pz --corner tt --out $(BUILD)/signoff/record.pz

# Whole-macro step with AVDD 3.6 V at the slow corner, and the shifter at sf
crossing: all
	signoff sim $(CONFIG) step --corner slow --at vdd=3.6 --out $(BUILD)/signoff/record.step_crossing
	bash tools/shifter_sf.sh

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
