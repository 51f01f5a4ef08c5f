COIL_CORNER := ff_hot
COIL_CASES := nominal l-plus-5 l-minus-5 k-0.65 k-0.75 arm-q-15 cell-ar-plus-2 copper-70c

# parameters of each case, given to ring.spice through --at
COIL_AT_nominal :=
COIL_AT_l-plus-5 := coil_l_scale=1.05
COIL_AT_l-minus-5 := coil_l_scale=0.95
COIL_AT_k-0.65 := coil_k=0.65
COIL_AT_k-0.75 := coil_k=0.75
COIL_AT_arm-q-15 := coil_r_scale={1+coil_k}
COIL_AT_cell-ar-plus-2 := coil_l_scale_ar=1.02
COIL_AT_copper-70c := coil_r_scale=1.17

COIL_FIGURES := \b(loss_db|iso_db|iso_centre_db|iso_[0-9]+_db|(rl|return)[a-z_]*_db)=[^,]*

COIL_RUNS := $(COIL_CASES:%=coil-tolerance-%)

.PHONY: coil-tolerance $(COIL_RUNS)

# the cases run side by side up to JOBS; a case that prints no figures fails the target after the others
coil-tolerance: build
	$(MAKE) --no-print-directory $(JOBS) $(COIL_RUNS)
	@status=0; \
	for case in $(COIL_CASES); do \
		line=$$(grep -s "^ring_tx $(COIL_CORNER)" build/signoff/coil-tolerance-$$case.log | grep "loss_db="); \
		if [ -z "$$line" ]; then \
			echo "$$case: did not run, see build/signoff/coil-tolerance-$$case.log"; status=1; \
		else \
			echo "$$case: $$(echo "$$line" | grep -oE '$(COIL_FIGURES)' | tr '\n' ' ')"; \
		fi; \
	done; \
	exit $$status

# a missed row is a result of the case, so the signoff exit code is left to the summary
$(COIL_RUNS): coil-tolerance-%:
	@mkdir -p build/signoff
	signoff sim $(SIGNOFF_CONFIG) ring_tx --corner $(COIL_CORNER) --samples 0 -j 1 \
		$(if $(COIL_AT_$*),--at '$(COIL_AT_$*)') --out build/signoff/coil-tolerance-$* \
		> build/signoff/coil-tolerance-$*.log 2>&1 || true
