# Stivra datasheet

Stivra is a hard macro on SKY130, built with 1.8 V devices only, that drives a 50 kHz differential sine current of 50 uA peak into a pair of skin electrodes. It is meant for a wearable bioimpedance chip, where a chopper demodulator follows the electrodes. Odd harmonics of the drive fold to DC in that demodulator and DC current left in tissue is a safety fault, so the macro is built for linearity and low offset. Offset and amplitude are trimmed in production at 27 C and 1.8 V, and the trim procedure comes with the macro.

The output frequency is exactly CLK/32. A 32-phase sequencer steps two sine-weighted arrays of 64 MIM units into a fully differential switched-capacitor integrator, which gives a 32-step staircase. Two first-order active-RC sections at 125 kHz take out most of the images at 31 and 33 times the output frequency. A closed-loop driver turns the filtered voltage into current through a 5 kOhm sense resistor, and a differential-difference amplifier holds the mean of the two outputs at VREF. A 5-bit current DAC in the driver trims the offset, and four binary capacitors trim the integrator's feedback capacitor.

```
CLK ─► seq (SV) ─ act/idle[P,N][7:0], rst, pd ─► scgen ─► lpf1 ─► lpf2 ─► core ─► OUTP/OUTN
EN ───┘      ▲ clk_lost                            │                       │  reference, driver,
VREF ─► bias (beta multiplier, start-up) ──────────┴── bias lines ─────────┘  R_S, trim DAC, CM loop
AMP[3:0] ─► scgen C_F trim                         OFS[4:0] ─► core trim DAC
OUTP/OUTN ─► guard (window comparator) ─ fault ─► seq
```

When EN rises the bias starts, the sequencer holds the generator in reset for 32 clocks and then runs. When EN falls the sequencer finishes the current period, so that every burst carries whole periods, drives the filter tail out for 32 clocks and powers the macro down. A clock monitor powers the macro down when no CLK edge has come for about 5 us.

## Pins

The ports are those of the top subcircuit `stivra` in `spice/stivra.spice`, in this order.

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground, also the substrate tie |
| CLK | input | CMOS clock at 32 times the output frequency (1.6 MHz for 50 kHz) |
| EN | input | CMOS, asynchronous, high runs the macro |
| VREF | input | 0.9 V: array reference, output common mode and the driver's reference current |
| OFS0 to OFS4 | input | CMOS, static offset code in offset binary (OFS0 is the LSB) |
| AMP0 to AMP3 | input | CMOS, static feedback capacitor code (AMP0 is the LSB) |
| OUTP, OUTN | output | differential current, common mode at VREF |

The offset DAC moves the load current by 0.256 uA a code at tt, from -3.97 uA at code 0 to +3.97 uA at code 31. Its unit follows the reference current, VREF/(2 R_ref), so the step moves with the process and resistor corner. In the trim readings at OFS 8 and 23 (27 C and 1.8 V) of the CI run of commit 0cce2df it is 0.228 uA at ss_cold (+/-3.54 uA over the codes) and 0.301 uA at ff_hot (+/-4.67 uA), against 0.259 uA at tt. The amplitude code sets the feedback capacitor to C_F0 (0.8 + 0.4 code/15), so code 0 gives the largest amplitude and code 15 the smallest.

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| CLK frequency, 32 times the output frequency | | 1.6 | | MHz |
| VREF | | 0.9 | | V |
| Load on each side, to the body node | | 200 Ohm in series with 1 kOhm parallel 10 nF | | |

The trim is set at 27 C and 1.8 V and then held over supply and temperature. Every figure below holds for the load above on each side, with the two loads meeting at a floating body node.

## Electrical characteristics

Every row of the three sign-off configurations is listed with its limit from the specification, its value at the typical corner (tt, 1.8 V, 27 C) and the least and greatest value over the corners and mismatch samples. The corners are tt, ss_cold (ss, 1.62 V, -20 C, passives high) and ff_hot (ff, 1.98 V, 85 C, passives low), and each mismatch row runs six fixed seeds at each of them. Where a bench prints several values at tt (both outputs, or several loops), Typ is the one nearest its limit. Each phase margin row is the worst of its loops at rest and with the output devices at both ends of their swing at OFS 0 and 31. The driver row also holds two loops of the whole macro, with lpf2 driving the extracted core: the reference branch, broken at the gates of its two mirrors, and both driver loops broken together in common mode.

