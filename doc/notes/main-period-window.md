# Period measurement refused a settled record

The main bench first measured the output period over one period, then over one and a
half, taking the crossing level as the mean over the window. A window of one period, or
of one and a half, can hold a single rising crossing, and the mean over one and a half
periods of a 50 uA sine sits up to 16 uA away from the DC level, so the bench stopped
with "no whole output period" on good records at every corner.

The corner run now records one more period, and the period is measured over two whole
periods with the crossing level halfway between the extremes in the window. Two periods
always hold two rising crossings. The CI run reads 32.000 clocks at every corner, and
32.00001 to 32.00011 over the mismatch samples, the rest being interpolation of the
crossings on the 10 ns time step.
