# Crossings

The sign-off corners put slow transistors with cold, low supply and high passives, and fast transistors with hot, high supply and low passives. The specification's ranges allow other pairings, and each block's shortest bench was run once at them, outside CI. Cases that failed there and were mended stay as rows of `signoff/stivra_crossings.toml`, which CI runs.

| Corner | Transistors | Supply (V) | Temperature (C) | Resistors | Capacitors |
|---|---|---|---|---|---|
| ss_cold | ss | 1.62 | -20 | high | high |
| slow_hot | ss | 1.62 | 85 | high | high |
| fast_cold | ff | 1.98 | -20 | low | low |
| fast_rc_high | ff | 1.98 | 85 | high | high |
| slow_rc_low | ss | 1.62 | -20 | low | low |
| typical_r_high_c_low | tt | 1.8 | 27 | high | low |
| typical_r_low_c_high | tt | 1.8 | 27 | low | high |

VREF is 0.9 V everywhere. The main bench trims every corner at 27 C and 1.8 V with that corner's transistors and passives, so the four passive crossings are where the amplitude code runs out.

## Running them

`make crossings` runs the block benches at all seven corners and the main bench at the four passive crossings through `benches/design/crossings.toml`, which takes its corners and cells from the crossing configuration. It takes about an hour on three cores. Every figure below comes from the schematic unless it says otherwise, from runs of 2026-12-23 with `signoff sim benches/design/crossings.toml BENCH --samples 0`. The crossing configuration now takes the drawn core's extraction, as signoff/stivra.toml does. Apart from the phase margins, these runs had the core as a schematic, before its output capacitors were added for the common-mode loop, and were not repeated on the extracted core.

## Amplitude trim at the passive crossings

Run: `signoff sim benches/design/crossings.toml main --corner fast_rc_high,slow_rc_low,typical_r_high_c_low,typical_r_low_c_high --samples 0 -j 3`, C_F0 = 203.75 units. The generator then had its input pair at 60 um2 a side, before the offset change, with a transfer loop gain within 0.3 dB of the final one.
The needed code is the unclipped code that the reading at AMP code 7 asks for, from C_F = C_F0 (0.8 + 0.4 code/15).

| Crossing | Reading at code 7 (uA) | Needed code | Chosen OFS / AMP | At 27 C, 1.8 V (uA) | At the corner (uA) | SFDR (dB) | DC after trim (uA) | Supply (uA) |
|---|---|---|---|---|---|---|---|---|
| fast_rc_high | 39.52 | -0.76 | refused | | | | | |
| slow_rc_low | 61.72 | 15.66 | 15 / 15 | 50.85 | 52.34 | 67.1 | 0.164 | 739 |
| typical_r_high_c_low | 43.21 | 1.97 | 15 / 2 | 49.91 | 49.91 | 63.0 | 0.113 | 560 |
| typical_r_low_c_high | 58.47 | 13.26 | 15 / 13 | 50.44 | 50.44 | 66.3 | 0.150 | 807 |

The trim procedure refuses the fast_rc_high part, because code 0 is predicted at 48.74 uA, outside 2% of 50 uA. The need spans 1.562 between the two extreme crossings against the window's 1.542 between codes -0.5 and 15.5, and the passives alone account for about 1.56 (see the note on the amplitude trim span). This is unmet, and the rows amplitude_code_crossings and amplitude_trim_point_crossings will fail at fast_rc_high and at the code of slow_rc_low until it is closed.

With the drawn core extracted, `signoff run signoff/stivra_crossings.toml` in the CI run of commit 417041b (2026-12-24) reads the needed codes -0.78, 15.60, 1.94 and 13.22 and trim-point amplitudes of 48.69 (refused part, read at code 0), 50.78, 49.85 and 50.39 uA at fast_rc_high, slow_rc_low, typical_r_high_c_low and typical_r_low_c_high. The SFDR at OFS 0 and 31 is 61.17 dB at ss_cold and 58.89 dB at slow_hot (row sfdr_ofs_ends). The two amplitude rows stand in `signoff/pending` as out of reach after three recorded attempts, which the attempt records "Amplitude trim at the passive crossings, attempt 1" to "attempt 3" describe.

Note that the supply current follows the resistors closely (560 uA with resistors high and 807 uA with them low at typical transistors), because the beta multiplier's current goes as 1/R^2 and the core's reference current as 1/R.

## Gain against an ideal amplifier

Each block testbench compares its block with the same passives around an ideal amplifier: scgen_tran with the charge of the table into C_F (63.537 units of fundamental after the hold, times VREF over C_F in units), lpf_ac with a copy of both sections around ideal op-amps. The figures are the gain error at 50 kHz in percent. The rows tt, ss_cold and ff_hot come from `make blocks` (benches/design/design.toml). The crossing rows come from the crossing runs, and the generator's there were taken before its input pair was enlarged for offset, except slow_hot, fast_rc_high and slow_rc_low, which were run again.