The Source column names the bench and what it simulated. "schematic, core extracted" means the drawn core's extracted netlist with every other block as its schematic, which is how the whole-circuit benches run. "extracted" means that every block the bench holds was extracted. The Status column is the verdict of `signoff run` for the row, without its words "on the schematic", because the Source column says what ran.

The figures in the hand-written text come from the clean-clone CI run of 2026-12-23 (commit 4340905) where they say so, and the generated tables name their own run. The rows of the model bench compare the real-number model with the bench's own whole-circuit transistor run, and the stretch rows at 10 kHz and over harmonics 2 to 33 come from the model alone (the model document has the equations and the block runs behind its parameters). The flow's rows come from the sequencer routed in the kit's stock OpenROAD flow. The output noise figures are an estimate from the noise bench's `.noise` analysis with the generator's kT/C added by hand, because ngspice has no periodic noise analysis for a clocked circuit. Their only row is a stretch row of the project's own.

<!-- generated by tools/datasheet.py: begin -->

The tables below were generated by `tools/datasheet.py` at commit 0cce2df from the tables of `signoff run signoff/stivra.toml`, `signoff run signoff/stivra_core.toml`, `signoff run signoff/stivra_crossings.toml`, whose report is dated 2026-12-25 01:00 UTC. The script rewrites them, so changes go into the text around them.

### Whole circuit

