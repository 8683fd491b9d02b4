# Running the benches

Sign-off runs through `signoff` on the configurations in `signoff/`, and `make test` runs every one of them after the Python tests. While designing we run one bench at one corner instead:

```
signoff sim signoff/stivra.toml zout --corner tt --samples 0 --out build/signoff/zout
```

The sign-off benches live in `benches/signoff/`. The stability bench (`benches/signoff/stability.py`) opens each loop in its own deck under `benches/signoff/loops/`: the generator, the filters and the core alone, then the whole macro once for each DC case, where the core's reference branch and both driver loops together are broken through zero-valued probes in a copy of the netlist (`python/stivra/loops.py`). The model bench (`benches/signoff/model.py`) measures the model's parameters with the block decks in `benches/model_blocks/`.

## Design testbenches

The design testbenches in `benches/design/` are not sign-off. They run through their own configurations, each at tt, ss_cold and ff_hot unless the target says otherwise: `design.toml` on the schematic, `datasheet.toml` on the drawn core's extraction, and `crossings.toml` at the crossing corners. Every target below writes under `build/signoff/`, and the targets marked "recorded" also write their log into a record under `doc/`.

| Target | What it runs | Time |
|---|---|---|
| `make design` | core DAC, off state and core transient (core_dac, core_off, core_tran) | |
| `make blocks` | generator and filter transients and the filters' AC (scgen_tran, lpf_ac, lpf_tran) | |
| `make offset` | block offsets over 30 mismatch samples (scgen_offset, lpf_offset) | about 15 minutes on three cores |
| `make core-offset` | per-device offset sensitivity and 40 samples of the core alone, recorded | |
| `make offset-sweep` | untrimmed offset of the whole circuit over 50 samples at tt and ss_cold, recorded | about 40 minutes on six cores |
| `make crossings` | every block bench at the eight crossing corners and the main bench at the four passive crossings | the block benches 45 minutes on two cores (2026-12-24), the main bench about half an hour more |
| `make guard-tied` | the whole circuit at tt with the body tied straight to VSS and EN held high, until the output guard powers it down | about 3 minutes on one core |
| `make res-noise` | thermal noise of res_high_po in `.noise`, recorded | |
| `make scgen-zout` | the generator's output impedance and noise in the hold state, recorded | |
| `make zout-sweep` | output impedance from 1 kHz to 10 MHz at tt, extracted and schematic core, for the datasheet plot | |
| `make model-records` | the model's block runs at three corners, then 512 code pairs a corner, 64-period spectra and the trim over 200 mismatch draws, recorded | about 15 minutes on three cores |
| `make solver-study` | the main bench's first run, to its second offset reading, under each solver setting against the default solver, recorded | about 30 minutes on three cores |
| `make speed-reference` | the solver study's klu trim run alone at ff_hot, whose CPU time compares this machine's speed with others | about 3 minutes on one core |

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

The latest clean-clone run (commit 0cce2df, 2026-12-25) took 36 min 43 s and 230.8 core-minutes on a machine 1.46 to 2.1 times slower than the one below, by its reference runs of that day; the README gives its figures at the reference speed. The clean-clone CI run of 2026-12-24 (commit 6dbcd41) took 24 min 23 s on 8 cores and 154.1 core-minutes, the user and system time of `.ci/run`'s children by `/usr/bin/time -v`. The run of commit 417041b, with the same figures but for 0.007 dB on the samples' highest SFDR, took 22 min 49 s and 143.5 core-minutes; the phase times below are from that run. `make all` and the Python tests take the first two minutes. The three configurations then run side by side: `signoff/stivra_core.toml` on one core (about 5 minutes), `signoff/stivra_crossings.toml` on two (its rows in 14 minutes) and the main configuration on all eight, which the kernel shares until the other two end. The main configuration's rows took 17 minutes and its planted faults 4 minutes. signoff runs a fault's bench one corner at a time, so the model bench, which the segment-short fault runs again at three corners, runs its whole-circuit transistors beside its block runs.

Most of the CPU goes into the whole-circuit transients of the main bench: a trim run of about 175 us for each corner, sample and crossing, the corner runs, the body runs and the OFS-ends runs. They step coarse (xtrtol 3, chgtol 1e-13, a 15 ns step) and turn fine (trtol 1, chgtol 1e-14) from half a period before each window that gives SFDR to its end. The solver study (`make solver-study`, recorded in `solver-study.md`) and the design note on the main bench's step control give the figures behind that.

The first clean-clone run with the coarse steps (commit 54b6d57) took 32 min 28 s and 137.1 core-minutes: the main configuration then had five cores, and its planted faults ran the model bench one corner at a time for 9 minutes after its rows.
