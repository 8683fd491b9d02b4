# Core offset before trim

The core alone, at OFS 15 with its inputs at VCMD, showed a load-current offset of 0.72 uA sigma at tt and 0.64 uA at ss_cold over 40 mismatch samples. With the generator and the filters added, the whole chain needed OFS codes from 10 to 25 at ss_cold, so the DAC's 16 codes either side of centre covered only about 2.7 sigma.

A per-device sensitivity (a 1 mV source in series with each gate, scaled by the kit's threshold mismatch for that device's area) showed where it came from. The fold sources of the driver amplifiers (8/2 at 4 uA) reached the input one to one and gave 0.24 uA each, then the sinks (94.8/2 at 80 uA, 0.17 uA each), the top sources (0.16 uA each), the input pairs (12/2, 0.16 uA each) and the mirrors (4/2, 0.15 uA each).

The fold sources went to 16/8 (with the IB diode at L = 8 to keep the mirror ratio), the input pairs to 40/2, the mirrors to 8/4 (same W/L, so the output still reaches about 0.1 V), the correction sinks and the DDA diode to 8/2, and the sinks became 78 units of 1/8. `make core-offset` (40 samples, seeds 1001 to 1040) now reads 0.26, 0.26 and 0.29 uA sigma at tt, ss_cold and ff_hot, and the top sources lead at about 0.19 uA each. It reruns the sensitivity and the sweep and writes doc/core-offset.md.
