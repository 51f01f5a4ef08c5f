PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
SIGNOFF_CONFIG := signoff/dipring.toml

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all build netlists main test clock-corners clock-mismatch iip3 clean

all: build main

build: netlists seq

netlists: $(NETLISTS)

# xschem wants its user folder, and a memory undo buffer when runs overlap
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@

main: build
	signoff sim $(SIGNOFF_CONFIG) ring_tx --corner tt --samples 0

test: build
	$(PYTHON) -m pytest -q tests
	$(MAKE) seq-test

clock-corners: build
	signoff sim $(SIGNOFF_CONFIG) clockchain --samples 0

clock-mismatch: build
	signoff sim $(SIGNOFF_CONFIG) clockchain --corner tt --samples 200

iip3: build
	signoff sim $(SIGNOFF_CONFIG) iip3 --corner tt --samples 0

clean:
	rm -rf build

include mk/seq.mk
