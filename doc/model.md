# Real-number model

The model in `model/stivra_model.sv` follows the analog chain from the sequencer's lines to the load current, one equation a block, and steps every 2.5 ns. The sequencer RTL (`rtl/stivra_seq.sv`) drives it in `model/stivra_model_tb.sv`, so the model has no sequence of its own. Every parameter comes from short block simulations that the `model` bench runs at its corner through the sign-off netlist, with the extracted core and the other blocks as schematics. The block decks are in `benches/model_blocks/`, and the table below names each one. The bench writes the parameters to `stivra_model.params` in its run folder, and the testbench refuses a file with a missing, renamed, extra or non-numeric entry.

## Equations

| Block | Equation in the model | Parameters | Block run |
|---|---|---|---|
| Arrays | A segment's active switch closing adds its on-weight to the integrator's target, and its idle switch closing takes away its off-weight. rst sets the target to zero. | 32 weights (8 segments, 2 sides, on and off), in volts at AMP 7 | `generator.sp`: bias, generator and both filter sections, driven by the RTL's own lines for two periods; the weights are the settled steps of the second period |
| Feedback capacitor | Every weight scales by C_F(7) / C_F(code). | C_F at each of the 16 codes | `feedback.sp`: AC current into the summing node of one array half at each code |
| Integrator | The output moves toward the target with time constant settle_ns, at most slew_v_per_ns. | settle_ns, slew_v_per_ns | `generator.sp`: 50% to 90% of the first step of the period, and its fastest slope |
| Filter sections | Each is G / (1 + s / (2 pi f_p)). | lpf1_gain, lpf1_pole_hz, lpf2_gain, lpf2_pole_hz | `lpf.sp`: AC of both sections in the chain, loaded by the core, fitted at 50 kHz |
| Driver | i = F(v - loop_ns d(g_P(v) - g_N(v))/dt) + dac_zero + dac_step OFS, with v lpf2's differential output | F, g_P and g_N as 7th-order polynomials over +/-0.3 V, loop_ns, dac_zero_a, dac_step_a | `core_dc.sp`: DC sweep of the core (load current and both output gate voltages), the load current at all 32 OFS codes, and the AC ratio of input error to gate drive at 150 kHz |
| Output | The load current is the driver's less the output admittance times the side's voltage on the bench load (200 Ohm, then 1 kOhm parallel 10 nF). | output_conductance, output_capacitance | `core_dc.sp`: AC at 50 kHz with the bench load's own admittance taken out |

The generator's weights are measured rather than computed from the capacitors, because the settled steps differ from the unit count by up to 0.3 mV in a way that depends on the direction of the step (the falling half of each side lands higher). Those differences set the generator's own HD3 at about -64 dBc against -66.5 dBc for the ideal table, so a model with ideal weights misses a part of the main harmonic. The driver term with loop_ns is the other part: the DC transfer alone gives the driver's HD3 as -79 dBc, and the loop's lag at speed takes it to about -70 dBc (`doc/notes/model-driver-dynamic-hd3.md`).

## The model bench

The `model` bench in `signoff/stivra.toml` judges the model where parts are shipped, at each corner's trimmed codes. It first trims the model itself, as a tester trims a part at 27 C and 1.8 V: block runs through a copy of the corner's header at that point give C_F, the filters and the driver there, the generator's weights come from the corner's own run, and the model then reads the DC at OFS 8 and 23 and the amplitude at AMP 7 and reads back the chosen AMP code, through the project's trim procedure. A part run at 10 kHz is trimmed the same way at 10 kHz, with the same OFS code. `doc/notes/model-trim-point.md` says why the generator's weights may come from the corner, and shows that the model chooses the codes that the main bench's transistor trim chooses.

Its own whole-circuit transistor run starts at once and takes the trimmed codes at 20 us, while the integrator is still held in reset. The model and the transistors are then compared over the same period from 55 us at 50 kHz. At ss_cold the run goes on to AMP 0 and OFS 0, both ends of the code ranges, where the model's long records once read 3.5 dB below the transistors, and prints the agreement there too (sfdr_delta_end_db, without a row). The bench prints the model's and the transistors' SFDR, amplitude, DC, harmonics 3 to 9 and THD over harmonics 2 to 33 for that one period, and its rows are:

