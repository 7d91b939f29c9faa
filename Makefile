# ==============================================================================
# Makefile : Habix build, main run and tests
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/habix.toml

.PHONY: all sim test pytest signoff pending sta kick-sweep offset-breakdown power-split clean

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

# One trip search a comparator device, then the 30 samples at 27 C beside them.
# A missed offset row stops no report, which fails by itself without the samples.
offset-breakdown:
	$(SIGNOFF) sim bench/design/breakdown.toml breakdown --corner tt --out build/breakdown
	-$(SIGNOFF) sim -j 2 $(CONFIG) offset --corner tt --samples 30 --at temp=27 --out build/offset_sampled
	$(PYTHON) -m habix.breakdown report build/breakdown/spec/breakdown/tt/trials.csv \
	  --sampled build/offset_sampled/spec/values.csv

# The power bench, then the same bench with one supply a block. A missed power
# row stops no split, whose check fails by itself without the bench's figure.
power-split: all
	$(PYTHON) bench/design/power_split.py deck build/decks/power_split.sp
	-$(SIGNOFF) sim $(CONFIG) power --corner tt --out build/power
	$(SIGNOFF) sim bench/design/power_split.toml power_split --corner tt --out build/power_split
	$(PYTHON) bench/design/power_split.py check build/power_split/spec/power_split/tt/post.log \
	  build/power/spec/power/tt/post.log

clean:
	rm -rf build
