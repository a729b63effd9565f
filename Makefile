# Builds, benches and checks of the 40 GHz phase rotator
CONFIG  := signoff/rotator.toml
CORE    := signoff/rot_vm.toml
PYTHON  ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
BUILD   := build

.PHONY: all rtl test sim blocks crossings detect-crossings tone-window layout layout-picture extracted check signoff pending clean

all: rtl

# RTL
$(BUILD)/rtl/rot_cal.vvp: rtl/rot_cal.sv tests/rtl/rot_cal_tb.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $@ rtl/rot_cal.sv tests/rtl/rot_cal_tb.sv

rtl: $(BUILD)/rtl/rot_cal.vvp

# UNIT TESTS
test: rtl
	$(PYTHON) -m pytest -q tests
	vvp -n $(BUILD)/rtl/rot_cal.vvp | tee $(BUILD)/rtl/rot_cal_tb.log
	grep -q "^rot_cal_tb failures = 0$$" $(BUILD)/rtl/rot_cal_tb.log

# WHOLE ROTATOR AT THE TYPICAL CORNER
sim: extracted
	signoff sim $(CONFIG) states --corner tt

# BLOCK BENCHES
# Design benches, not part of sign-off: the typical corner, and the crossings of the supply,
# temperature and process ranges that the locked corners leave out.
BLOCK_DECKS := inbuf_ppf vm detcmp chain

blocks:
	for deck in $(BLOCK_DECKS); do \
		$(PYTHON) benches/blocks/corner.py benches/blocks/$$deck.sp tt --build $(BUILD)/blocks || exit 1; done

crossings:
	mkdir -p $(BUILD)
	for deck in $(BLOCK_DECKS); do \
		$(PYTHON) benches/blocks/corner.py benches/blocks/$$deck.sp crossings --build $(BUILD)/crossings/$$deck \
			| tee $(BUILD)/crossings-$$deck.txt; done

# DETECTOR AT THE CROSSINGS
# The detect bench's nominal draw at the supply and temperature crossings that --at reaches, outside sign-off
detect-crossings: extracted
	mkdir -p $(BUILD)/detect-crossings
	for level in -23 -20 -17; do \
		for crossing in "fast_hot_low fast_cold --at temp=85 --at vdd=2.375 --at vddd=1.14" \
				"fast_cold_low fast_cold --at vdd=2.375 --at vddd=1.14" \
				"slow_cold_high slow_cold --at vdd=2.625 --at vddd=1.26"; do \
			set -- $$crossing; name=$$1; corner=$$2; shift 2; \
			signoff sim $(CONFIG) detect --corner $$corner --samples 0 --at tone_dbm=$$level "$$@" \
				--out $(BUILD)/detect-crossings/$$name$$level > $(BUILD)/detect-crossings/$$name$$level.log 2>&1; \
			echo "$$name $$level dBm: $$(grep '^detect' $(BUILD)/detect-crossings/$$name$$level.log)"; \
		done; \
	done | tee $(BUILD)/detect-crossings.txt

# TONE WINDOW
# The detect bench's nominal draw at each corner with the tone stepped, outside sign-off
TONE_LEVELS := -35 -32 -29 -26 -23 -20 -17 -14
TONE_CORNERS := tt slow_hot slow_cold fast_cold

tone-window: extracted
	mkdir -p $(BUILD)/tone
	for corner in $(TONE_CORNERS); do \
		( for level in $(TONE_LEVELS); do \
			signoff sim $(CONFIG) detect --corner $$corner --samples 0 --at tone_dbm=$$level \
				--out $(BUILD)/tone/$$corner$$level > $(BUILD)/tone/$$corner$$level.log 2>&1; \
			echo "$$corner $$level dBm: $$(grep '^detect' $(BUILD)/tone/$$corner$$level.log)"; \
		done > $(BUILD)/tone/$$corner.txt ) & \
	done; wait
	cat $(addprefix $(BUILD)/tone/,$(addsuffix .txt,$(TONE_CORNERS))) | tee $(BUILD)/tone-window.txt

# CORE LAYOUT
layout:
	$(PYTHON_EXE) layout/rot_vm.py

layout-picture:
	$(PYTHON_EXE) layout/rot_vm.py --picture

# EXTRACTED CORE FOR THE WHOLE-CIRCUIT BENCHES
# Magic's netlist of the drawn core, with its parallel MOS fingers merged (tools/merge_parallel.py)
extracted: layout
	signoff extract $(CORE) rot_vm
	$(PYTHON) tools/merge_parallel.py $(BUILD)/extracted/rot_vm.spice $(BUILD)/extracted/rot_vm.merged.spice

# SIGN-OFF
signoff: extracted
	signoff run $(CORE)
	signoff run $(CONFIG)

pending:
	@echo "--- signoff/pending ---"
	@cat signoff/pending

check: test extracted
	$(MAKE) --no-print-directory pending
	signoff run $(CORE)
	signoff run $(CONFIG)
	$(MAKE) --no-print-directory pending

clean:
	rm -rf $(BUILD)
