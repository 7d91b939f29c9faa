# ==============================================================================
# Makefile : Habix build, main run and tests
# ==============================================================================

PYTHON         ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF        ?= signoff
CONFIG         := signoff/habix.toml

.PHONY: all layout plot-layout sim test pytest signoff pending sta kick-sweep clean

# ------------------------------------------------------------------------------
# Generated views
# ------------------------------------------------------------------------------

all: spice/habix_encoder.spice bench/ramp_vin.inc layout

build/syn/habix_encoder.v: rtl/habix_encoder.sv syn/habix_encoder.ys
	TMPDIR=/tmp yosys -q -s syn/habix_encoder.ys

spice/habix_encoder.spice: build/syn/habix_encoder.v syn/spice_netlist.py
	$(PYTHON) syn/spice_netlist.py build/syn/habix_encoder.v $@

bench/ramp_vin.inc: bench/ramp_vin.py
	$(PYTHON) bench/ramp_vin.py > $@

# ------------------------------------------------------------------------------
# Layout: habix_slice drawn with klayout.db
# ------------------------------------------------------------------------------

layout: build/layout/habix_slice.gds

build/layout/habix_slice.gds: layout/habix_slice.py spice/habix_slice.spice \
                              spice/habix_comparator.spice spice/habix_srlatch.spice
	mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/habix_slice.py $@

plot-layout: build/layout/habix_slice.gds
	$(KLAYOUT_PYTHON) layout/plot_layout.py $< doc/habix_slice_layout.png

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
