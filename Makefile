# Celbal channel build

PYTHON ?= python3
IVERILOG ?= iverilog
BUILD := build
CORNERS := tt ss ff

.PHONY: all gmid sizes rtl logic-bench flow layout test signoff check loop clean

all: rtl

# gm/ID tables from ngspice sweeps
gmid:
	for corner in $(CORNERS); do $(PYTHON) gmid/sweep.py --corner $$corner || exit 1; done

sizes:
	$(PYTHON) -m gmid.sizing

# sequencer for d_cosim and the logic bench
rtl: $(BUILD)/celbal_sequencer.vvp

$(BUILD)/celbal_sequencer.vvp: rtl/celbal_sequencer.sv rtl/celbal_sequencer_cosim.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ rtl/celbal_sequencer.sv rtl/celbal_sequencer_cosim.sv

logic-bench:
	mkdir -p $(BUILD)/logic
	$(IVERILOG) -g2012 -o $(BUILD)/logic/tb.vvp rtl/celbal_sequencer.sv tb/celbal_sequencer_tb.sv
	vvp -n $(BUILD)/logic/tb.vvp

flow:
	bash flow/run.sh

# drawn cells, one gdstk script a cell
LAYOUT_CELLS := $(patsubst layout/%.py,%,$(wildcard layout/celbal_*.py))

layout: $(LAYOUT_CELLS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: layout/%.py
	mkdir -p $(BUILD)/gds
	$(PYTHON) layout/$*.py $@

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run signoff/celbal.toml

# the test command of the README, which CI runs
check: gmid rtl
	$(PYTHON) -m pytest -q tests
	signoff run signoff/celbal.toml

# main job: the loop at typical, then the residual of every period
loop: rtl
	signoff sim signoff/celbal.toml loop --corner tt
	for log in $(BUILD)/signoff/celbal.sim.loop/spec/loop/*/post.log; do echo "== $$log"; cat $$log; done

clean:
	rm -rf $(BUILD)
