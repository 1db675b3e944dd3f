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

.PHONY: all netlists layout views fixtures test signoff clean
all: netlists layout

# netlists
netlists: build/cells/heamix_ilfd4.spice

build/cells/heamix_ilfd4.spice: designs/ilfd4_sky130.dict $(SRC)
	tclsh heamix/main.tcl netlist $< $@

# layout: Magic writes build/gds and build/lef; its log stays in build/layout
layout: build/gds/heamix_ilfd4.gds

build/layout/heamix_ilfd4.tcl: designs/ilfd4_sky130.dict $(SRC)
	tclsh heamix/main.tcl layout $< $@

build/gds/heamix_ilfd4.gds: build/layout/heamix_ilfd4.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/heamix_ilfd4.magic.log 2>&1 < /dev/null
	@test -s $@ && test -s build/lef/heamix_ilfd4.lef || { tail -20 build/layout/heamix_ilfd4.magic.log; exit 1; }

# committed views, refreshed from build/
views: netlists
	cp build/cells/heamix_ilfd4.spice cells/heamix_ilfd4.spice

# the lock detectors' fixtures, written by ngspice from plain sources
fixtures:
	cd tests/cases && ngspice -b -o ../../build/fixtures.log lock_fixtures.sp > /dev/null

test:
	tclsh tests/all.tcl

signoff: all
	@rc=0; for c in $(CONFIGS); do signoff run $$c || rc=1; done; exit $$rc

clean:
	rm -rf build
