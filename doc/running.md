# Running the benches

Sign-off runs through `signoff` on the configurations in `signoff/`, and `make test` runs every one of them after the Python tests. While designing we run one bench at one corner instead:

```
signoff sim signoff/stivra.toml zout --corner tt --samples 0 --out build/signoff/zout
```

The sign-off benches live in `benches/signoff/`. The stability bench (`benches/signoff/stability.py`) opens each loop in its own deck under `benches/signoff/loops/`, and the model bench (`benches/signoff/model.py`) measures the model's parameters with the block decks in `benches/model_blocks/`.

## Design testbenches

The design testbenches in `benches/design/` are not sign-off. They run through their own configurations, each at tt, ss_cold and ff_hot unless the target says otherwise: `design.toml` on the schematic, `datasheet.toml` on the drawn core's extraction, and `crossings.toml` at the crossing corners. Every target below writes under `build/signoff/`, and the targets marked "recorded" also write their log into a record under `doc/`.

| Target | What it runs | Time |
|---|---|---|
| `make design` | core DAC, off state and core transient (core_dac, core_off, core_tran) | |
| `make blocks` | generator and filter transients and the filters' AC (scgen_tran, lpf_ac, lpf_tran) | |
| `make offset` | block offsets over 30 mismatch samples (scgen_offset, lpf_offset) | about 15 minutes on three cores |
| `make core-offset` | per-device offset sensitivity and 40 samples of the core alone, recorded | |
| `make offset-sweep` | untrimmed offset of the whole circuit over 50 samples at tt and ss_cold, recorded | about 40 minutes on six cores |
| `make crossings` | every block bench at the seven crossing corners and the main bench at the four passive crossings | about an hour on three cores |
| `make res-noise` | thermal noise of res_high_po in `.noise`, recorded | |
| `make scgen-zout` | the generator's output impedance and noise in the hold state, recorded | |
| `make zout-sweep` | output impedance from 1 kHz to 10 MHz at tt, extracted and schematic core, for the datasheet plot | |
| `make model-records` | the model's block runs at three corners, then 512 code pairs a corner, 64-period spectra and the trim over 200 mismatch draws, recorded | about 15 minutes on three cores |

The res-noise and scgen-zout checks stand behind the noise estimate. `make model-records` runs `tools/model_records.py` after its block runs.

## Other targets

| Target | What it does |
|---|---|
| `make` (`make all`) | gm/ID tables in `build/gmid/`, the compiled sequencer and the core's layout |
| `make layout` | draws the core with Magic into `build/gds/stivra_core.gds` and extracts it into `build/layout/` |
| `make layout-png` | redraws `doc/stivra_core_layout.png`, with `$PYTHON_EXE` set to a Python that has the `klayout` module |
| `make seqbench` | the sequencer testbench in Icarus, into `build/seqbench/` |
| `make flow` | the sequencer through the stock OpenROAD flow, into `build/flow/` |
| `make datasheet` | the generated tables of the datasheet and its plots, from a finished `signoff run` (give `RUNS=folder` for runs made elsewhere) |
| `make pending` | prints `signoff/pending` |
| `make clean` | removes `build/` |

## Run time of CI

The clean-clone CI run of 2026-12-23 (commit 4340905) took 53 minutes on 8 cores, above the 30 minutes aimed at. The main bench holds the longest chains. Each of its 21 whole-circuit chains simulates 280 to 580 us of the circuit at about 2.2 s of CPU a microsecond. The three configurations run one after the other.
