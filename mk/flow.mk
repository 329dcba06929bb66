FLOW_HOME ?= /opt/orfs/flow
FLOW_CONFIG := $(abspath flow/config.mk)
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/pa_seq/base
FLOW_REPORTS := $(FLOW_WORK)/reports/sky130hd/pa_seq/base
FLOW_SOURCES := rtl/pa_seq.sv flow/config.mk flow/constraint.sdc flow/post_cts.tcl flow/pins.tcl mk/flow.mk
FLOW_DONE := $(FLOW_WORK)/flow.done
FLOW_REPORT_SCRIPT := flow/reports.tcl
FLOW_TIMING := $(FLOW_REPORTS)/7_corners.rpt
SEQ_CDL := $(FLOW_WORK)/pa_seq.cdl
SEQ_AREA := $(FLOW_WORK)/pa_seq_area.txt
KIT_CELLS_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long.
FLOW_MAKE := cd $(FLOW_WORK) && env TERM=xterm TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) \
    $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(FLOW_CONFIG)

.PHONY: seq-flow seq-flow-report

# SEQUENCER FLOW
# A change to the RTL or the settings reruns the whole flow, since the stock Makefile
# doesn't follow its own settings. The flow's console output goes to flow.log.
seq-flow: $(SEQ_CDL) $(SEQ_AREA) $(FLOW_TIMING)

$(FLOW_DONE): $(FLOW_SOURCES)
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	$(FLOW_MAKE) finish > flow.log 2>&1 || { tail -n 40 flow.log; exit 1; }
	test -s $(FLOW_RESULTS)/6_final.odb
	touch $@

# ROUTED NETLIST
# write_cdl keeps the kit cells' port order, which Yosys's write_spice does not.
$(SEQ_CDL): $(FLOW_DONE)
	$(FLOW_MAKE) $(abspath $(FLOW_RESULTS))/6_final.cdl >> flow.log 2>&1 || { tail -n 20 flow.log; exit 1; }
	$(PYTHON) -m jestx.flowreport ports $(FLOW_RESULTS)/6_final.cdl \
	  $(FLOW_HOME)/platforms/sky130hd/cdl/sky130hd.cdl $(KIT_CELLS_SPICE)
	cp $(FLOW_RESULTS)/6_final.cdl $@

# TIMING AND AREA
$(FLOW_TIMING) $(SEQ_AREA) &: $(FLOW_DONE) $(FLOW_REPORT_SCRIPT)
	rm -f $(FLOW_TIMING) $(SEQ_AREA)
	$(FLOW_MAKE) run RUN_SCRIPT=$(abspath $(FLOW_REPORT_SCRIPT)) RUN_LOG_NAME_STEM=7_corners >> flow.log 2>&1 \
	  && test -s $(abspath $(FLOW_TIMING)) && test -s $(abspath $(SEQ_AREA)) \
	  || { tail -n 20 flow.log; rm -f $(abspath $(FLOW_TIMING) $(SEQ_AREA)); exit 1; }

seq-flow-report: seq-flow
	$(PYTHON) -m jestx.flowreport figures $(FLOW_WORK)

# sign-off runs the flow's bench on the routed sequencer
signoff: seq-flow
