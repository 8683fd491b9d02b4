# Output impedance sweep ran on the core's schematic

The first output impedance sweep for the datasheet (`signoff sim benches/design/design.toml
zout_sweep --corner tt`, 2026-12-23) read 2.23 MOhm at 50 kHz at rest, against 1.90 MOhm
in the sign-off zout bench for the same case. The design configuration names no extraction
for stivra_core, so signoff gave the deck the core's schematic, and it drops a copy of the
extraction that a deck includes itself. A command bench that included the extraction in
place of $SIGNOFF_NETLIST was refused by signoff for the same reason.

The sweep now runs through its own configuration, `benches/design/datasheet.toml`, which names
`build/layout/stivra_core.spice` as the core's extraction, as the sign-off configurations
do. It reads 1.9025 MOhm at 50 kHz (`signoff sim benches/design/datasheet.toml zout_sweep --corner
tt --out build/signoff/datasheet-zout_sweep`), which matches zout_p_mohm of the sign-off
bench. The design configuration keeps its entry, and its schematic curve is drawn beside
the extracted one.
