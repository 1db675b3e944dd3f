# ==============================================================================
# Makefile  Netlists, layouts, tests and sign-off of heamix
# ==============================================================================

SHELL := /bin/bash
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set)
endif
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SRC := $(wildcard heamix/*.tcl heamix/kits/*.tcl)
CONFIGS := signoff/ilfd4_sky130.toml

.PHONY: all netlists schematic schematic-svg layout extract views fixtures size test signoff clean
all: netlists schematic schematic-svg layout

# netlists
netlists: build/cells/heamix_ilfd4.spice

build/cells/heamix_ilfd4.spice: designs/ilfd4_sky130.dict $(SRC)
	tclsh heamix/main.tcl netlist $< $@

# schematic: heamix::schematic writes the xschem sheets and symbols into build/xschem and
# xschem netlists the divider there, in LVS form: the schematic of record, which the
# sign-off configuration matches the layout against
SHEETS := heamix_ilfd4.sch heamix_ilfd4.sym heamix_ilfd4_stage.sch heamix_ilfd4_stage.sym \
	tb_heamix_ilfd4_lock.sch xschemrc
schematic: build/xschem/heamix_ilfd4.spice

build/xschem/heamix_ilfd4.spice: designs/ilfd4_sky130.dict $(SRC)
	tclsh heamix/main.tcl schematic $< build/xschem

# the pictures: xschem exports the stage, the divider and their symbols to SVG
SVGS := heamix_ilfd4_stage.svg heamix_ilfd4.svg heamix_ilfd4_stage.sym.svg heamix_ilfd4.sym.svg
schematic-svg: build/xschem/svg/heamix_ilfd4.svg

build/xschem/svg/heamix_ilfd4.svg: build/xschem/heamix_ilfd4.spice
	tclsh heamix/main.tcl svg build/xschem build/xschem/svg

# layout: Magic writes build/gds and build/lef; its log stays in build/layout
layout: build/gds/heamix_ilfd4.gds

build/layout/heamix_ilfd4.tcl: designs/ilfd4_sky130.dict $(SRC)
	tclsh heamix/main.tcl layout $< $@

build/gds/heamix_ilfd4.gds: build/layout/heamix_ilfd4.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/heamix_ilfd4.magic.log 2>&1 < /dev/null
	@test -s $@ && test -s build/lef/heamix_ilfd4.lef || { tail -20 build/layout/heamix_ilfd4.magic.log; exit 1; }

# extraction: the sign-off command's own (Magic and netgen), the netlist the benches
# run by default and the one bench-4.edge_drift needs; beside it the record of the dict
# the layout was drawn from (written with the layout's Magic script), since a bench runs
# the extraction only for that dict
extract: build/extracted/heamix_ilfd4.spice

build/extracted/heamix_ilfd4.spice: build/gds/heamix_ilfd4.gds build/xschem/heamix_ilfd4.spice
	rm -f build/extracted/heamix_ilfd4.drawn
	signoff extract signoff/ilfd4_sky130.toml heamix_ilfd4 > build/layout/heamix_ilfd4.extract.log 2>&1 \
		|| { tail -20 build/layout/heamix_ilfd4.extract.log; exit 1; }
	@test -s $@ || { echo "make extract: signoff extract wrote no $@"; exit 1; }
	cp build/layout/heamix_ilfd4.drawn build/extracted/heamix_ilfd4.drawn

# sizing: heamix::size writes the 4 GHz request's dict (the signed-off cell stays the
# hand-sized designs/ilfd4_sky130.dict) and the netlist writer reads it; the
# characterisation runs once per corner into build/char and is reused while its deck holds
SIZED := build/designs/ilfd4_sky130_f4G_i3m.dict
size: build/size/heamix_ilfd4.spice

$(SIZED): $(SRC)
	tclsh heamix/main.tcl size "-kit sky130 -ratio 4 -fin 4e9 -idd 3m" $@

build/size/heamix_ilfd4.spice: $(SIZED) $(SRC)
	tclsh heamix/main.tcl netlist $< $@

# committed views, refreshed from build/
views: netlists schematic schematic-svg
	cp build/cells/heamix_ilfd4.spice cells/heamix_ilfd4.spice
	mkdir -p xschem doc/xschem
	cd build/xschem && cp $(SHEETS) ../../xschem/
	cd build/xschem/svg && cp $(SVGS) ../../../doc/xschem/

# the lock detectors' fixtures, written by ngspice from plain sources, and the
# characterisation parser's (one coarse run of the characterisation deck)
fixtures:
	cd tests/cases && ngspice -b -o ../../build/fixtures.log lock_fixtures.sp > /dev/null
	tclsh tests/cases/char_fixture.tcl

# The tests read the extraction (bench-4.edge_drift), so it is built first.
test: extract
	tclsh tests/all.tcl

signoff: all
	@rc=0; for c in $(CONFIGS); do signoff run $$c || rc=1; done; exit $$rc

clean:
	rm -rf build
