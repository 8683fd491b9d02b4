# The model judged at AMP 7 instead of the trimmed codes

The model bench ran its rows at AMP 7 and OFS 15 at every corner. Production trim puts an ss_cold part at AMP 0 and an ff_hot part at AMP 15, so the model was judged at 41.4 uA at ss_cold and 58.6 uA at ff_hot, and never at the codes where parts are shipped. At AMP 0 and OFS 0 the model's long records read 57.7 dB at ss_cold where the transistors read at least 61.2 dB.

Benches share no results, so the model bench now finds the codes itself. A transistor trim like the main bench's costs about 175 us of whole-circuit transient a corner, and the planted segment fault runs the bench again at every corner, so we let the model trim itself. It takes C_F, the filters and the driver from block runs through a copy of the header at 27 C and 1.8 V, reads DC at OFS 8 and 23 and the amplitude at AMP 7, and then reads back the chosen code, as a tester does. The generator's weights come from the corner's own run. They are the arrays' capacitor ratios times VREF through the integrator's gain error, and the generator block read a peak of 286.15 mV (ss) and 286.20 mV (ff) at 27 C and 1.8 V against 286.08 mV at ss_cold and 286.23 mV at ff_hot (`signoff sim benches/design/datasheet.toml model_blocks --corner ss_cold,ff_hot --at temp=27 --at vdd=1.8`, 2026-12-24, and the model bench at its corners, extracted core). That is 0.03% at most, against the 0.2% between the tt need and the nearest rounding edge.

The transistor run starts at once at OFS 15 and AMP 7 and takes the trimmed codes at 20 us, while the integrator is still held in reset, so the step leaves no charge on C_F. A check fails the bench if RUN has begun before the codes step in.

On the extracted core (`signoff sim signoff/stivra.toml model`, 2026-12-24) the model chose the codes that the main bench's transistor trim chose at every corner:

| Corner | Model: OFS / AMP (needed) | Main bench's transistor trim, CI run of commit 6dbcd41: OFS / AMP (needed) |
|---|---|---|
| tt | 15 / 6 (6.436) | 15 / 6 (6.433) |
| ss_cold | 15 / 0 (-0.306) | 15 / 0 (-0.30) |
| ff_hot | 15 / 15 (15.131) | 15 / 15 (15.15) |

A part run at 10 kHz is trimmed there, with the same OFS code, because the filters take about 15% less at 10 kHz. At ff_hot no code reaches 50 uA at 10 kHz (code 19.6 would be needed), and the 10 kHz record runs at code 15.