| Parameter | Condition | Spec min | Spec max | Min | Typ | Max | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| Output period in clock cycles, whole circuit at typical | tt | 31.99 | 32.01 | 32 | 32 | 32 | clocks | main, schematic, core extracted | met |
| Output period in clock cycles, whole circuit | tt, ss_cold, ff_hot | 31.99 | 32.01 | 32 | 32 | 32 | clocks | main, schematic, core extracted | met |
| Current out of either output with EN low | tt, ss_cold, ff_hot |  | 10 | 0.1696 | 0.2797 | 1.006 | nA | off, schematic, core extracted | met |
| SFDR over harmonics 2 to 9 at 50 kHz, extracted driver | tt, ss_cold, ff_hot | 50 |  | 61.32 | 63.63 | 64.55 | dB | main, schematic, core extracted | met |
| DC output current after trim | tt, ss_cold, ff_hot |  | 0.5 | 0.1153 | 0.129 | 0.1466 | uA | main, schematic, core extracted | met |
| Amplitude after trim, at 27 C and 1.8 V | tt, ss_cold, ff_hot | 49 | 51 | 49.48 | 50.49 | 50.49 | uA | main, schematic, core extracted | met |
| Amplitude after trim, at the corner | tt, ss_cold, ff_hot | 46 | 54 | 48.29 | 50.49 | 51.18 | uA | main, schematic, core extracted | met |
| DC output current after trim, every mismatch sample | tt, ss_cold, ff_hot, 6 samples each |  | 0.5 | 0.0011 |  | 0.1912 | uA | main, schematic, core extracted | met |
| Amplitude after trim at 27 C and 1.8 V, every mismatch sample | tt, ss_cold, ff_hot, 6 samples each | 49 | 51 | 49.26 |  | 50.45 | uA | main, schematic, core extracted | met |
| Amplitude after trim at the corner, every mismatch sample | tt, ss_cold, ff_hot, 6 samples each | 46 | 54 | 48.05 |  | 51.33 | uA | main, schematic, core extracted | met |
| Output impedance of each side at 50 kHz, extracted with its capacitance, no pads | tt, ss_cold, ff_hot | 1 |  | 1.247 | 1.661 | 1.679 | MOhm | zout, schematic, core extracted | met |
| Enable to amplitude within 2% | tt, ss_cold, ff_hot |  | 100 | 42.5 | 42.5 | 46.88 | us | main, schematic, core extracted | met |
| Supply current, enabled and running | tt |  | 850 | 659.3 | 659.3 | 659.3 | uA | main, schematic, core extracted | met |
| Phase margin of the generator's OTA and its common-mode loop | tt, ss_cold, ff_hot | 45 |  | 56.59 | 60.26 | 75.67 | deg | stability, schematic, core extracted | met |
| Phase margin of both filter sections, differential and common mode | tt, ss_cold, ff_hot | 45 |  | 62.06 | 66.58 | 77.18 | deg | stability, schematic, core extracted | met |
| Phase margin of the driver loops and the reference branch | tt, ss_cold, ff_hot | 45 |  | 51.38 | 52.99 | 70.19 | deg | stability, schematic, core extracted | met |
| Phase margin of the output common-mode loop, at each body connection | tt, ss_cold, ff_hot | 45 |  | 67.88 | 69.42 | 90.36 | deg | stability, schematic, core extracted | met |
| Supply or enable to bias current within 2%, slow and fast ramps | tt, ss_cold, ff_hot |  | 10 | 0 | 0.2037 | 0.2365 | us | startup, schematic | met |
| Model against transistors, SFDR at 50 kHz | tt, ss_cold, ff_hot |  | 3 | 0.615 | 0.615 | 1.37 | dB | model | met |
| SFDR over harmonics 2 to 9 at 10 kHz, from the model (stretch) | tt, ss_cold, ff_hot | 50 |  | 58.13 | 61.75 | 61.75 | dB | model | met (stretch) |
| THD over harmonics 2 to 33 at 50 kHz, from the model (stretch) | tt, ss_cold, ff_hot |  | 0.1 | 0.07453 | 0.07453 | 0.1072 | % | model | missed (stretch) |
| Self-checking bench of the sequencer against the model | tt |  | 0 | 0 | 0 | 0 | failures | seqbench, RTL in Icarus | met |
| Outputs unknown after reset, in Icarus | tt |  | 0 | 0 | 0 | 0 | outputs | seqbench, RTL in Icarus | met |
| Routing violations of the sequencer in the kit's stock flow | tt |  | 0 | 0 | 0 | 0 | violations | flow, RTL in the stock flow | met |
| Worst setup and hold slack at slow and fast with a 5% derate | tt | 0 |  | 0.2102 | 0.2102 | 0.2102 | ns | flow, RTL in the stock flow | met |
| CLK_LOST rises this long after the last CLK edge | tt, ss_cold, ff_hot | 3 | 8 | 3.757 | 5.345 | 7.355 | us | clkmon, schematic | met |
| Supply at which the power-on reset lets go on a 1 ms ramp with CLK running | tt, ss_cold, ff_hot | 1 | 1.55 | 1.053 | 1.206 | 1.339 | V | clkmon, schematic | met |
| Net charge of a whole burst over its length, from enable to power-down after the drain | tt, ss_cold, ff_hot |  | 0.5 | 0.1242 | 0.1412 | 0.1626 | uA | main, schematic, core extracted | met |
| Average current into a body tied through the application circuit, over a whole burst | tt, ss_cold, ff_hot |  | 0.5 | 0.000335 | 0.000336 | 0.000338 | uA | main, schematic, core extracted | met |
| Amplitude of the electrode current with the body tied to VSS through the application circuit | tt, ss_cold, ff_hot | 46 | 54 | 48.26 | 50.46 | 51.15 | uA | main, schematic, core extracted | met |
| SFDR over harmonics 2 to 9 of the electrode current with the body tied to VSS through the application circuit | tt, ss_cold, ff_hot | 50 |  | 52.13 | 63.42 | 64.26 | dB | main, schematic, core extracted | met |
| EN to power-down by the output guard, whole circuit, body tied straight to VSS | tt |  | 100 | 81.75 | 81.75 | 81.75 | us | main, schematic, core extracted | met |
| The output guard's fault line asserts with the body tied directly to VSS and to VDD (1 when both do) | tt, ss_cold, ff_hot | 1 |  | 1 | 1 | 1 | flag | guard, schematic, core extracted | met |
| Cases of the body floating or tied to VREF in which the output guard's fault line asserts | tt, ss_cold, ff_hot |  | 0 | 0 | 0 | 0 | cases | guard, schematic, core extracted | met |
| Distance of the guard's trip points outside VREF +/- 0.3 V, the outputs' range with the bench load and the application circuit's DC path | tt, ss_cold, ff_hot | 50 |  | 124.5 | 273.6 | 273.6 | mV | guard, schematic, core extracted | met |
| Distance of the outputs beyond the guard's trip points with the body tied directly to VSS or VDD | tt, ss_cold, ff_hot | 50 |  | 201.4 | 218.7 | 233.6 | mV | guard, schematic, core extracted | met |
| Settled bias current into the core's bias input after each start-up case | tt, ss_cold, ff_hot | 5 | 20 | 6.991 | 9.857 | 14.39 | uA | startup, schematic | met |
| Correction range of the common-mode loop less twice the part in use, per sink | tt, ss_cold, ff_hot, 6 samples each | 0 |  | 1.628 |  | 6.968 | uA | cmloop, schematic, core extracted | met |
| The sequencer testbench on the routed netlist with the kit's cell models, in Icarus | tt |  | 0 | 0 | 0 | 0 | failures | flow, RTL in the stock flow | met |
| Outputs of the routed netlist unknown after reset, in Icarus | tt |  | 0 | 0 | 0 | 0 | outputs | flow, RTL in the stock flow | met |
| SFDR over harmonics 2 to 9 at 50 kHz from the model, with its parameters from the block runs at the corner | tt, ss_cold, ff_hot | 50 |  | 59.99 | 64.27 | 65.23 | dB | model | met |
| Output current noise from 10 Hz to 1 kHz either side of 50 kHz, an estimate from .noise with the generator's kT/C added by hand (stretch) | tt, ss_cold, ff_hot |  | 35 | 2.792 | 3.352 | 4.044 | nA | noise, schematic, core extracted | met (stretch) |