The generator's error is largest with slow transistors and low resistors (-0.23% at code 0), because lpf1's input resistors are its load and are lowest there, and at ff_hot (-0.21% at code 0), where its transfer loop gain is lowest (54.3 dB). Both are slightly over 0.2%. Every other figure is under 0.2%, and the first circuit had -1.0 to -1.8% in the generator alone.

| Corner | scgen code 0 | scgen code 7 | scgen code 15 | lpf1 | lpf2 |
|---|---|---|---|---|---|
| tt | -0.150 | -0.132 | -0.119 | -0.093 | -0.095 |
| ss_cold | -0.143 | -0.130 | -0.120 | -0.092 | -0.097 |
| ff_hot | -0.213 | -0.187 | -0.168 | -0.102 | -0.110 |
| slow_hot | -0.162 | -0.145 | -0.132 | -0.120 | -0.132 |
| fast_cold | -0.169 | -0.153 | -0.139 | -0.080 | -0.078 |
| fast_rc_high | -0.131 | -0.117 | -0.106 | -0.115 | -0.125 |
| slow_rc_low | -0.234 | -0.209 | -0.190 | -0.084 | -0.087 |
| typical_r_high_c_low | -0.126 | -0.112 | -0.101 | -0.084 | -0.087 |
| typical_r_low_c_high | -0.178 | -0.160 | -0.146 | -0.104 | -0.105 |

## Block benches at the crossings

| Corner | scgen SFDR code 7 (dB) | lpf cascade SFDR (dB) | Phase margin scgen / lpf / driver / cm (deg) | Clock-loss timeout (us) | POR release (V) | Bias start-up (us) | Output impedance (MOhm) | Disabled current (nA) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 57.5 | 101.6 | 60.0 / 68.5 / 61.6 / 67.2 | 7.36 | 1.34 | 0.24 (6.99 uA) | 2.92 | 1.67 |
| slow_hot | 57.2 | 97.5 | 63.8 / 67.3 / 62.6 / 66.9 | 6.85 | 1.10 | 0.23 (9.33 uA) | 5.09 | 1.32 |
| fast_cold | 59.2 | 116.6 | 58.7 / 65.3 / 58.5 / 65.4 | 3.96 | 1.28 | 0.17 (10.98 uA) | 3.74 | 1.58 |
| fast_rc_high | 57.1 | 116.0 | 62.6 / 70.4 / 64.2 / 69.9 | 6.99 | 1.00 | 0.21 (9.45 uA) | 3.66 | 1.06 |
| slow_rc_low | 59.1 | 99.3 | 64.2 / 61.2 / 57.4 / 61.5 | 3.97 | 1.37 | 0.19 (10.67 uA) | 3.58 | 1.66 |
| typical_r_high_c_low | 58.5 | 111.7 | 56.4 / 65.9 / 57.9 / 63.2 | 5.37 | 1.19 | 0.22 (8.20 uA) | 5.20 | 1.75 |
| typical_r_low_c_high | 58.3 | 111.7 | 66.0 / 66.4 / 63.4 / 69.7 | 5.08 | 1.22 | 0.19 (12.51 uA) | 3.97 | 1.70 |

Each phase margin is the worst of its loops in the stability bench, with the extracted core. The start-up column gives the worst start-up time of the three cases and, in parentheses, the settled bias current. The output impedance is the worst side over the rest point and +/-50 uA at OFS 0 and 31. The scgen and lpf columns come from scgen_tran (AMP code 7, 0.28 V differential) and lpf_tran (0.29 V at 50 kHz into the cascade), and the scgen column has the same history as in the gain table.

The generator, the filters, the bias, the clock monitor and the core's output impedance and disabled current hold their rows at every crossing. The clock-loss timeout (3.96 to 7.36 us) and the power-on reset (1.00 to 1.37 V) stay inside 3 to 8 us and 1.0 to 1.55 V, though the power-on reset at fast_rc_high sits on its lower limit.

The phase margins were run again once the core was drawn, with the extracted core and the generator as it stands (`signoff sim benches/design/crossings.toml stability --samples 0 -j 3`, 2026-12-23), and every loop keeps at least 56.4 deg. The first crossing run, with the core as a schematic and without its output capacitors, had found the core's common-mode loop at 28.8 to 42.4 deg, crossing over near 42 MHz. The output impedance and disabled current above still come from that first run.

The SFDR with the offset DAC at codes 0 and 31 at ss_cold and slow_hot and the short main bench were not part of these block runs. They run as benches of the crossing configuration, and their figures from its CI run are given under the amplitude trim above.

## Rows kept for CI

| Row | Bench | Corners | Limit |
|---|---|---|---|
| amplitude_code_crossings | main_short (amp_code_needed) | the four passive crossings | -0.5 to 15.5 |
| amplitude_trim_point_crossings | main_short (amp_trim_point_ua) | the four passive crossings | 49 to 51 uA |
| sfdr_ofs_ends | main_ofs (sfdr_ofs_ends_db) | ss_cold, slow_hot | at least 50 dB |

In the CI run of commit 417041b, with the 8 cores shared by all three configurations, the short main bench took 3 to 5.5 minutes at each passive crossing and the OFS-ends bench about 6 minutes at each of its two corners.
