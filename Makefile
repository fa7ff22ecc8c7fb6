PYTHON ?= python3
CONFIG := signoff/ringadc.toml
BUILD := build

.PHONY: all tables rtl test signoff tone crossings mismatch tone-corners tone-dynamics layout plots check clean model model-sweeps decimator-bench flow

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

# every configuration in signoff/, side by side, each with its own log
# signoff exits 0 on PASS and OPEN only, so any other status fails; the open items are printed either way
# the core's configuration takes a quarter of the cores (one at least) and the converter's the rest, so that no
# more runs go at once than there are cores. on two cores the converter still gets both, because its runs are
# nearly all of the CPU time and its tone run is the longest single run
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORES ?= $(shell nproc)
CORE_JOBS := $(shell echo $$(( $(CORES) / 4 > 0 ? $(CORES) / 4 : 1 )))
CONVERTER_JOBS := $(shell echo $$(( $(CORES) - $(CORE_JOBS) > 2 ? $(CORES) - $(CORE_JOBS) : 2 )))

signoff: rtl layout
	mkdir -p $(BUILD)
	jobs=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cores=$(CONVERTER_JOBS); [ $$name = ring_core ] && cores=$(CORE_JOBS); \
	  signoff run -j $$cores $$config > $(BUILD)/$$name.signoff.log 2>&1 & jobs="$$jobs $$!:$$name"; \
	done; \
	status=0; for job in $$jobs; do \
	  wait $${job%%:*} || status=1; \
	  echo; echo "== signoff run signoff/$${job#*:}.toml"; cat $(BUILD)/$${job#*:}.signoff.log; \
	done; \
	echo; echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# the whole converter on transistors at the typical corner, with a tone
tone:
	signoff sim $(CONFIG) adc_tone --corner tt

# runs outside CI, each kept as a table in doc/results with its failures
# CROSSINGS=ss_hot,ff_cold BENCHES=adc_dc runs a subset, and TABLE=FILE puts the table elsewhere
crossings:
	CROSSINGS="$(CROSSINGS)" BENCHES="$(BENCHES)" TABLE="$(TABLE)" $(PYTHON) tools/crossings.py

mismatch:
	TABLE="$(TABLE)" $(PYTHON) tools/mismatch.py

# CORNERS=ss_cold runs one of the two
tone-corners:
	CORNERS="$(CORNERS)" TABLE="$(TABLE)" $(PYTHON) tools/tone_corners.py

# the tone at a second frequency on the whole converter, and the front end with the drawn core alone at both
tone-dynamics:
	CIRCUITS="$(CIRCUITS)" TONES="$(TONES)" CORNER="$(CORNER)" JOBS="$(JOBS)" TABLE="$(TABLE)" $(PYTHON) tools/tone_dynamics.py

# behavioural model, one run; PARAMS=FILE reads a fitted parameter file, and any variable below overrides it
# lists take commas (CURVE_A=55e6,150e6,0,0,0); CLOCKS=N writes per-clock counts, WORDS=0 skips the decimated record
MODEL_VARIABLES := PARAMS WORDS CLOCKS CLOCK_HZ DC DBFS TONE_HZ BAND SEED CURVE_A CURVE_B RISE_A RISE_B HIGH_A HIGH_B \
  PHASE_A PHASE_B DIFFERENCE_NOISE COMMON_NOISE COMMON_SCALE_A COMMON_SCALE_B
MODEL_OPTIONS := $(foreach variable,$(MODEL_VARIABLES),$(if $($(variable)),--$(subst _,-,$(shell echo $(variable) | tr A-Z a-z)) $($(variable))))

model:
	$(PYTHON) -m ringadc.model --out $(BUILD)/model $(MODEL_OPTIONS) $(if $(RING_B_SILENT),--ring-b-silent)

# SNDR against amplitude and bandwidth from the model, PARAMS=FILE for fitted parameters
model-sweeps:
	PARAMS="$(PARAMS)" TABLE="$(TABLE)" $(PYTHON) tools/model_sweeps.py

# decimator: self-checking bench, and the OpenROAD flow on two cores
decimator-bench:
	$(PYTHON) benches/decimator_bench.py

FLOW_CORES ?= 2
flow:
	NUM_CORES=$(FLOW_CORES) bash flow/decimator_flow.sh

# ring_core drawing and its picture (needs gdstk)
layout:
	mkdir -p $(BUILD)/layout
	$(PYTHON) layout/ring_core.py

# datasheet plots from the last sign-off run (needs matplotlib)
plots:
	$(PYTHON) doc/plots.py

check: test signoff

clean:
	rm -rf $(BUILD)
