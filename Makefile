# ==============================================================================
# Makefile : Habix build, main run and tests
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/habix.toml

.PHONY: all sim test pytest signoff pending sta kick-sweep crossings crossings-ramp \
        crossings-table injection-compare injection-sweep clean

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

# ------------------------------------------------------------------------------
# Corner crossings, one run a bench and crossing
# ------------------------------------------------------------------------------
# A run that stops with an error goes on to the next, so the table shows where
# a block stops working. The ramp is left to make crossings-ramp.

CROSSINGS      := bench/design/crossings.toml
CROSSING       := ff_1v62_hot ss_1v62_hot ss_cold_rc_low ff_hot_rc_high
CROSSING_BENCH := decision kick_sweep kickback

ff_1v62_hot    := $(CONFIG) --corner ff_hot --at vdd=1.62
ss_1v62_hot    := $(CONFIG) --corner ss_cold --at temp=85
ss_cold_rc_low := $(CROSSINGS) --corner ss_cold_rc_low
ff_hot_rc_high := $(CROSSINGS) --corner ff_hot_rc_high

crossing_run = echo "== $(SIGNOFF) sim $(word 1,$($(2))) $(1) $(wordlist 2,9,$($(2))) --out build/crossings/$(1)_$(2)"; \
	$(SIGNOFF) sim $(word 1,$($(2))) $(1) $(wordlist 2,9,$($(2))) --out build/crossings/$(1)_$(2) || true;

crossings: all
	@$(foreach bench,$(CROSSING_BENCH),$(foreach crossing,$(CROSSING),$(call crossing_run,$(bench),$(crossing))))
	$(MAKE) --no-print-directory crossings-table

crossings-ramp: all
	@$(foreach crossing,$(CROSSING),$(call crossing_run,ramp,$(crossing)))
	$(MAKE) --no-print-directory crossings-table

crossings-table:
	$(PYTHON) bench/design/figures.py --title Figure \
	  $(foreach crossing,$(CROSSING),--run '$(crossing)=build/crossings/*_$(crossing)') \
	  --figure 'decision time (ns)=decision.decision_time_ns' \
	  --figure 'kick, one slice (mV)=kick_sweep.kickback_mv' \
	  --figure 'kick, whole circuit (mV)=kickback.kickback_mv' \
	  --figure 'ramp code errors=ramp.code_errors' \
	  --figure 'transition error (LSB)=ramp.transition_error_lsb' \
	  > build/crossings/table.rst
	@cat build/crossings/table.rst

# ------------------------------------------------------------------------------
# Injection paths, on copies under build/injection
# ------------------------------------------------------------------------------

injection-compare: all
	$(PYTHON) bench/design/injection.py -j 2 compare

injection-sweep: all
	$(PYTHON) bench/design/injection.py -j 2 sweep

clean:
	rm -rf build
