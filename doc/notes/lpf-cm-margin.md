# lpf: common-mode margin with bottom plates and a smaller Cc

With the MIM bottom plates added as estimated loads (2.1% of each MIM plus 5 fF of lead), lpf2's common-mode loop fell from 50.3 deg to 46.9 deg at ff_hot.
Cutting Cc to 0.83 pF for the differential bandwidth would have lowered it further, because Cc closes the common-mode path too.

A smaller CMFB pair (W=1, L=4) cut the loop gain but needed about 0.9 V of Vgs, which squeezed its tail to 63 mV at ss_cold and left lpf1's output common mode at 1.02 V.
The pair is back at W=20, L=1, with 60 kOhm of res_high_po in each source, which cuts its gm by about three at no cost in headroom.
The tail went from 6 to 5.5 uA, twice what the diode xmd needs, so that the pair sits balanced at tt.
The common-mode loops now keep 63.1 to 71.6 deg at tt, ss_cold and ff_hot (benches/signoff/loops/lpf.sp on the schematic, 2026-12-23, with the final pair and resistors).
The price is a static common-mode error: lpf1's output sits at 0.944, 0.963 and 0.932 V and lpf2's at 1.285 to 1.293 V against 0.9 and 1.27 V (lpf_ac).
