# ==============================================================================
# Makefile                    Builds, benches and sign-off of ludlaneclock
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/ludlaneclock.toml
CORNER  ?= tt
SIMDIR   = build/signoff/ludlaneclock.sim.$(1)/spec/$(1)/$(CORNER)

.PHONY: all deps build gds extracted model-binary test loop loop-full ring phases divider bias pfd pump preset model logic bringup flow osc params plots signoff crossings crossing-params clean

all: build

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

deps: build/.deps

build/.deps: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p build && touch $@

build: deps gds extracted model-binary
	verilator --lint-only -Wall --quiet --top-module control rtl/*.sv

# the model around the RTL, which the model and loop benches run, never committed
model-binary: build/model/model_bench

build/model/model_bench: rtl/*.sv model/*.sv model/*.svh benches/model.py
	$(PYTHON) benches/model.py build build/model

# drawn vco, never committed; the klayout module lives in the kit's Python
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

gds: build/gds/vco.gds

build/gds/vco.gds: layout/vco.py
	$(LAYOUT_PYTHON) layout/vco.py $@

# the netlist that the loop's benches simulate: Magic's extraction of the drawn
# vco with its parallel fingers merged, never committed
extracted: build/extracted/vco_merged.spice

build/extracted/vco_merged.spice: build/gds/vco.gds analog/vco.sp layout/merge_fingers.py
	signoff extract signoff/vco.toml vco
	$(PYTHON) layout/merge_fingers.py build/extracted/vco.spice $@

# ------------------------------------------------------------------------------
# Tests of the project's own measurements
# ------------------------------------------------------------------------------

test: deps
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# Benches at one corner (CORNER=tt, ss_hot or ff_cold)
# ------------------------------------------------------------------------------

ring phases divider bias pfd pump preset: deps extracted
	signoff sim $(CONFIG) $@ --corner $(CORNER)

model: deps extracted model-binary
	signoff sim $(CONFIG) $@ --corner $(CORNER)

osc: deps gds
	signoff sim signoff/vco.toml osc --corner $(CORNER)

# the logic and bring-up benches have no corner of their own
logic bringup: deps
	signoff sim $(CONFIG) $@ --corner tt

# stock OpenROAD flow of the logic, timed at the slow and fast corners, into build/flow
flow:
	$(PYTHON) flow/flow.py

# typical model parameters that the logic bench runs on, from the model bench's fit
PARAMS = tests/cases/params_tt.txt

params: deps extracted model-binary
	signoff sim $(CONFIG) model --corner tt
	{ echo "# Typical-corner model parameters, written by the model bench's fit (benches/model.py)"; \
	  echo "# on the extracted vco at tt; make params writes this file again."; \
	  cat build/signoff/ludlaneclock.sim.model/spec/model/tt/params.txt; } > $(PARAMS)

# the plot is drawn even when a row misses, and the target keeps the sim's status
loop: deps extracted model-binary
	@status=0; signoff sim $(CONFIG) loop --corner $(CORNER) || status=$$?; \
	$(PYTHON) doc/plots/lock.py $(call SIMDIR,loop)/lock.csv doc/plots/lock.png $(CORNER) settling \
	  && exit $$status

# whole transistor loop, kept out of CI, from a 2 ns step (START=step) or near
# lock (START=lock, first error START_ERROR in ps), CYCLES reference cycles long
FULLDIR     = build/signoff/full.sim.loop/spec/loop/$(CORNER)
START       ?= step
CYCLES      ?= 105
START_ERROR ?= 0

loop-full: deps extracted
	@status=0; signoff sim benches/full.toml loop --corner $(CORNER) -D start=$(START) \
	  -D cycles=$(CYCLES) -D start_error=$(START_ERROR) || status=$$?; \
	$(PYTHON) doc/plots/lock.py $(FULLDIR)/lock.csv $(FULLDIR)/lock.png $(CORNER) full \
	  && exit $$status

plots: deps gds
	$(PYTHON) doc/plots/tuning.py $(call SIMDIR,ring)/tuning.csv --output doc/plots/tuning.png
	$(PYTHON) doc/plots/phase_noise.py $(call SIMDIR,model)/noise/phase_noise.csv --run "signoff sim model at $(CORNER)" --output doc/plots/phase_noise.png
	$(PYTHON) doc/plots/loop_gain.py $(call SIMDIR,model) --run "signoff sim model at $(CORNER)" --output doc/plots/loop_gain.png
	$(LAYOUT_PYTHON) doc/plots/layout.py build/gds/vco.gds --output doc/plots/layout.png

# ------------------------------------------------------------------------------
# Corner crossings, outside CI
# ------------------------------------------------------------------------------

CROSSINGS        := ss_cold ff_hot ss_lowrc ff_highrc
CROSSING_DIR     := build/crossings
CROSSING_SINGLE  := $(foreach bench,ring osc pfd pump preset bias,$(foreach corner,$(CROSSINGS),$(CROSSING_DIR)/$(bench).$(corner).log))
CROSSING_DIVIDER := $(foreach corner,$(CROSSINGS),$(CROSSING_DIR)/divider.$(corner).log)

# The divider bench runs its two settings side by side, so it goes two at a time
# to keep four simulations running at once.
crossings: deps extracted model-binary
	@status=0; \
	$(MAKE) --no-print-directory -k -j4 $(CROSSING_SINGLE) || status=1; \
	$(MAKE) --no-print-directory -k -j2 $(CROSSING_DIVIDER) || status=1; \
	grep -h -e "^row " -e "^cpu_minutes " $(CROSSING_SINGLE) $(CROSSING_DIVIDER); \
	exit $$status

# one run folder a bench and corner, the osc bench from the drawn vco's configuration
$(CROSSING_DIR)/%.log: deps extracted
	@mkdir -p $(@D)
	@bench=$(word 1,$(subst ., ,$*)); corner=$(word 2,$(subst ., ,$*)); \
	config=crossings/ludlaneclock.toml; [ $$bench = osc ] && config=crossings/vco.toml; \
	/usr/bin/time -o $@.time -f "%U %S" signoff sim $$config $$bench --corner $$corner \
	  --out $(CROSSING_DIR)/$* -j 1 > $@ 2>&1; status=$$?; \
	tail -n 1 $@.time | awk -v run="$*" '{ printf "cpu_minutes %s = %.1f\n", run, ($$1 + $$2) / 60 }' >> $@; \
	rm -f $@.time; echo "$* ended with status $$status"; exit $$status

# Model tables at tt and 1.80 V at both ends of the temperature range, for the
# logic bench's drift case. The tables are written even when a model row misses,
# and the target keeps the sim's status.
CROSSING_PARAMS ?= tt_cold tt_hot

crossing-params: deps extracted model-binary
	@status=0; for corner in $(CROSSING_PARAMS); do \
	  signoff sim crossings/ludlaneclock.toml model --corner $$corner \
	    --out $(CROSSING_DIR)/model.$$corner -j 1 || status=1; \
	  fit=$(CROSSING_DIR)/model.$$corner/spec/model/$$corner/params.txt; \
	  [ -f $$fit ] || exit 1; \
	  { echo "# Model parameters at $$corner, written by the model bench's fit (benches/model.py)"; \
	    echo "# on crossings/ludlaneclock.toml at commit $$(git rev-parse --short HEAD); make crossing-params writes this file again."; \
	    cat $$fit; } > tests/cases/params_$$corner.txt; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Sign-off, every configuration
# ------------------------------------------------------------------------------

signoff: build
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
