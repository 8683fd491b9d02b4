# scgen: output offset above 1 mV sigma

Over 30 fixed-seed samples the generator's differential output DC, averaged over two periods with the arrays switching, had a sigma of 1.14 mV at tt and at ss_cold (make offset, scgen_offset, schematic, 2026-12-23), against 1 mV.
By the kit's mismatch slopes the OTA's input-referred offset was about 0.93 mV, from the input pair (60 um2 a side, about 0.65 mV), the common-mode part of the folding sources (W=36, L=0.5, about 0.55 mV through their gm), the cascode sinks (about 0.29 mV) and the fixed folding sources (about 0.22 mV).
The integrator brings that to the output with a gain of about 1.2.

The input pair is now W=240, L=0.5 (120 um2 a side) at the same current, and the common-mode folding sources W=48, L=1 with the CMFB diodes at the same W/L.
The larger gates on CMC cut the common-mode loop to 42.5 deg at ff_hot, so the sense pairs got 15 kOhm of source degeneration each, and the output capacitors went from 0.8 to 1.25 pF for the differential loops.
The generator's loops now keep 60.0 to 71.6 deg (differential) and 63.3 to 82.8 deg (common mode) at tt, ss_cold and ff_hot (benches/signoff/loops/scgen.sp), and the output common mode at rest is 0.890, 0.860 and 0.908 V.
The sigma over the same 30 samples is now 0.76 mV at tt and at ss_cold (make offset, 2026-12-23).
