# Crossings

The sign-off corners put slow transistors with cold, low supply and high passives, and fast transistors with hot, high supply and low passives. The specification's ranges allow other pairings, and each block's shortest bench was run at them, outside CI. Cases that failed there and were mended, and figures that the specification asks at every corner, stay as rows of `signoff/stivra_crossings.toml`, which CI runs.

| Corner | Transistors | Supply (V) | Temperature (C) | Resistors | Capacitors |
|---|---|---|---|---|---|
| ss_cold | ss | 1.62 | -20 | high | high |
| slow_hot | ss | 1.62 | 85 | high | high |
| fast_cold | ff | 1.98 | -20 | low | low |
| fast_rc_high | ff | 1.98 | 85 | high | high |
| fast_hot_low_supply | ff | 1.62 | 85 | low | low |
| slow_rc_low | ss | 1.62 | -20 | low | low |
| typical_r_high_c_low | tt | 1.8 | 27 | high | low |
| typical_r_low_c_high | tt | 1.8 | 27 | low | high |

VREF is 0.9 V everywhere. fast_hot_low_supply takes the passives of ff_hot, so that it differs from that corner only in its supply. The main bench trims every corner at 27 C and 1.8 V with that corner's transistors and passives, so the four passive crossings are where the amplitude code runs out.

## Running them

`make crossings` runs the block benches at all eight corners and the main bench at the four passive crossings through `benches/design/crossings.toml`, which takes its corners and cells from the crossing configuration. The block figures below come from one run of its first line on 2026-12-24, with the drawn core's extraction and the other blocks as schematics:

```
signoff sim benches/design/crossings.toml scgen_tran lpf_ac lpf_tran clkmon stability zout off startup --samples 0 -j 2
```

It took 44.5 minutes on two cores and 88.1 core-minutes (user and system time). The clock-monitor, stability, output-impedance and disabled-current benches take their bias from stivra_bias, as the blocks do at the top. The design testbenches scgen_tran, lpf_ac and lpf_tran still feed their blocks an ideal 10 uA, so their figures at the slow and fast corners do not include the bias block's spread (6.99 to 13.58 uA over the crossings).

The main bench was not run again at the crossings. Its figures below come from the runs named with them, and fast_hot_low_supply has no main-bench run.

## Amplitude trim at the passive crossings

Run: `signoff sim benches/design/crossings.toml main --corner fast_rc_high,slow_rc_low,typical_r_high_c_low,typical_r_low_c_high --samples 0 -j 3`, 2026-12-23, with the core as a schematic, C_F0 = 203.75 units. The generator then had its input pair at 60 um2 a side, before the offset change, with a transfer loop gain within 0.3 dB of the final one.
The needed code is the unclipped code that the reading at AMP code 7 asks for, from C_F = C_F0 (0.8 + 0.4 code/15).

| Crossing | Reading at code 7 (uA) | Needed code | Chosen OFS / AMP | At 27 C, 1.8 V (uA) | At the corner (uA) | SFDR (dB) | DC after trim (uA) | Supply (uA) |
|---|---|---|---|---|---|---|---|---|
| fast_rc_high | 39.52 | -0.76 | refused | | | | | |
| slow_rc_low | 61.72 | 15.66 | 15 / 15 | 50.85 | 52.34 | 67.1 | 0.164 | 739 |
| typical_r_high_c_low | 43.21 | 1.97 | 15 / 2 | 49.91 | 49.91 | 63.0 | 0.113 | 560 |
| typical_r_low_c_high | 58.47 | 13.26 | 15 / 13 | 50.44 | 50.44 | 66.3 | 0.150 | 807 |

The trim procedure refuses the fast_rc_high part, because code 0 is predicted at 48.74 uA, outside 2% of 50 uA. The need spans 1.562 between the two extreme crossings against the window's 1.542 between codes -0.5 and 15.5, and the passives alone account for about 1.56 (see the note on the amplitude trim span). This is unmet, and the rows amplitude_code_crossings and amplitude_trim_point_crossings will fail at fast_rc_high and at the code of slow_rc_low until it is closed.

