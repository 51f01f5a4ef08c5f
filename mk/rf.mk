RF_CONFIG := corners/rf.toml
RING_CONFIG := corners/rf_ring.toml
CORE_RC := build/rc/rfcore.spice

.PHONY: rf-resistance

# Magic's resistance extraction, so rc_netlist is emptied for this one call
$(CORE_RC): $(CORE_GDS) spice/rfcore.spice $(NETLISTS) $(RF_CONFIG)
	@mkdir -p $(@D)
	signoff extract $(RF_CONFIG) rfcore -D rc_netlist= --to $(@D) $(JOBS) --out build/signoff/rf-extract

# switch paths pin to pin, then the circulator on the capacitance-only and the RC netlist; a failure in one
# still lets the others run, and fails the target at the end
rf-resistance: build $(CORE_RC)
	status=0; \
	signoff sim $(RF_CONFIG) rf_path --corner ss_hot $(JOBS) --out build/signoff/rf-path || status=1; \
	signoff sim $(SIGNOFF_CONFIG) ring_tx --corner ss_hot --samples 0 $(JOBS) --out build/signoff/rf-ring-c || status=1; \
	signoff sim $(RING_CONFIG) ring_tx --corner ss_hot --samples 0 -D core_netlist=$(CORE_RC) $(JOBS) \
		--out build/signoff/rf-ring-rc || status=1; \
	exit $$status

CASES_CONFIG := corners/ring_cases.toml

.PHONY: source-mismatch tracking-clock

# ring_tx at tt from a source reflecting 0.3 at 0 and 180 degrees, 0 dBm available
source-mismatch: build
	signoff sim $(CASES_CONFIG) source_high source_low --samples 0 $(JOBS) --out build/signoff/source-mismatch

# ring_tx with clk_in at fin / 1.5 at both band edges, tt and ff_hot
tracking-clock: build
	signoff sim $(CASES_CONFIG) tracking_2400 tracking_2480 --samples 0 $(JOBS) --out build/signoff/tracking-clock
