# Amplitude trim at the passive crossings, attempt 3

Change: lpf resistors 1 um wide (the sections' gain spread between the crossings falls from 1.172 to 1.163, checked with ideal amplifiers around the same passives), and C_F0 centred at 203.75 units (163 fixed, trims of 5, 11, 22 and 43) between the two needs.

Runs: benches/design/crossings.toml, main bench at the crossings, schematic, 2026-12-23, and `signoff run signoff/stivra_crossings.toml` with the extracted core, 2026-12-23 (commit 5cf452b).

Result: the needed codes are -0.76 and 15.66 on the schematic, and -0.78 and 15.61 with the extracted core, symmetric about code 7.46 and outside -0.5 to 15.5 at both ends. With the extracted core, code 0 reads 48.68 uA at the first crossing (the trim procedure refuses that part) and code 15 reads 50.79 uA at the second.

Conclusion: the passives alone span about 1.56 against the window's 1.542. Centring C_F0 for equal amplitude error would leave both ends about 2.1% out, so no centring meets 2% at both. Wider poly would cut the spread further, but at 1.41 um the poly's own capacitance is already 0.8 times C2, and the four AMP pins and their +/-20% range are fixed by the specification.
