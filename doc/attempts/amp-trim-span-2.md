# Amplitude trim at the passive crossings, attempt 2

Change: the generator's and the filters' gain errors cut to about 0.1% (an OTA with twice the pair current, more loop gain in the filter op-amps). C_F0 stayed at 200 units and the lpf resistors at 0.5 um wide.

Run: benches/design/crossings.toml, main bench at the crossings, schematic, 2026-12-23.

Result: at 27 C and 1.8 V the main bench read 40.32 uA at AMP code 7 with fast transistors and the passives high, and 62.97 uA with slow transistors and the passives low. Those need C_F of 0.7957 and 1.2426 C_F0 (codes -0.16 and 16.60), a span of 1.562 against the window's 1.542. The second end was out by more than a code.

Cause found: the span is set by the passives. Narrow poly spreads more over the kit's resistor corners, so the two filter sections' gain at 50 kHz moved by 1.172 between the crossings with 0.5 um resistors. Next step: wider filter resistors and a centred C_F0 (attempt 3).
