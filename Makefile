PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ribtriwave.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/spice/%.spice)

.PHONY: all netlists rtl seq-test deps test calibration blocks signoff clean

all: netlists rtl

# one .subckt for each leaf schematic. The kit's xschemrc reads PDK, and stops
# part-way when another kit is named there.
netlists: $(NETLISTS)

build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/spice $<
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
	$(SIGNOFF) run signoff/tw_core.toml
	$(SIGNOFF) run signoff/tw_lsup.toml
	$(SIGNOFF) run signoff/tw_lsdn.toml
	$(SIGNOFF) run signoff/tw_schmitt.toml
	$(SIGNOFF) run signoff/tw_follower.toml
	$(SIGNOFF) run signoff/ribtriwave_slow_hot.toml

clean:
	rm -rf build

# block benches at the crossings of the ranges, outside CI. Every run is kept
# with its exit status, and the target fails at the end if any run failed.
# Nominal devices only: mismatch is the subject of the mismatch targets.
CROSSING_CONFIG := sweeps/crossings.toml
CROSSING_DIR ?= build/crossings
CROSSING_BENCHES := schmitt_delay integ_ramp isrc_trim bridge_step hold_step shifter_delay follower_settle follower_loop fixed_hold trim_level vertex model calib_fast
CROSSING_CORNERS := $(foreach side,ss_3v6_cold ff_3v0_hot,$(foreach passives,wcs bcs,$(foreach bias,0u9 1u1,$(side)_$(passives)_$(bias)))) trim_long trim_short
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),$(CROSSING_DIR)/$(bench)/$(corner).log))

.PHONY: crossings
crossings: deps all
	@rm -rf $(CROSSING_DIR)
	@$(MAKE) --no-print-directory $(CROSSING_RUNS)
	$(PYTHON) sweeps/crossing_table.py $(CROSSING_DIR) | tee $(CROSSING_DIR)/table.md
	@! grep -L '^exit 0$$' $(CROSSING_RUNS) | sed 's/^/failed: /' | grep .

$(CROSSING_DIR)/%.log:
	@mkdir -p $(@D)
	@$(SIGNOFF) sim $(CROSSING_CONFIG) $(*D) --corner $(*F) --samples 0 --out $(CROSSING_DIR)/$* > $@.part 2>&1; \
		echo "exit $$?" >> $@.part; mv $@.part $@; head -1 $@

# drawn cells: layout, and for tw_core the netlist that its LVS compares
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := $(basename $(notdir $(filter-out layout/devices.tcl,$(wildcard layout/*.tcl))))

.PHONY: layout
all: layout

layout: $(DRAWN:%=build/layout/%.gds) build/spice/tw_core.spice

# each cell in a folder of its own, since Magic keeps its generated cells beside the script's output
build/layout/%.gds: layout/%.tcl layout/devices.tcl layout/extblock.py
	@mkdir -p build/layout/$*
	rm -rf build/layout/$*/cells
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl < /dev/null > magic.log 2>&1 || (tail -20 magic.log; exit 1)
	@grep -q "^$* bbox" build/layout/$*/magic.log || (tail -20 build/layout/$*/magic.log; exit 1)
	mv build/layout/$*/$*.gds $@
	klayout -zz -r layout/extblock.py -rd gds=$@

build/spice/tw_core.spice: spice/tw_core.spice build/spice/tw_isrc.spice build/spice/tw_integ.spice build/spice/tw_bridge.spice
	cat $^ > $@

# mismatch spread at tt, outside CI: each bench into its own folder, then mean, sigma and worst
MISMATCH_BLOCKS := schmitt_delay integ_ramp bridge_step
MISMATCH_CORES ?= $(shell nproc)

.PHONY: mismatch mismatch-blocks mismatch-calib

mismatch: mismatch-blocks mismatch-calib

mismatch-blocks: deps netlists
	@status=0; for bench in $(MISMATCH_BLOCKS); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 30 -j $(MISMATCH_CORES) --out build/mismatch/$$bench || status=1; done; \
	$(PYTHON) benches/sample_stats.py $(MISMATCH_BLOCKS:%=build/mismatch/%) && exit $$status

mismatch-calib: deps all
	@status=0; $(SIGNOFF) sim $(CONFIG) calib_fast --corner tt --samples 16 -j $(MISMATCH_CORES) --out build/mismatch/calib_fast || status=1; \
	$(PYTHON) benches/sample_stats.py build/mismatch/calib_fast && exit $$status

# tw_seq through the stock OpenROAD flow
include flow/flow.mk
