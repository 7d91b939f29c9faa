# ==============================================================================
# Makefile : Habix build, main run and tests
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/habix.toml

.PHONY: all sim test pytest signoff pending sta kick-sweep clean

# ------------------------------------------------------------------------------
# Generated views
# ------------------------------------------------------------------------------

all: spice/habix_encoder.spice bench/ramp_vin.inc

build/syn/habix_encoder.v: rtl/habix_encoder.sv syn/habix_encoder.ys
	TMPDIR=/tmp yosys -q -s syn/habix_encoder.ys

spice/habix_encoder.spice: build/syn/habix_encoder.v syn/spice_netlist.py
	$(PYTHON) syn/spice_netlist.py build/syn/habix_encoder.v $@

bench/ramp_vin.inc: bench/ramp_vin.py
	$(PYTHON) bench/ramp_vin.py > $@

# ------------------------------------------------------------------------------
# Main run: whole circuit, ramp at tt
# ------------------------------------------------------------------------------

sim: all
	$(SIGNOFF) sim $(CONFIG) ramp --corner tt

# ------------------------------------------------------------------------------
# Tests: measurement code, then the whole sign-off
# ------------------------------------------------------------------------------

test: all pytest pending signoff

pytest:
	$(PYTHON) -m pytest -q

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff: all
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# Design runs outside CI
# ------------------------------------------------------------------------------

sta: build/syn/habix_encoder.v
	sta -exit syn/encoder_sta.tcl

kick-sweep: all
	$(SIGNOFF) sim $(CONFIG) kick_sweep --corner $(or $(CORNER),tt)

clean:
	rm -rf build
