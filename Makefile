# goldcrest-sar build and checks

PDK_ROOT ?= /opt/pdk
CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(CELLS)/spice/sky130_fd_sc_hd.spice
DONT_USE := -dont_use *lpflow* -dont_use *probe*

RTL := rtl/sar_ctrl.sv
COSIM := build/cosim/sar_cosim.so
VENV := build/venv
PYTHON := $(VENV)/bin/python3
CONFIG := signoff/goldcrest.toml
SYNTH_DIR := build/synth

.PHONY: all setup cosim synth layout flow gmid test pytest test-logic test-gates test-routed logic sine crossings mismatch signoff datasheet clean

# The power bench simulates the routed logic, so the flow is part of every build.
all: cosim synth layout flow

# Python environment for the tests and the benches' post scripts
setup: $(VENV)/.done

$(VENV)/.done:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy pytest matplotlib gdstk
	touch $@

# d_cosim library through ngspice's vlnggen
# vlnggen names its output after a source ending in .v, so the wrapper is
# linked under that name and read as SystemVerilog.
cosim: $(COSIM)

$(COSIM): rtl/sar_cosim.sv $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	ln -s ../../rtl/sar_cosim.sv build/cosim/sar_cosim.v
	cd build/cosim && ngspice vlnggen -- -sv --top-module sar_cosim sar_cosim.v ../../$(RTL) > vlnggen.log 2>&1
	test -f $(COSIM) || { tail -20 build/cosim/vlnggen.log; exit 1; }
	@echo "built $(COSIM)"

# Comparator core layout
layout: build/layout/comparator.gds

build/layout/comparator.gds: layout/comparator.py $(VENV)/.done
	$(PYTHON) layout/comparator.py $@

# Synthesis to sky130_fd_sc_hd for the gate-level test
# The logic bench synthesizes into its own run folder through SYNTH_DIR.
synth: $(SYNTH_DIR)/sar_ctrl.v

$(SYNTH_DIR)/sar_ctrl.v: $(RTL)
	mkdir -p $(SYNTH_DIR)
	TMPDIR=/tmp yosys -q -l $(SYNTH_DIR)/yosys.log -p " \
	    read_liberty -lib $(LIBERTY); \
	    read_verilog -sv -DSYNTHESIS $(RTL); \
	    synth -top sar_ctrl -flatten; \
	    dfflibmap -liberty $(LIBERTY) $(DONT_USE); \
	    abc -liberty $(LIBERTY) $(DONT_USE); \
	    hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	    opt_clean -purge; \
	    tee -o $(SYNTH_DIR)/stat.txt stat -liberty $(LIBERTY); \
	    write_verilog -noattr $(SYNTH_DIR)/sar_ctrl.v"

# OpenROAD flow and the routed SPICE netlist with its wire loads
# The stock flow keeps its own timestamps, so any change of its inputs starts
# it afresh.
FLOW := build/flow
FLOW_RESULTS := $(FLOW)/results/sky130hd/sar_ctrl/base

flow: $(FLOW)/sar_ctrl.sp

$(FLOW_RESULTS)/6_final.odb: $(RTL) flow/run.sh flow/config.mk flow/constraint.sdc flow/pre_place.tcl flow/post_cts.tcl
	rm -rf $(FLOW)
	flow/run.sh > build/flow.log 2>&1 || { tail -30 build/flow.log; exit 1; }
	mv build/flow.log $(FLOW)/flow.log
	@echo "routed sar_ctrl in $(FLOW_RESULTS)"

$(FLOW)/sar_ctrl.sp: $(FLOW_RESULTS)/6_final.odb flow/netlist.tcl scripts/routed_to_spice.py
	FLOW_RESULTS=$(FLOW_RESULTS) CELL_SPICE=$(CELL_SPICE) FLOW_CDL=$(FLOW)/sar_ctrl.cdl \
	    openroad -no_init -exit flow/netlist.tcl > $(FLOW)/netlist.log 2>&1 || { cat $(FLOW)/netlist.log; exit 1; }
	python3 scripts/routed_to_spice.py $(FLOW)/sar_ctrl.cdl $(FLOW_RESULTS)/6_final.spef $(RTL) $@

# gm/ID tables at the three corners
gmid:
	@for corner in "tt tt 27" "slow_cold ss -40" "fast_hot ff 85"; do \
	    set -- $$corner; \
	    mkdir -p build/gmid/$$1; \
	    echo ".lib \"$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" $$2" > build/gmid/$$1/models.inc; \
	    echo ".temp $$3" > build/gmid/$$1/temp.inc; \
	    echo "sweeping gm/ID at $$1"; \
	    (cd build/gmid/$$1 && ngspice -b ../../../benches/gmid.sp > gmid.log 2>&1) || exit 1; \
	done

# Tests
test: setup all pytest test-logic test-gates test-routed

pytest: setup
	$(PYTHON) -m pytest -v tests

test-logic:
	mkdir -p build/tests
	iverilog -g2012 -o build/tests/sar_ctrl_tb tests/logic/sar_ctrl_tb.sv $(RTL)
	vvp -n build/tests/sar_ctrl_tb | tee build/tests/sar_ctrl_tb.log
	grep -qx PASS build/tests/sar_ctrl_tb.log

test-gates: $(SYNTH_DIR)/sar_ctrl.v
	mkdir -p build/tests
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/tests/sar_ctrl_gates \
	    tests/logic/sar_ctrl_tb.sv $(SYNTH_DIR)/sar_ctrl.v \
	    $(CELLS)/verilog/primitives.v $(CELLS)/verilog/sky130_fd_sc_hd.v
	vvp -n build/tests/sar_ctrl_gates | tee build/tests/sar_ctrl_gates.log
	grep -qx PASS build/tests/sar_ctrl_gates.log

test-routed: $(FLOW_RESULTS)/6_final.odb
	mkdir -p build/tests
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/tests/sar_ctrl_routed \
	    tests/logic/sar_ctrl_tb.sv $(FLOW_RESULTS)/6_final.v \
	    $(CELLS)/verilog/primitives.v $(CELLS)/verilog/sky130_fd_sc_hd.v
	vvp -n build/tests/sar_ctrl_routed | tee build/tests/sar_ctrl_routed.log
	grep -qx PASS build/tests/sar_ctrl_routed.log

# Logic bench: Verilator bench, and the Icarus testbench on the RTL and gates
logic:
	python3 benches/logic.py --out build/logic

# Whole-circuit sine at the typical corner
sine: setup all
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CONFIG) sine --corner tt
	@cat build/signoff/goldcrest.sim.sine/spec/sine/tt/post.log

# Block benches at the crossing corners, outside CI
CROSSINGS := ss_hot_low,ss_cold_high,ff_hot_low,ff_cold_high,ss_rc_low_cold,ss_rc_low_hot,ff_rc_high_hot,ff_rc_high_cold,sf_cold_low,fs_cold_low

crossings: setup all
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim benches/crossings.toml \
	    bootstrap dac dac_settle preamp latch preamp_off noise startup bias history \
	    --corner $(CROSSINGS) --out build/crossings

# Levels and history mismatch samples at the far corners, outside CI
mismatch: setup all
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CONFIG) levels history \
	    --corner slow_cold,fast_hot --out build/mismatch

# Sign-off of every configuration
signoff: setup all
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $$config || exit 1; \
	done

# Datasheet tables and plots from a sign-off run
SIGNOFF_RUN ?= build/signoff

datasheet: setup
	$(PYTHON) scripts/datasheet.py --run $(SIGNOFF_RUN) --out doc/datasheet

clean:
	rm -rf build
