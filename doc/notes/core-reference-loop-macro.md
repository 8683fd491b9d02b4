# Core reference loop in the whole macro

The stability bench used to judge the core alone, with an ideal copy of VCMD on the driver inputs, and it took the reference loop's gain as H/(1-H) from the response of ref to VREF. Both hid a fault. Broken at the gates of the reference and VCMD mirrors by a double injection, in the whole macro with lpf2 driving the core and the top's wiring, the reference branch read 28.6 to 30.1 deg at 4.3 MHz at tt, and the driver loops' common mode (both output gates broken in phase) 41.0 to 46.4 deg, against 45 deg (`signoff sim signoff/stivra.toml stability --corner tt`, 2026-12-24, core extracted). The core alone read 53.7 deg by double injection, where H/(1-H) had read 73.6.

The reference loop crossed over at 4 to 5 MHz, set by the reference amplifier's gm into the gates on PG (about 10 pF) and the gain from PG back to ref, so it had little room against the poles at ref and VCMD. In the macro a second path closed around PG: VCMD is lpf2's common-mode reference, so it moved lpf2's output common mode, the driver inputs and A and B, which couple back into PG through the top sources' gate-drain capacitance and the wiring. Trial runs of the whole-macro deck on the extracted core showed each part. Giving lpf2 only the DC of VCMD (through an ideal 1 MOhm and 1 uF) lifted the reference branch to 44.4 deg and the driver common mode to 51.1 deg, worst over the corners and swing cases, and 7.2 pF on PG alone lifted them to 44.2 and 49.8 deg.

Two changes mend it. Each filter op-amp takes its VCM through 200 kOhm and 1.8 pF (430 kHz), which cuts the path through lpf2, and PG carries 3.6 pF of MIM (two 30 um by 30 um) in place of 0.2 pF, which moves the crossover to 2.3 to 3.1 MHz. With 1 MOhm in the filter the reference branch kept 6 deg less. The bench then read 58.4 to 60.4 deg for the reference branch and 51.4 to 58.1 deg for the driver common mode at tt, ss_cold and ff_hot (`signoff sim signoff/stivra.toml stability -j 3`, 2026-12-24, core extracted). Five fixed-seed mismatch samples at tt, run by hand on the same decks at rest and at -50 uA at OFS 0 and 31, gave 58.1 to 61.1 deg and 52.3 to 55.3 deg. No samples were run at the other corners.
