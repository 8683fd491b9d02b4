# lpf: op-amp gain error at 50 kHz above 0.2%

We compared each section with the same passives around ideal amplifiers (lpf_ac).
With the 1 MOhm resistors and Cc = 2 pF the gain at 50 kHz was 0.24% low at tt, 0.26% at ss_cold and 0.22% at ff_hot, and the loop gain at 50 kHz was only 39 dB.
About 0.07% of that is the DC gain, and the rest follows the op-amp's GBW of about 10 MHz, because the noise gain at 50 kHz is 1.9 with a real part of 1.86.

Cc is now 0.83 pF, which raises the loop gain at 50 kHz to 46 dB.
With the final pair and 1 um wide resistors the error is 0.093% at tt, 0.092% at ss_cold and 0.102% at ff_hot for lpf1, and at most 0.110% for lpf2 (make blocks, lpf_ac on the schematic, 2026-12-23).
The differential loops keep 66 to 81 deg of margin with the estimated MIM bottom plates in place (benches/signoff/loops/lpf.sp).
