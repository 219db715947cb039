# ==============================================================================
# Makefile : build, unit tests, sign-off and demo of tapir-column
# ==============================================================================

PYTHON     ?= python3
PYTHON_EXE ?= python3
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all unit rsil rules signoff test demo model-plots model-noise clean

all: cosim layout

include rtl/rtl.mk
include layout/layout.mk
include layout/sample.mk
include layout/driver.mk
include layout/comparator.mk
include bench/bench.mk
include flow/flow.mk

# The controller and flow benches both run the controller testbench, and
# signoff starts them side by side, so it is built before any bench runs.
all: $(RTL_BENCH)

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q tests

# rsil squares and drawn area of every cell
rsil:
	$(PYTHON) -m layout.rsil_area spice/*.spice

# the project's own measurement of LU.b and the wide-metal spacing rules
rules: layout
	$(PYTHON_EXE) layout/rules.py build/layout/tapir_cdac.gds
	$(PYTHON_EXE) layout/rules.py build/layout_sample/tapir_sample_lsb.gds
	$(PYTHON_EXE) layout/rules.py build/layout_sample/tapir_sample_msb.gds
	$(PYTHON_EXE) layout/rules.py build/layout_comparator/tapir_comparator.gds

# The configurations run side by side, each into a log of its own; the logs
# are printed in turn once all have ended, and any configuration that fails
# fails the target. The converter's takes longest and gets every core; the
# others, whose runs are short, take four each.
SIGNOFF_LOGS := build/signoff_logs

signoff: all
	@rm -rf $(SIGNOFF_LOGS) && mkdir -p $(SIGNOFF_LOGS)
	@{ signoff run signoff/tapir.toml > $(SIGNOFF_LOGS)/tapir.log 2>&1; echo $$? > $(SIGNOFF_LOGS)/tapir.rc; } & \
	for config in $(filter-out signoff/tapir.toml,$(CONFIGS)); do \
	  name=$$(basename $$config .toml); \
	  { signoff run -j 4 $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; echo $$? > $(SIGNOFF_LOGS)/$$name.rc; } & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; \
	  cat $(SIGNOFF_LOGS)/$$name.log; \
	  [ "$$(cat $(SIGNOFF_LOGS)/$$name.rc 2>/dev/null)" = 0 ] || { echo "signoff run $$config failed"; status=1; }; \
	done; \
	cat signoff/pending; \
	exit $$status

test: all unit rsil rules signoff

# ------------------------------------------------------------------------------
# Demo
# ------------------------------------------------------------------------------

demo: all
	signoff sim bench/crossings.toml demo --corner tt --samples 0 --out build/demo
	$(PYTHON) -m bench.plot_demo build/demo/spec/demo/tt/codes.txt build/demo/demo_tt.png

# model at tt for the datasheet's INL, DNL and spectrum plots
model-plots: layout
	signoff sim signoff/tapir.toml model --corner tt --out build/model
	$(PYTHON) -m bench.plot_model build/model/spec/model/tt doc "tt, CDAC extracted"

# model with the comparator noise forced to 0.4 mV at the outer corners
model-noise:
	@for corner in ss_cold ff_hot; do \
	  MODEL_NOISE_MV=0.4 signoff sim signoff/tapir.toml model --corner $$corner --out build/model_noise || exit 1; \
	done

clean:
	rm -rf build
