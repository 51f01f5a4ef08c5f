PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF_CONFIG := signoff/dipring.toml
JOBS ?=

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CORE_GDS := build/layout/rfcore.gds
CORE_MAGIC := build/extracted/rfcore.spice
CORE_JOINED := build/layout/rfcore_joined.spice

.PHONY: all setup build netlists layout extraction main test clock-corners clock-mismatch clock-mismatch-slow \
	clock-mismatch-fast ring-mismatch-fast crossed iip3 rf-resistance powerup plot clean

all: build main

# python packages that the measurement and its tests import
setup: build/.setup

build/.setup:
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest
	@touch $@

build: setup netlists seq layout extraction model

netlists: $(NETLISTS)

# xschem wants its user folder, and a memory undo buffer when runs overlap
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@

layout: $(CORE_GDS)

$(CORE_GDS): layout/rfcore.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rfcore.tcl > build/layout/magic.log 2>&1 < /dev/null
	@test -s $@

extraction: $(CORE_JOINED)

# Magic's own extraction first, so core_netlist is emptied for this one call
$(CORE_MAGIC): $(CORE_GDS) spice/rfcore.spice $(NETLISTS)
	signoff extract signoff/rfcore.toml rfcore -D core_netlist=

$(CORE_JOINED): $(CORE_MAGIC) layout/join_fingers.py
	$(PYTHON) layout/join_fingers.py $< $@

# the layout picture in the README
plot: $(CORE_GDS)
	$(KLAYOUT_PYTHON) layout/plot.py $(CORE_GDS) doc/rfcore_layout.png

main: build
	signoff sim $(SIGNOFF_CONFIG) ring_tx --corner tt --samples 0

test: build
	$(PYTHON) -m pytest -q tests
	$(KLAYOUT_PYTHON) layout/wide_space.py $(CORE_GDS)
	$(MAKE) seq-test

clock-corners: build
	signoff sim $(SIGNOFF_CONFIG) clockchain --samples 0

clock-mismatch: build
	signoff sim $(SIGNOFF_CONFIG) clockchain --corner tt --samples 200

clock-mismatch-slow: build
	signoff sim $(SIGNOFF_CONFIG) clockchain --corner ss_cold --samples 200 $(JOBS) --out build/signoff/clock-mismatch-slow

clock-mismatch-fast: build
	signoff sim $(SIGNOFF_CONFIG) clockchain --corner ff_hot --samples 200 $(JOBS) --out build/signoff/clock-mismatch-fast

ring-mismatch-fast: build
	signoff sim $(SIGNOFF_CONFIG) ring_tx --corner ff_hot --samples 10 $(JOBS) --out build/signoff/ring-mismatch-fast

# every block's shortest bench and the circulator both ways at the crossed corners, and the clock chain with its
# supplies split
CROSSED := ss_high_cold,ff_low_hot,ss_hot_fast_passives,ff_cold_slow_passives,ff_hot_slow_passives,sf_hot,fs_cold
crossed: build
	signoff sim corners/crossed.toml clkrx_start clkrx_loop clockchain pdown ring_tx ring_rx --corner $(CROSSED) \
		--samples 0 $(JOBS) --out build/signoff/crossed
	signoff sim corners/crossed.toml clockchain --corner ss_cold,ss_hot,ff_low_hot,ss_hot_fast_passives \
		--at vdrv=1.32 --samples 0 $(JOBS) --out build/signoff/crossed-split-high
	signoff sim corners/crossed.toml clockchain --corner ff_hot,ss_high_cold,ff_cold_slow_passives,ff_hot_slow_passives \
		--at vdrv=1.08 --samples 0 $(JOBS) --out build/signoff/crossed-split-low

iip3: build
	signoff sim $(SIGNOFF_CONFIG) iip3 --corner tt --samples 0

# the deck exits non-zero when an output is high or the current is over 4 uA
powerup: build
	signoff sim $(SIGNOFF_CONFIG) powerup --samples 0 $(JOBS)

clean:
	rm -rf build

include mk/seq.mk
include mk/rf.mk
include mk/model.mk
include mk/match.mk
include mk/coil.mk
include mk/iip3.mk
