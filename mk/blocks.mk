.PHONY: blocks bench-switch bench-network bench-bias

# BLOCK BENCHES
# Each runs one deck at the corners that bear on it, through signoff's simulator.
blocks: bench-switch bench-network bench-bias bench-driver bench-clamps

bench-switch: netlists
	$(SIGNOFF) sim $(CONFIG) switch_block --corner tt,ss_hot

# ss_hot carries the high capacitor corner, ff_hot the low one
bench-network:
	$(SIGNOFF) sim $(CONFIG) network_block --corner tt,ss_hot,ff_hot

bench-bias: netlists
	$(SIGNOFF) sim $(CONFIG) bias_block --corner tt,ss_cold,ss_hot,ff_hot
