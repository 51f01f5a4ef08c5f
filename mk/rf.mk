RF_CONFIG := corners/rf.toml
RING_CONFIG := corners/rf_ring.toml
CORE_RC := build/rc/rfcore.spice
CORE_RC_WORST := build/rc/rfcore_worst.spice

# Magic writes the kit's typical sheet and via resistances at every corner. The kit's high-resistance corner raises
# Via1 to Via4 from 9 to 20 ohm a cut, the largest ratio of any layer, so ss_hot takes every wire resistor times 2.22,
# which bounds the worst case from above.
WORST_WIRE := 2.22

.PHONY: rf-resistance

# Magic's resistance extraction, so rc_netlist is emptied for this one call
$(CORE_RC): $(CORE_GDS) spice/rfcore.spice $(NETLISTS) $(RF_CONFIG)
	@mkdir -p $(@D)
	signoff extract $(RF_CONFIG) rfcore -D rc_netlist= --to $(@D) $(JOBS) --out build/signoff/rf-extract

$(CORE_RC_WORST): $(CORE_RC) layout/scale_wires.py
	$(PYTHON) layout/scale_wires.py $< $@ $(WORST_WIRE)

# switch paths pin to pin, ring-node pins on the RC and on Magic's capacitance-only netlist, then ring_tx's centre
# phases on the RC netlist at ss_hot (worst-case wires) and ff_hot (typical wires), both corners at once; a failure
# in one still lets the others run, and fails the target
rf-resistance: build $(CORE_RC) $(CORE_RC_WORST)
	status=0; \
	signoff sim $(RF_CONFIG) rf_path --corner ss_hot -j 1 --out build/signoff/rf-path || status=1; \
	signoff sim $(RF_CONFIG) ring_nodes --corner ss_hot -j 1 --out build/signoff/rf-nodes || status=1; \
	signoff sim $(RF_CONFIG) ring_nodes --corner ss_hot -j 1 -D rc_netlist=$(CORE_MAGIC) --out build/signoff/rf-nodes-c \
		|| status=1; \
	$(MAKE) --no-print-directory rf-ring RF_BENCH=ring_tx_centre RF_AT="--at edges=0" || status=1; \
	exit $$status

# the whole ring_tx, band edges included, on the RC netlist at both corners; about six times the centre's run
rf-resistance-edges: build $(CORE_RC) $(CORE_RC_WORST)
	$(MAKE) --no-print-directory rf-ring RF_BENCH=ring_tx RF_AT=

RF_BENCH ?= ring_tx
RF_AT ?=
.PHONY: rf-ring rf-resistance-edges
rf-ring:
	status=0; \
	signoff sim $(RING_CONFIG) $(RF_BENCH) --corner ss_hot --samples 0 -j 1 $(RF_AT) -D core_netlist=$(CORE_RC_WORST) \
		--out build/signoff/rf-$(RF_BENCH)-ss-hot > build/signoff/rf-$(RF_BENCH)-ss-hot.log 2>&1 & slow=$$!; \
	signoff sim $(RING_CONFIG) $(RF_BENCH) --corner ff_hot --samples 0 -j 1 $(RF_AT) -D core_netlist=$(CORE_RC) \
		--out build/signoff/rf-$(RF_BENCH)-ff-hot > build/signoff/rf-$(RF_BENCH)-ff-hot.log 2>&1 & fast=$$!; \
	wait $$slow || status=1; \
	wait $$fast || status=1; \
	cat build/signoff/rf-$(RF_BENCH)-ss-hot.log build/signoff/rf-$(RF_BENCH)-ff-hot.log; \
	exit $$status

CASES_CONFIG := corners/ring_cases.toml

.PHONY: source-mismatch tracking-clock

# ring_tx at tt from a source reflecting 0.3 at 0 and 180 degrees, 0 dBm available
source-mismatch: build
	signoff sim $(CASES_CONFIG) source_high source_low --samples 0 $(JOBS) --out build/signoff/source-mismatch

# ring_tx with clk_in at fin / 1.5 at both band edges, tt and ff_hot
tracking-clock: build
	signoff sim $(CASES_CONFIG) tracking_2400 tracking_2480 --samples 0 $(JOBS) --out build/signoff/tracking-clock
