# Noise bench: solver, plots and units

Three slips cost runs while the noise estimate was built (`signoff sim
signoff/stivra.toml noise --corner tt`, 2026-12-23).

ngspice 45 refuses `.noise` under KLU with "Noise simulation is not (yet) supported with
'option KLU'", which a copy of `benches/design/res_noise.sp` with `.options klu` showed. Every
noise deck now names `.options sparse`.

A `.noise` sweep of many points leaves its integrated-noise plot current, so the first
noise deck found no `onoise_spectrum` and printed nothing. The deck now selects the
spectrum plot (`setplot noise1`) before reading it. Parameters given by `.param` are not
vectors in `.control` either, so the kT/C constants are set with `let`.

The load current is read as a voltage through a 1e6 V/A transimpedance, and the first
figures left that factor out: 7.2e-5 for in_density_pa and 3.2e-6 for in_band_na at tt.
They now read 71.7 pA/sqrt(Hz) and 3.19 nA, which agree with the density times the
square root of the 1980 Hz band.

The resistor check also failed its first run at every corner, because signoff asks each
deck to name {vdd}, and a deck with a single resistor has no supply. It now has one
unloaded supply source, with a comment saying why.
