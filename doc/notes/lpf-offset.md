# lpf: op-amp offset above budget

With 1 uA keepers at L=2 and first-stage loads of W=8, L=2, the DC offset at the lpf2 output had a sigma of 3.2 mV over 30 mismatch samples at tt (lpf_ac).
That is about 1.15 mV per op-amp at the input, against the 1 mV sigma of the offset budget, since each op-amp reaches the output with a gain of 2.
The keepers went to 0.5 uA at L=4, and the loads to W=12, L=3 at the same W/L, which brought the output sigma to 2.7 mV (30 samples), or about 0.95 mV per op-amp.
