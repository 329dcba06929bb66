VERILATOR ?= verilator
IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice
SEQ_BUILD_JOBS ?= 2

SEQ_RTL := rtl/pa_seq.sv
SEQ_COSIM_RTL := rtl/pa_seq_cosim.sv $(SEQ_RTL)
SEQ_DIR := build/seq
COSIM_DIR := build/cosim
COSIM_WORK := $(COSIM_DIR)/vlnggen
COSIM_LIB := $(COSIM_DIR)/pa_seq_cosim.so
SEQ_BENCH_BIN := $(SEQ_DIR)/bench/seq_bench
SEQ_RESET_VVP := $(SEQ_DIR)/seq_reset.vvp

.PHONY: cosim seq-bench seq-reset seq-lint

# NGSPICE LIBRARY
# vlnggen names its output after the first argument ending in .v, and our
# sources are .sv, so it runs in a folder of its own and the single library
# found there is copied out under a fixed name.
cosim: $(COSIM_LIB)

$(COSIM_LIB): $(SEQ_COSIM_RTL) mk/seq.mk
	rm -rf $(COSIM_WORK)
	mkdir -p $(COSIM_WORK)
	cd $(COSIM_WORK) && $(NGSPICE) -n -D num_threads=1 vlnggen -- \
	    --top-module pa_seq_cosim $(abspath $(SEQ_COSIM_RTL))
	test `find $(COSIM_WORK) -maxdepth 1 -name '*.so' | wc -l` -eq 1
	cp -f `find $(COSIM_WORK) -maxdepth 1 -name '*.so'` $@

# SELF-CHECKING BENCH
$(SEQ_BENCH_BIN): tb/seq_bench.sv $(SEQ_RTL) mk/seq.mk
	mkdir -p $(dir $@)
	$(VERILATOR) --binary --timing -Wall -Wno-fatal --quiet --timescale 1ns/1ps \
	    --no-sched-zero-delay --build-jobs $(SEQ_BUILD_JOBS) \
	    --top-module seq_bench \
	    --Mdir $(dir $@) -o $(notdir $@) tb/seq_bench.sv $(SEQ_RTL)

seq-bench: $(SEQ_BENCH_BIN)
	$(SEQ_BENCH_BIN) +verilator+quiet

# RESET TEST
$(SEQ_RESET_VVP): tb/seq_reset_tb.sv $(SEQ_RTL) mk/seq.mk
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s seq_reset_tb -o $@ tb/seq_reset_tb.sv $(SEQ_RTL)

seq-reset: $(SEQ_RESET_VVP)
	$(VVP) -n $(SEQ_RESET_VVP)

# LINT
seq-lint:
	$(VERILATOR) --lint-only -Wall --top-module pa_seq_cosim $(SEQ_COSIM_RTL)
