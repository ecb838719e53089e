# HimQuadCycler build and test

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
SIGNOFF ?= signoff
KIT_LIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

CELLS := nocg gate_driver level_shifter sense_divider comparator power_on_clamp
EXTRACTED_STAGE := build/extracted/power_stage.spice
CELL_FILES := $(CELLS:%=cells/%.spice) $(EXTRACTED_STAGE)
CONTROLLER_NETLIST := build/synth/controller.spice
REGISTER_PRESETS := build/synth/register_presets.inc

# Operating point of make tran and make psr
CORNER ?= tt
VDD ?= $(if $(filter ss,$(CORNER)),3.0,$(if $(filter ff,$(CORNER)),3.6,3.3))
VDDL ?= $(if $(filter ss,$(CORNER)),1.6,$(if $(filter ff,$(CORNER)),1.95,1.8))
TEMP ?= $(if $(filter ss,$(CORNER)),-40,$(if $(filter ff,$(CORNER)),85,27))
PASSIVES ?= nominal
VOUT ?= -2.0
IOUT ?= -50u
RIPPLE ?= 100m
FREQ ?= 100k
BENCH ?=

# Sign-off jobs: one a core, at most one for each 4 GB of memory
# A channel run with the controller as kit transistor cells holds about 2.8 GB, and eight of them at
# once ran out of the 24 GB here.
CORES := $(shell nproc)
MEMORY_JOBS := $(shell awk '/MemTotal/ {print int($$2 / 4000000)}' /proc/meminfo)
JOBS ?= $(shell echo $$(( $(CORES) < $(MEMORY_JOBS) ? $(CORES) : $(MEMORY_JOBS) )))

.PHONY: all synth cosim gears controller-test flow block tran psr long-run test pytest signoff clean

all: synth cosim gears

# Synthesis of the controller into kit cells
synth: $(CONTROLLER_NETLIST) $(REGISTER_PRESETS)

$(CONTROLLER_NETLIST): rtl/controller.sv synth/controller.ys synth/spice_netlist.py
	mkdir -p build/synth
	cd build/synth && TMPDIR=/tmp yosys -q -l yosys.log -s ../../synth/controller.ys
	$(PYTHON) synth/spice_netlist.py build/synth/controller.json $(HD_SPICE) controller > $@.tmp
	mv $@.tmp $@
	@grep -c '^X' $@ | sed 's/^/controller cells: /'

build/synth/controller_synth.v: $(CONTROLLER_NETLIST)

# Flip-flop presets for the power-up bench, whose channel instance is XDUT
$(REGISTER_PRESETS): $(CONTROLLER_NETLIST) synth/register_presets.py
	$(PYTHON) synth/register_presets.py $(CONTROLLER_NETLIST) $(HD_SPICE) --instance xdut.xctl > $@.tmp
	mv $@.tmp $@

# Co-simulation image of the synthesised controller and its SPICE wrapper
COSIM_IMAGE := build/cosim/controller.vvp
COSIM_NETLIST := build/cosim/controller_cosim.spice
cosim: $(COSIM_NETLIST)

$(COSIM_IMAGE): cosim/controller_shell.sv build/synth/controller_synth.v
	mkdir -p build/cosim
	iverilog -g2012 -s controller_shell -o $@ cosim/controller_shell.sv build/synth/controller_synth.v $(HD_MODELS)

$(COSIM_NETLIST): $(COSIM_IMAGE) $(CONTROLLER_NETLIST) synth/cosim_wrapper.py
	$(PYTHON) synth/cosim_wrapper.py $(CONTROLLER_NETLIST) $(COSIM_IMAGE) > $@.tmp
	mv $@.tmp $@

# Extracted power stage for plain runs, as sign-off simulates it
$(EXTRACTED_STAGE): layout/power_stage.py cells/power_stage.spice
	$(MAKE) layout-gds
	$(SIGNOFF) extract signoff/power_stage.toml power_stage

# Start ratio of every bench point and the plates' start potentials from the charge-flow analysis
GEARS := build/analysis/gears.inc
STARTS := build/analysis/starts.inc
gears: $(GEARS) $(STARTS)

