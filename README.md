# Stivra

Stivra is a hard macro for a wearable bioimpedance chip, on SKY130 with 1.8 V devices.
It drives a 50 kHz differential sine current of 50 uA peak into skin electrodes, from a
clock at 32 times the output frequency. Odd harmonics fold to DC in the chopper
demodulator that follows it, and DC current left in tissue is a safety fault, so
linearity and offset matter most. Offset and amplitude are trimmed in production by a
procedure that comes with the macro.

```
CLK ─► seq (SV) ─ act/idle[P,N][7:0], rst, pd ─► scgen ─► lpf1 ─► lpf2 ─► core ─► OUTP/OUTN
EN ───┘      ▲ clk_lost                            │                       │  reference, driver,
VREF ─► bias (beta multiplier, start-up) ──────────┴── bias lines ─────────┘  R_S, trim DAC, CM loop
AMP[3:0] ─► scgen C_F trim                         OFS[4:0] ─► core trim DAC
OUTP/OUTN ─► guard (window comparator) ─ fault ─► seq
```

A 32-phase sequencer steps two sine-weighted arrays of 64 MIM units into a fully
differential folded-cascode integrator, which gives a 32-step staircase. Two
first-order active-RC sections at 125 kHz take out most of the images at 31 and 33
times the output frequency. A closed-loop driver turns the filtered voltage into
current through a 5 kOhm sense resistor, and a differential-difference amplifier holds
the mean of the outputs at VREF. A 5-bit current DAC in the driver trims the offset and
four binary capacitors trim the integrator's feedback capacitor (C_F0 is 203.75 units).

Only the core (driver, sense resistors, trim DAC and common-mode loop) is drawn so far.
Every bench of `signoff/stivra.toml` that holds the core simulates its extracted netlist,
with the other blocks as schematics. The Stivra datasheet in `doc/` gives every figure with its source,
and the index page of `doc/` lists the other documents.

![Drawn core](doc/stivra_core_layout.png)

## Results

Every figure below comes from the `.ci/run` made on a clean clone with an empty HOME on
2026-12-25 (commit 0cce2df). `signoff run signoff/stivra.toml` ended SIGNOFF PASS with all
39 of its rows met and its three planted faults caught. Of its three stretch rows, thd_50k
missed its limit at ss_cold (0.107% from the model), which `signoff/pending` records, and the
other two met theirs. `signoff/stivra_core.toml` ended SIGNOFF PASS, and
`signoff/stivra_crossings.toml` ended SIGNOFF OPEN with its two amplitude rows unmet,
recorded as out of reach and listed in `signoff/pending`. The core is the extracted layout in
every bench that holds it. The bias, generator, filters, output guard and buffers are
schematics, and the sequencer is co-simulated in Icarus. The main bench trims each corner and
each of six fixed-seed mismatch samples at 27 C and 1.8 V, then runs the corner with those
codes. Samples give the range over the 18. The samples' mismatch draws are not those of
earlier runs, because the filters gained two devices ahead of the core in the netlist. Rows marked "project" are the project's own and
the others are the specification's. The model's rows are marked as such, and the sequencer's
rows come from its RTL and its routed netlist. Every other figure comes from transistors.