### Drawn core alone

| Parameter | Condition | Spec min | Spec max | Min | Typ | Max | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| Output impedance of each side at 50 kHz, the extracted core with its capacitance and the bench load, body floating, without pads | tt, ss_cold, ff_hot | 1 |  | 1.247 | 1.661 | 1.679 | MOhm | zout, extracted | met |

### Crossings of the specification's ranges

| Parameter | Condition | Spec min | Spec max | Min | Typ | Max | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| Output impedance of each side at 50 kHz, extracted core, worst over rest and +/-50 uA at OFS 0 and 31 | fast_rc_high, fast_hot_low_supply, slow_rc_low, slow_hot | 1 |  | 1.156 |  | 1.783 | MOhm | zout, schematic, core extracted | met |
| AMP code that the first amplitude reading asks for at 27 C and 1.8 V, before clipping | fast_rc_high, slow_rc_low, typical_r_high_c_low, typical_r_low_c_high | -0.5 | 15.5 | -0.779 |  | 15.6 | code | main_short, schematic, core extracted | missed |
| Amplitude after trim at 27 C and 1.8 V | fast_rc_high, slow_rc_low, typical_r_high_c_low, typical_r_low_c_high | 49 | 51 | 48.69 |  | 50.78 | uA | main_short, schematic, core extracted | missed |
| Worse SFDR over harmonics 2 to 9 at OFS 0 and 31, output device at its gate-drive limit | ss_cold, slow_hot | 50 |  | 58.89 |  | 61.17 | dB | main_ofs, schematic, core extracted | met |

### Output noise (estimate)

| Figure | tt | ff_hot | ss_cold | Unit | Source |
|---|---|---|---|---|---|
| Load current noise density at 50 kHz (noise.in_density_pa) | 71.66 | 86.04 | 60.02 | pA/rtHz | noise, estimate, schematic, core extracted |
| Load current noise from 49 to 51 kHz, rms (noise.in_band_na) | 3.189 | 3.829 | 2.671 | nA | noise, estimate, schematic, core extracted |
| The same with the generator's kT/C added, rms (noise.total_band_na) | 3.352 | 4.044 | 2.792 | nA | noise, estimate, schematic, core extracted |

<!-- generated by tools/datasheet.py: end -->

### Output current and spectrum

