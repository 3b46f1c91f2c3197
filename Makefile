# ------------------------------------------------------------------------------
# Makefile      Build, benches and tests of the clock generator
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= 8
# Runs at a time in a sign-off run, which starts them in the order of the
# specification's rows; the loop bench's chains come after 32 detector and
# 64 rx samples in that order (signoff/clockgen.toml, the benches' note)
SIGNOFF_JOBS ?= 16
CORNER  ?= typ

export TMPDIR ?= /tmp

.PHONY: all test pytest signoff pending loop loop-full crossings jitter-plot bench plots clean

all: rtl

include rtl/rtl.mk

# ==============================================================================
# Tests run by CI
# ==============================================================================

# pytest runs beside the sign-off run, which holds the other cores for over
# an hour; the timing check rewrites benches/logic_delay.toml, which the loop
# and model benches read, so it runs after the sign-off run
test: rtl
	@status=0; \
	$(MAKE) --no-print-directory -k -j 2 --output-sync=line pytest signoff || status=1; \
	$(MAKE) --no-print-directory pending timing || status=1; \
	exit $$status

# Pre-layout timing of the loop logic; writes benches/logic_delay.toml
.PHONY: timing
timing:
	$(PYTHON) benches/timing.py --out build/timing

pytest: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config -j $(SIGNOFF_JOBS) || status=1; \
	done; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ==============================================================================
# Benches while designing
# ==============================================================================

# One bench at one corner, e.g. make bench BENCH=osc CORNER=slow
bench: rtl
	$(SIGNOFF) sim signoff/clockgen.toml $(BENCH) --corner $(CORNER)

# Ring ladder from its geometry and the cross-section solver
.PHONY: ring
ring:
	$(PYTHON) model/ring_ladder.py analog/swo_ring.sp

loop: rtl
	$(SIGNOFF) sim signoff/clockgen.toml loop --corner typ
	$(PYTHON) model/plot_lock.py build/signoff/clockgen.sim.loop/spec/loop/typ doc/plots/lock_transient.png

# Whole transistor loop, 64 reference cycles at typical; about 100 minutes of CPU
loop-full: rtl
	$(SIGNOFF) sim benches/loop_full.toml full --corner typ
	$(PYTHON) model/plot_lock.py build/signoff/loop_full.sim.full/spec/full/typ doc/plots/lock_transient_full.png

# The whole oscillator bench with the decks that only the budget lines read
# (schematic, gain and pushing decks), outside CI: 38 decks a corner, most of
# them about two minutes of CPU. The figures go into doc/oscillator.md.
OSC_BUDGET = benches/osc_budget.toml

.PHONY: osc-budget
osc-budget: rtl
	$(SIGNOFF) sim $(OSC_BUDGET) budget -j $(JOBS) --corner typ,slow,fast --out build/osc_budget

# Shortest bench of each block at the crossings of the specification's ranges,
# with the whole oscillator bench, outside CI; the figures go into
# doc/crossings.md
CROSSING_BENCHES = rx div bbpd

crossings:
	@status=0; \
	$(SIGNOFF) sim signoff/clockgen.toml $(CROSSING_BENCHES) -j $(JOBS) --corner slow \
	  --at temp=-40 --out build/crossings/slow_cold || status=1; \
	$(SIGNOFF) sim signoff/clockgen.toml $(CROSSING_BENCHES) -j $(JOBS) --corner fast \
	  --at temp=125 --at vdd=1.14 --out build/crossings/fast_hot_low || status=1; \
	$(SIGNOFF) sim $(OSC_BUDGET) budget -j $(JOBS) --corner slow \
	  --at temp=-40 --out build/crossings/slow_cold_osc || status=1; \
	$(SIGNOFF) sim $(OSC_BUDGET) budget -j $(JOBS) --corner fast \
	  --at temp=125 --at vdd=1.14 --out build/crossings/fast_hot_low_osc || status=1; \
	$(SIGNOFF) sim $(OSC_BUDGET) budget -j $(JOBS) --corner slow \
	  --at ring_r=0.90 --at ring_c=0.95 --out build/crossings/slow_ring_fast || status=1; \
	$(SIGNOFF) sim $(OSC_BUDGET) budget -j $(JOBS) --corner fast \
	  --at ring_r=1.10 --at ring_c=1.05 --out build/crossings/fast_ring_slow || status=1; \
	exit $$status

# bias_en lead of the oscillator's source at three corners and the slow, cold
# crossing, outside CI; about 3 minutes of CPU
ENABLE_OUT = build/enable

.PHONY: enable-time
enable-time:
	@rm -rf $(ENABLE_OUT)/typ $(ENABLE_OUT)/slow $(ENABLE_OUT)/fast $(ENABLE_OUT)/slow_cold; \
	status=0; \
	$(SIGNOFF) sim benches/bias_enable.toml enable --corner typ --out $(ENABLE_OUT)/typ || status=1; \
	$(SIGNOFF) sim benches/bias_enable.toml enable --corner slow --out $(ENABLE_OUT)/slow || status=1; \
	$(SIGNOFF) sim benches/bias_enable.toml enable --corner fast --out $(ENABLE_OUT)/fast || status=1; \
	$(SIGNOFF) sim benches/bias_enable.toml enable --corner slow --at temp=-40 --at vdd=1.14 \
	  --out $(ENABLE_OUT)/slow_cold || status=1; \
	$(PYTHON) benches/bias_enable.py --summary typ=$(ENABLE_OUT)/typ slow=$(ENABLE_OUT)/slow \
	  fast=$(ENABLE_OUT)/fast slow_cold=$(ENABLE_OUT)/slow_cold || status=1; \
	exit $$status

# Phase noise by source from the model bench's data at one corner
jitter-plot: rtl
	$(SIGNOFF) sim signoff/clockgen.toml model --corner $(CORNER)
	$(PYTHON) model/plot_phase_noise.py build/signoff/clockgen.sim.model/spec/model/$(CORNER) doc/plots/phase_noise.png $(CORNER)

clean:
	rm -rf build
