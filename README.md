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
```

A 32-phase sequencer steps two sine-weighted arrays of 64 MIM units into a fully
differential folded-cascode integrator, which gives a 32-step staircase. Two
first-order active-RC sections at 125 kHz take out most of the images at 31 and 33
times the output frequency. A closed-loop driver turns the filtered voltage into
current through a 5 kOhm sense resistor, and a differential-difference amplifier holds
the mean of the outputs at VREF. A 5-bit current DAC in the driver trims the offset and
four binary capacitors trim the integrator's feedback capacitor (C_F0 is 203.75 units).

The core (driver, sense resistors, trim DAC and common-mode loop) is drawn. A Magic
script, `layout/stivra_core.tcl`, places the kit's device generators and draws every
wire, and `make layout` writes `build/gds/stivra_core.gds` and its extracted netlist
(`doc/layout.md` has the floorplan and the matching). The core measures 268.7 um by
378.4 um. Every bench of `signoff/stivra.toml` simulates the extracted core, with the
other blocks as schematics.

![Drawn core](doc/stivra_core_layout.png)

## Results

Every figure below comes from the `.ci/run` made on a clean clone with an empty HOME on
2026-12-23 (commit 4340905). `signoff run signoff/stivra.toml` ended SIGNOFF PASS with all
31 of its rows met, its three stretch rows within their limits too, and its three planted
faults caught,
`signoff/stivra_core.toml` ended SIGNOFF PASS, and `signoff/stivra_crossings.toml` ended
SIGNOFF OPEN with its two amplitude rows unmet, recorded as out of reach and listed in
`signoff/pending`. The core is the extracted layout in every bench; the bias, generator,
filters and buffers are schematics, and the sequencer is co-simulated in Icarus. The main
bench trims each corner and each of six fixed-seed mismatch samples at 27 C and 1.8 V,
then runs the corner with those codes. Samples give the range over the 18. The model's
rows are marked as such; every other figure comes from transistors.

| Row | Limit | tt | ss_cold | ff_hot | Samples (18) |
|---|---|---|---|---|---|
| Output period (function, function_tt) | 31.99 to 32.01 clocks | 32.000 | 32.000 | 32.000 | |
| SFDR, harmonics 2 to 9 at 50 kHz (sfdr_50k) | at least 50 dB | 63.7 | 61.4 | 64.7 | 59.3 to 64.6 |
| DC output current after trim (dc_current, trim_coverage_dc) | at most 0.5 uA | 0.129 | 0.115 | 0.147 | 0.020 to 0.183 |
| Amplitude at 27 C and 1.8 V (amplitude_trim_point) | 49 to 51 uA | 50.49 | 49.48 | 50.27 | 49.31 to 50.46 |
| Amplitude at the corner (amplitude) | 46 to 54 uA | 50.49 | 51.18 | 48.29 | 48.10 to 51.37 |
| Chosen codes OFS / AMP (needed AMP code) | | 15 / 6 (6.44) | 15 / 0 (-0.30) | 15 / 15 (15.15) | OFS 11 to 17 |
| Output impedance of each side, extracted (output_impedance) | at least 1 MOhm | 1.69 | 1.28 | 1.35 | |
| Enable to amplitude within 2% (enable_time) | at most 100 us | 42.5 | 46.9 | 42.5 | |
| Supply current (supply_current) | at most 850 uA at tt | 656 | 515 | 872 | |
| Current out of an output with EN low (disabled_current) | at most 10 nA | 2.36 | 2.13 | 1.97 | |
| Phase margin, generator (stability_scgen) | at least 45 deg | 60.2 | 60.0 | 63.3 | |
| Phase margin, filters (stability_lpf) | at least 45 deg | 66.6 | 68.5 | 63.1 | |
| Phase margin, driver and reference (stability_driver) | at least 45 deg | 60.8 | 61.6 | 60.8 | |
| Phase margin, common-mode loop (stability_cm) | at least 45 deg | 67.2 | 67.2 | 65.9 | |
| Bias start-up (startup) | at most 10 us | 0.20 | 0.24 | 0.18 | |
| Model against transistors, SFDR at 50 kHz (model_agreement) | at most 3 dB | 0.62 | 0.66 | 0.58 | |
| SFDR at 10 kHz, model, stretch (sfdr_10k) | at least 50 dB | 61.7 | 56.5 | 61.3 | |
| THD over harmonics 2 to 33, model, stretch (thd_50k) | at most 0.1% | 0.073 | 0.064 | 0.0995 | |
| Sequencer testbench failures, unknown outputs after reset (sequencer_bench, sequencer_reset) | 0, 0 | 0, 0 | | | |
| Routing violations of the sequencer, stock flow (sequencer_route) | 0 | 0 | | | |
| Worst setup and hold slack at slow and fast, 5% derate (sequencer_slack) | at least 0 ns | 0.209 | | | |

The output impedance of each side (output_impedance, zout_min_mohm) is read at 50 kHz
with the bench load in place on both sides and the body floating. A test current
between one output and the body then returns through the other side's load and the
core, so the common-mode loop carries no current and each side's figure is half the
core's differential impedance. The bench reads both sides at rest and with +50 and
-50 uA of DC load current at OFS 0 and 31, with 200 fF on each output for the route to
the macro edge, and zout_min_mohm is the lowest of these ten. zout_cm_mohm, with both
outputs driven by the same current, is printed without a row (about 0.013 MOhm). The
stability rows are the worst over each loop at rest and with the output devices at
both ends of their swing at OFS 0 and 31.

The project adds rows of its own:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Average current of a whole burst, enable to power-down (burst_charge) | at most 0.5 uA | 0.140 | 0.124 | 0.159 |
| Supply at which the power-on reset lets go, 1 ms ramp (power_on_reset) | 1.0 to 1.55 V | 1.21 | 1.34 | 1.05 |
| Clock-loss timeout (clock_monitor_timeout) | 3 to 8 us | 5.35 | 7.36 | 3.76 |
| Settled bias current after each start-up case (bias_current) | 5 to 20 uA | 9.86 | 6.99 | 14.39 |
| Common-mode correction range less twice its use, per sink, over the samples (cm_correction_range) | at least 0 uA | 5.04 to 6.82 | 4.12 to 5.67 | 3.88 to 5.57 |
| SFDR at OFS 0 and 31, crossing configuration (sfdr_ofs_ends) | at least 50 dB | | 61.2 | 58.9 at slow-hot |
| Routed netlist on the sequencer testbench: failures, unknown outputs (sequencer_gate_bench, sequencer_gate_reset) | 0, 0 | 0, 0 | | |
| SFDR at 50 kHz, model (model_sfdr_50k) | at least 50 dB | 64.6 | 65.0 | 62.5 |
| Output current noise, 10 Hz to 1 kHz either side of 50 kHz, estimate, stretch (noise_band) | at most 35 nA | 3.35 | 2.79 | 4.04 |

The drawn core alone (`signoff/stivra_core.toml`) has zero DRC errors in the kit's
KLayout deck and in Magic, matches its schematic in LVS, reads 1.69, 1.28 and 1.35 MOhm
for core_output_impedance, and its planted layout fault (one finger of the DDA's OUTN
sense device on OUTP) is caught by LVS.

The supply current at ff_hot is 872 uA. The specification sets the 850 uA limit at
typical only, where the macro draws 656 uA; the resistor corner moves it most, because
the beta multiplier's current goes as 1/R^2. The main bench also prints the DC current
into a body tied to VREF (2.4 uA at tt) and to VSS (107 uA at tt), which is why the body
must float or be AC-coupled.

Every crossing of the specification's ranges (slow and hot, fast and cold, passives
against transistors) has been run with each block's shortest bench (`doc/crossings.md`).
Two cases are out of reach and stand in `signoff/pending` after three recorded attempts
(`doc/attempts/`): with fast transistors and the passives high the amplitude needs AMP
code -0.78, so the trim procedure refuses the part (code 0 reads 48.68 uA), and with slow
transistors and the passives low it needs 15.61 (code 15 reads 50.79 uA, within 2%). The
passives alone span about 1.56 against the feedback capacitor's window of 1.542 between
codes -0.5 and 15.5 (`doc/notes/amp-trim-span.md`).

The untrimmed offset of the whole circuit over 50 fixed-seed samples (`make
offset-sweep`, schematic, 2026-12-23) is 0.50 uA sigma at tt and 0.49 uA at ss_cold,
with needed OFS codes from 10.0 to 20.0, so the DAC's +/-3.97 uA covers about 8 sigma.
That sweep was not run at ff_hot; the core alone reads 0.29 uA sigma there (`make
core-offset`).

That CI run took 53 minutes on 8 cores, above the 30 minutes aimed at. The main bench holds
the longest chains: each of its 21 whole-circuit chains simulates 280 to 580 us of the
circuit at about 2.2 s of CPU a microsecond. The three configurations run one after the
other.

## Model

`model/stivra_model.sv` is a real-number model of the analog chain, driven by the
sequencer RTL in Icarus (`doc/model.md`). The `model` bench measures its parameters at
each corner with short block runs through the sign-off netlist: the generator's step
weights and settling from a run of the generator with both filter sections, the feedback
capacitor at every AMP code, each filter section's gain and pole, and the driver's DC
transfer, gate drive, loop lag, DAC and output admittance. The bench then runs the model
and its own whole-circuit transistor transient at OFS 15 and AMP 7 and compares them. In
the CI run the model's SFDR at 50 kHz was 64.6, 65.0 and 62.5 dB against the
transistors' 64.0, 64.3 and 63.1 dB, with amplitudes within 0.2% and DC within 1 nA. The
model covers 216 us in about 2 s, where the transistors take 129 to 139 s for 75 us: about
200 times faster (196 to 212) for the same simulated time. Its planted fault (the 4-unit part of
the first segment left out of each array) drops the model's SFDR to 38.5, 40.4 and 36.6 dB
at tt, ss_cold and ff_hot in the CI run, and row model_sfdr_50k catches it.

`make model-records` runs the long records on the model (`doc/model-records.md`): all 512
pairs of trim codes at three corners (lowest SFDR 57.7 dB, at AMP 0 and OFS 0, ss_cold),
64-period spectra, and the trim over 200 draws of the model's mismatch at tt (DC after
trim at most 0.130 uA, amplitude at the trim point from 49.32 uA, none refused).

## Sequencer through the stock flow

`flow/run.sh` (`make flow`) takes `rtl/stivra_seq.sv` through the OpenROAD flow scripts
on sky130hd with the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty, a 5%
derate and the 1.6 MHz clock, then times the routed block at each corner alone
(`doc/flow.md`). The `flow` bench runs it in CI: 282 cells, no routing violation, worst
slack 0.209 ns (hold at fast), and the routed netlist passes the sequencer testbench in
Icarus with the kit's cell models.

## Noise

ngspice has no periodic noise analysis, so the output noise is an estimate
(`doc/noise.md`): `.noise` on the bias, both filter sections and the extracted core with
the bench load, plus the generator's sampled kT/C noise worked out by hand in the deck. In
the CI run the load current noise at 50 kHz was 71.7, 60.0 and 86.0 pA/sqrt(Hz) at tt,
ss_cold and ff_hot, and 3.35, 2.79 and 4.04 nA rms over 10 Hz to 1 kHz either side of
50 kHz, about 80 dB below 50 uA peak. The eight 1 MOhm filter resistors make most of it.

The datasheet (`doc/datasheet.md`) gives every figure with its source.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | 1.6 MHz, 32 times the output frequency |
| EN | input | high runs the macro; low stops it at the end of the current period, drives the filter tail out for 32 clocks, then powers it down |
| VREF | input | 0.9 V from a source of up to 1 kOhm: array reference, output common mode and the driver's reference current |
| OFS[4:0] | input | offset code, offset binary, 0.256 uA a step at the load |
| AMP[3:0] | input | feedback capacitor code, 0.8 to 1.2 C_F0 in equal steps |
| OUTP, OUTN | output | differential current, common mode at VREF |

The body (the node where the two electrode loads meet) must float or be AC-coupled. The
common-mode loop holds the mean of the outputs at VREF, and a body tied to a fixed
voltage takes the loop's correction current.

## Trim

The tester reads the DC output current at two OFS codes and the amplitude at AMP code
7, at 27 C and 1.8 V. `python3 -m stivra.trim` (with `python` on PYTHONPATH) turns the
readings into codes and asks for a read-back of the amplitude at the chosen code:

```
PYTHONPATH=python python3 -m stivra.trim --offset 8:-1.9395 --offset 23:1.9399 --amplitude 7:49.2374
ofs = 15
amp = 6
amp_code_needed = 6.436
amp_predicted_ua = 50.605
read back the amplitude at code 6 and give it as a second --amplitude
```

With the read-back given as a second `--amplitude 6:50.4921`, the procedure keeps code 6
or moves one step where the neighbour is predicted nearer 50 uA. It refuses readings
that give a DAC step far from 0.256 uA (a swapped or garbled reading), an offset beyond
the DAC, and a part where no AMP code is predicted within 2% of 50 uA. An end code that
lands within 2% is taken, and the output says so. The readings above are those of the
main bench at tt in the clean-clone CI run (extracted core).

## Setting up and running

The machine needs ngspice, Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD with
the OpenROAD flow scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT` and the
sign-off command `signoff`, which the project uses as its sign-off and does not contain.
Python needs numpy, pytest and matplotlib (`requirements.txt`). On a fresh machine:

