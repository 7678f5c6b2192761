FLOW_WORK := $(CURDIR)/build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/tw_seq/base
FLOW_SOURCES := rtl/tw_seq.sv flow/config.mk flow/liberty.mk flow/constraint.sdc flow/make_tracks.tcl flow/fastroute.tcl
include flow/liberty.mk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_MODELS := $(STDCELL)/verilog/sg13g2_udp.v $(STDCELL)/verilog/sg13g2_stdcell.v
ROUTED_SIMS := $(FLOW_WORK)/routed_tb_slow.log $(FLOW_WORK)/routed_tb_fast.log $(FLOW_WORK)/routed_reset_tb.log

.PHONY: flow seq-routed-test flow-bench

# stock flow, run from build/flow so that nothing lands in FLOW_HOME. A
# MAKEFILES from the caller would be read by the flow's own make too.
flow: $(FLOW_RESULTS)/6_final.v

$(FLOW_RESULTS)/6_final.v: $(FLOW_SOURCES)
	@rm -rf $(addprefix $(FLOW_WORK)/,logs objects reports results) $(FLOW_WORK)/*.log $(FLOW_WORK)/*.sdf $(FLOW_WORK)/*.vvp
	@mkdir -p $(FLOW_WORK)
	@cd $(FLOW_WORK) && /usr/bin/time -f 'wall_s = %e, cpu_s = %U + %S' -o $(FLOW_WORK)/flow.time \
		env -u MAKEFILES $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK) FLOW_HOME=$(FLOW_HOME) \
		> $(FLOW_WORK)/flow.log 2>&1 || (tail -30 $(FLOW_WORK)/flow.log >&2; exit 1)
	@test -s $(FLOW_RESULTS)/6_final.odb && test -s $(FLOW_RESULTS)/6_final.spef && test -s $@

# timing and delays at one Liberty corner
$(FLOW_WORK)/timing_%.log: $(FLOW_RESULTS)/6_final.v flow/corner_timing.tcl
	@FLOW_RESULTS=$(FLOW_RESULTS) FLOW_LIBERTY=$(FLOW_LIBERTY_$*) \
		FLOW_SDC=$(CURDIR)/flow/constraint.sdc FLOW_SDF=$(FLOW_WORK)/routed_$*.sdf \
		openroad -no_init -threads 1 -exit flow/corner_timing.tcl > $@.part 2>&1 || (tail -20 $@.part >&2; exit 1)
	@mv $@.part $@

# function testbench with the routed delays of each corner. At zero delay its
# shifter models miss the outputs' first value, which the netlist sets at time 0.
$(FLOW_WORK)/routed_tb_%.log: $(FLOW_WORK)/timing_%.log tests/seq/tw_seq_tb.sv tests/seq/routed_sdf.sv
	@iverilog -g2012 -gspecify -ginterconnect -o $(FLOW_WORK)/routed_tb_$*.vvp -s tw_seq_tb -s routed_sdf \
		-DROUTED_SDF='"$(FLOW_WORK)/routed_$*.sdf"' -DROUTED_TOP=tw_seq_tb \
		tests/seq/tw_seq_tb.sv tests/seq/routed_sdf.sv $(FLOW_RESULTS)/6_final.v $(STDCELL_MODELS) \
		> $(FLOW_WORK)/routed_tb_$*.compile.log 2>&1 || (tail -20 $(FLOW_WORK)/routed_tb_$*.compile.log >&2; exit 1)
	@vvp -n $(FLOW_WORK)/routed_tb_$*.vvp > $@.part 2>&1
	@mv $@.part $@

# reset test at zero delay: its samples come 1 ns after each reset edge
$(FLOW_WORK)/routed_reset_tb.log: $(FLOW_RESULTS)/6_final.v tests/seq/tw_seq_reset_tb.sv
	@iverilog -g2012 -o $(FLOW_WORK)/routed_reset_tb.vvp -s tw_seq_reset_tb \
		tests/seq/tw_seq_reset_tb.sv $(FLOW_RESULTS)/6_final.v $(STDCELL_MODELS) \
		> $(FLOW_WORK)/routed_reset_tb.compile.log 2>&1 || (tail -20 $(FLOW_WORK)/routed_reset_tb.compile.log >&2; exit 1)
	@vvp -n $(FLOW_WORK)/routed_reset_tb.vvp > $@.part 2>&1
	@mv $@.part $@

seq-routed-test: $(ROUTED_SIMS)
	@grep -H -e '^failures = ' -e '^unknown_outputs = ' $^
	@! grep -L -e '^failures = 0$$' -e '^unknown_outputs = 0$$' $^ | sed 's/^/failed: /' | grep .

# figures of the stock flow for signoff
flow-bench: $(ROUTED_SIMS) $(FLOW_WORK)/timing_slow.log $(FLOW_WORK)/timing_fast.log
	@$(PYTHON) flow/flow_report.py $(FLOW_WORK)
