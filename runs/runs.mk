#======================================================================
# runs.mk    mismatch and corner-crossing runs outside CI
#======================================================================

SAMPLES ?= 30
JOBS    ?= 8

MISMATCH_BENCHES := ac noise stability thd idd calibration top strongarm model noclock
MISMATCH_SIM     := $(SIGNOFF) sim signoff/euramp.toml $(MISMATCH_BENCHES) --corner tt \
                    --samples $(SAMPLES) -j $(JOBS) --out build/mismatch

CROSSINGS        := ff_hot_low_vdd ff_cold ss_cold_rc_high
CROSSING_BENCHES := c1trim_check idac_check rdac_check vcm_check ac stability thd calibration \
                    strongarm

.PHONY: mismatch crossings

#----------------------------------------------------------------------
# mismatch samples at tt
#----------------------------------------------------------------------
# Each run log holds the command, signoff's output and its exit status,
# which the record reads back.
mismatch: rtl model layout
	@mkdir -p build doc/runs
	@echo '$$ $(MISMATCH_SIM)' > build/mismatch.log
	@echo '== $(MISMATCH_SIM)'
	@$(MISMATCH_SIM) >> build/mismatch.log 2>&1; echo "exit status $$?" >> build/mismatch.log
	@$(TCLSH) scripts/statistics.tcl mismatch --config signoff/euramp.toml \
	    --target "make mismatch" --corner tt build/mismatch > doc/runs/mismatch.txt; \
	    status=$$?; cat doc/runs/mismatch.txt; exit $$status

#----------------------------------------------------------------------
# shortest benches at the corner crossings
#----------------------------------------------------------------------
# One run a crossing, so that signoff judges every row at each of them.
crossings: rtl model layout
	@mkdir -p build/crossings doc/runs
	@for corner in $(CROSSINGS); do \
	    command="$(SIGNOFF) sim runs/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j $(JOBS) --out build/crossings/$$corner"; \
	    echo "== $$command"; \
	    echo "\$$ $$command" > build/crossings/$$corner.log; \
	    $$command >> build/crossings/$$corner.log 2>&1; \
	    echo "exit status $$?" >> build/crossings/$$corner.log; \
	done
	@$(TCLSH) scripts/statistics.tcl crossings --config runs/crossings.toml \
	    --target "make crossings" $(addprefix build/crossings/,$(CROSSINGS)) > doc/runs/crossings.txt; \
	    status=$$?; cat doc/runs/crossings.txt; exit $$status
