.PHONY: blocks bench-switch bench-network bench-bias bench-fingers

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

# the schematic's nrd and nrs against the extraction, which writes none
bench-fingers:
	$(SIGNOFF) sim $(CONFIG) finger_parameters --corner tt,ss_hot
