# Stivra build: gm/ID tables, the compiled sequencer, tests and sign-off

PYTHON ?= python3
BUILD := build
RTL := rtl/stivra_seq.sv

.PHONY: all gmid rtl test seqbench signoff pending clean

all: gmid rtl

gmid: $(BUILD)/gmid/nfet_L1.csv

$(BUILD)/gmid/nfet_L1.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py $(BUILD)/gmid

rtl: $(BUILD)/rtl/stivra_seq.vvp

$(BUILD)/rtl/stivra_seq.vvp: $(RTL) rtl/stivra_seq_cosim.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -s stivra_seq_cosim -o $@ $^

seqbench:
	bash benches/seqbench.sh $(BUILD)/seqbench

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/stivra.toml

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
