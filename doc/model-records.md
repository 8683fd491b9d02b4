# Model records: full linearity, long spectra and the trim over a mismatch draw

Made by `make model-records` (tools/model_records.py) on 2026-12-25, from the model's parameters of the block runs in `build/signoff/datasheet-model_blocks` (extracted core, other blocks schematic). Every figure here comes from the real-number model, not from transistors.

## Linearity over every trim code

Amplitude, DC and SFDR at every pair of AMP (0 to 15) and OFS (0 to 31) codes, one period from 55 us. The tt table is `build/model/linearity.csv`.

| Corner | Amplitude, AMP 15 to 0 (uA) | Largest step between codes (uA) | DC, OFS 0 to 31 at AMP 7 (uA) | DAC step (uA) | Lowest SFDR (dB) | at AMP, OFS |
|---|---|---|---|---|---|---|
| tt | 40.56 to 60.71 | 2.029 | -4.012 to 4.013 | 0.2588 | 61.58 | 0, 0 |
| ss_cold | 34.16 to 51.08 | 1.700 | -3.607 to 3.609 | 0.2328 | 59.99 | 0, 0 |
| ff_hot | 48.27 to 72.24 | 2.415 | -4.537 to 4.538 | 0.2927 | 60.42 | 0, 0 |

## Long spectra

64 periods at 50 kHz from 55 us, AMP 7 and OFS 15, in dBc. Harmonics 31 and 33 are the images of the 1.6 MHz hold.

| Corner | HD3 | HD5 | HD7 | HD9 | HD11 | HD31 | HD33 | SFDR 2 to 9 (dB) | THD 2 to 33 (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -64.5 | -89.7 | -78.0 | -85.0 | -72.5 | -73.0 | -74.4 | 64.54 | 0.0730 |
| ss_cold | -65.9 | -87.7 | -81.9 | -87.4 | -75.4 | -75.9 | -77.4 | 65.94 | 0.0588 |
| ff_hot | -63.8 | -87.2 | -74.4 | -81.7 | -69.0 | -69.4 | -70.9 | 63.75 | 0.0911 |

## Trim over a mismatch draw

200 draws (seed 7) of the model's mismatch at tt: every segment of both arrays (0.93% a unit), R_S (0.33%), each filter section's gain (0.063%) and the untrimmed DC (0.50 uA). The unit and resistor figures are the kit's mismatch coefficients; the DC is the whole-circuit offset sweep at tt. The trim procedure of python/stivra/trim.py reads each draw as the main bench does (OFS 8 and 23 at AMP 7, a read-back, and the trim point again where the code moves, here 0 times). It refused 0 draws (a refused draw is read at its nearest end code).

| Figure | Mean | Sigma | Worst | Limit | Draws outside |
|---|---|---|---|---|---|
| DC after trim (uA) | 0.0622 | 0.0372 | 0.1298 | at most 0.5 | 0 |
| Amplitude at the trim point (uA) | 50.079 | 0.466 | 49.316 | 49 to 51 | 0 |
| OFS code | 15.87 | 1.84 | 11 to 20 | 0 to 31 | |
| AMP code | 6.33 | 0.47 | 6 to 7 | 0 to 15 | |
