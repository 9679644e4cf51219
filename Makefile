SHELL := /bin/bash
BUILD := build
SEQ_SOURCES := rtl/densh_seq_cosim.sv rtl/densh_seq.sv
COSIM := $(BUILD)/seq/densh_seq_cosim.so
CONFIG := signoff/densh.toml
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT PYTHON_EXE FLOW_HOME

.PHONY: all cosim lint layout layout-plot datasheet-plots test channel technique crossings sequencer flow model-record clean

all: lint cosim layout

lint:
	verilator --lint-only -Wall --top-module densh_seq_cosim $(SEQ_SOURCES)
	verilator --lint-only -Wall model/densh_model.sv

# vlnggen names its library after the first .v file, so the sources are linked under that name
$(COSIM): $(SEQ_SOURCES)
	rm -rf $(BUILD)/seq && mkdir -p $(BUILD)/seq
	cd $(BUILD)/seq && ln -s ../../rtl/densh_seq.sv densh_seq.sv && ln -s ../../rtl/densh_seq_cosim.sv densh_seq_cosim.v
	cd $(BUILD)/seq && ngspice vlnggen densh_seq_cosim.v densh_seq.sv > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $(COSIM) || { cat $(BUILD)/seq/vlnggen.log; exit 1; }

cosim: $(COSIM)

# hold core layout from the kit's generators, and the flat schematic that it is checked against
CORE_SCHEMATIC := spice/densh_core.spice spice/densh_switches.spice spice/densh_lvlshift.spice \
  spice/densh_amp.spice spice/densh_caparray.spice spice/densh_bias.spice
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(BUILD)/layout/densh_core.gds $(BUILD)/densh_core.schematic.spice

$(BUILD)/layout/densh_core.gds: layout/densh_core.tcl
	rm -rf $(BUILD)/layout && mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/densh_core.tcl > magic.log 2>&1 < /dev/null
	test -f $@ || { cat $(BUILD)/layout/magic.log; exit 1; }

# the layout picture of the README and the datasheet
layout-plot: layout
	$(PYTHON_EXE) tools/plot_layout.py $(BUILD)/layout/densh_core.gds doc/densh_core_layout.png

# settling, buffer loop and mismatch plots of the datasheet, from a whole sign-off run of the channel
RUN ?= $(BUILD)/signoff/densh
RUN_LABEL ?= signoff run signoff/densh.toml
datasheet-plots:
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q matplotlib
	python3 tools/plot_datasheet.py $(RUN) doc fast_hot "$(RUN_LABEL)"

$(BUILD)/densh_core.schematic.spice: $(CORE_SCHEMATIC)
	mkdir -p $(BUILD)
	cat $(CORE_SCHEMATIC) > $@

clean:
	rm -rf $(BUILD)

# sequencer testbench around the model (Verilator) and reset test (Icarus), built in the sign-off run folder when there is one
SEQ_BENCH_DIR := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),$(BUILD)/sequencer)
SEQ_BENCH_SOURCES := verify/densh_seq_tb.sv rtl/densh_seq.sv model/densh_model.sv

sequencer:
	rm -rf $(SEQ_BENCH_DIR)/bench $(SEQ_BENCH_DIR)/reset
	mkdir -p $(SEQ_BENCH_DIR)/bench $(SEQ_BENCH_DIR)/reset
	verilator --binary --timing --top-module densh_seq_tb -Mdir $(SEQ_BENCH_DIR)/bench -o densh_seq_tb -j 2 \
	  $(SEQ_BENCH_SOURCES) > $(SEQ_BENCH_DIR)/bench/build.log 2>&1 || { cat $(SEQ_BENCH_DIR)/bench/build.log; exit 1; }
	set -o pipefail; $(SEQ_BENCH_DIR)/bench/densh_seq_tb | tee $(SEQ_BENCH_DIR)/bench/run.log
	iverilog -g2012 -o $(SEQ_BENCH_DIR)/reset/densh_seq_reset_tb.vvp verify/densh_seq_reset_tb.sv rtl/densh_seq.sv
	set -o pipefail; vvp -n $(SEQ_BENCH_DIR)/reset/densh_seq_reset_tb.vvp | tee $(SEQ_BENCH_DIR)/reset/run.log

# the sequencer through the stock OpenROAD flow, with slack, power and violation counts
flow:
	flow/run.sh

test:
	python3 -c "import pytest" 2>/dev/null || python3 -m pip install -q pytest
	python3 -m pytest -q tests

# the technique: the same linearity bench on the Miller hold and on a plain 4 pF hold
technique: cosim layout
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q matplotlib
	signoff sim $(CONFIG) linearity --corner tt --out $(BUILD)/sim/technique_miller
	signoff sim $(CONFIG) plain_hold --corner tt --out $(BUILD)/sim/technique_plain
	python3 tools/plot_technique.py $(BUILD)/sim/technique_miller/spec/linearity/tt/run.log \
	  $(BUILD)/sim/technique_plain/spec/plain_hold/tt/run.log doc/held_error_tt.png "make technique"

# each block's shortest bench and the channel at the corners that the ranges allow beyond the four locked ones
crossings: cosim layout
	signoff sim crossings/crossings.toml switches amp_dc hold_loop buffer_ac channel modes supply_step \
	  --corner fast_hot_low,slow_cold_bcs,fast_hot_wcs -j 6 --out $(BUILD)/sim/crossings | tee $(BUILD)/crossings.log

# main job: the channel at tt, held values against inputs
channel: cosim layout
	signoff sim $(CONFIG) channel --corner tt --out $(BUILD)/sim/channel

# the model's linearity over 61 inputs and a mux parasitic of 0 to 2 pF, with the parameters of the tt model bench
model-record: cosim layout
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q matplotlib
	signoff sim $(CONFIG) model --corner tt --out $(BUILD)/sim/model
	set -o pipefail; python3 tools/model_record.py $(BUILD)/sim/model/spec/model/tt/command.log doc/model_linearity.png \
	  $(BUILD)/model_record | tee $(BUILD)/model_record.log