| Row | Limit | tt | ss_cold | ff_hot | Samples (18) |
|---|---|---|---|---|---|
| Output period (function, function_tt) | 31.99 to 32.01 clocks | 32.000 | 32.000 | 32.000 | |
| SFDR, harmonics 2 to 9 at 50 kHz (sfdr_50k) | at least 50 dB | 63.6 | 61.3 | 64.5 | 57.3 to 64.4 |
| DC output current after trim (dc_current, trim_coverage_dc) | at most 0.5 uA | 0.129 | 0.115 | 0.147 | 0.001 to 0.191 |
| Amplitude at 27 C and 1.8 V (amplitude_trim_point) | 49 to 51 uA | 50.49 | 49.48 | 50.27 | 49.26 to 50.45 |
| Amplitude at the corner (amplitude) | 46 to 54 uA | 50.49 | 51.18 | 48.29 | 48.05 to 51.33 |
| Chosen codes OFS / AMP (needed AMP code) | | 15 / 6 (6.43) | 15 / 0 (-0.30) | 15 / 15 (15.15) | OFS 13 to 17 |
| Output impedance of each side, extracted (output_impedance) | at least 1 MOhm | 1.66 | 1.25 | 1.68 | |
| Enable to amplitude within 2% (enable_time) | at most 100 us | 42.5 | 46.9 | 42.5 | |
| Supply current (supply_current) | at most 850 uA at tt | 659 | 517 | 877 | |
| Current out of an output with EN low (disabled_current) | at most 10 nA | 0.28 | 0.26 | 1.01 | |
| Phase margin, generator (stability_scgen) | at least 45 deg | 60.3 | 66.8 | 56.6 | |
| Phase margin, filters (stability_lpf) | at least 45 deg | 66.6 | 69.0 | 62.1 | |
| Phase margin, driver and reference, core alone and whole macro (stability_driver) | at least 45 deg | 53.0 | 55.7 | 51.4 | |
| Phase margin, common-mode loop (stability_cm) | at least 45 deg | 69.4 | 67.9 | 69.9 | |
| Bias start-up (startup) | at most 10 us | 0.20 | 0.24 | 0.18 | |
| Model against transistors, SFDR at 50 kHz (model_agreement) | at most 3 dB | 0.62 | 1.37 | 0.66 | |
| SFDR at 10 kHz, model, stretch (sfdr_10k) | at least 50 dB | 61.7 | 58.1 | 61.3 | |
| THD over harmonics 2 to 33, model, stretch (thd_50k) | at most 0.1% | 0.075 | 0.107 (missed) | 0.084 | |
| Sequencer testbench failures, unknown outputs after reset (sequencer_bench, sequencer_reset) | 0, 0 | 0, 0 | | | |
| Routing violations of the sequencer, stock flow (sequencer_route) | 0 | 0 | | | |
| Worst setup and hold slack at slow and fast, 5% derate (sequencer_slack) | at least 0 ns | 0.210 | | | |
| Average current of a whole burst, enable to power-down, project (burst_charge) | at most 0.5 uA | 0.141 | 0.124 | 0.163 | |
| Supply at which the power-on reset lets go, 1 ms ramp, project (power_on_reset) | 1.0 to 1.55 V | 1.21 | 1.34 | 1.05 | |
| Clock-loss timeout, project (clock_monitor_timeout) | 3 to 8 us | 5.35 | 7.36 | 3.76 | |
| Settled bias current after each start-up case, project (bias_current) | 5 to 20 uA | 9.86 | 6.99 | 14.39 | |
| Common-mode correction range less twice its use, per sink, over the samples, project (cm_correction_range) | at least 0 uA | 3.66 to 6.97 | 1.63 to 5.03 | 3.41 to 6.62 | |
| SFDR at OFS 0 and 31, crossing configuration, project (sfdr_ofs_ends) | at least 50 dB | | 61.2 | 58.9 at slow-hot | |
| Routed netlist on the sequencer testbench: failures, unknown outputs, project (sequencer_gate_bench, sequencer_gate_reset) | 0, 0 | 0, 0 | | | |
| SFDR at 50 kHz, model, project (model_sfdr_50k) | at least 50 dB | 64.3 | 60.0 | 65.2 | |
| Output current noise, 10 Hz to 1 kHz either side of 50 kHz, estimate, project, stretch (noise_band) | at most 35 nA | 3.35 | 2.79 | 4.04 | |
| Current into a body tied through the application circuit, net over a burst and its return, project (body_tied_dc) | at most 0.5 uA | 0.0003 | 0.0003 | 0.0003 | |
| Electrode current amplitude, body tied to VSS through the application circuit, project (body_tied_amplitude) | 46 to 54 uA | 50.46 | 51.15 | 48.26 | |
| Electrode current SFDR, body tied to VSS through the application circuit, project (body_tied_sfdr) | at least 50 dB | 63.4 | 52.1 | 64.3 | |
| EN to power-down by the output guard, body tied straight to VSS, project (guard_power_down) | at most 100 us | 81.8 | | | |
| Output guard: trips with the body tied to VSS and VDD, quiet when floating or tied to VREF, project (guard_trips_tied, guard_quiet_floating) | 1, 0 | 1, 0 | 1, 0 | 1, 0 | |
| Guard trip points outside VREF +/- 0.3 V, outputs beyond them when tied, project (guard_window_margin, guard_tied_margin) | at least 50 mV | 274, 219 | 124, 201 | 244, 234 | |
| Output impedance at four crossings, extracted, project (output_impedance_crossings) | at least 1 MOhm | | | | 1.16 at fast_rc_high (crossing record) |

### Run time, and the figures before and after

