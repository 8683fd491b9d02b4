# scgen: OTA gain error above the 0.5% budget

Each output drives the 200 kOhm input resistor of lpf1, so the folded cascode's DC gain is about gm1 times 200 kOhm, whatever its cascodes do.
With 30 uA in each input device (gm1 = 0.63 mS at tt) the transfer loop gain is 37.4 to 38.8 dB at tt, 39.4 to 40.6 dB at ss_cold and 34.8 to 36.3 dB at ff_hot (`benches/signoff/loops/scgen.sp`, codes 0 and 15), so the gain error 1/T is 1.1 to 1.8%, not under 0.5%.
The amplitude at code 7 confirms it: 0.2866 V at tt, 0.2873 V at ss_cold and 0.2854 V at ff_hot (scgen_tran), against 0.2903 V for an ideal amplifier.

We kept the error and set C_F0 from the real amplifier instead.
The ideal need for 0.29 V is 197.2 C_u (fundamental of the table 63.64 units, hold sinc 0.9984), the tt gain error brings it to 194.8 C_u, and C_F0 = 200 C_u puts that at 0.974 C_F0, between codes 6 and 7.
What the trim cannot take out is the change of the error between the trim point and the corner, about 0.6% from tt to ff_hot.

Reaching 0.5% needs a loop gain of 46 dB, either about twice the input-pair current (roughly 60 uA more) or an lpf1 input resistor of 600 kOhm or more.

## Fix

The error was later cut to about 0.2% or less at every corner, in two steps.
lpf1's input resistors went from 200 kOhm to 1 MOhm (the pole stays at 125 kHz with a fifth of C2), which alone lifted the transfer loop gain to 50.4 and 51.8 dB at tt (codes 0 and 15) but left 47.7 dB at ff_hot.
The input pair then got twice the current (120 uA tail), the folding sources' fixed part 30 uA, and the PMOS and NMOS cascodes L=1, which gives 57.3 to 58.7 dB at tt, 59.1 to 60.4 dB at ss_cold and 54.3 to 55.8 dB at ff_hot (benches/signoff/loops/scgen.sp, with the final pair of 120 um2 a side).
Against an ideal amplifier the amplitude at code 7 is now 0.13% low at tt and ss_cold and 0.19% low at ff_hot, and the worst is 0.21% at ff_hot and code 0 (make blocks, scgen_tran, schematic, 2026-12-23).
C_F0 is now 203.75 units, centred on the measured need at the passive crossings (see the note on the amplitude trim span).
The OTA draws 186 uA instead of 125 uA.