With the drawn core extracted, `signoff run signoff/stivra_crossings.toml` in the CI run of commit 417041b (2026-12-24) reads the needed codes -0.78, 15.60, 1.94 and 13.22 and trim-point amplitudes of 48.69 (refused part, read at code 0), 50.78, 49.85 and 50.39 uA at fast_rc_high, slow_rc_low, typical_r_high_c_low and typical_r_low_c_high. The SFDR at OFS 0 and 31 is 61.17 dB at ss_cold and 58.89 dB at slow_hot (row sfdr_ofs_ends). The two amplitude rows stand in `signoff/pending` as out of reach after three recorded attempts, which the attempt records "Amplitude trim at the passive crossings, attempt 1" to "attempt 3" describe.

fast_hot_low_supply shares the transistors and passives of ff_hot, so its trim at 27 C and 1.8 V is that of ff_hot. Its corner reading at 1.62 V and 85 C has not been run.

Note that the supply current follows the resistors closely (560 uA with resistors high and 807 uA with them low at typical transistors), because the beta multiplier's current goes as 1/R^2 and the core's reference current as 1/R.

## Gain against an ideal amplifier

Each block testbench compares its block with the same passives around an ideal amplifier: scgen_tran with the charge of the table into C_F (63.537 units of fundamental after the hold, times VREF over C_F in units), lpf_ac with a copy of both sections around ideal op-amps. The figures are the gain error at 50 kHz in percent. The rows tt, ss_cold and ff_hot come from `make blocks` (benches/design/design.toml). The crossing rows come from the crossing run of 2026-12-24 above, whose ss_cold figures match the ss_cold row to the last digit shown.

The generator's error is largest at fast_hot_low_supply (-0.24% at code 0), with slow transistors and low resistors (-0.23%), because lpf1's input resistors are its load and are lowest there, and at ff_hot (-0.21%), where its transfer loop gain is lowest (54.3 dB). These three are slightly over 0.2% at code 0. Every other figure is under 0.2%, and the first circuit had -1.0 to -1.8% in the generator alone.

| Corner | scgen code 0 | scgen code 7 | scgen code 15 | lpf1 | lpf2 |
|---|---|---|---|---|---|
| tt | -0.150 | -0.132 | -0.119 | -0.093 | -0.095 |
| ss_cold | -0.143 | -0.130 | -0.120 | -0.092 | -0.097 |
| ff_hot | -0.213 | -0.187 | -0.168 | -0.102 | -0.110 |
| slow_hot | -0.162 | -0.145 | -0.132 | -0.120 | -0.132 |
| fast_cold | -0.176 | -0.156 | -0.141 | -0.080 | -0.078 |
| fast_rc_high | -0.131 | -0.117 | -0.106 | -0.115 | -0.125 |
| fast_hot_low_supply | -0.240 | -0.209 | -0.185 | -0.110 | -0.132 |
| slow_rc_low | -0.234 | -0.209 | -0.190 | -0.084 | -0.087 |
| typical_r_high_c_low | -0.132 | -0.115 | -0.103 | -0.084 | -0.087 |
| typical_r_low_c_high | -0.187 | -0.167 | -0.152 | -0.104 | -0.105 |

## Block benches at the crossings

| Corner | scgen SFDR code 7 (dB) | lpf cascade SFDR (dB) | Phase margin scgen / lpf / driver / cm (deg) | Clock-loss timeout (us) | POR release (V) | Bias start-up (us) | Output impedance (MOhm) | Disabled current (nA) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 57.3 | 101.6 | 66.8 / 69.0 / 55.7 / 67.9 | 7.36 | 1.34 | 0.24 (6.99 uA) | 1.252 | 0.25 |
| slow_hot | 57.2 | 97.5 | 64.9 / 67.5 / 56.0 / 68.6 | 6.85 | 1.10 | 0.23 (9.33 uA) | 1.638 | 0.91 |
| fast_cold | 59.1 | 116.6 | 57.1 / 65.2 / 50.7 / 68.5 | 3.96 | 1.28 | 0.17 (10.98 uA) | 1.670 | 0.20 |
| fast_rc_high | 57.1 | 116.0 | 63.6 / 70.5 / 57.4 / 71.3 | 6.99 | 1.00 | 0.21 (9.45 uA) | 1.161 | 1.03 |
| fast_hot_low_supply | 59.2 | 92.7 | 58.7 / 61.9 / 52.0 / 67.4 | 3.51 | 1.05 | 0.19 (13.58 uA) | 1.795 | 0.81 |
| slow_rc_low | 59.1 | 99.3 | 61.4 / 61.1 / 49.4 / 64.0 | 3.97 | 1.37 | 0.19 (10.67 uA) | 1.566 | 0.25 |
| typical_r_high_c_low | 58.4 | 111.7 | 59.5 / 66.5 / 50.1 / 64.8 | 5.37 | 1.19 | 0.22 (8.20 uA) | 1.654 | 0.28 |
| typical_r_low_c_high | 58.2 | 111.7 | 60.5 / 65.8 / 55.4 / 72.5 | 5.08 | 1.22 | 0.19 (12.51 uA) | 1.654 | 0.28 |

