# CI: the planted faults ran on one core at the end

The first clean-clone run with the coarse steps (commit 54b6d57) passed and used 137.1
core-minutes, but took 32 min 28 s against 30. The main configuration ran on five cores,
three being left to the other two configurations, and those ended about 14 minutes in, so three
cores stood idle through the last part of its rows. Its planted faults then took 9 minutes,
nearly all of it the segment-short fault, for which signoff runs the model bench again at
tt, ss_cold and ff_hot one after the other, about 3 minutes each: 87 s of block runs, 14 s
of model runs and 72 s of the whole-circuit transistor run.

Fix: the model bench starts its transistor run, which needs nothing from the block runs,
beside them in a folder of its own (about 105 s a corner, with the same figures at tt), and
the main configuration takes all eight cores, which the kernel shares while the other two
run. The next run (commit 417041b) took 22 min 49 s and 143.5 core-minutes, its rows 17
minutes and its faults 4.

Runs: the two clean-clone CI runs above (`.ci/run` with an empty HOME, 2026-12-24), and the
model bench at tt (`signoff sim signoff/stivra.toml model --corner tt`) against the first.
