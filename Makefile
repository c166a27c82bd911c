PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS := $(basename $(notdir $(wildcard cells/*.tcl)))
LAYOUTS := $(CELLS:%=build/layout/%.gds)
GENERATORS := $(wildcard lib/*.tcl)
SPICEINIT := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit
PYTHON ?= python3

# cells whose generator draws a guard ring
RINGED := $(basename $(notdir $(shell grep -l -E '^(generator +(guard_ring|driver|cross_pair)|taps +ring) *$$' cells/*.tcl)))

.PHONY: all layouts rings test signoff record clean

all: layouts rings bench/.spiceinit
	signoff sim signoff/rflib.toml switch --corner tt

layouts: $(LAYOUTS)

rings: $(RINGED:%=build/layout/%.gds)
	$(PYTHON) lib/ring_check.py $^

build/layout/%.gds: cells/%.tcl $(GENERATORS)
	tclsh lib/build.tcl $< build/layout

# the kit's ngspice set-up beside the decks, for runs outside signoff
bench/.spiceinit: $(SPICEINIT)
	cp $< $@

test:
	tclsh tests/all.tcl

# the record tests compare figures of the rflib sign-off's record with
# estimates, so they run after it
signoff: layouts
	signoff run signoff/rflib.toml
	signoff run signoff/cmcd_pa.toml
	$(MAKE) record

record:
	tclsh tests/all.tcl tests/record

clean:
	rm -rf build bench/.spiceinit
