# scgen: input pair steered fully on the large steps

With the bottom plates switched straight to VREF or VSS, the charge of a 12 or 13 unit step reached the summing node in well under a nanosecond, before the loop could answer.
The summing nodes then differed by 84 mV, one input device took the whole 60 uA tail and the PMOS cascode of that side fell to zero current (tt, save of the device currents in a development run), so the OTA slewed.

Each segment now has a res_high_po resistor between its bottom plates and its switches, sized so that every segment has the same time constant of 10 ns, including the resistor's own capacitance on the plate side.
The summing-node difference is now at most 36 mV at tt, and that peak comes at the reset, not at a step. The cascode current stays above 4.9 uA of its 18 uA on every step.
Equal time constants keep the response to every step the same shape, which only delays the staircase.

SFDR over harmonics 2 to 9 fell from 60.6 dB to 58.1 dB at tt (57.2 dB at ss_cold, 59.0 dB at ff_hot), with H9 setting it. The table alone gives 60.05 dB, set by H7.
The step delays drift by about 1.2 ns between low and high output levels, so the 10 ns edge is not perfectly linear. We have not found the cause yet.
A 6 ns time constant gave 59.3 dB but left only 1.8 uA in the cascode, so we kept 10 ns.
