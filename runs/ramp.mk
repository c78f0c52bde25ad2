#======================================================================
# ramp.mk    trim search under a settling supply, outside CI
#======================================================================

RAMP_SETTLED     := tt,ss_cold,ff_hot
RAMP_CORNERS     := tt_flat,tt_linear,tt_settle,ss_cold_flat,ss_cold_linear,ss_cold_settle,ff_hot_flat,ff_hot_linear,ff_hot_settle
RAMP_JOBS        ?= 2
RAMP_SETTLED_SIM := $(SIGNOFF) sim runs/ramp.toml settled --corner $(RAMP_SETTLED) \
                    --samples 0 -j $(RAMP_JOBS) --out build/ramp/settled
RAMP_RAMPED_SIM  := $(SIGNOFF) sim runs/ramp.toml ramped --corner $(RAMP_CORNERS) \
                    --samples 0 -j $(RAMP_JOBS) --out build/ramp/ramped

.PHONY: ramp

#----------------------------------------------------------------------
# settled and ramped searches at each corner
#----------------------------------------------------------------------
# Two runs, because the ramped deck needs the params that only the ramp
# corners carry. The record is written to build/ first, so a generator
# that stops with a usage or read error (status 2) leaves the committed
# one alone.
ramp: rtl model layout
	@mkdir -p build/ramp doc/runs
	@echo '$$ $(RAMP_SETTLED_SIM)' > build/ramp/settled.log
	@echo '== $(RAMP_SETTLED_SIM)'
	@$(RAMP_SETTLED_SIM) >> build/ramp/settled.log 2>&1; echo "exit status $$?" >> build/ramp/settled.log
	@echo '$$ $(RAMP_RAMPED_SIM)' > build/ramp/ramped.log
	@echo '== $(RAMP_RAMPED_SIM)'
	@$(RAMP_RAMPED_SIM) >> build/ramp/ramped.log 2>&1; echo "exit status $$?" >> build/ramp/ramped.log
	@$(TCLSH) scripts/ramp_record.tcl --config runs/ramp.toml --target "make ramp" \
	    build/ramp/settled build/ramp/ramped > build/ramp/ramp.txt; \
	    status=$$?; \
	    if [ $$status -le 1 ]; then cp build/ramp/ramp.txt doc/runs/ramp.txt; fi; \
	    cat build/ramp/ramp.txt; exit $$status