| Row | Figure | Limit |
|---|---|---|
| model_agreement | sfdr_delta_db, model against transistors at 50 kHz | at most 3 dB |
| sfdr_10k (stretch) | sfdr_10k_db, CLK at 320 kHz, 8 periods from 250 us, at the codes trimmed at 10 kHz | at least 50 dB |
| thd_50k (stretch) | thd_2_33_pct, 8 periods from 55 us | at most 0.1% |
| model_sfdr_50k (project) | sfdr_model_db, the model's own SFDR at 50 kHz | at least 50 dB |

Results of the clean-clone CI run (`signoff run signoff/stivra.toml`, 2026-12-25, commit 0cce2df, extracted core):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Codes chosen by the model, OFS / AMP (needed) | 15 / 6 (6.436) | 15 / 0 (-0.306) | 15 / 15 (15.131) |
| SFDR, model (dB) | 64.27 | 59.99 | 65.23 |
| SFDR, transistors (dB) | 63.66 | 61.36 | 64.57 |
| Model against transistors (dB) | 0.62 | 1.37 | 0.66 |
| Amplitude, model / transistors (uA) | 50.49 / 50.49 | 51.08 / 51.18 | 48.27 / 48.29 |
| DC, model / transistors (uA) | 0.129 / 0.129 | 0.115 / 0.116 | 0.146 / 0.146 |
| THD 2 to 33 over one period, model / transistors (%) | 0.075 / 0.081 | 0.107 / 0.094 | 0.084 / 0.091 |
| THD 2 to 33 over eight periods, model, row thd_50k (%) | 0.075 | 0.107 | 0.084 |
| AMP code trimmed at 10 kHz (needed), amplitude there (uA) | 13 (12.72), 49.81 | 8 (7.95), 51.22 | 15 (19.62), 53.39 |
| SFDR at 10 kHz, model (dB) | 61.75 | 58.14 | 61.31 |
| At AMP 0 and OFS 0: SFDR model / transistors (dB) | | 59.99 / 61.17 | |

The main bench's own transistor records read THD over harmonics 2 to 33 of 0.081, 0.095 and 0.091% at tt, ss_cold and ff_hot in the same run, against the model bench's one-period figures of 0.081, 0.094 and 0.091%. At ss_cold the model reads HD3 1.4 dB above the transistors, so its THD misses the stretch limit of 0.1% there (0.107%) while the transistors meet it. At the codes where parts are trimmed the model now agrees within 1.4 dB, and at AMP 0 and OFS 0 within 1.2 dB, where the long records of the earlier parameters read 3.5 dB apart. At ff_hot no AMP code reaches 50 uA at 10 kHz, and the 10 kHz record runs at code 15.

Under the planted fault (`tests/faults/scgen_segment_short.patch`, the 4-unit part of the first segment left out of each array) the model's SFDR falls to 38.5, 40.4 and 36.6 dB at tt, ss_cold and ff_hot, and row model_sfdr_50k catches it. A run of the bench on a patched copy at tt showed the transistors at 37.9 dB, so the model still agreed within 0.6 dB.

## Long records

`make model-records` runs the block simulations at the three corners (`model_blocks` in `benches/design/datasheet.toml`) and then `tools/model_records.py`, which records in `doc/model-records.md`:
- amplitude, DC and SFDR at all 512 pairs of AMP and OFS codes (the tt table is `build/model/linearity.csv`, which `tools/plots.py linearity` draws),
- spectra over 64 periods, with the hold's images at harmonics 31 and 33,
- the production trim over 200 fixed-seed draws of the model's mismatch at tt.

The mismatch draw scales each segment's weights by the kit's MIM unit mismatch, R_S and each filter section's gain by the kit's res_high_po mismatch, and shifts the DC by the whole circuit's untrimmed offset sigma from `make offset-sweep`. It does not draw the driver's nonlinearity or the DAC's steps.

## What the model leaves out

The model has no supply or temperature of its own: its parameters are those of the corner they were measured at. It has no noise, no clock monitor or power-on reset (the testbench pulses clk_lost once), no start-up of the bias, no common-mode loop and no output guard (its fault line is held low), so it says nothing about enable time, the disabled current or a tied body. Its generator weights are measured at 1.6 MHz and reused at 320 kHz.
