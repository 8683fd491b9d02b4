# Model records: full linearity, long spectra and the trim over a mismatch draw

Made by `make model-records` (tools/model_records.py) on 2026-12-23, from the model's parameters of the block runs in `build/signoff/datasheet-model_blocks` (extracted core, other blocks schematic). Every figure here comes from the real-number model, not from transistors.

## Linearity over every trim code

Amplitude, DC and SFDR at every pair of AMP (0 to 15) and OFS (0 to 31) codes, one period from 55 us. The tt table is `build/model/linearity.csv`.

| Corner | Amplitude, AMP 15 to 0 (uA) | Largest step between codes (uA) | DC, OFS 0 to 31 at AMP 7 (uA) | DAC step (uA) | Lowest SFDR (dB) | at AMP, OFS |
|---|---|---|---|---|---|---|
| tt | 40.56 to 60.71 | 2.029 | -4.011 to 4.012 | 0.2588 | 61.66 | 0, 0 |
| ss_cold | 34.15 to 51.03 | 1.694 | -3.597 to 3.599 | 0.2321 | 57.67 | 0, 0 |
| ff_hot | 48.24 to 72.19 | 2.412 | -4.545 to 4.546 | 0.2933 | 57.90 | 0, 0 |

## Long spectra

64 periods at 50 kHz from 55 us, AMP 7 and OFS 15, in dBc. Harmonics 31 and 33 are the images of the 1.6 MHz hold.

| Corner | HD3 | HD5 | HD7 | HD9 | HD11 | HD31 | HD33 | SFDR 2 to 9 (dB) | THD 2 to 33 (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -64.6 | -89.9 | -78.0 | -85.0 | -72.5 | -73.0 | -74.5 | 64.59 | 0.0727 |
| ss_cold | -65.0 | -84.2 | -82.0 | -87.4 | -75.5 | -76.2 | -77.7 | 64.99 | 0.0638 |
| ff_hot | -62.5 | -82.8 | -73.9 | -81.8 | -69.0 | -69.3 | -70.6 | 62.50 | 0.0995 |

## Trim over a mismatch draw

200 draws (seed 7) of the model's mismatch at tt: every segment of both arrays (0.93% a unit), R_S (0.33%), each filter section's gain (0.063%) and the untrimmed DC (0.50 uA). The unit and resistor figures are the kit's mismatch coefficients; the DC is the whole-circuit offset sweep at tt. The trim procedure of python/stivra/trim.py reads each draw as the main bench does (OFS 8 and 23 at AMP 7, a read-back, and the trim point again where the code moves, here 0 times). It refused 0 draws (a refused draw is read at its nearest end code).

| Figure | Mean | Sigma | Worst | Limit | Draws outside |
|---|---|---|---|---|---|
| DC after trim (uA) | 0.0622 | 0.0372 | 0.1298 | at most 0.5 | 0 |
| Amplitude at the trim point (uA) | 50.079 | 0.466 | 49.316 | 49 to 51 | 0 |
| OFS code | 15.87 | 1.84 | 11 to 20 | 0 to 31 | |
| AMP code | 6.33 | 0.47 | 6 to 7 | 0 to 15 | |