Each phase margin is the worst of its loops in the stability bench. That column comes from a later run of the stability bench alone, after it gained its whole-macro deck and the core its larger compensation on PG and the filters their VCM filter (`signoff sim benches/design/crossings.toml stability --samples 0 -j 4`, 2026-12-24). Its driver figure is the worst of the core's driver loops, the reference branch and both driver loops in common mode in the whole macro, and at every crossing it is the driver common mode. The start-up column gives the worst start-up time of the three cases and, in parentheses, the settled bias current. The output impedance is the worst side over the rest point and +/-50 uA at OFS 0 and 31, on the extracted core with its output capacitors. The disabled current is the larger output current, averaged over eight clocks once the load's tail has decayed, with VREF present or at 0 V. The scgen and lpf columns come from scgen_tran (AMP code 7, 0.28 V differential) and lpf_tran (0.29 V at 50 kHz into the cascade).

Every block holds its rows at every crossing. The lowest output impedance is 1.161 MOhm at fast_rc_high, below ss_cold's 1.252 MOhm, so it is kept as a row below. The clock-loss timeout (3.51 to 7.36 us) and the power-on reset (1.00 to 1.37 V) stay inside 3 to 8 us and 1.0 to 1.55 V, though the timeout at fast_hot_low_supply sits 0.5 us above its lower limit and the power-on reset at fast_rc_high (1.004 V) sits on its lower limit. The disabled current stays below 1.1 nA, against 10 nA.

An earlier crossing run, with the core as a schematic and without its output capacitors, had found the core's common-mode loop at 28.8 to 42.4 deg, crossing over near 42 MHz. The output capacitors were added for it, and every loop now keeps at least 49.4 deg (the driver common mode at slow_rc_low).

The SFDR with the offset DAC at codes 0 and 31 at ss_cold and slow_hot and the short main bench were not part of these block runs. They run as benches of the crossing configuration, and their figures from its CI run are given under the amplitude trim above.

## Rows kept for CI

| Row | Bench | Corners | Limit |
|---|---|---|---|
| amplitude_code_crossings | main_short (amp_code_needed) | the four passive crossings | -0.5 to 15.5 |
| amplitude_trim_point_crossings | main_short (amp_trim_point_ua) | the four passive crossings | 49 to 51 uA |
| sfdr_ofs_ends | main_ofs (sfdr_ofs_ends_db) | ss_cold, slow_hot | at least 50 dB |
| output_impedance_crossings | zout (zout_min_mohm) | fast_rc_high, fast_hot_low_supply, slow_rc_low, slow_hot | at least 1 MOhm |

In the CI run of commit 417041b, with the 8 cores shared by all three configurations, the short main bench took 3 to 5.5 minutes at each passive crossing and the OFS-ends bench about 6 minutes at each of its two corners.

The specification asks the output impedance at every corner. The row takes the three crossings outside the sign-off corners where it is lowest, and fast_hot_low_supply. The other three crossings read 1.65 to 1.67 MOhm, and the zout bench costs about 22 s of CPU a corner, so they are left out to keep the crossing configuration short. `signoff sim signoff/stivra_crossings.toml zout --corner fast_rc_high,fast_hot_low_supply,slow_rc_low,slow_hot --samples 0 -j 1` (2026-12-24) met the row with 1.161 to 1.795 MOhm in 100 s of CPU, about 11 s of which is the core's extraction that the configuration makes anyway.
