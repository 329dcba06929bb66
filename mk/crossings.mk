CROSSINGS_CONFIG := crossings/crossings.toml
CROSSINGS_BENCHES := switch_block network_block bias_block driver_block clamps_block pa_steady
CROSSINGS_CORNERS := x_ff_hot_lowv,x_ff_cold_highv,x_ff_hot_rchigh,x_ss_hot_rclow,x_ss_cold_rclow
CROSSINGS_REFERENCE := tt,ss_cold,ss_hot,ff_hot

.PHONY: crossings

# CORNER CROSSINGS, OUTSIDE CI
# The second run repeats the same benches at the CI corners for comparison.
crossings: netlists
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) \
	  --samples 0 -j 3 --out build/signoff/crossings
	$(SIGNOFF) sim $(CONFIG) $(CROSSINGS_BENCHES) --corner $(CROSSINGS_REFERENCE) \
	  --samples 0 -j 3 --out build/signoff/crossings_ref
