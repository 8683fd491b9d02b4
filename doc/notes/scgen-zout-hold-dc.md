# Generator output impedance read at a false operating point

The generator's output impedance is read in the hold state, with rst low and every line
static. Its summing nodes then have no DC path except the open reset gates, and the first
version of `benches/design/scgen_zout.sp` left their level to the operating point. At ff_hot the
junction leakage won and the outputs rested at 1.48 V common mode, so the bench read
4.4 kOhm a side, and at tt the outputs sat 147 mV apart (`signoff sim
benches/design/design.toml scgen_zout --corner tt,ss_cold,ff_hot --samples 0`, 2026-12-23).

The bench now puts 1 GOhm across each C_F, between the summing node and its output, in
place of the periodic reset. It carries 0.1% of C_F's admittance at 50 kHz and is kept
out of the noise analysis. The outputs then sit within 1 uV of each other at 0.875 to
0.901 V, and each side reads 1347 Ohm at tt, 1664 Ohm at ss_cold and 1133 Ohm at ff_hot,
nearly resistive, as 1/(beta gm) of the folded cascode predicts.
