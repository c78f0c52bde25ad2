#======================================================================
# drift.mk    trim drift between the temperature ends, outside CI
#======================================================================

DRIFT_CORNERS := tt_cold,tt_hot,ss_low_cold,ss_low_hot,ff_high_cold,ff_high_hot
DRIFT_JOBS    ?= 2
DRIFT_SIM     := $(SIGNOFF) sim runs/drift.toml drift --corner $(DRIFT_CORNERS) \
                 --samples 0 -j $(DRIFT_JOBS) --out build/drift

.PHONY: drift

#----------------------------------------------------------------------
# trim at one end, corners at the other
#----------------------------------------------------------------------
# The record is written to build/ first, so a generator that stops
# with a usage or read error (status 2) leaves the committed one alone.
drift: rtl model layout
	@mkdir -p build doc/runs
	@echo '$$ $(DRIFT_SIM)' > build/drift.log
	@echo '== $(DRIFT_SIM)'
	@$(DRIFT_SIM) >> build/drift.log 2>&1; echo "exit status $$?" >> build/drift.log
	@$(TCLSH) scripts/drift_record.tcl --config runs/drift.toml --target "make drift" \
	    build/drift > build/drift.txt; \
	    status=$$?; \
	    if [ $$status -le 1 ]; then cp build/drift.txt doc/runs/drift.txt; fi; \
	    cat build/drift.txt; exit $$status
