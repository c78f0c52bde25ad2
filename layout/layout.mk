#======================================================================
# layout.mk    DDA core layout, its picture and its record
#======================================================================

MAGIC         ?= magic
PYTHON_EXE    ?= python3
MAGICRC       := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BUILD  := build/layout

.PHONY: layout layout-picture layout-record

layout: $(LAYOUT_BUILD)/dda.gds

# Magic reads a cell from disk before it creates one, so the cells of an
# earlier run are removed first. A script that stops early leaves no GDS.
$(LAYOUT_BUILD)/dda.gds: layout/dda.tcl layout/draw.tcl
	@mkdir -p $(LAYOUT_BUILD)
	rm -f $(LAYOUT_BUILD)/*.mag $@
	cd $(LAYOUT_BUILD) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../layout/dda.tcl < /dev/null > magic.log 2>&1
	@test -f $@ || { tail -20 $(LAYOUT_BUILD)/magic.log; exit 1; }

layout-picture: doc/figures/dda_layout.png

doc/figures/dda_layout.png: $(LAYOUT_BUILD)/dda.gds layout/picture.py
	@mkdir -p doc/figures
	$(PYTHON_EXE) layout/picture.py $< $@

# The record is written to build/ first, so that a generator that stops
# on a read error leaves the committed one alone.
layout-record: $(LAYOUT_BUILD)/dda.gds scripts/dda_layout_record.tcl
	$(SIGNOFF) extract signoff/dda.toml dda
	@mkdir -p doc/runs
	$(TCLSH) scripts/dda_layout_record.tcl --target "make layout-record" \
	    build/extracted/dda.spice $(LAYOUT_BUILD)/magic.log > build/dda_layout.txt
	cp build/dda_layout.txt doc/runs/dda_layout.txt
	@cat doc/runs/dda_layout.txt