![Output current over one period and its spectrum](plots/output_current.png)

The plot shows the current out of OUTP over the reading window of the main bench's nominal run at tt (the period that starts 100 us plus one period after EN), and the harmonics of that period relative to the fundamental. It comes from the whole circuit with the extracted core, in the `signoff run signoff/stivra.toml` that the tables above were generated from, and the bench's reading of that window is the Typ of the SFDR row. The spectrum is taken from one period, so it holds the harmonics only.

### Output impedance

The output impedance of each side (row output_impedance, figure zout_min_mohm) is read at 50 kHz with the bench load in place on both sides and the body floating. A test current between one output and the body then returns through the other side's load and the core, so the common-mode loop carries no current and each side's figure is half the core's differential impedance. The zout bench reads both sides at rest and with +50 and -50 uA of DC load current at OFS 0 and 31, with 200 fF on each output for the route to the macro edge, and zout_min_mohm is the lowest of these ten. zout_cm_mohm, with both outputs driven by the same current, is printed without a row (about 0.013 MOhm in the clean-clone CI run).

![Output impedance of one side against frequency](plots/output_impedance.png)

The plot shows the output impedance of OUTP at rest (OFS 15, no DC load current) from 1 kHz to 10 MHz, with the bench load in place, the body floating and 200 fF on the output for the route to the macro edge. The solid line is the extracted core (`signoff sim benches/design/datasheet.toml zout_sweep --corner tt --out build/signoff/datasheet-zout_sweep`, 2026-12-25) and the dashed line the core's schematic (`signoff sim benches/design/design.toml zout_sweep --corner tt --out build/signoff/datasheet-zout_sweep-schematic`, same day). At 50 kHz the extracted core reads 1.89 MOhm and the schematic 2.23 MOhm. The impedance falls as 1/f above about 10 kHz, because the output capacitance sets it there, and it crosses 1 MOhm just below 100 kHz. The sign-off row takes the worst of the ten cases above, which is lower than this curve at 50 kHz.

## Trim

The tester trims every part at 27 C and 1.8 V with the bench load in place. It reads the DC output current at OFS codes 8 and 23 and the amplitude at AMP code 7, turns them into codes with `python3 -m stivra.trim`, reads the amplitude back at the chosen AMP code and gives that reading too. OFS may change while the macro runs, but AMP should change with EN low: a new feedback capacitor takes over the integrator's charge, and a step in mid-period leaves an error of about 1% that takes more than two periods to go (the main bench steps AMP only in the middle of step 0 or 16, where no charge is held). The procedure keeps the code or moves it one step where the neighbouring code is predicted nearer 50 uA. It refuses a reading pair whose DAC step is far from 0.256 uA (a swapped or garbled reading), an offset beyond the DAC, and a part where no AMP code is predicted within 2% of 50 uA. A need beyond the AMP range takes the end code where that code is predicted within 2%, and the output says so.

The Trim section of the repository's front page (Stivra) runs the procedure on the readings of the main bench at tt in the clean-clone CI run (whole circuit, extracted core). With the read-back at AMP 6 given too, the procedure keeps OFS 15 and AMP 6 (predicted 50.492 uA), and the trimmed part meets the DC and amplitude rows above.

The untrimmed offset of the whole circuit over 50 fixed-seed samples (`make offset-sweep`, schematic, 2026-12-23) is 0.50 uA sigma at tt and 0.49 uA at ss_cold, with needed OFS codes from 10.0 to 20.0, so the DAC's range covers about 8 sigma. That sweep was not run at ff_hot, where the core alone reads 0.29 uA sigma (`make core-offset`).

![Amplitude and DC current against the trim codes](plots/trim_codes.png)

The plot shows the amplitude and DC current at every pair of AMP and OFS codes at tt, from the real-number model with its parameters from the block runs on the extracted core (`make model-records`, 2026-12-25, recorded in the model records document). The amplitude runs from 60.71 uA at AMP 0 to 40.56 uA at AMP 15, and the DC from -4.01 uA at OFS 0 to +4.01 uA at OFS 31 in steps of 0.259 uA, with the lowest SFDR over all 512 pairs at 61.6 dB. Over 200 draws of the model's mismatch at tt the trim procedure left at most 0.130 uA of DC and an amplitude at the trim point of 50.08 uA on average (0.47 uA sigma, worst 49.32 uA), with no draw refused. Those figures come from the model, not from transistors.