```
python3 -m pip install -r requirements.txt && make     # gm/ID tables, the compiled sequencer, the core's layout
make test                                              # pytest, then signoff run on every configuration in signoff/
```

`bash .ci/run` does both, after installing what it needs. Only `SIGNOFF PASS` on the
last line of `signoff run` is signed off. `SIGNOFF OPEN` means that every check that
failed stands in `signoff/pending`, which CI prints at its end.

While designing, one bench at one corner is run with
`signoff sim signoff/stivra.toml BENCH --corner tt --samples 0`. Design testbenches that
are not sign-off run from make targets through `benches/design.toml`, each at the three
corners: `make design` (core DAC, off state, core transient), `make blocks` (generator and
filter transients and AC), `make offset` (block offsets over 30 samples), `make
core-offset` (per-device offset sensitivity and 40 samples of the core alone, recorded
in `doc/core-offset.md`), `make offset-sweep` (the whole circuit's untrimmed offset over
50 samples at tt and ss_cold, recorded in `doc/offset-sweep.md`, about 40 minutes on six
cores), `make crossings` (every block bench at the crossings, about an hour on three
cores, see `doc/crossings.md`), `make res-noise` and `make scgen-zout` (the checks behind
the noise estimate, recorded in `doc/res-noise.md` and `doc/scgen-zout.md`).

The model's long records run with `make model-records` (block runs at three corners, then
512 code pairs a corner, 64-period spectra and the trim over 200 mismatch draws, about
15 minutes on three cores, recorded in `doc/model-records.md`). `make flow` takes the
sequencer through the stock flow into `build/flow`. `make datasheet` regenerates the
tables of `doc/datasheet.md` and its plots from a finished `signoff run` (give
`RUNS=folder` for runs made elsewhere), and `make zout-sweep` makes the data of the
output impedance plot.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top netlist `stivra.spice` |
| layout/ | the core's layout script, its extraction and the picture script |
| rtl/ | the sequencer and its co-simulation wrapper |
| model/ | the real-number model of the analog chain and its testbench |
| flow/ | the sequencer's stock-flow script, its config.mk, SDC and per-corner timing |
| benches/ | sign-off benches (decks and command benches), the model's block decks, design testbenches and their configurations |
| python/stivra/ | trim procedure and waveform measurements |
| tests/ | pytest tests, their inputs (tests/cases/) and the planted faults (tests/faults/) |
| tools/ | the gm/ID table generator (`make gmid`), the design-record writer, the model's long records and the datasheet generator |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, model, flow, noise, crossings, layout, offset records, attempt records and notes on design failures |
