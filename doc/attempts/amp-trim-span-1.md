# Amplitude trim at the passive crossings, attempt 1

Circuit: the first whole circuit, with the generator's OTA at 35 to 40 dB of loop gain and 200 kOhm filter resistors.

Run: the main bench at the two extreme passive crossings (fast transistors with the passives high, slow transistors with the passives low), on the schematic, before the corners were closed.

Result: the trim needed AMP code -0.71 at the first crossing and 15.86 at the second, against the window of -0.5 to 15.5. Both ends were out.

Cause found: the generator's and the filters' gain errors of 1 to 2% moved with the corner. Next step: cut them (attempt 2).
