# ==============================================================================
# Makefile : build, unit tests, sign-off and demo of tapir-column
# ==============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all unit rsil signoff test demo clean

all: cosim

include rtl/rtl.mk

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q tests

# rsil squares and drawn area of every cell
rsil:
	$(PYTHON) -m model.rsil_area spice/*.spice

signoff: all
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@cat signoff/pending

test: all unit rsil signoff

# ------------------------------------------------------------------------------
# Demo
# ------------------------------------------------------------------------------

demo: all
	signoff sim signoff/tapir.toml convert --corner tt --out build/demo
	$(PYTHON) -m model.plot_convert build/demo/spec/convert/tt/codes.txt build/demo/convert_tt.png

clean:
	rm -rf build
