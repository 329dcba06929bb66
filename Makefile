PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SIGNOFF ?= signoff
CONFIG := signoff/jestx.toml
PYTHON ?= python3

.PHONY: all deps netlists main test signoff clean

all: netlists cosim

include mk/*.mk

# PYTHON PACKAGES
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# MAIN BENCHES AT TYPICAL
# The typical corner alone, at its own supply and with no mismatch samples: those stay in make test.
main: deps netlists layout cosim
	$(SIGNOFF) sim $(CONFIG) pa_steady --corner tt --samples 0
	$(SIGNOFF) sim $(CONFIG) pa_wakeup --corner tt --samples 0 --at vdd=1.8

# TESTS AND SIGN-OFF
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: deps netlists cosim
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

# The configurations run side by side, so the drawn cells' checks take the cores that the
# longest transistor runs leave idle. Each writes its own log, printed once all have ended.
signoff: netlists cosim
	@mkdir -p build/signoff
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config > build/signoff/$$(basename $$config .toml).log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/signoff/$$(basename $$config .toml).log; done; \
	exit $$status

clean:
	rm -rf build
