# ----------------------------------------------------------------------------
# Makefile    benches, trim, operating points, tests and sign-off
# ----------------------------------------------------------------------------

CONFIG  := signoff/tumref.toml
BENCHES := iref trim drift line supply startup compliance tree dip deadstate
CORNERS := tt_27C_1v80 ss_0C_1v60 ff_70C_2v00
CORNER  ?= tt
SAMPLES ?= 30
JOBS    ?= 2

empty       :=
space       := $(empty) $(empty)
comma       := ,
corner_name = $(filter $(1)_%,$(CORNERS))
corner_list = $(foreach corner,$(CORNERS),$(firstword $(subst _, ,$(corner))))

# Model bench at one corner, given by its name and its process, at 27 C and
# 1.8 V
model_run = signoff sim $(CONFIG) model --corner $(1) --at temp=27 --at vdd=1.8 \
	--out build/signoff/model.$(2)

# Fixed-seed mismatch samples of the trim bench and the model bench at one
# corner, in the folders that python3 -m tumref.sigma reads
sigma_runs = set -e; \
	signoff sim -j $(JOBS) $(CONFIG) trim --corner $(1) --samples $(SAMPLES) \
	  --at temp=27 --at vdd=1.8 --out build/corners/trim.$(1); \
	$(call model_run,$(1),$(2))

export PYTHONPATH := $(CURDIR)

GDS       := build/gds/tumref_core.gds
DEVICES   := build/gds/tumref_core.devices.tsv
EXTRACTED := build/lod/tumref_core.spice

.PHONY: typical corners corner sigma trim model model-corners op plots test check gds extracted layout

# Drawn core from the layout scripts and the block netlists
gds:
	python3 -m layout.build tumref_core $(GDS)

# Magic's extraction of the core with each device's drawn SA and SB, the
# netlist that every row signs off on
extracted: gds
	signoff extract -D annotated= signoff/core.toml tumref_core
	python3 -m layout.annotate build/extracted/tumref_core.spice $(DEVICES) $(EXTRACTED)

# DRC, LVS and extraction of the core, then the locked rows on its extraction
layout: extracted
	signoff run signoff/core.toml
	signoff run signoff/tumref.toml --only spec
	python3 -m layout.picture $(GDS) doc/layout.png

# Benches at tt, 1.8 V and 27 C
typical: extracted
	signoff sim $(CONFIG) $(BENCHES) --corner tt_27C_1v80 --samples 0

# Every corner with the supply dips, the dead start and the dip reset's
# trigger at 0 C and 70 C, whose figures are kept in
# build/corners/recovery.txt, the crossings that the ranges allow (ss at
# 2.0 V, ff at 1.6 V), the fixed-seed mismatch runs of the trim bench
# with the model bench at each corner, and of the start-up at ff and 70 C,
# where its release margin is least. Last, the model's mismatch sigmas are
# judged against the trim samples' own.
corners: extracted
	@set -e; mkdir -p build/corners; : > build/corners/recovery.txt; \
	for corner in $(CORNERS); do \
	  log=build/corners/$$corner.log; \
	  signoff sim $(CONFIG) $(BENCHES) deadstart --corner $$corner --samples 0 > $$log \
	    || { cat $$log; exit 1; }; \
	  cat $$log; \
	  grep '^dip ' $$log >> build/corners/recovery.txt; \
	  grep '^deadstart ' $$log >> build/corners/recovery.txt; done; \
	log=build/corners/trigger.log; \
	signoff sim $(CONFIG) trigger --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 \
	  --at temp=0,70 --out build/signoff/trigger > $$log || { cat $$log; exit 1; }; \
	cat $$log; \
	grep '^trigger ' $$log >> build/corners/recovery.txt; \
	echo "--- recovery times"; cat build/corners/recovery.txt
	signoff sim $(CONFIG) $(BENCHES) --corner ss_0C_1v60 --samples 0 --at vdd=2.0
	signoff sim $(CONFIG) $(BENCHES) --corner ff_70C_2v00 --samples 0 --at vdd=1.6
	@set -e; for corner in $(CORNERS); do \
	  $(call sigma_runs,$$corner,$${corner%%_*}); done
	signoff sim $(CONFIG) startup --corner ff_70C_2v00 --samples 10 --at temp=70
	python3 -m tumref.sigma --samples $(SAMPLES) $(CORNERS)

# The model's untrimmed and trim-unit sigmas against the trim samples at one
# corner. It fails when either model sigma lies outside the samples' 95%
# interval.
sigma: corner extracted
	$(call sigma_runs,$(call corner_name,$(CORNER)),$(CORNER))
	python3 -m tumref.sigma --samples $(SAMPLES) $(call corner_name,$(CORNER))

# CORNER must name one of the corners
corner:
	@test -n "$(call corner_name,$(CORNER))" || \
	  { echo "unknown corner '$(CORNER)', valid corners: $(corner_list)"; exit 2; }

# Production trim procedure on one corner's transistor netlist, then the
# chosen code against iref_trimmed
trim: corner extracted
	rm -rf build/signoff/trim.$(CORNER)
	signoff sim $(CONFIG) trim --corner $(call corner_name,$(CORNER)) --samples 0 --at temp=27 --at vdd=1.8 \
	  --out build/signoff/trim.$(CORNER)
	@python3 -m tumref.trim_result build/signoff/trim.$(CORNER)/spec/trim/*/command.log

# Model fit, trim yield, drift spread and noise at one corner, 27 C, 1.8 V
model: corner extracted
	$(call model_run,$(call corner_name,$(CORNER)),$(CORNER))
	@cat build/signoff/model.$(CORNER)/spec/model/*/command.log

# Model bench at each corner in turn, then the tt fit's mid-code prediction
# at ss and ff beside their own readings. Old parameter files go first, so a
# corner whose run fails leaves none behind to be read.
model-corners: extracted
	rm -f build/model/*.json
	@set -e; for corner in $(CORNERS); do \
	  $(call model_run,$$corner,$${corner%%_*}); done
	python3 -m tumref.model --across tt ss ff

# Operating-point table of every device, the core from its annotated extraction
op: extracted
	python3 -m tumref.oppoint $(EXTRACTED) $(DEVICES) doc/operating_point.rst

# Datasheet curves on the extracted core (needs matplotlib)
plots: extracted
	python3 -m tumref.plots doc

test:
	python3 -m pytest -q tests

check: test extracted
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config; done
	@echo "--- signoff/pending"; cat signoff/pending
