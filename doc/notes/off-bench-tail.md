# Disabled-current bench read the load's tail

The bench sampled the output currents at 70 and 82 us. PD rises near 64 us, once the
sequencer has finished the period and the drain, and the load capacitor is still a few
millivolts off the body then. It discharges through the load's 1 kOhm with 10 us, and the
output node's capacitance follows it, so both readings caught a decaying current of the same
sign (at tt -1.93 and -2.35 nA out of OUTP and OUTN at 70 us, -0.47 and -0.58 nA at 82 us). A leak out of an output would have been read smaller or with
the wrong sign, and the bench did not check that PD was high at the reading.

A scratch run of the same deck to 190 us at tt showed the load node 2.6 mV off at 65 us and 0.13 mV at 95 us, while the
averaged output current fell from -5.2 nA to -0.25 nA. A slower part of a few tenths of a nA
decays over tens of microseconds inside the powered-down core, and it is read as it stands.

The bench now averages each output current over eight clocks, from 95 to 100 us with VREF
present and from 107.5 to 112.5 us after VREF has dropped to 0 V at 100 us. It prints
i_off_na only if PD stayed above 90% of VDD over both windows. Otherwise the row has no figure
and fails, which a scratch run with EN held high confirmed (signoff reported the row as not
measured).

| Corner | Before, VREF present / at 0 V (nA) | After, VREF present / at 0 V (nA) |
|---|---|---|
| tt | 2.354 / 0.582 | 0.265 / 0.152 |
| ff_hot | 1.969 (larger of the two) | 0.949 / 1.028 |

At ff_hot the current out of OUTP is now read as +0.95 nA, where the old reading had the
tail's sign. The crossing run gives at most 1.03 nA (fast_rc_high).

Runs: `signoff sim signoff/stivra.toml off --corner tt --samples 0` (and `--corner ff_hot`),
schematic blocks with the extracted core, 2026-12-24. The ff_hot figure before comes from
the CI run of commit 6dbcd41.
