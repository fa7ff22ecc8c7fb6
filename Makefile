PYTHON ?= python3
CONFIG := signoff/ringadc.toml
BUILD := build

.PHONY: all tables rtl test signoff tone plots check clean

all: rtl

# sizing tables, committed with their generators
tables:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/frontend.py
	$(PYTHON) sizing/ring.py

# decimator: lint and compile
rtl: $(BUILD)/decimator.vvp

$(BUILD)/decimator.vvp: rtl/decimator.sv benches/decimator_replay.sv
	mkdir -p $(BUILD)
	verilator --lint-only -Wall rtl/decimator.sv
	iverilog -g2012 -o $@ rtl/decimator.sv benches/decimator_replay.sv

test: rtl
	$(PYTHON) -m pytest -q

# signoff exits 0 on PASS and OPEN only; the open items are printed either way
signoff: rtl
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo; echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# the whole converter on transistors at the typical corner, with a tone
tone:
	signoff sim $(CONFIG) adc_tone --corner tt

# datasheet plots from the last sign-off run (needs matplotlib)
plots:
	$(PYTHON) doc/plots.py

check: test signoff

clean:
	rm -rf $(BUILD)
