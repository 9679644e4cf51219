SHELL := /bin/bash
BUILD := build
SEQ_SOURCES := rtl/densh_seq_cosim.sv rtl/densh_seq.sv
COSIM := $(BUILD)/seq/densh_seq_cosim.so
CONFIG := signoff/densh.toml

.PHONY: all cosim lint channel plain-hold clean

all: lint cosim

lint:
	verilator --lint-only -Wall --top-module densh_seq_cosim $(SEQ_SOURCES)

# vlnggen names its library after the first .v file, so the sources are linked under that name
$(COSIM): $(SEQ_SOURCES)
	rm -rf $(BUILD)/seq && mkdir -p $(BUILD)/seq
	cd $(BUILD)/seq && ln -s ../../rtl/densh_seq.sv densh_seq.sv && ln -s ../../rtl/densh_seq_cosim.sv densh_seq_cosim.v
	cd $(BUILD)/seq && ngspice vlnggen densh_seq_cosim.v densh_seq.sv > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $(COSIM) || { cat $(BUILD)/seq/vlnggen.log; exit 1; }

cosim: $(COSIM)

clean:
	rm -rf $(BUILD)