The CI run of commit 0cce2df took 36 min 43 s on 8 cores, and its children used 13674 s of
user and 171 s of system time (`/usr/bin/time -v` around `.ci/run`): 230.8 core-minutes. The
run of commit b062421 before it, which differs only in comments and in the stability bench's
check of its known loop, read the same figures in 39 min 10 s and 240.0 core-minutes. This
machine's speed moves from run to run: the solver study's klu trim run at ff_hot
(`make speed-reference`) took 231.6 s of CPU just before the run of b062421, and 333.6 s and
294.9 s after the run of 0cce2df, against 159.1 s on the reference machine. Scaled by the
fastest of those readings, which gives the highest figure, the run of 0cce2df is about
25 minutes and 158.5 core-minutes at the reference speed, within the 165 aimed at. The run
of commit 47cf583 took 43 min 32 s and 276.5 core-minutes here, about 193 core-minutes scaled
by its own reference run. Of the difference, the stability bench's core deck now runs on
KLU, which saves about a minute at each corner, and its new whole-macro decks add about 40 s
at each; the rest was not traced.

The paragraphs and the table below compare the run of commit 6dbcd41 with an earlier one and
are kept as they were.


The CI run above took 24 min 23 s on 8 cores, and its children used 9116 s of user and
128 s of system time (`/usr/bin/time -v` around `.ci/run`): 154.1 core-minutes. The
clean-clone run of commit 417041b read the same figures, but for the samples' highest
SFDR (64.649 against 64.642 dB), in 22 min 49 s and 143.5 core-minutes, so the CPU time of
the same work varies by about 7% from run to run. The
clean-clone run of commit 4340905 took 53 minutes, and about 330 core-minutes by the load
average summed over the run; it was not timed with `/usr/bin/time`. The running page in
`doc/` says where the time goes. Against that run, the figures that the changes could move
read as below, before from the datasheet's tables (four digits) and this README at commit
4340905. Both runs are on transistors with the core extracted and the other blocks as
schematics, and the model row compares the model with that transistor run. Every other row
reads the same as in the datasheet's tables of both runs.

| Figure | Corner | Before (4340905) | After (6dbcd41) | Allowed move |
|---|---|---|---|---|
| SFDR (dB) | tt, ss_cold, ff_hot | 63.75, 61.37, 64.66 | 63.63, 61.34, 64.55 | 0.2 dB |
| SFDR over the 18 samples (dB) | | 59.3 to 64.6 | 59.38 to 64.64 | 0.2 dB |
| SFDR at OFS 0 and 31 (dB) | ss_cold, slow_hot | 61.18, 58.92 | 61.17, 58.89 | 0.2 dB |
| Model against transistors (dB) | tt, ss_cold, ff_hot | 0.62, 0.66, 0.58 | 0.68, 0.59, 0.59 | 0.2 dB of SFDR |
| DC after trim (uA) | tt, ss_cold, ff_hot | 0.1289, 0.115, 0.1465 | 0.1291, 0.1154, 0.1465 | 0.01 uA |
| DC after trim over the 18 samples (uA) | | 0.0196 to 0.1826 | 0.0186 to 0.1826 | 0.01 uA |
| Average current of a burst (uA) | tt, ss_cold, ff_hot | 0.1396, 0.124, 0.1588 | 0.1440, 0.1279, 0.1641 | 0.01 uA |
| Amplitude at 27 C and 1.8 V (uA) | tt, ss_cold, ff_hot | 50.49, 49.48, 50.27 | 50.49, 49.48, 50.27 | 0.05% |
| Amplitude at 27 C and 1.8 V over the 18 samples (uA) | | 49.31 to 50.46 | 49.30 to 50.46 | 0.05% |
| Amplitude at the corner (uA) | tt, ss_cold, ff_hot | 50.49, 51.18, 48.29 | 50.49, 51.18, 48.29 | 0.05% |
| Trim readings at tt: DC at OFS 8 and 23, amplitude at AMP 7 and 6 (uA) | tt | -1.9395, 1.9399, 49.2374, 50.4921 | -1.9388, 1.9399, 49.2335, 50.4883 | 0.01 uA, 0.05% |
| Supply current (uA) | tt, ss_cold, ff_hot | 655.8, 515, 872 | 655.8, 514.8, 872.2 | 0.5% |
| Current out of an output with EN low (nA) | tt, ss_cold, ff_hot | 2.36, 2.13, 1.97 | 2.354, 2.142, 1.969 | |
| AMP code asked for, passive crossings, lowest and highest | | -0.782, 15.61 | -0.778, 15.60 | |
| Amplitude at 27 C and 1.8 V, passive crossings, lowest and highest (uA) | | 48.68, 50.79 | 48.69, 50.78 | 0.05% |

