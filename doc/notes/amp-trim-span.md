# Amplitude trim: need wider than the C_F window at the passive crossings

With the gain errors of the generator and the filters cut to about 0.1%, the main bench at 27 C and 1.8 V read 40.32 uA at AMP code 7 with fast transistors and the passives high, and 62.97 uA with slow transistors and the passives low (C_F0 = 200 units, lpf resistors 0.5 um wide).
Those need C_F of 0.7957 and 1.2426 C_F0 (codes -0.16 and 16.60), a span of 1.562 against the window's 1.542 between codes -0.5 and 15.5.
Before the gain errors were cut the same crossings read 39.58 and 61.98 uA, so the old transistor errors had hidden about 1.2% of amplitude at every corner but not the span.

The span is set by the passives.
R_S moves the output current by its corner, and each section's gain at 50 kHz moves with R2 C2.
We compared ideal sections (the same passives around ideal amplifiers) at the two crossings: two sections of 0.5 um wide resistors change their gain at 50 kHz by 1.172 between the crossings, 0.69 um by 1.167, 1 um by 1.163 and 1.41 um by 1.158, because narrow poly spreads more over the kit's resistor corners.
We took 1 um, which brings the span back to what the 200 kOhm resistors of the first circuit gave (1.161).
Wider poly would cut more, but at 1.41 um the poly's own capacitance is already 0.8 times C2.

C_F0 was then set to 203.75 units (163 fixed, trims of 5, 11, 22 and 43), centred between the two needs.
The main bench (benches/design/crossings.toml, schematic, 2026-12-23) now asks for code -0.75 with fast transistors and the passives high and 15.67 with slow transistors and the passives low, which is symmetric about code 7.46 but outside -0.5 to 15.5 at both ends.
Code 0 is predicted at 48.74 uA for the first, so the trim refuses that part, and code 15 gives about 50.75 uA for the second.
The filters and the generator cannot close the remaining 1.3%: the passives alone span about 1.56.

## Attempts

Each attempt has its own record under doc/attempts (amp-trim-span-1.md to -3.md), which the crossing rows name as out of reach.

| Attempt | Change | Needed code, fast transistors and passives high | Needed code, slow transistors and passives low | Run |
|---|---|---|---|---|
| 1 | first whole circuit, generator loop gain 35 to 40 dB | -0.71 | 15.86 | main bench at the crossings, schematic, at review |
| 2 | generator and filter gain errors cut to about 0.1%, C_F0 = 200 units, lpf resistors 0.5 um wide | -0.16 | 16.60 | benches/design/crossings.toml, schematic, 2026-12-23 |
| 3 | lpf resistors 1 um wide, C_F0 centred at 203.75 units | -0.76 | 15.66 | benches/design/crossings.toml, schematic, 2026-12-23 |
| 3, drawn core | the same with the extracted core | -0.78 | 15.61 | `signoff run signoff/stivra_crossings.toml`, 2026-12-23 |

With the extracted core, code 0 reads 48.68 uA at the first crossing and code 15 reads 50.79 uA at the second. Centring C_F0 for equal amplitude error instead would leave both ends about 2.1% out, so no centring meets the specification's 2% at both. The rows amplitude_code_crossings and amplitude_trim_point_crossings stay unmet in `signoff/pending`.
