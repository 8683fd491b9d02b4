# scgen: OTA gain error above the 0.5% budget

Each output drives the 200 kOhm input resistor of lpf1, so the folded cascode's DC gain is about gm1 times 200 kOhm, whatever its cascodes do.
With 30 uA in each input device (gm1 = 0.63 mS at tt) the transfer loop gain is 37.4 to 38.8 dB at tt, 39.4 to 40.6 dB at ss_cold and 34.8 to 36.3 dB at ff_hot (scgen_stab, codes 0 and 15), so the gain error 1/T is 1.1 to 1.8%, not under 0.5%.
The amplitude at code 7 confirms it: 0.2866 V at tt, 0.2873 V at ss_cold and 0.2854 V at ff_hot (scgen_tran), against 0.2903 V for an ideal amplifier.

We kept the error and set C_F0 from the real amplifier instead.
The ideal need for 0.29 V is 197.2 C_u (fundamental of the table 63.64 units, hold sinc 0.9984), the tt gain error brings it to 194.8 C_u, and C_F0 = 200 C_u puts that at 0.974 C_F0, between codes 6 and 7.
What the trim cannot take out is the change of the error between the trim point and the corner, about 0.6% from tt to ff_hot.

Reaching 0.5% needs a loop gain of 46 dB, either about twice the input-pair current (roughly 60 uA more) or an lpf1 input resistor of 600 kOhm or more.
