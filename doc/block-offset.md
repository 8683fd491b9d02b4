# Untrimmed offset of the generator and the filters

The offset DAC covers +/-3.97 uA at the load and must reach 4.5 sigma of the untrimmed offset, so the whole chain must stay near 0.8 uA sigma at the load, or 4 mV differential at lpf2's output with R_S = 5 kOhm. Our share of that is at most 1 mV sigma at the generator's output and at most 2 mV sigma from each filter section, whose op-amp offset sees a noise gain of 2.

`make offset` runs both block testbenches over 30 fixed-seed mismatch samples at tt and ss_cold through `benches/design/design.toml`:

- scgen_offset runs the generator at AMP code 7 with the full 32-step sequence into lpf1's input resistors and prints the differential output averaged over two whole periods after the first (out_dc_mv).
- lpf_offset takes the operating point of both sections in cascade with the generator's side at rest, and prints lpf1's output (lpf1_offset_mv) and what lpf2 adds to it (lpf2_offset_mv).

The scgen part takes about 15 minutes on three cores, the lpf part seconds.

## Results

All figures are sigma over 30 samples, on the schematic, from `make offset` on 2026-12-23.

| Block | Limit (mV) | tt | ss_cold | Status |
|---|---|---|---|---|
| scgen, first circuit | 1 | 1.14 | 1.14 | missed |
| scgen, input pair and common-mode sources enlarged | 1 | 0.76 | 0.76 | met |
| lpf1, first circuit (pair 40 um2 a side) | 2 | 2.45 | | missed |
| lpf2, first circuit | 2 | 2.05 | | missed |
| lpf1, pair 160 um2 a side | 2 | 1.65 | 1.61 | met |
| lpf2, pair 160 um2 a side | 2 | 1.44 | 1.41 | met |

The first lpf figures were taken at tt only, with the 1 MOhm resistors already in place. The devices behind each change are in the notes on the scgen and lpf offsets.
