MODEL_DIR := build/model
MODEL_JOBS ?= 3
MODEL_SOURCES := jestx/model.py jestx/modelbench.py jestx/records.py \
    benches/core_block.sp benches/switch_block.sp benches/network_block.sp \
    benches/driver_block.sp benches/bias_block.sp benches/driver_noise.sp benches/pa_steady.sp

.PHONY: model model-records model-errors

# MODEL AT TT
model: netlists layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt

# RECORDS OVER SUPPLY AND TEMPERATURE, OUTSIDE CI
# Every point also runs pa_steady on the extracted core. signoff sim ends with status 1
# where a point misses model_pout, which is a record here, so its status is not used.
# jestx.records fails where any point printed no figures.
model-records: $(MODEL_DIR)/records.json

$(MODEL_DIR)/records.json: $(MODEL_SOURCES) mk/model.mk | netlists layout
	-$(SIGNOFF) sim $(CONFIG) model --corner tt --at vdd=1.7,1.75,1.8,1.85,1.9 \
	    -j $(MODEL_JOBS) --out $(MODEL_DIR)/supply
	-$(SIGNOFF) sim $(CONFIG) model --corner tt --at temp=-40,0,27,55,85 \
	    -j $(MODEL_JOBS) --out $(MODEL_DIR)/temperature
	-$(SIGNOFF) sim $(CONFIG) model --corner tt --at vdd=1.7,1.9 --at temp=-40,85 \
	    -j $(MODEL_JOBS) --out $(MODEL_DIR)/grid
	$(PYTHON) -m jestx.records $(MODEL_DIR)/supply $(MODEL_DIR)/temperature $(MODEL_DIR)/grid \
	    --json $@ --table doc/model_records.rst

# ERRORS AT THREE CORNERS, OUTSIDE CI
# As for the records, the status of signoff sim is not used. jestx.modelerrors fails
# where a corner printed no figures.
model-errors: $(MODEL_DIR)/errors.json

$(MODEL_DIR)/errors.json: $(MODEL_SOURCES) jestx/modelerrors.py mk/model.mk | netlists layout
	-$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_hot,ff_hot -j $(MODEL_JOBS) \
	    --out $(MODEL_DIR)/errors
	$(PYTHON) -m jestx.modelerrors $(MODEL_DIR)/errors --json $@ --table doc/model_errors.rst
