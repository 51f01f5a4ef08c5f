IIP3_CONFIG := corners/iip3_sweep.toml
IIP3_LEVELS := -12,-9,-6,-3,0,3,6
IIP3_JOBS ?= -j 3
IIP3_SWEEP := build/signoff/iip3-sweep
IIP3_RECORD := build/records/iip3-sweep.csv

.PHONY: iip3-sweep iip3-plot

# a level that fails to simulate still lets the others be measured, and fails the target at the end
iip3-sweep: build
	status=0; \
	signoff sim $(IIP3_CONFIG) iip3_level --corner tt --samples 0 --at level_dbm=$(IIP3_LEVELS) $(IIP3_JOBS) \
		--out $(IIP3_SWEEP) || status=1; \
	$(PYTHON) -m measure iip3-sweep --levels=$(IIP3_LEVELS) --csv $(IIP3_RECORD) \
		$(IIP3_SWEEP)/spec/iip3_level/tt_level_dbm_* || status=1; \
	exit $$status

# the datasheet's intercept plot from the last sweep's table
iip3-plot: build/.plot-setup
	$(PYTHON) doc/plots.py iip3 --sweep $(IIP3_RECORD)