The corner run now takes its final reading from 100 us after EN and lets EN fall after it,
so the burst is shorter than in the run of commit 4340905 and its average spreads the
start-up's charge over less time. With KLU alone and no coarse steps the main bench at tt
read 0.1443 uA (`signoff sim signoff/stivra.toml main --corner tt --samples 0`, 2026-12-23,
core extracted).

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | 1.6 MHz, 32 times the output frequency |
| EN | input | high runs the macro; low stops it at the end of the current period, drives the filter tail out for 32 clocks, then powers it down |
| VREF | input | 0.9 V from a source of up to 1 kOhm: array reference, output common mode and the driver's reference current |
| OFS[4:0] | input | offset code, offset binary, 0.256 uA a step at the load at tt by design (+/-3.97 uA), 0.228 uA at ss_cold and 0.301 uA at ff_hot in the CI run's trim readings (extracted core) |
| AMP[3:0] | input | feedback capacitor code, 0.8 to 1.2 C_F0 in equal steps |
| OUTP, OUTN | output | differential current, common mode at VREF |

The body (the node where the two electrode loads meet) floats on the bench. Where it may
be tied to a fixed voltage, the electrodes are coupled through the datasheet's application
circuit: two 220 nF in series with each electrode and 470 kOhm from each output to VREF.
Wired straight, a tied body takes the common-mode loop's correction current as DC, and a
body tied to VSS or VDD trips the output guard, which powers the macro down after three
periods and holds it down until EN falls.

## Trim

The tester reads the DC output current at two OFS codes and the amplitude at AMP code
7, at 27 C and 1.8 V, and `python3 -m stivra.trim` turns the readings into codes. The
readings below are those of the main bench at tt in the CI run above (extracted core):

```
PYTHONPATH=python python3 -m stivra.trim --offset 8:-1.9385 --offset 23:1.9397 --amplitude 7:49.2334
ofs = 15
amp = 6
amp_code_needed = 6.433
amp_predicted_ua = 50.601
read back the amplitude at code 6 and give it as a second --amplitude
```

With the read-back given as a second `--amplitude 6:50.4882`, the procedure keeps code 6
or moves one step where the neighbour is predicted nearer 50 uA. The datasheet's Trim
section describes what the procedure refuses.

## Setting up

The machine needs ngspice, Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD with
the OpenROAD flow scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT` and the
sign-off command `signoff`, which the project uses and does not contain. On a fresh
machine:

```
python3 -m pip install -r requirements.txt && make     # gm/ID tables, the compiled sequencer, the core's layout
make test                                              # pytest, then signoff run on every configuration in signoff/
```

`.ci/run` installs what it needs and then runs both. Only `SIGNOFF PASS` on the last
line of `signoff run` is signed off, and `SIGNOFF OPEN` means that every failed check
stands in `signoff/pending`. `make layout-png` redraws the layout picture and needs
`$PYTHON_EXE` set to a Python that has the `klayout` module (for example
`make layout-png PYTHON_EXE=python3`), because the Makefile gives it no default. The other
make targets and the design testbenches are described in "Running the benches" in `doc/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top netlist `stivra.spice` (the analog blocks in `stivra_analog`, the sequencer and its drivers around them) |
| layout/ | the core's layout script, its extraction and the picture script |
| rtl/ | the sequencer and its co-simulation wrapper |
| model/ | the real-number model of the analog chain and its testbench |
| flow/ | the sequencer's stock-flow script, its config.mk, SDC and per-corner timing |
| benches/signoff/ | the sign-off benches named in `signoff/*.toml`, with the stability bench's loop decks in `loops/` |
| benches/model_blocks/ | the block decks that the model bench runs to measure the model's parameters |
| benches/design/ | design testbenches and their configurations (`design.toml`, `crossings.toml`, `datasheet.toml`) |
| python/stivra/ | trim procedure, waveform and loop-gain measurements, the stability bench's loop breaks and the ngspice runner that the command benches share |
| tests/ | pytest tests, their inputs (tests/cases/) and the planted faults (tests/faults/) |
| tools/ | the gm/ID table generator, the design-record writer, the model's long records and the datasheet generator |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, block and method records, attempt records and design notes, with an index page |
