MATCH_TREE := build/match-tree

.PHONY: match-trade match-ends

# the trade of return loss against isolation from the model, at the tt and ff_hot parameters of the model bench
match-trade: model
	signoff sim $(SIGNOFF_CONFIG) model --corner tt,ff_hot --samples 0 $(JOBS) --out build/signoff/match-params
	for corner in tt ff_hot; do \
		$(PYTHON) model/records.py match --params build/signoff/match-params/spec/model/$$corner/model.params \
			--csv build/records/match-$$corner.csv || exit 1; \
	done

# the return-loss end of the trade drawn in a copy of the tree: cross arms of 0.65 pF, two 14.6 um plates each
$(MATCH_TREE)/build/layout/rfcore_joined.spice: layout/rfcore.tcl xschem/latcap.sch
	rm -rf $(MATCH_TREE)
	mkdir -p $(MATCH_TREE)
	rsync -a --exclude /build --exclude /.git ./ $(MATCH_TREE)/
	sed -i 's/^set cross 16.2$$/set cross 14.6/' $(MATCH_TREE)/layout/rfcore.tcl
	sed -i 's/w=16.2u l=16.2u/w=14.6u l=14.6u/' $(MATCH_TREE)/xschem/latcap.sch
	test "$$(grep -c 'w=14.6u l=14.6u' $(MATCH_TREE)/xschem/latcap.sch)" = 4
	grep -q '^set cross 14.6$$' $(MATCH_TREE)/layout/rfcore.tcl
	$(MAKE) -C $(MATCH_TREE) build

# ring_tx and ring_rx at tt and ff_hot at both ends of the trade: windings of 2.97 nH, and windings of 3.63 nH
# with the smaller cross arms
match-ends: build $(MATCH_TREE)/build/layout/rfcore_joined.spice
	status=0; \
	signoff sim $(SIGNOFF_CONFIG) ring_tx ring_rx --corner tt,ff_hot --samples 0 --at coil_lw=2.97e-9 $(JOBS) \
		--out build/signoff/match-isolation-end || status=1; \
	cd $(MATCH_TREE) && signoff sim $(SIGNOFF_CONFIG) ring_tx ring_rx --corner tt,ff_hot --samples 0 \
		--at coil_lw=3.63e-9 $(JOBS) --out $(CURDIR)/build/signoff/match-return-end || status=1; \
	exit $$status
