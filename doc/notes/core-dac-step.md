# Core trim DAC step

The first DAC used single-finger units of 2, 4, 8, 16 and 32 um on the same gate line as the reference mirror, which was drawn in 13 um fingers. The core_dac bench at tt read a step of 0.34 uA instead of 0.256 uA, and the least significant bit alone moved the load by 0.45 uA.

The cause is the narrow-width dependence of the 1.8 V PMOS model: at L = 1 um a 2 um finger carries about 1.7 times the current per um of a 13 um finger, so the width ratio did not set the current ratio.

Every mirror on the reference gate line (reference, VCMD and sink-reference legs, the two top sources and the DAC units) is now built from 2 um fingers at L = 1 um. The step reads 0.259 uA at tt, and the end codes give -4.01 and +4.01 uA.