## Application notes

**Body node.** The body is the node where the two electrode loads meet. On the bench it floats, and the common-mode loop then carries no current through it. Wherever the body may touch a fixed voltage (a second instrument, a grounded electrode, or a fault), the macro must not be wired straight to the electrodes. The common-mode loop is a proportional loop that absorbs the sources' and sinks' imbalance (about 2.4 uA at tt) with an error of about 35 mV at the outputs, and a tied body takes that imbalance as DC. Wired straight, a body tied to VREF took 2.42 uA at tt, and one tied to VSS took 107 uA, because the outputs leave their range (CI run of commit 6dbcd41, main bench, extracted core).

**Application circuit for a body that may be tied.** Couple each electrode through capacitors, and give each output a DC path of its own back to VREF:

```
OUTP ──┬── 220 nF ── 220 nF ── electrode P          OUTN ──┬── 220 nF ── 220 nF ── electrode N
       └── 470 kOhm ── VREF                                └── 470 kOhm ── VREF
```

| Part | Value | Reason |
|---|---|---|
| Coupling capacitors | two 220 nF X7R in series per electrode | They block DC into the tissue. With two in series, one shorted part still leaves a capacitor in the path. 110 nF is 29 Ohm at 50 kHz, and it adds only voltage swing, because the output is a current. |
| DC path | 470 kOhm from each output to VREF | It carries the trimmed offset (at most 0.5 uA, 0.24 V at the output) and holds each output at VREF while the macro is off. At 50 kHz it takes about 0.1% of the current on the bench load. |

The capacitors do not stop the common-mode loop's imbalance from flowing at first. At every enable the imbalance charges the four capacitors until the outputs reach the loop's level, about 35 mV above VREF, with a time constant of a few milliseconds. So the body takes about 3 to 4 uA during a short burst, and a long burst displaces at most about 8 nC. That charge comes back through the 470 kOhm resistors after power-down with a time constant of 52 ms, and the only DC left in the tissue is the capacitors' leakage, 0.4 nA with 2.2 GOhm parts and the body at VSS.

The main bench runs this circuit with the body tied to VSS at every corner, with a reading of the electrode current over one period, and to VREF and VDD at tt in short bursts. Each burst is followed by a 260 ms run of the application circuit alone, once the macro is off, in which the capacitors give their charge back. The rows body_tied_dc, body_tied_amplitude and body_tied_sfdr hold the net current over the burst and its return, and the electrode current's amplitude and SFDR. The clean-clone CI run of commit 47cf583 (2026-12-24, core extracted) gave:

| Corner, body tied to | Charge in the burst | Charge given back | Burst average | Net average over burst and return | Amplitude | SFDR of one electrode / of the difference |
|---|---|---|---|---|---|---|
| tt, VSS (burst of 5 periods) | 254 pC | -167 pC | 3.19 uA | 0.34 nA | 50.46 uA | 63.0 / 63.6 dB |
| tt, VREF (burst of 2 periods) | 161 pC | -158 pC | 4.05 uA | 0.01 nA | | |
| tt, VDD (burst of 2 periods) | 161 pC | -244 pC | 4.05 uA | 0.32 nA | | |
| ss_cold, VSS | 205 pC | -118 pC | 2.58 uA | 0.34 nA | 51.15 uA | 52.1 / 61.3 dB |
| ff_hot, VSS | 312 pC | -224 pC | 3.91 uA | 0.34 nA | 48.26 uA | 64.3 / 64.6 dB |

The charge given back includes the capacitors' leakage over the 260 ms, which is why it exceeds the burst's own charge with the body at VDD. With the body tied, common-mode current can flow, so each electrode carries the driver's even harmonics, which the difference of the two does not. At ss_cold HD2 sets one electrode's SFDR at 52.1 dB, against 61.3 dB on the bench load. The amplitude and SFDR on the bench load read 50.49 uA and 63.6 dB at tt in the same run.

