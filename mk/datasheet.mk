DATASHEET_RECORDS ?= build/model/records.json
DATASHEET_SUPPLY := build/signoff/datasheet_supply
DATASHEET_TEMPERATURE := build/signoff/datasheet_temperature
DATASHEET_WAKEUP := build/signoff/datasheet_wakeup
DATASHEET_PNGS := doc/pa_steady_waveforms.png doc/pa_steady_spectrum.png \
    doc/pa_wakeup_envelope.png doc/pa_sweeps.png
DATASHEET_PLOTS := $(PYTHON) -m jestx.plots

# signoff folds the level and the supply or temperature into each run folder's name
DATASHEET_LEVELS := 1.0 0.0
DATASHEET_TYPICAL := $(DATASHEET_SUPPLY)/spec/pa_steady/tt_level_1.0_vdd_1.8
DATASHEET_POINTS := $(foreach level,$(DATASHEET_LEVELS), \
    $(patsubst %,$(DATASHEET_SUPPLY)/spec/pa_steady/tt_level_$(level)_vdd_%,1.7 1.8 1.9) \
    $(patsubst %,$(DATASHEET_TEMPERATURE)/spec/pa_steady/tt_level_$(level)_temp_%,-40.0 27.0 85.0))
DATASHEET_ENVELOPE := $(DATASHEET_WAKEUP)/spec/pa_wakeup/tt_vdd_1.8

DATASHEET_DESIGN := $(CELLS_NETLISTS) build/layout/pa_core.gds $(wildcard spice/*.spice) \
    signoff/jestx.toml signoff/jestx.limits.toml signoff/parts/pa_core.toml jestx/raw.py jestx/spectrum.py
DATASHEET_STEADY_INPUTS := $(DATASHEET_DESIGN) benches/pa_steady.sp jestx/steady.py
DATASHEET_WAKEUP_INPUTS := $(DATASHEET_DESIGN) benches/pa_wakeup.sp benches/seq_cosim.inc \
    build/cosim/pa_seq_cosim.so jestx/wakeup.py jestx/envelope.py

.PHONY: datasheet

# DATASHEET PLOTS
datasheet: layout-png $(DATASHEET_PNGS)

doc/pa_steady_waveforms.png: $(DATASHEET_SUPPLY)/done jestx/plots.py
	$(DATASHEET_PLOTS) waveforms $(DATASHEET_TYPICAL) $@

doc/pa_steady_spectrum.png: $(DATASHEET_SUPPLY)/done jestx/plots.py
	$(DATASHEET_PLOTS) spectrum $(DATASHEET_TYPICAL) $@

doc/pa_wakeup_envelope.png: $(DATASHEET_WAKEUP)/done jestx/plots.py
	$(DATASHEET_PLOTS) wakeup $(DATASHEET_ENVELOPE) $@

doc/pa_sweeps.png: $(DATASHEET_SUPPLY)/done $(DATASHEET_TEMPERATURE)/done $(DATASHEET_RECORDS) \
    jestx/plots.py
	$(DATASHEET_PLOTS) sweeps $(DATASHEET_RECORDS) $@ $(DATASHEET_POINTS)

# BENCH RUNS ON THE EXTRACTED CORE AT TT
# signoff sim also ends with status 1 where a row misses at one of these conditions
# (turn_on_loss is held at 1.8 V and 27 C alone), so its status is printed and every
# run is checked on its own logs and raw file before the stamp is written.
# The order-only prerequisites keep the runs in turn, two simulations at a time.
$(DATASHEET_SUPPLY)/done: $(DATASHEET_STEADY_INPUTS) mk/datasheet.mk
	rm -rf $(@D)
	$(SIGNOFF) sim $(CONFIG) pa_steady --corner tt --samples 0 --at vdd=1.7,1.8,1.9 \
	    --at level=1,0 -j 2 --out $(@D) || echo "$(@D): signoff sim ended with status $$?"
	$(DATASHEET_PLOTS) check pa_steady $(filter $(@D)/%,$(DATASHEET_POINTS))
	touch $@

$(DATASHEET_TEMPERATURE)/done: $(DATASHEET_STEADY_INPUTS) mk/datasheet.mk | $(DATASHEET_SUPPLY)/done
	rm -rf $(@D)
	$(SIGNOFF) sim $(CONFIG) pa_steady --corner tt --samples 0 --at temp=-40,27,85 \
	    --at level=1,0 -j 2 --out $(@D) || echo "$(@D): signoff sim ended with status $$?"
	$(DATASHEET_PLOTS) check pa_steady $(filter $(@D)/%,$(DATASHEET_POINTS))
	touch $@

# vdd is given so that the vds_peak row's own 1.9 V run is not made as well
$(DATASHEET_WAKEUP)/done: $(DATASHEET_WAKEUP_INPUTS) mk/datasheet.mk | $(DATASHEET_TEMPERATURE)/done
	rm -rf $(@D)
	$(SIGNOFF) sim $(CONFIG) pa_wakeup --corner tt --samples 0 --at vdd=1.8 \
	    -j 1 --out $(@D) || echo "$(@D): signoff sim ended with status $$?"
	$(DATASHEET_PLOTS) check pa_wakeup $(DATASHEET_ENVELOPE)
	touch $@

# FIGURES AND AREA
# After `make signoff`: the table of every row with its limit, value, corner and source.
.PHONY: datasheet-figures
datasheet-figures:
	$(PYTHON) -m jestx.datasheet doc/datasheet_figures.rst
