PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ribtriwave.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/spice/%.spice)

.PHONY: all netlists rtl seq-test deps test calibration blocks signoff clean

all: netlists rtl

# one .subckt for each leaf schematic
netlists: $(NETLISTS)

build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/spice $<
	@test -s $@

# calibration sequencer for d_cosim
rtl: build/tw_seq.vvp build/calib_sequencer.vvp

build/tw_seq.vvp: rtl/tw_seq.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

build/calib_sequencer.vvp: rtl/tw_seq.sv benches/calib_sequencer.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

# sequencer testbench and reset test in Icarus
seq-test: build/tw_seq_tb.vvp build/tw_seq_reset_tb.vvp
	vvp -n build/tw_seq_tb.vvp
	vvp -n build/tw_seq_reset_tb.vvp

build/tw_seq_tb.vvp: rtl/tw_seq.sv tests/seq/tw_seq_tb.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

build/tw_seq_reset_tb.vvp: rtl/tw_seq.sv tests/seq/tw_seq_reset_tb.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: deps all
	$(PYTHON) -m pytest -q tests

# the main job: calibration in the 10 us range at the typical corner
calibration: deps all
	$(SIGNOFF) sim $(CONFIG) calib_fast --corner tt --samples 0

# block benches outside the rows, at each corner of the locked file
BLOCK_BENCHES := schmitt_delay follower_settle bridge_step shifter_delay isrc_trim integ_ramp
CORNERS := tt ss_cold ff_hot

blocks: deps all
	@for bench in $(BLOCK_BENCHES); do for corner in $(CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner || exit 1; done; done

signoff: deps all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
