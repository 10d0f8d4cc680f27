# begsynth

PYTHON ?= python3
CONFIG := signoff/begsynth.toml
CORNER ?= tt
SIM_DIR ?= build/sim
PLOT_DIR ?= doc/plots
PENDING ?= signoff/pending
SIM = $(PYTHON) tools/simrun.py --config $(CONFIG) --pending $(PENDING) --corner $(CORNER)

.PHONY: all deps lock test tables rtl vco divider filter loop pump signoff lock-cpu clean logic logic-reset logic-synth

all: lock

# closed loop at one corner, with the lock-transient plot
# The plot is copied whatever the rows say, and the status is 0 when every missed row stands in the pending list.
lock: deps rtl
	$(SIM) lock --out $(SIM_DIR)/lock --plot lock_transient.png $(PLOT_DIR)/lock_transient_$(CORNER).png

vco:
	$(SIM) vco --out $(SIM_DIR)/vco

divider:
	$(SIM) divider --out $(SIM_DIR)/divider

# the filter's phase margin over the bandwidth window, seconds a corner
filter: deps
	$(SIM) filter --out $(SIM_DIR)/filter

# every block measured at one corner, then the loop model
loop: deps
	$(SIM) loop --out $(SIM_DIR)/loop

# PFD and pump at one corner; at tt also the eight mismatch samples
pump: deps
	$(SIM) pump --out $(SIM_DIR)/pump -- -j 2

# every bench at every corner, as CI runs it
signoff: deps rtl
	signoff run $(CONFIG)

# CPU time of 100 ns of the whole transistor deck, recorded in the README
lock-cpu: deps rtl
	LOCK_CPU_NS=100 signoff sim $(CONFIG) lock --corner tt --out build/sim/lock-cpu

test: deps rtl
	$(PYTHON) -m pytest -v tests

tables: deps
	$(PYTHON) characterise/characterise.py

# Python packages at the pinned versions
deps: build/.deps

build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	touch $@

rtl: build/rtl/mash11_cosim.vvp

build/rtl/mash11_cosim.vvp: rtl/mash11.sv rtl/mash11_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# control logic: bench around the model, the reset test alone, and synthesis in Yosys
LOGIC_RTL := rtl/mash11.sv rtl/word_crossing.sv rtl/lock_detector.sv rtl/trim_divider.sv \
	rtl/registers.sv rtl/sequencer.sv rtl/synth_logic.sv

logic: deps
	signoff sim $(CONFIG) logic --out build/sim/logic

logic-reset: deps
	SIGNOFF_DIR=build/sim/logic-reset $(PYTHON) benches/logic.py --reset-only

logic-synth:
	mkdir -p build/rtl
	yosys -q -l build/rtl/synth_logic.log -p "read_slang $(LOGIC_RTL); synth -top synth_logic; stat"

clean:
	rm -rf build
