#======================================================================
# Makefile    EURAMP build, whole-circuit run and tests
#======================================================================

SIGNOFF  ?= signoff
TCLSH    ?= tclsh
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include rtl/rtl.mk
include layout/layout.mk
include runs/runs.mk

.PHONY: all sim test unit signoff pending clean

all: rtl layout

# whole circuit at the typical corner, from the supply ramp
sim: rtl layout
	$(SIGNOFF) sim signoff/euramp.toml top --corner tt --samples 0

# project tests, then sign-off of every configuration
test: rtl rtl-synth unit signoff

unit:
	$(TCLSH) tests/run.tcl

signoff: rtl layout pending
	@for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
