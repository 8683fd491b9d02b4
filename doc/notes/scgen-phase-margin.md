# scgen: phase margin lost with twice the input gm

Doubling the input pair's current for loop gain moved the generator's crossover from 85 MHz to about 150 MHz, close to the pole at the folding nodes, which had grown with the larger folding sources.
The phase margin fell to 46.8 deg at tt and 42.7 deg at ss_cold (reset loop and transfer at code 15, benches/signoff/loops/scgen.sp on the schematic, 2026-12-23).

A 0.8 pF MIM capacitor from each output to VSS now sets the crossover at 71 to 95 MHz.
The differential loops keep 62.4 to 71.9 deg at tt, ss_cold and ff_hot, and the common-mode loops 72 to 85 deg.
The steps still arrive through the 10 ns segment resistors, so the output load adds no slewing (sum_diff_peak_mv is 24 to 41 mV, as before).
