POWERUP_CONFIG := benches/pa_powerup.toml
POWERUP_RUNS := build/signoff/powerup
POWERUP_CORNERS := ss_cold,ff_hot

.PHONY: powerup

# SUPPLY RAMP, OUTSIDE CI
# The ramp bench is listed in its own configuration beside it, since CI runs every configuration in signoff/.
powerup: netlists layout seq-flow
	rm -rf $(POWERUP_RUNS)
	$(SIGNOFF) sim $(POWERUP_CONFIG) pa_powerup --corner $(POWERUP_CORNERS) -j 2 \
	  --out $(POWERUP_RUNS)
	$(PYTHON) -m jestx.powerup $(POWERUP_RUNS) doc/powerup_figures.rst
