#======================================================================
# runs.mk    mismatch and corner-crossing runs outside CI
#======================================================================

SAMPLES ?= 30
JOBS    ?= 8

MISMATCH_BENCHES := ac noise stability thd idd calibration top strongarm model noclock \
                    step range vcm_drive
MISMATCH_SIM     := $(SIGNOFF) sim signoff/euramp.toml $(MISMATCH_BENCHES) --corner tt \
                    --samples $(SAMPLES) -j $(JOBS) --out build/mismatch

CROSSINGS        := ff_hot_low_vdd ff_cold ss_cold_rc_high
CROSSING_BENCHES := c1trim_check idac_check rdac_check vcm_check codebuf_check replica_check \
                    alone ac stability thd calibration strongarm step range vcm_drive

.PHONY: mismatch crossings

#----------------------------------------------------------------------
# mismatch samples at tt
#----------------------------------------------------------------------
# Each run log holds the command, signoff's output and its exit status,
# which the record reads back. The record is written to build/ first.
# It replaces the one in doc/runs only where every signoff sim ended with
# status 0 or 1 (rows met or missed) and the generator wrote it whole
# (status 0, or 1 with its failures listed). A run cut by a signal, a
# signoff error (status 2) or a generator error leaves it alone.
RUN_ENDED = [ "$$(tail -n 1 $(1) | sed -n 's/^exit status \([0-9]*\)$$/\1/p')" != "" ] \
            && [ "$$(tail -n 1 $(1) | sed -n 's/^exit status \([0-9]*\)$$/\1/p')" -le 1 ]

mismatch: rtl model layout
	@mkdir -p build doc/runs
	@echo '$$ $(MISMATCH_SIM)' > build/mismatch.log
	@echo '== $(MISMATCH_SIM)'
	@$(MISMATCH_SIM) >> build/mismatch.log 2>&1; echo "exit status $$?" >> build/mismatch.log
	@rm -f build/mismatch.txt
	@$(TCLSH) scripts/statistics.tcl mismatch --config signoff/euramp.toml \
	    --target "make mismatch" --corner tt build/mismatch > build/mismatch.txt; \
	    status=$$?; \
	    if [ $$status -le 1 ] && [ -s build/mismatch.txt ] \
	            && $(call RUN_ENDED,build/mismatch.log); then \
	        cp build/mismatch.txt doc/runs/mismatch.txt; \
	    else \
	        echo "doc/runs/mismatch.txt kept: the run or its record did not finish"; \
	    fi; \
	    cat build/mismatch.txt; exit $$status

#----------------------------------------------------------------------
# shortest benches at the corner crossings
#----------------------------------------------------------------------
# One run a crossing, so that signoff judges every row at each of them.
# The record goes through build/ as above, and every crossing's run must
# have ended.
crossings: rtl model layout
	@mkdir -p build/crossings doc/runs
	@for corner in $(CROSSINGS); do \
	    command="$(SIGNOFF) sim runs/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j $(JOBS) --out build/crossings/$$corner"; \
	    echo "== $$command"; \
	    echo "\$$ $$command" > build/crossings/$$corner.log; \
	    $$command >> build/crossings/$$corner.log 2>&1; \
	    echo "exit status $$?" >> build/crossings/$$corner.log; \
	done
	@rm -f build/crossings.txt
	@$(TCLSH) scripts/statistics.tcl crossings --config runs/crossings.toml \
	    --target "make crossings" $(addprefix build/crossings/,$(CROSSINGS)) > build/crossings.txt; \
	    status=$$?; \
	    ended=1; \
	    for corner in $(CROSSINGS); do \
	        $(call RUN_ENDED,build/crossings/$$corner.log) || ended=0; \
	    done; \
	    if [ $$status -le 1 ] && [ -s build/crossings.txt ] && [ $$ended -eq 1 ]; then \
	        cp build/crossings.txt doc/runs/crossings.txt; \
	    else \
	        echo "doc/runs/crossings.txt kept: a run or its record did not finish"; \
	    fi; \
	    cat build/crossings.txt; exit $$status
