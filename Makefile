# Celbal channel build

PYTHON ?= python3
IVERILOG ?= iverilog
BUILD := build
CORNERS := tt ss ff

.PHONY: all gmid sizes rtl logic-bench flow layout extracted test signoff check loop loop-sweep sink-codes trains capture crossings clean

all: rtl

# gm/ID tables from ngspice sweeps
gmid:
	for corner in $(CORNERS); do $(PYTHON) gmid/sweep.py --corner $$corner || exit 1; done

sizes:
	$(PYTHON) -m gmid.sizing

# sequencer in XSPICE gates for the analog benches
rtl: $(BUILD)/celbal_sequencer_gates.sp

$(BUILD)/celbal_sequencer_gates.sp: rtl/celbal_sequencer.sv rtl/gates.py
	mkdir -p $(BUILD)
	$(PYTHON) rtl/gates.py rtl/celbal_sequencer.sv --top celbal_sequencer --out $@

logic-bench:
	mkdir -p $(BUILD)/logic
	$(IVERILOG) -g2012 -o $(BUILD)/logic/tb.vvp rtl/celbal_sequencer.sv tb/celbal_sequencer_tb.sv
	vvp -n $(BUILD)/logic/tb.vvp

flow:
	bash flow/run.sh

# drawn cells, one gdstk script a cell
LAYOUT_CELLS := celbal_dac_array celbal_out_mirror celbal_comparator

