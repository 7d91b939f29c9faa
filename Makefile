# ==============================================================================
# Makefile : Habix build, main run and tests
# ==============================================================================

PYTHON         ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF        ?= signoff
CONFIG         := signoff/habix.toml

.PHONY: all layout sim test pytest signoff pending sta kick-sweep curves offset-breakdown \
        power-split crossings crossings-ramp crossings-table injection-compare injection-sweep clean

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

build/layout/habix_slice.gds: layout/habix_slice.py
	mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/habix_slice.py $@

.PHONY: plot-layout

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

.PHONY: kick-decoupling wiring wiring-split

DESIGN_CORNERS ?= tt ss_cold ff_hot
RUNS           ?= build
VARIANTS       := $(RUNS)/variants
DECOUPLING     ?= xc1
KICK_LEVELS    := 055 060 065 070 075 080 085 090 095 100 105

# kick table of the sweeps under folder $(1), a column a corner
kick_level = $(if $(filter 1%,$(1)),1.$(patsubst 1%,%,$(1)),0.$(patsubst 0%,%,$(1)))
kick_table = $(PYTHON) bench/design/figures.py --title 'VIN (V)' --digits 3 \
	  $(foreach corner,$(DESIGN_CORNERS),--run '$(corner)=$(1)/$(corner)') \
	  $(foreach level,$(KICK_LEVELS),--figure '$(call kick_level,$(level))=kick_sweep.kick_sweep_$(level)_mv') \
	  --figure 'worst=kick_sweep.kickback_mv' > $(1)/table.rst; cat $(1)/table.rst

# One-slice kick against VIN, one run a corner
kick-sweep: all
	for corner in $(DESIGN_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) kick_sweep --corner $$corner $(VIEW) --samples 0 --out $(RUNS)/kick_sweep/$$corner || exit 1; \
	done
	$(call kick_table,$(RUNS)/kick_sweep)

# The same sweep on a copy whose bias block has lost its decoupling capacitor
kick-decoupling: all
	$(PYTHON) bench/design/variant.py $(VARIANTS)/no_decoupling --cell habix_bias --remove $(DECOUPLING)
	cd $(VARIANTS)/no_decoupling && for corner in $(DESIGN_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) kick_sweep --corner $$corner --samples 0 --out build/kick_sweep/$$corner || exit 1; \
	done
	$(call kick_table,$(VARIANTS)/no_decoupling/build/kick_sweep)

# A copy of the slice with 35 fF of estimated wiring on its switching nets.
# A power run whose bits stop toggling fails by itself, so the decision run
# still goes ahead.
# The estimate sits on the schematic slice, so the drawn slice's layout key is
# set aside with --schematic.
wiring: all
	$(PYTHON) bench/design/wiring.py $(VARIANTS)/wiring
	-cd $(VARIANTS)/wiring && $(SIGNOFF) sim $(CONFIG) power --corner tt --schematic --samples 0 --out build/power
	cd $(VARIANTS)/wiring && $(SIGNOFF) sim $(CONFIG) decision --corner ss_cold --schematic --samples 0 --out build/decision

# Wiring of the drawn slice by net, from Magic's extraction
wiring-split: build/layout/habix_slice.gds
	$(SIGNOFF) extract signoff/habix_slice.toml habix_slice
	$(PYTHON) bench/design/pair_coupling.py build/extracted/habix_slice.spice

# Datasheet curves, each drawn from the named run folder beside it
curves: all
	$(SIGNOFF) sim -j 3 $(CONFIG) kick_sweep --corner tt,ss_cold,ff_hot --out build/curves/kick
	$(SIGNOFF) sim -j 3 $(CONFIG) decision_sweep --corner tt,ss_cold,ff_hot --out build/curves/decision
	$(PYTHON) doc/plots/curves.py kick build/curves/kick doc/kick_vin.png
	$(PYTHON) doc/plots/curves.py decision build/curves/decision doc/decision_overdrive.png
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/curves/model
	$(PYTHON) doc/plots/curves.py transfer build/curves/model doc/transfer.png
	$(PYTHON) doc/plots/curves.py density build/curves/model doc/code_density.png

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

# ------------------------------------------------------------------------------
# Corner crossings, one run a bench and crossing
# ------------------------------------------------------------------------------
# A run that stops with an error goes on to the next, so the table shows where
# a block stops working. The ramp is left to make crossings-ramp.

CROSSINGS      := bench/design/crossings.toml
CROSSING       := ff_1v62_hot ss_1v62_hot ss_cold_rc_low ff_hot_rc_high
CROSSING_BENCH := preamp decision

# VIEW=--schematic runs the slice's schematic where the configuration names its layout
VIEW           ?=

ff_1v62_hot    := $(CONFIG) --corner ff_hot --at vdd=1.62
ss_1v62_hot    := $(CONFIG) --corner ss_cold --at temp=85
ss_cold_rc_low := $(CROSSINGS) --corner ss_cold_rc_low
ff_hot_rc_high := $(CROSSINGS) --corner ff_hot_rc_high

# Every run is one process. Without --samples 0, signoff sim also runs the
# mismatch samples of a bench's rows, one process a sample, on every free core.
crossing_run = echo "== $(SIGNOFF) sim $(word 1,$($(2))) $(1) $(wordlist 2,9,$($(2))) $(VIEW) --samples 0 --out $(RUNS)/crossings/$(1)_$(2)"; \
	$(SIGNOFF) sim $(word 1,$($(2))) $(1) $(wordlist 2,9,$($(2))) $(VIEW) --samples 0 --out $(RUNS)/crossings/$(1)_$(2) || true;

crossings: all
	@$(foreach bench,$(CROSSING_BENCH),$(foreach crossing,$(CROSSING),$(call crossing_run,$(bench),$(crossing))))
	$(MAKE) --no-print-directory crossings-table

crossings-ramp: all
	@$(foreach crossing,$(CROSSING),$(call crossing_run,ramp,$(crossing)))
	$(MAKE) --no-print-directory crossings-table

crossings-table:
	$(PYTHON) bench/design/figures.py --title Figure \
	  $(foreach crossing,$(CROSSING),--run '$(crossing)=$(RUNS)/crossings/*_$(crossing)') \
	  --figure 'preamplifier time constant (ns)=preamp.tau_ns' \
	  --figure 'preamplifier gain=preamp.gain' \
	  --figure 'decision time (ns)=decision.decision_time_ns' \
	  --figure 'kick, one slice (mV)=kick_sweep.kickback_mv' \
	  --figure 'kick, whole circuit (mV)=kickback.kickback_mv' \
	  --figure 'ramp code errors=ramp.code_errors' \
	  --figure 'transition error (LSB)=ramp.transition_error_lsb' \
	  > $(RUNS)/crossings/table.rst
	@cat $(RUNS)/crossings/table.rst

# ------------------------------------------------------------------------------
# Injection paths, on copies under build/injection
# ------------------------------------------------------------------------------

injection-compare: all
	$(PYTHON) bench/design/injection.py -j 2 compare

injection-sweep: all
	$(PYTHON) bench/design/injection.py -j 2 sweep

clean:
	rm -rf build
