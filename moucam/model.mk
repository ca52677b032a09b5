# moucam Python model

MODEL_CORNERS := tt ss_cold ff_hot sf_cold fs_cold
MODEL_STAMP := build/model_packages.stamp
SPREAD_RUN ?= build/run/s9_signoff

.PHONY: model-packages model-params

# install the packages that the model imports
$(MODEL_STAMP):
	$(PYTHON) -m pip install -q numpy scipy matplotlib
	@mkdir -p $(dir $@)
	@touch $@

model-packages: $(MODEL_STAMP)

# run the block benches over the parameter grid and write the committed table
model-params: $(MODEL_STAMP) layout
	@for corner in $(MODEL_CORNERS); do \
		echo "model-params: block benches at $$corner"; \
		$(SIGNOFF) sim $(CONFIG) model_params --corner $$corner --samples 0 --at vdd=1.0,1.2,1.32 --at temp=-20,27,85 \
			--out build/run/model_params_$$corner -j 3 || exit 1; \
	done
	$(PYTHON) -m moucam.params_table --spread $(SPREAD_RUN) --out moucam/params.csv $(addprefix build/run/model_params_,$(MODEL_CORNERS))
