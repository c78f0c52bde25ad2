#======================================================================
# Makefile    EURAMP build, whole-circuit run and tests
#======================================================================

SIGNOFF  ?= signoff
TCLSH    ?= tclsh
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include rtl/rtl.mk
include model/model.mk
include layout/layout.mk
include runs/runs.mk
include runs/drift.mk
include runs/ramp.mk

.PHONY: all sim flow plots test unit signoff pending clean

all: rtl model layout

# whole circuit at the typical corner, from the supply ramp
sim: rtl model layout
	$(SIGNOFF) sim signoff/euramp.toml top --corner tt --samples 0

# trim_sar through the stock OpenROAD flow, as the flow bench runs it
flow:
	$(SIGNOFF) sim signoff/euramp.toml flow

# datasheet plots from the records of the last signoff run
plots:
	$(TCLSH) scripts/plots.tcl build/signoff/euramp/spec doc/figures

# project tests, then sign-off of every configuration
test: rtl rtl-synth unit signoff

unit: rtl model layout
	$(TCLSH) tests/run.tcl

signoff: rtl model layout pending
	@for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
