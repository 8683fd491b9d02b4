# Guard: leakage of the powered-down logic at ff_hot

The first guard used L = 0.15 for its power-down inverter, the divider's switch, the fault
gate and the clamps. Powered down, with the body floating, it drew 202 nA from VDD at
ff_hot, against 0.022 nA at ss_cold and 1.3 nA at tt (guard bench,
`signoff sim signoff/stivra.toml guard --corner tt,ss_cold,ff_hot --samples 0`, 2026-12-24,
core extracted). Three devices that are off in power-down carried most of it: the divider's
switch (48 nA), the power-down inverter's PMOS (57 nA) and the two PMOS of the fault gate.
At 85 C a minimum-length PMOS of the fast corner leaks about 50 nA per um of width.

None of these devices needs speed, because the sequencer samples the fault line once a
period, so every one of them is now L = 0.5, and the divider's switch is 2 um wide to keep
its drop near 15 mV at 1 uA. The same bench now reads 0.026, 0.021 and 0.052 nA powered
down at tt, ss_cold and ff_hot, while the taps moved by 1 mV and the trip points not at all.
