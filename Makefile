# Stivra build: gm/ID tables, the compiled sequencer, tests and sign-off

PYTHON ?= python3
BUILD := build
RTL := rtl/stivra_seq.sv

.PHONY: all gmid rtl test seqbench pending clean layout layout-png design blocks offset core-offset offset-sweep crossings \
	flow res-noise scgen-zout datasheet zout-sweep model-records solver-study speed-reference guard-tied

all: gmid rtl layout

gmid: $(BUILD)/gmid/nfet_L1.csv

$(BUILD)/gmid/nfet_L1.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py $(BUILD)/gmid

rtl: $(BUILD)/rtl/stivra_seq.vvp

$(BUILD)/rtl/stivra_seq.vvp: $(RTL) rtl/stivra_seq_cosim.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -s stivra_seq_cosim -o $@ $^

seqbench:
	bash benches/signoff/seqbench.sh $(BUILD)/seqbench

# every configuration in signoff/ (the locked limits files are included by them)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The configurations run side by side. The short ones take one and two cores and the main
# one takes them all, as it runs on alone after them and its planted faults run one corner at
# a time at its end; the kernel shares the cores while all three run.
CORES := $(shell nproc)

test: all
	$(PYTHON) -m pytest -q tests
	rm -rf $(BUILD)/logs && mkdir -p $(BUILD)/logs
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  case $$name in stivra_core) cores=1 ;; stivra_crossings) cores=2 ;; *) cores=$(CORES) ;; esac; \
	  signoff run $$config -j $$cores > $(BUILD)/logs/$$name.log 2>&1 & \
	  echo "$$! $$name" >> $(BUILD)/logs/runs; \
	done; \
	while read pid name; do \
	  wait $$pid || status=1; \
	  echo "== signoff run signoff/$$name.toml"; cat $(BUILD)/logs/$$name.log; \
	done < $(BUILD)/logs/runs; \
	exit $$status

pending:
	@cat signoff/pending

# design testbenches, not sign-off: each runs at the three corners on the schematic
DESIGN_BENCHES ?= core_dac core_off core_tran

design: all
	signoff sim benches/design/design.toml $(DESIGN_BENCHES) -j 3 --out $(BUILD)/signoff/design

core-offset: all
	status=0; signoff sim benches/design/design.toml core_offset -j 3 --out $(BUILD)/signoff/design-core_offset || status=$$?; \
	$(PYTHON) tools/record_design.py core_offset $(BUILD)/signoff/design-core_offset doc/core-offset.md \
	  "Core offset before trim, by device and over 40 mismatch samples"; exit $$status

# whole circuit, 50 samples a corner, about 2 core-minutes a sample
offset-sweep: all
	status=0; signoff sim benches/design/design.toml offset_sweep --corner tt,ss_cold -j 2 --out $(BUILD)/signoff/design-offset_sweep || status=$$?; \
	$(PYTHON) tools/record_design.py offset_sweep $(BUILD)/signoff/design-offset_sweep doc/offset-sweep.md \
	  "Untrimmed offset of the whole circuit over 50 mismatch samples"; exit $$status

clean:
	rm -rf $(BUILD)

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	$(MAGIC) layout/stivra_core.tcl </dev/null
	$(MAGIC) layout/stivra_core_extract.tcl </dev/null


blocks:
	signoff sim benches/design/design.toml scgen_tran lpf_ac lpf_tran --samples 0 -j 3 --out $(BUILD)/signoff/blocks

offset:
	signoff sim benches/design/design.toml scgen_offset lpf_offset --samples 30 -j 3 --out $(BUILD)/signoff/offset

crossings: all
	signoff sim benches/design/crossings.toml scgen_tran lpf_ac lpf_tran clkmon stability zout off startup --samples 0 -j 3 --out $(BUILD)/signoff/crossings-blocks
	signoff sim benches/design/crossings.toml main --corner fast_rc_high,slow_rc_low,typical_r_high_c_low,typical_r_low_c_high --samples 0 -j 3 --out $(BUILD)/signoff/crossings-main


layout-png: layout
	@test -n "$(PYTHON_EXE)" || { echo "make layout-png needs PYTHON_EXE, a Python that has the klayout module"; exit 1; }
	$(PYTHON_EXE) layout/snapshot.py $(BUILD)/gds/stivra_core.gds doc/stivra_core_layout.png

# sequencer through the stock OpenROAD flow, then STA at each corner alone
flow:
	bash flow/run.sh $(BUILD)/flow

res-noise:
	status=0; signoff sim benches/design/design.toml res_noise -j 2 --out $(BUILD)/signoff/design-res_noise || status=$$?; \
	$(PYTHON) tools/record_design.py res_noise $(BUILD)/signoff/design-res_noise doc/res-noise.md \
	  "Thermal noise of res_high_po in .noise against 4kT/R"; exit $$status

scgen-zout:
	status=0; signoff sim benches/design/design.toml scgen_zout -j 2 --out $(BUILD)/signoff/design-scgen_zout || status=$$?; \
	$(PYTHON) tools/record_design.py scgen_zout $(BUILD)/signoff/design-scgen_zout doc/scgen-zout.md \
	  "Generator output impedance and noise at 50 kHz in the hold state"; exit $$status

# datasheet tables and plots from a finished signoff run
RUNS ?= $(BUILD)/signoff

datasheet:
	$(PYTHON) tools/datasheet.py $(RUNS)
	$(PYTHON) tools/plots.py waveform zout linearity --runs $(RUNS)

# output impedance from 1 kHz to 10 MHz at tt, extracted core and schematic core
zout-sweep:
	signoff sim benches/design/datasheet.toml zout_sweep --corner tt -j 1 --out $(BUILD)/signoff/datasheet-zout_sweep
	signoff sim benches/design/design.toml zout_sweep --corner tt -j 1 --out $(BUILD)/signoff/datasheet-zout_sweep-schematic

# whole circuit at tt with the body tied to VSS: enable to the guard's power-down, charge into the body
guard-tied: all
	signoff sim benches/design/design.toml guard_tied --corner tt -j 1 --out $(BUILD)/signoff/design-guard_tied

# the main bench's first run under each solver setting, at three corners, extracted core
solver-study: all
	status=0; signoff sim benches/design/datasheet.toml solver_study -j 3 --out $(BUILD)/signoff/datasheet-solver_study || status=$$?; \
	$(PYTHON) tools/record_design.py solver_study $(BUILD)/signoff/datasheet-solver_study doc/solver-study.md \
	  "Solver settings of the whole-circuit transient" benches/design/datasheet.toml "on the extracted core"; exit $$status

# CPU time of the solver study's klu trim run at ff_hot, the yardstick for this machine's speed
speed-reference: all
	signoff sim benches/design/datasheet.toml speed_reference --corner ff_hot -j 1 --out $(BUILD)/signoff/datasheet-speed_reference

# the model's long records at three corners: full linearity, long spectra, trim over 200 draws
model-records: all
	signoff sim benches/design/datasheet.toml model_blocks -j 3 --out $(BUILD)/signoff/datasheet-model_blocks
	$(PYTHON) tools/model_records.py $(BUILD)/signoff/datasheet-model_blocks doc/model-records.md