**Output guard.** A window comparator inside the macro watches OUTP and OUTN and asserts a fault line while EN is high and either output lies below 0.18 VDD or above 0.82 VDD, where a body tied straight to VSS or VDD puts them. Over the three corners it trips at 0.26 to 0.36 V and at 1.32 to 1.65 V, against a normal range of VREF +/- 0.3 V (guard bench, 2026-12-24). The sequencer samples the line at the end of every period while the macro runs. After three samples in a row it powers the macro down at once, without the drain, and keeps it down while EN stays high, so EN must fall and rise again to restart. With the body tied straight to VSS at tt, the macro powers down about 82 us after EN, having put about 8.4 nC into the body. A body tied straight to VREF keeps the outputs within a few mV of VREF and does not trip the guard, so its 2.4 uA is bounded only by the application circuit above. The guard draws 2.5 to 4.8 uA, and under 0.1 nA when powered down.

**VREF.** Inside the core VREF drives only gates: the reference amplifier's input, which sets the driver's reference current, and the reference inputs of the common-mode DDA. The generator, however, switches its MIM arrays between VSS and VREF in every clock step, so VREF carries the arrays' switching charge, and it is also the common-mode reference of the generator and of the first filter. Every bench drives VREF from an ideal 0.9 V source through 1 kOhm, and the figures above hold for that source. No run has tried a higher source impedance, so no higher value is given as safe.

**Clock.** The output frequency follows CLK exactly, as the function rows show. The clock monitor's timeout (row clock_monitor_timeout, schematic) is far longer than the longest gap between edges of a working 1.6 MHz clock (0.375 us at 60% duty), so a slower clock for a lower output frequency would need a longer timeout.

**Supply current.** The specification sets the 850 uA limit at typical only. At ff_hot the macro draws more than that (the Results table of the repository's front page, Stivra, gives each corner from the main bench), because the current grows most with the resistor corner and the beta multiplier's current goes as 1/R^2.

## Layout

The core (driver, sense resistors, trim DAC and common-mode loop) is drawn, and it measures 268.7 um by 388.4 um (104,340 um2 as `signoff run signoff/stivra_core.toml` gives it on 2026-12-24). Its ports are labelled on metal in the top cell: VDD, VSS, VREF, IB, PD, INP, INN, VCMD, OFS0 to OFS4, OUTP and OUTN. The substrate is tied to VSS only. The bias, the generator, the filters and the sequencer are not drawn yet, so the macro as a whole has no size or pin placement yet. The floorplan and the matching are described in the core layout document.

![Drawn core](stivra_core_layout.png)

## Not measured or not met

- The SFDR at 10 kHz and the THD over harmonics 2 to 33 come from the model only, as the specification asks. The model's HD5 and HD9 read below the transistors' at 50 kHz (the model document gives the figures), because it leaves out the driver's higher-order dynamic terms.
- Output noise is an estimate from `.noise`, because ngspice has no periodic noise analysis and its devices make no noise in a transient. It leaves out the noise that the sampling folds from the OTA's wide band, flicker noise below the band, the clock's jitter and mismatch.
- The sequencer is routed as a block of its own. Its DRC in the kit's KLayout and Magic decks and its LVS are not run, and the macro has no top-level layout that places it.
- The amplitude trim is out of reach at two passive crossings, fast transistors with the passives high and slow transistors with the passives low, where the needed AMP code falls outside the window of -0.5 to 15.5. These two rows are unmet and stand as such in the crossings table above.
- The macro's own area and pin placement are not given, because only the core is drawn.
- No source impedance of VREF other than 1 kOhm has been run.
- The output impedance against frequency is shown at tt only.
- The THD over harmonics 2 to 33 from the model misses its stretch limit of 0.1% at ss_cold, where the trim puts the part at AMP 0: the model reads 0.107% there, and the transistors 0.094% over the same period.
- The output guard and the application circuit run at the three corners without mismatch samples, and the guard is a schematic. With the application circuit, the VREF and VDD ties run at tt only.
- The output guard does not catch a body tied straight to VREF, which keeps the outputs in range; only the application circuit bounds that case.