layout: $(LAYOUT_CELLS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: layout/%.py
	mkdir -p $(BUILD)/gds
	$(PYTHON) layout/$*.py $@

# merged extraction of each drawn cell that has its own configuration, which
# the channel's configuration names as the cell's extracted netlist
EXTRACTED_CELLS := $(filter $(patsubst signoff/%.toml,%,$(wildcard signoff/*.toml)),$(LAYOUT_CELLS))

extracted: $(EXTRACTED_CELLS:%=$(BUILD)/extracted/%.merged.spice)

$(BUILD)/extracted/%.merged.spice: $(BUILD)/gds/%.gds netlist/%.sp signoff/%.toml layout/merge_extracted.py
	signoff extract -D merged= signoff/$*.toml $*
	$(PYTHON) layout/merge_extracted.py $(BUILD)/extracted/$*.spice $@

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl extracted
	signoff run signoff/celbal.toml

# the test command of the README, which CI runs: every configuration in
# signoff/, the drawn cells first, and a failure in one does not stop the rest
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG_ORDER := $(filter-out signoff/celbal.toml,$(CONFIGS)) $(filter signoff/celbal.toml,$(CONFIGS))

check: gmid rtl layout extracted
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIG_ORDER); do signoff run $$config || status=1; done; exit $$status

# main job: the loop at typical, then the residual of every period; temp=27
# keeps out the crossing row's run at 70 C
loop: rtl extracted
	signoff sim signoff/celbal.toml loop --corner tt --at temp=27
	for log in $(BUILD)/signoff/celbal.sim.loop/spec/loop/*/post.log; do echo "== $$log"; cat $$log; done

# loop at 1 kOhm over five bench excesses at each corner of SWEEP_CORNERS,
# failing on any ngspice error or stopped run; temp is the corner's own
SWEEP_EXCESS := 0,0.5,-0.5,1.5,-1.5
SWEEP_CORNERS ?= tt slow_cold
SWEEP_TEMP_tt := 27
SWEEP_TEMP_slow_cold := 0
SWEEP_TEMP_fast_hot := 70

loop-sweep: rtl extracted
	rm -rf $(BUILD)/loop-sweep
	$(foreach corner,$(SWEEP_CORNERS),signoff sim signoff/celbal.toml loop --corner $(corner) --at temp=$(SWEEP_TEMP_$(corner)) \
		--at excess=$(SWEEP_EXCESS) --at rs=1000 --out $(BUILD)/loop-sweep/$(corner) || true;)
	bash benches/loop_sweep_check.sh $(BUILD)/loop-sweep $$(( $(words $(SWEEP_CORNERS)) * 5 ))

# long pulse trains of the model at every code, outside CI: one sink run over
# every code at TRAINS_CORNER, then the model, the page doc/trains.rst and its plot
TRAINS_CORNER ?= tt
# comparator offset at 3 sigma: the comparator_offset row's worst, at fast_hot,
# in the CI run of commit 03053ee
TRAINS_OFFSET_MV ?= 3.09
TRAINS_OFFSET_SOURCE ?= the comparator_offset row's worst at 3 sigma, at fast_hot, in the CI run of commit 03053ee

SINK_TABLE = $(BUILD)/trains/spec/sink_codes/$(TRAINS_CORNER)/sink_codes.csv

sink-codes: extracted
	signoff sim benches/trains.toml sink_codes --corner $(TRAINS_CORNER) --out $(BUILD)/trains

trains: sink-codes
	$(PYTHON) -m celbal.trains $(SINK_TABLE) \
		--offset-mv $(TRAINS_OFFSET_MV) --offset-source "$(TRAINS_OFFSET_SOURCE)" \
		--corner $(TRAINS_CORNER) --commit $$(git rev-parse --short HEAD) --out doc/trains.rst
	$(PYTHON) doc/plot_trains.py doc/trains.rst --out doc/trains.png

# capture range of the model over phase mismatch and code, outside CI: the
# trains' sink run, one loop run beyond the range at tt (kept once made, with
# the commit it ran at), then the page doc/capture.rst and its plot
CAPTURE_OFFSET_MV ?= 2.68
CAPTURE_OFFSET_SOURCE ?= the comparator_offset row's worst at 3 sigma in the CI run of commit aa399f9
# the model bench at tt: bridge charge error a period and both comparators' own offsets
CAPTURE_BRIDGE_PC ?= 8.25
CAPTURE_CHECK_OFFSET_MV ?= 0.005 0.005
CAPTURE_BRIDGE_SOURCE ?= the model bench at tt in the CI run of commit 4cb6de7, whose netlists and benches are unchanged since
# the anodic side walks out faster at code 31, because the bridge's charge error adds to it
CAPTURE_EXCESS ?= -4
CAPTURE_LOOP = signoff sim signoff/celbal.toml loop --corner tt --at temp=27 --at excess=$(CAPTURE_EXCESS) --at rs=1000 -j 1 --out $(BUILD)/capture_loop
CAPTURE_LOOP_LOG = $(BUILD)/capture_loop/spec/loop/tt_excess_$(CAPTURE_EXCESS).0_rs_1000.0_temp_27.0/post.log

# the run misses the residual rows by design, so signoff's exit status is not
# the test: celbal/capture.py reads every period from the log or fails
$(CAPTURE_LOOP_LOG): | rtl extracted
	$(CAPTURE_LOOP) || test -f $@
	git rev-parse --short HEAD > $(BUILD)/capture_loop/commit

capture: sink-codes $(CAPTURE_LOOP_LOG)
	$(PYTHON) -m celbal.capture $(SINK_TABLE) \
		--offset-mv $(CAPTURE_OFFSET_MV) --offset-source "$(CAPTURE_OFFSET_SOURCE)" \
		--corner $(TRAINS_CORNER) --commit $$(git rev-parse --short HEAD) \
		--bridge-pc $(CAPTURE_BRIDGE_PC) --check-offset-mv $(CAPTURE_CHECK_OFFSET_MV) \
		--bridge-source "$(CAPTURE_BRIDGE_SOURCE)" \
		--loop-log $(CAPTURE_LOOP_LOG) --loop-excess $(CAPTURE_EXCESS) \
		--loop-commit $$(cat $(BUILD)/capture_loop/commit) --loop-command "$(CAPTURE_LOOP)" \
		--out doc/capture.rst --plot doc/capture.png

# block benches at the crossings of the ranges that no corner covers, outside
# CI, and the table of their figures in doc/crossings.rst
crossings: rtl extracted
	bash crossings/run.sh

clean:
	rm -rf $(BUILD)
