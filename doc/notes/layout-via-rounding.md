# Layout via rounding

After the rows were reordered, LVS of the drawn core (`signoff run signoff/stivra_core.toml --only drc,lvs,pex`, 2026-12-23) found the resistor chains cut into seven pieces: every end of the resistor array that leaves through the channel below it (ref, A, B and the two links across the centre) was open. The vias were there in Magic's database, but the GDS held no via1 cut at those ends.

The bottom end contacts of the array now sat on a y coordinate half way between two 5 nm grid points. The script snapped each edge of a via on its own, and both edges rounded inwards, which left a via1 of 0.255 um, too small for Magic to place its 0.15 um cut. Each via is now snapped at its centre before its edges are taken, and the same run reads a match.
