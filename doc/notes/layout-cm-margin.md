# Common-mode loop margin with the drawn core

With the drawn core in the whole circuit, the phase margin of the output common-mode loop falls below the specification's 45 deg at ss_cold. The stability bench (`signoff sim` on a working copy of `signoff/stivra.toml` that gives stivra_core its layout and the folded extracted netlist, 2026-12-23) read 39.1 deg at ss_cold with the outputs at rest and 40.3 deg in the worst swing case, against 62.5 and 65.8 deg on the schematic with its estimated wire loads. It reads 45.8 deg at tt and 53.2 deg at ff_hot.

Two things moved. The estimated wire loads left the core with the layout, among them the 200 fF on each output for the route to the macro edge, which the loop was compensated with. That load now stands in the top netlist, but the stability bench holds the core alone and no longer sees it. Adding 200 fF to each output of the extracted core by hand brings the loop at rest back to 59.0 deg at ss_cold, but the worst swing case then reads 37.2 deg. The swing case follows the wiring of A and B, which the schematic estimated at 30 fF and which extracts at about 480 fF and 510 fF. On the first revision of the layout (540 fF on A), removing every extracted capacitor on A and B by hand from the same deck gave 59.3 deg in the swing case. On the final one, removing only the capacitance from A and B to VDD, VSS and PG (about 265 fF each) gives 55.4 deg, removing only the 74 fF between A and OUTP (and B and OUTN) gives 39.2 deg, and removing the 96 fF between A and B changes nothing.

Narrower tracks on a wider pitch and a shorter stack took A from 540 fF to 480 fF and did not move the margin. The fix is a MIM capacitor on each output inside the core, which sets the common-mode crossover below the driver loops'. On the extracted netlist at ss_cold, 10 um by 10 um gave 57 deg at rest and 38 deg in the swing case, 16 um gave 63 and 56 deg, and 18 um gave 69 and 65 deg, which was drawn. The worst output impedance at ss_cold fell from 1.53 to 1.35 MOhm with it, and to 1.28 MOhm once the zout bench carried the 200 fF route to the macro edge.
