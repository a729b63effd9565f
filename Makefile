# Builds, benches and checks of the 40 GHz phase rotator
CONFIG  := signoff/rotator.toml
PYTHON  ?= python3
BUILD   := build

.PHONY: all rtl test sim blocks check signoff pending clean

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
sim:
	signoff sim $(CONFIG) states --corner tt

# BLOCK BENCHES AT THE TYPICAL CORNER
blocks:
	mkdir -p $(BUILD)/blocks
	cp benches/spiceinit $(BUILD)/blocks/.spiceinit
	cd $(BUILD)/blocks && for deck in inbuf_ppf vm detcmp; do \
		ngspice -b ../../benches/blocks/$$deck.sp > $$deck.log 2>&1 || exit 1; done

# SIGN-OFF
signoff:
	signoff run $(CONFIG)

pending:
	@echo "--- signoff/pending ---"
	@cat signoff/pending

check: test
	$(MAKE) --no-print-directory pending
	signoff run $(CONFIG)
	$(MAKE) --no-print-directory pending

clean:
	rm -rf $(BUILD)
