# lpf: section offset above 2 mV sigma

Over 30 fixed-seed samples at tt, the DC at lpf1's output with its input at rest had a sigma of 2.45 mV, and what lpf2 adds 2.05 mV (make offset, lpf_offset).
The budget is 2 mV for each section, since each op-amp's offset sees a noise gain of 2.
By the kit's mismatch slopes the input pair (40 um2 a side) gave about 0.8 mV at the input, against about 0.4 mV from the first-stage loads, so the pair dominated.

The pair is now W=80, L=2 (160 um2 a side) at the same gm/ID of about 23.
The sigma is 1.65 and 1.45 mV at tt and 1.61 and 1.42 mV at ss_cold (30 samples each, make offset, schematic, 2026-12-23).
