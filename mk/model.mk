MODEL_SOURCES := model/circulator.sv model/centre_tb.sv

.PHONY: model model-params model-band model-spectrum model-duty datasheet-plots

model: build/model/centre

# verilator runs the model some hundred times faster than icarus, with the same samples
build/model/centre: $(MODEL_SOURCES)
	@mkdir -p $(@D)
	verilator --binary --timing -O3 -Wno-fatal -j 2 --top-module centre_tb -Mdir build/model/obj -o ../centre \
		$(MODEL_SOURCES) > build/model/verilator.log 2>&1 || { cat build/model/verilator.log; exit 1; }
	@test -x $@

# the typical corner's parameters for the sequencer's bench, from the model bench's own block runs
model-params: build
	signoff sim $(SIGNOFF_CONFIG) model --corner tt --samples 0 --out build/signoff/model-params
	{ echo "# written by make model-params: the model bench's block runs at tt, with the core as signoff simulates it"; \
	  cat build/signoff/model-params/spec/model/tt/model.params; } > tests/cases/model_tt.params

# records too long for CI, from the model at the typical corner's parameters
MODEL_PARAMS ?= tests/cases/model_tt.params

model-band model-spectrum model-duty: model-%: model
	$(PYTHON) model/records.py $* --params $(MODEL_PARAMS) --csv build/records/$*.csv

# the datasheet's curves: the model's records and ring_tx and wakeup at tt
datasheet-plots: model-band model-spectrum build/.plot-setup
	signoff sim $(SIGNOFF_CONFIG) ring_tx wakeup --corner tt --samples 0 $(JOBS) --out build/signoff/plots
	$(PYTHON) doc/plots.py

build/.plot-setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	@touch $@