$(GEARS): benches/points.csv $(wildcard analysis/*.py)
	$(PYTHON) -m analysis include --points benches/points.csv --out $@

$(STARTS): $(wildcard analysis/*.py) rtl/controller.sv cells/power_stage.spice
	$(PYTHON) -m analysis.steady --out $@

# Controller testbench on the RTL and on the synthesised cells
HD_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
HD_MODELS := -DFUNCTIONAL -DUNIT_DELAY=\#1 $(HD_VERILOG)/primitives.v $(HD_VERILOG)/sky130_fd_sc_hd.v
# The logic bench runs it with the reset test; sign-off runs the same script as its logic bench.
controller-test: build/synth/controller_synth.v
	$(PYTHON) scripts/logic_bench.py --out build/logic

# Controller place and route in ORFS, through routing, final reports and DRC
flow:
	$(PYTHON) scripts/controller_flow.py

# One block bench at one corner, outside sign-off: make block BENCH=comparator CORNER=tt
block: $(EXTRACTED_STAGE)
	@test -n "$(BENCH)" || { echo "give BENCH=name of a deck in benches/blocks"; exit 1; }
	mkdir -p build/block/$(BENCH)-$(CORNER)
	$(PYTHON) scripts/wrap_deck.py --corner $(CORNER) --vdd $(VDD) --vddl $(VDDL) --temp $(TEMP) \
	    --passives $(PASSIVES) --deck benches/blocks/$(BENCH).sp --out build/block/$(BENCH)-$(CORNER)/run.sp $(wildcard $(CELL_FILES) $(CONTROLLER_NETLIST) $(COSIM_NETLIST))
	cd build/block/$(BENCH)-$(CORNER) && ngspice -b run.sp > run.log 2>&1; status=$$?; \
	    grep -E '^[a-z_0-9]+ *= ' run.log; exit $$status

# Whole channel at one point, outside sign-off
# The run and its window are sized from the analysis's fire period, as in sign-off.
TRAN_DIR = build/tran/$(CORNER)_$(VDD)V_$(TEMP)C_$(VOUT)V_$(IOUT)A
tran: $(COSIM_NETLIST) $(GEARS) $(STARTS) $(EXTRACTED_STAGE)
	mkdir -p $(TRAN_DIR)
	gear=$$($(PYTHON) -m analysis gear --vout $(VOUT) --iout $(IOUT) --vdd $(VDD) --corner $(CORNER) | sed -n 's/^gear = //p'); \
	    window=$$($(PYTHON) scripts/run_points.py window --vout=$(VOUT) --iout=$(IOUT) --vdd=$(VDD) --corner $(CORNER) | sed -n 's/^window = //p'); \
	    test -n "$$gear" && test -n "$$window" && echo "start ratio code $$gear, window $$window s" && \
	    echo "$$window" > $(TRAN_DIR)/window && set -- $$window && \
	    $(PYTHON) scripts/wrap_deck.py --corner $(CORNER) --vdd $(VDD) --vddl $(VDDL) --temp $(TEMP) \
	    --param vout=$(VOUT) --param iout=$(IOUT) --param gear=$$gear --param tload=$$1 \
	    --deck benches/tran.sp --out $(TRAN_DIR)/run.sp $(CELL_FILES) $(COSIM_NETLIST) && \
	    sed -i "s/^tran 2n 11u 0 5n uic$$/tran 2n $$2 0 5n uic/" $(TRAN_DIR)/run.sp && \
	    grep -q "^tran 2n $$2 0 5n uic$$" $(TRAN_DIR)/run.sp || \
	    { echo "tran: benches/tran.sp no longer has the stop time to replace"; exit 1; }
	cd $(TRAN_DIR) && ngspice -b run.sp > run.log 2>&1
	$(PYTHON) scripts/channel_figures.py tran q3 --window $$(cat $(TRAN_DIR)/window) --dir $(TRAN_DIR) | \
	    grep -E '^(efficiency_pct|ripple_mv|error_mv|q3_error_mv|periods|fires|wrong_way_fires|direction_flips) '

# Long run of q1 and the tran point at ff, with every RATIO and DIR change logged
# The deck is benches/tran.sp with its stop time and label replaced in the wrapped copy.
LONG_RUN_STOP ?= 200u
LONG_RUN_SLICE ?= 20u
LONG_RUN_POINTS := q1:2.0:50u q3:-2.0:-50u
LONG_RUN_DIR = build/long_run/$(CORNER)_$(VDD)V_$(TEMP)C_$(LONG_RUN_STOP)
long-run: CORNER = ff
long-run: $(COSIM_NETLIST) $(GEARS) $(STARTS) $(EXTRACTED_STAGE)
	mkdir -p $(LONG_RUN_DIR)
	for point in $(LONG_RUN_POINTS); do \
	    label=$${point%%:*}; rest=$${point#*:}; vout=$${rest%%:*}; iout=$${rest#*:}; \
	    gear=$$($(PYTHON) -m analysis gear --vout $$vout --iout $$iout --vdd $(VDD) --corner $(CORNER) | sed -n 's/^gear = //p'); \
	    test -n "$$gear" || exit 1; \
	    echo "$$label: $$vout V, $$iout A, start ratio code $$gear"; \
	    $(PYTHON) scripts/wrap_deck.py --corner $(CORNER) --vdd $(VDD) --vddl $(VDDL) --temp $(TEMP) \
	        --param vout=$$vout --param iout=$$iout --param gear=$$gear \
	        --deck benches/tran.sp --out $(LONG_RUN_DIR)/$$label.sp $(CELL_FILES) $(COSIM_NETLIST) || exit 1; \
	    sed -i -e 's/^tran 2n 11u 0 5n uic$$/tran 2n $(LONG_RUN_STOP) 0 5n uic/' \
	        -e "s/^set label = q3$$/set label = $$label/" $(LONG_RUN_DIR)/$$label.sp; \
	    grep -q '^tran 2n $(LONG_RUN_STOP) ' $(LONG_RUN_DIR)/$$label.sp && \
	        grep -q "^set label = $$label$$" $(LONG_RUN_DIR)/$$label.sp || \
	        { echo "long-run: benches/tran.sp no longer has the stop time or label to replace"; exit 1; }; \
	done
	# Run each point in its own ngspice process, because an Icarus image cannot be restarted
	cd $(LONG_RUN_DIR) && (ngspice -b q1.sp > q1.log 2>&1 & ngspice -b q3.sp > q3.log 2>&1; \
	    status=$$?; wait $$! && exit $$status)
	$(PYTHON) scripts/long_run.py q1 q3 --dir $(LONG_RUN_DIR) --stop $(LONG_RUN_STOP) --slice $(LONG_RUN_SLICE) \
	    > $(LONG_RUN_DIR)/summary.txt; status=$$?; cat $(LONG_RUN_DIR)/summary.txt; exit $$status

PSR_DIR = build/psr/$(CORNER)_$(RIPPLE)_$(FREQ)
PSR_POINTS := pos_ripple:1.5:20u neg_ripple:-1.5:-20u
psr: $(COSIM_NETLIST) $(GEARS) $(STARTS) $(EXTRACTED_STAGE)
	mkdir -p $(PSR_DIR)
	rm -f $(PSR_DIR)/windows
	index=0; for point in $(PSR_POINTS); do \
	    index=$$((index + 1)); label=$${point%%:*}; rest=$${point#*:}; vout=$${rest%%:*}; iout=$${rest#*:}; \
	    window=$$($(PYTHON) scripts/run_points.py window --vout=$$vout --iout=$$iout --vdd=$(VDD) --corner $(CORNER) \
	        --ripple-frequency $(FREQ) | sed -n 's/^window = //p'); \
	    test -n "$$window" || exit 1; set -- $$window; echo "$$label: window $$1 to $$2 s"; \
	    echo "$$label=$$1:$$2" >> $(PSR_DIR)/windows; \
	    $(PYTHON) scripts/wrap_deck.py --corner $(CORNER) --vdd $(VDD) --vddl $(VDDL) --temp $(TEMP) \
	        --param ripple_pp=$(RIPPLE) --param freq=$(FREQ) --param point=$$index --param tload=$$1 \
	        --deck benches/psr.sp --out $(PSR_DIR)/run_$$index.sp $(CELL_FILES) $(COSIM_NETLIST) || exit 1; \
	    sed -i -e "s/^tran 2n 14.5u 0 5n uic$$/tran 2n $$2 0 5n uic/" -e "s/^set label = pos_ripple$$/set label = $$label/" \
	        $(PSR_DIR)/run_$$index.sp; \
	    grep -q "^tran 2n $$2 0 5n uic$$" $(PSR_DIR)/run_$$index.sp && grep -q "^set label = $$label$$" $(PSR_DIR)/run_$$index.sp || \
	        { echo "psr: benches/psr.sp no longer has the stop time or label to replace"; exit 1; }; \
	done
	# Run each point in its own ngspice process, because an Icarus image cannot be restarted
	cd $(PSR_DIR) && (ngspice -b run_1.sp > run_1.log 2>&1 & ngspice -b run_2.sp > run_2.log 2>&1; \
	    status=$$?; wait $$! && exit $$status)
	$(PYTHON) scripts/channel_figures.py psr pos_ripple neg_ripple --windows $$(cat $(PSR_DIR)/windows) \
	    --ripple-frequency $(FREQ) --dir $(PSR_DIR) | grep -E '^(deviation_mv|[a-z_]+_error_mv) '

# Everything from source, then sign-off on every configuration
pytest:
	$(PYTHON) -m pytest -q tests

signoff: synth cosim gears layout-gds
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    echo "signoff run $$config"; \
	    $(SIGNOFF) run -j $(JOBS) $$config || exit 1; \
	done
	$(PYTHON) scripts/cpu_budget.py build/signoff/himquadcycler/spec

test: synth cosim gears pytest signoff

clean:
	rm -rf build

# Power stage layout, DRC, LVS and extraction
include layout/layout.mk
