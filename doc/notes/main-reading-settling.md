# Main bench: the first period of RUN is not settled

Every reading of the main bench now has to read the same as the period before it, within
0.5% in amplitude and 0.05 uA in DC. With the first offset reading at 50 us, the bench
stopped at tt because the period before it (30 to 50 us, which begins 6 us after RUN
starts at 24.1 us) read 0.10 uA of DC and 0.37% of amplitude away from the reading.
The DC settles to within 0.003 uA by the window that starts at 35 us.

The first reading was moved to 55 us, so its proving period starts 11 us after RUN. The
second offset reading and the trim point move with it, which adds 30 us to the trim run
and 10 us to the trim point run of every chain. The corner run of a sample keeps its
reading at 65 us, whose proving period starts 21 us after RUN.

Run: the main bench at tt on the schematic, with the first reading at 50 us
(`signoff sim signoff/stivra.toml main --corner tt --samples 0`), 2026-12-23.

Later, to save CPU time, the sample's corner run moved its reading to 55 us as well. At
ss_cold a sample's corner windows read within 0.002% of amplitude and 0.0002 uA of DC of
one another from 45 us on (the main bench at ss_cold with two samples, extracted core,
2026-12-23), so the earlier reading moves no printed figure.
