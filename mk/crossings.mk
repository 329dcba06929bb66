CROSSINGS_CONFIG := crossings/crossings.toml
CROSSINGS_BENCHES := switch_block network_block bias_block driver_block clamps_block pa_steady
CROSSINGS_CORNERS := x_ff_hot_lowv,x_ff_cold_highv,x_ff_hot_rchigh,x_ss_hot_rclow,x_ss_cold_rclow
CROSSINGS_REFERENCE := tt,ss_cold,ss_hot,ff_hot

.PHONY: crossings

# CORNER CROSSINGS, OUTSIDE CI
# The second run repeats the same benches at the CI corners for comparison.
# --corner also judges the rows held at tt alone at every corner given, and a miss there
# ends signoff sim with status 1. Both runs are made anyway, and the target fails if either did.
crossings: netlists layout
	status=0; \
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) \
	  --samples 0 -j 3 --out build/signoff/crossings || status=1; \
	$(SIGNOFF) sim $(CONFIG) $(CROSSINGS_BENCHES) --corner $(CROSSINGS_REFERENCE) \
	  --samples 0 -j 3 --out build/signoff/crossings_ref || status=1; \
	exit $$status
